* zamterm top level

.subckt zamterm vcc gnd base bias emit coll out iref mode pd
Xcore vcc gnd base emit coll out rep_b rep_c lna_core
Xamp vcc gnd rep_c rep_b bias ntail mode pd bias_amp
Xbypass vcc gnd base emit coll mode bypass
Xmirror vcc gnd iref pd rep_c ntail bias_mirror
.ends zamterm

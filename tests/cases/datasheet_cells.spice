* The cells of bench sparam
* lna_core, extracted by the project
* lna_core
.subckt lna_core vcc gnd base emit coll out rep_b rep_c selft=1
.ends
* bias_amp
.subckt bias_amp vcc gnd rep_c rep_b bias ntail mode pd
.ends

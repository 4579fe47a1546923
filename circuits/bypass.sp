* zamterm low-gain bypass

.subckt bypass vcc gnd base emit coll mode

* mode inverter, lowgain high when mode = 0
Xinvn lowgain mode gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, drives two gate resistors
Xinvp lowgain mode vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x for equal edges

* gate feeds
* The switch gates are fed through 10 kohm, so they follow the RF at their
* channels. Vgs stays constant in low gain, and the off switches hang less
* capacitance on base and emit.
Xrgs lowgain gseries gnd rppd w=0.5u l=19u ; 10 kohm, 2 ns against the series switch gate
Xrge lowgain gtune gnd rppd w=0.5u l=19u ; 10 kohm, 10 ns against the tuning switch gate

* series arm, drain on base
Xsw base gseries swout gnd sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u ; about 5 ohm at Vgs = vcc
Xra swout pad gnd rppd w=20u l=2.4u ; 35 ohm, trades low-gain gain for match against Csh and the 10 nH Lg

* Hold the pad at mode, so at vcc in high gain.
* With the pad at gnd the off switch leaks below threshold on every negative
* swing of coll, and that current into the base cost 0.4 dB of IIP3 at fast_hot.
Xrdc pad mode gnd rppd w=0.5u l=38u ; 20 kohm

* output coupling
* The arm ends on coll, so the tank (about 40 ohm with Q1 off) is its load and
* out follows coll through Cout as in high gain.
* The kit allows at most 5625 um2 in one MIM (MIM.g), so the 10 pF is two
* units of half its area.
Xcs1 coll pad cap_cmim w=57.7u l=57.7u ; 2 x 5 pF, 10 pF in all, -j18 ohm at 880 MHz
Xcs2 coll pad cap_cmim w=57.7u l=57.7u

* emitter tuning
* With Q1 off, Lg, Cx and Le are series resonant near 880 MHz and no load on
* the base alone can match the port. In low gain 36 pF resonates Le at the
* emitter, which then looks resistive and sets the real part of the match.
Xce1 emit tune cap_cmim w=68u l=68u ; 4 x 6.9 pF, 36 pF nH / Le for Le = 1.3 nH
Xce2 emit tune cap_cmim w=68u l=68u
Xce3 emit tune cap_cmim w=68u l=68u
Xce4 emit tune cap_cmim w=68u l=68u
Xswe tune gtune gnd gnd sg13_lv_nmos w=1000u l=0.13u ng=200 as=205p ad=190p ps=1182u pd=1076u ; about 0.5 ohm, its loss is part of the match
Xrte tune gnd gnd rppd w=0.5u l=38u ; 20 kohm, holds tune at gnd in high gain

.ends bypass

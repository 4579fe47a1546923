* bias loop amplifier

.subckt bias_amp vcc gnd rep_c rep_b bias ntail mode pd

* buffer mode and power-down
XMmoden modeb mode gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmodep modeb mode vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdn pdb pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdp pdb pd vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdon pdon pdb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdop pdon pdb vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set point, 0.625*vcc
* Ten-kilohm units keep the 30k/50k ratio on matched segments.
XMtop divtop pdon vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 15 uA, about 4 mV drop
XRtop1 divtop div1 gnd rppd w=1u l=38.5u
XRtop2 div1 div2 gnd rppd w=1u l=38.5u
XRtop3 div2 setp gnd rppd w=1u l=38.5u
XRbot1 setp div3 gnd rppd w=1u l=38.5u
XRbot2 div3 div4 gnd rppd w=1u l=38.5u
XRbot3 div4 div5 gnd rppd w=1u l=38.5u
XRbot4 div5 div6 gnd rppd w=1u l=38.5u
XRbot5 div6 gnd gnd rppd w=1u l=38.5u
XCdec setp gnd cap_cmim w=36.5u l=36.5u ; 2 pF, holds the set point against supply and gate kick

* input pair, rep_c non-inverting
XM1 mirror rep_c source1 gnd sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.62u pd=35.04u ; weak inversion for tail headroom at 0.675 V
XM2 out setp source2 gnd sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.62u pd=35.04u
* Keep Rs near 300 ohm. At exactly 250 ohm the two-tone deck's operating point
* did not converge at slow_hot, although 263 to 328 ohm all did.
XRs1 source1 tail gnd rppd w=2u l=2.06u ; 300 ohm, Gm near 1.3 mS, offset near 60 mV at slow_hot
XRs2 source2 tail gnd rppd w=2u l=2.06u
XMtail tail ntail gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=12p ps=76u pd=76u ; 30 units of the ntail reference, 300 uA, halves the offset that the base current costs

* mirror load
XM3 mirror mirror vcc vcc sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.8u pd=129.1u ; low Vsg keeps M1 saturated at slow_hot
XM4 out mirror vcc vcc sg13_lv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.8u pd=129.1u ; about 0.2 V left at slow_cold

* dominant pole, also the RF ground of the choke
XCbig out gnd cap_cmim w=191.5u l=191.5u ; 55 pF, holds the crossover against the loop's Gm and Rx

* lead network on the replica collector
* Rx carries no DC, so the loop keeps no static error.
XRx rep_c lead gnd rppd w=2u l=4.36u ; 600 ohm, sets the loop's output resistance above the zero
XCz lead gnd cap_cmim w=129.1u l=129.1u ; 25 pF, zero near 10 MHz

* low-gain switch and damping
* The switch well is tied to the amplifier output, which is always the high side.
XMsw switched modeb out out sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333u pd=324u ; 12 ohm at typ, 18 ohm at slow_hot, part of the base's termination
XRd switched bias gnd rppd w=10u l=1.27u ; 40 ohm damps the choke against the port and adds little to the base's termination

* hold Q1 off in low gain and power-down
XMoffmode bias modeb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMoffpd bias pdon gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Hold rep_c low in power-down too. The Irep source's leak would otherwise
* lift it, turn the input pair on and let the tail's leak through the mirror
* twice.
XMoffrep rep_c pdon gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica base feed
* 24/8 x (switch + Rd + 36.9 ohm choke + base bus), so the replica sees Q1's
* base drop.
XRbrep out rep_b gnd rppd w=2u l=1.80u

* wire
Cw1 modeb gnd 3f
Cw2 pdb gnd 2f
Cw3 pdon gnd 5f
Cw4 divtop gnd 2f
Cw5 setp gnd 10f
Cw6 source1 gnd 2f
Cw7 source2 gnd 2f
Cw8 tail gnd 5f
Cw9 mirror gnd 5f
Cw10 out gnd 20f
Cw11 lead gnd 5f
Cw12 switched gnd 10f
Cw13 bias gnd 20f
Cw14 rep_c gnd 20f
Cw15 rep_b gnd 10f
Cw16 ntail gnd 10f
Cw17 mode gnd 5f
Cw18 pd gnd 5f
Cw19 div1 gnd 2f
Cw20 div2 gnd 2f
Cw21 div3 gnd 2f
Cw22 div4 gnd 2f
Cw23 div5 gnd 2f
Cw24 div6 gnd 2f
.ends bias_amp

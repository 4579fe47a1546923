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
* Each pair device is two halves in common centroid (M1 M2 M2 M1).
XM1a mirror rep_c source1 gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; weak inversion for tail headroom at 0.675 V
XM1b mirror rep_c source1 gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2a out setp source2 gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2b out setp source2 gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* Keep Rs near 300 ohm. At exactly 250 ohm the two-tone deck's operating point
* did not converge at slow_hot, although 263 to 328 ohm all did.
* Each source resistor is two 1 um strips in parallel, one under each half of
* its pair device, in the same common centroid. The split reads 0.5% low.
XRs1a source1 tail gnd rppd w=1u l=2.06u ; 300 ohm for the two, Gm near 1.3 mS, offset near 60 mV at slow_hot
XRs1b source1 tail gnd rppd w=1u l=2.06u
XRs2a source2 tail gnd rppd w=1u l=2.06u
XRs2b source2 tail gnd rppd w=1u l=2.06u
XMtail tail ntail gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=12p ps=76u pd=76u ; 30 units of the ntail reference, 300 uA, halves the offset that the base current costs

* mirror load
* Two halves each, in the pair's common centroid.
XM3a mirror mirror vcc vcc sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; low Vsg keeps M1 saturated at slow_hot
XM3b mirror mirror vcc vcc sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XM4a out mirror vcc vcc sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; about 0.2 V left at slow_cold
XM4b out mirror vcc vcc sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* dominant pole, also the RF ground of the choke
* 191.5 um square drawn as eight equal units, because the kit allows at most
* 5625 um2 in one MIM.
XCbig1 out gnd cap_cmim w=67.705u l=67.705u ; 55 pF in all, holds the crossover against the loop's Gm and Rx
XCbig2 out gnd cap_cmim w=67.705u l=67.705u
XCbig3 out gnd cap_cmim w=67.705u l=67.705u
XCbig4 out gnd cap_cmim w=67.705u l=67.705u
XCbig5 out gnd cap_cmim w=67.705u l=67.705u
XCbig6 out gnd cap_cmim w=67.705u l=67.705u
XCbig7 out gnd cap_cmim w=67.705u l=67.705u
XCbig8 out gnd cap_cmim w=67.705u l=67.705u

* Rx-Cz zero network on the replica collector
* Rx carries no DC, so the loop keeps no static error.
XRx rep_c rxcz gnd rppd w=2u l=4.36u ; 600 ohm, sets the loop's output resistance above the zero
* 129.1 um square drawn as four 64.55 um units for the same limit.
XCz1 rxcz gnd cap_cmim w=64.55u l=64.55u ; 25 pF in all, zero near 10 MHz
XCz2 rxcz gnd cap_cmim w=64.55u l=64.55u
XCz3 rxcz gnd cap_cmim w=64.55u l=64.55u
XCz4 rxcz gnd cap_cmim w=64.55u l=64.55u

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

.ends bias_amp

* zamterm bias mirror

.subckt bias_mirror vcc gnd iref pd rep_c ntail

* buffer pd
Xpd1n pdb pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
Xpd1p pdb pd vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x for equal edges
Xpd2n pdon pdb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
Xpd2p pdon pdb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x for equal edges

* reference input, wide-swing cascode
* The input device has the tail unit's W/L (2u/1u at 10 uA) at four times its
* length, so its gate is ntail and its copy into the PMOS diode matches within
* 0.8% (one sigma, delvto 3.9 mV um and gm/Id near 8/V).
Xrn iref ntail gnd rppd w=1u l=25u ; 6.5 kohm, input drain near 0.2 V at 27 C
Xnc1 ntail iref nsrc1 gnd sg13_lv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; long, so its source barely follows its drain
Xn1 nsrc1 ntail gnd gnd sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA

* copy twice into the PMOS diode
Xnc2 pgate iref nsrc2 gnd sg13_lv_nmos w=64u l=4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; twice Xnc1
Xn2 nsrc2 ntail gnd gnd sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice Xn1, 40 uA

* bias the PMOS cascodes from their own branch
* A cascode gate shared with the diode would mirror the output's drain-gate
* charge 55 times back into rep_c. The decoupling MIM
* keeps the gate still against the same charge above a few MHz.
Xn3 pcas ntail gnd gnd sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of Xn1, 10 uA
Xrb pbias pcas gnd rppd w=1u l=50u ; 13 kohm, PMOS source drop near 0.13 V
Xpb pbias pbias vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode current density
Xdec pcas vcc cap_cmim w=40u l=40u ; 2.4 pF

* PMOS diode
Xpc1 pgate pcas psrc1 vcc sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 2 uA/um
Xp1 psrc1 pgate vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 1 uA/um, weak inversion for headroom, 0.6% (one sigma)

* Irep source, 220 fingers against the diode's 4
* rep_c keeps 0.25 V across the output cascode at 1.08 V.
Xpc2 rep_c pcas psrc2 vcc sg13_lv_pmos w=1100u l=0.5u ng=220 as=210.5p ad=209p ps=1194u pd=1184u ; 2 uA/um, narrow for less drain-gate charge
Xp2 psrc2 pgate vcc vcc sg13_lv_pmos w=2200u l=0.5u ng=220 as=421p ad=418p ps=2304u pd=2284u ; 55 x Xp1, 2.2 mA

* power-down switches
* The reference current keeps its path through Xoffref, so the iref pin stays
* near gnd instead of charging its shunt.
Xoffref iref pdon gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 13 mV at 26 uA
Xofftail ntail pdon gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tail gate
Xoffp pgate pdb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns the PMOS mirror off
* Turn the Irep cascode off too. The wide output pair then leaks as a stack,
* which keeps power-down current under 4 uA at fast_hot.
Xoffcas pcas pdb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias_mirror

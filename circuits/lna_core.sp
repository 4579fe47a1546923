* LNA core

.subckt lna_core vcc gnd base emit coll out rep_b rep_c selft=1
* selft=0 is for .ac loop runs only: ngspice's VBIC gives the npn13G2 a
* negative output conductance below its thermal pole when self-heating is on.

* gain stage, 24 units at 275 uA for Ic1 = 6.6 mA
XQ1_1 coll base emit gnd npn13G2 selft={selft}
XQ1_2 coll base emit gnd npn13G2 selft={selft}
XQ1_3 coll base emit gnd npn13G2 selft={selft}
XQ1_4 coll base emit gnd npn13G2 selft={selft}
XQ1_5 coll base emit gnd npn13G2 selft={selft}
XQ1_6 coll base emit gnd npn13G2 selft={selft}
XQ1_7 coll base emit gnd npn13G2 selft={selft}
XQ1_8 coll base emit gnd npn13G2 selft={selft}
XQ1_9 coll base emit gnd npn13G2 selft={selft}
XQ1_10 coll base emit gnd npn13G2 selft={selft}
XQ1_11 coll base emit gnd npn13G2 selft={selft}
XQ1_12 coll base emit gnd npn13G2 selft={selft}
XQ1_13 coll base emit gnd npn13G2 selft={selft}
XQ1_14 coll base emit gnd npn13G2 selft={selft}
XQ1_15 coll base emit gnd npn13G2 selft={selft}
XQ1_16 coll base emit gnd npn13G2 selft={selft}
XQ1_17 coll base emit gnd npn13G2 selft={selft}
XQ1_18 coll base emit gnd npn13G2 selft={selft}
XQ1_19 coll base emit gnd npn13G2 selft={selft}
XQ1_20 coll base emit gnd npn13G2 selft={selft}
XQ1_21 coll base emit gnd npn13G2 selft={selft}
XQ1_22 coll base emit gnd npn13G2 selft={selft}
XQ1_23 coll base emit gnd npn13G2 selft={selft}
XQ1_24 coll base emit gnd npn13G2 selft={selft}

* replica, eight units in the centre of the array
* Eight units at Q1's current density hold Ic1 to 24/8 times Irep within
* 0.1 x sqrt(1/8 + 1/24) = 4.1% (one sigma) against the kit's unit-area spread.
XQr_1 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_2 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_3 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_4 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_5 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_6 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_7 rep_c rep_b rep_e gnd npn13G2 selft={selft}
XQr_8 rep_c rep_b rep_e gnd npn13G2 selft={selft}

* Size the replica ballast at 1.88 ohm: 3 x (0.48 ohm Le coil + 0.37 ohm
* emitter bus) = 2.55 ohm, less 0.67 ohm. The replica runs at Vce = 0.625*vcc,
* about 1.4 K cooler than a Q1 unit, and without the trim Ic1 reads 5% high.
* The emitter bus is the drawn estimate that the benches add beside the
* macro, because the capacitance-only extraction leaves it out.
XRe_1 rep_e gnd gnd rppd w=40u l=2.04u  ; 15.0 ohm, eight in parallel
XRe_2 rep_e gnd gnd rppd w=40u l=2.04u
XRe_3 rep_e gnd gnd rppd w=40u l=2.04u
XRe_4 rep_e gnd gnd rppd w=40u l=2.04u
XRe_5 rep_e gnd gnd rppd w=40u l=2.04u
XRe_6 rep_e gnd gnd rppd w=40u l=2.04u
XRe_7 rep_e gnd gnd rppd w=40u l=2.04u
XRe_8 rep_e gnd gnd rppd w=40u l=2.04u

* input resonance
XCx base emit cap_cmim w=40.3u l=40.3u     ; 2.44 pF, with Csh and Lg = 10 nH matches 50 ohm at Le = 1.3 nH

* second-harmonic termination
* Csh, the pad's ESD pair and the base pin's 20 to 140 fF (pad metal and the
* top's wiring) resonate Lg and the port just above the products of the
* 45 MHz pair, so the base sees a high inductive impedance at 2w. The upper
* end of that range moves the resonance toward 2w and splits the two
* spacings (2.86 dB at typ with 0.75 pF), and the lower end lowers every
* figure.
XCsh base gnd cap_cmim w=20.76u l=20.76u   ; 0.65 pF, centres the base pin's 20 to 140 fF

* collector tank
XRq coll vcc gnd rppd w=10u l=1.86u        ; 55 ohm, Z_coll 42 ohm for 16 dB
XCt1 coll vcc cap_cmim w=58u l=60u         ; 2 x 5.2 pF, resonates Ld = 3 nH
XCt2 coll vcc cap_cmim w=58u l=60u

* output coupling, no DC path to out
XCout1 out coll cap_cmim w=58u l=58u       ; 2 x 5.1 pF, 0.35 dB into the mixer
XCout2 out coll cap_cmim w=58u l=58u

.ends lna_core

* zamterm application circuit

* coil values
* Lg matches the base node (Cx and Q1 in series with Le, Csh and the base
* pad to ground) at 880 MHz and, with the port, resonates Csh and the pad
* just above the 45 MHz pair's products at 1.715 to 1.805 GHz, so the base
* sees a high inductive impedance at 2w. A larger Lg moves the resonance
* toward 2w as more base capacitance does.
* Lch is 553 ohm at 880 MHz against the 50 ohm port.
* Le sets Re(Zin) near 50 ohm with Csh and the pad at the base and stays
* small for NF.
* Ld is the largest in range, so Ct stays near 10 pF.
.param lg_coil=10n lch_coil=100n le_coil=1.3n ld_coil=3n

* Lg, Le and Ld are each the whole inductance from the board to the pad, the
* bond wire included.

* Lumped off-chip coil, Q 15 at 880 MHz. The series R is held constant, so it
* is also the coil's DC resistance.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265358979*880e6*l/15}
.ends coil

.param pad_metal=30f

* Capacitance of the base pin to ground besides its ESD diodes
* It holds the pad's 30 fF of metal and the top's base wiring, and the rows
* are shown at both ends of its range, 20 to 140 fF.
.param cbase=80f

* Bond pad with the kit's 2 kV ESD pair
* The kit's bondpad model is empty. Its pad cell, an 80 um octagon of
* TopMetal2 alone, has 5300 um2 at 3.23 aF/um2 and 265 um of edge at
* 31.2 aF/um to the substrate in the kit's extraction rules, 25 fF, and the
* strap to the diodes adds about 5 fF.
.subckt rf_pad pin vcc gnd cmetal=30f
Cmetal pin gnd {cmetal}
XDup vcc pin gnd diodevdd_2kv
XDdown vcc pin gnd diodevss_2kv
.ends rf_pad

.subckt zamterm_pads vcc gnd base_pad bias emit_pad coll
Xbase base_pad vcc gnd rf_pad cmetal={cbase}
Xbias bias vcc gnd rf_pad cmetal={pad_metal}
Xemit emit_pad vcc gnd rf_pad cmetal={pad_metal}
Xcoll coll vcc gnd rf_pad cmetal={pad_metal}
.ends zamterm_pads

.subckt zamterm_app vcc gnd rfin out iref mode pd base bias emit coll
Xlg rfin base_pad coil l={lg_coil}
Xlch bias base_pad coil l={lch_coil}
Xle emit_pad gnd coil l={le_coil}
Xld vcc coll coil l={ld_coil}
Xpads vcc gnd base_pad bias emit_pad coll zamterm_pads
* on-chip buses that the extraction leaves out, a bench estimate
Xbuses base_pad base emit_pad emit core_buses
Xmacro vcc gnd base bias emit coll out iref mode pd zamterm
.ends zamterm_app

* zamterm application circuit

* coil values
* Lg matches the base node (Cx and Q1 in series with Le, Csh to ground) at
* 880 MHz and, with the port, resonates Csh above 1.84 GHz, so the base sees
* a high inductive impedance at 2w. Its tolerance moves IIP3 at typ by about
* 0.9 dB for 5%.
* Lch is 553 ohm at 880 MHz against the 50 ohm port.
* Le sets Re(Zin) near 50 ohm with Csh at the base and stays small for NF.
* Ld is the largest in range, so Ct stays near 10 pF.
.param lg_coil=10n lch_coil=100n le_coil=1.3n ld_coil=3n

* Lumped off-chip coil, Q 15 at 880 MHz. The series R is held constant, so it
* is also the coil's DC resistance.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265358979*880e6*l/15}
.ends coil

.subckt zamterm_app vcc gnd rfin out iref mode pd base bias emit coll
Xlg rfin base_pad coil l={lg_coil}
Xlch bias base_pad coil l={lch_coil}
Xle emit_pad gnd coil l={le_coil}
Xld vcc coll coil l={ld_coil}
* on-chip buses that the extraction leaves out, a bench estimate
Xbuses base_pad base emit_pad emit core_buses
Xmacro vcc gnd base bias emit coll out iref mode pd zamterm
.ends zamterm_app

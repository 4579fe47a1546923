* zamterm bench parts

* duplexer port, pi model
* Ca = Cb = C0 = cport/2; Lb sets a 50 ohm image impedance at 880 MHz.
* The source resistor is noiseless here: ngspice takes an instance temp on a
* resistor as an offset in .noise, so the 290 K source noise is added in the
* NF calculation instead.
.subckt duplexer src port cport=10p
.param wrf = 2*3.14159265358979*880e6
.param bsh = wrf*cport/2
.param xser = 5000*bsh/(1+2500*bsh*bsh)
.param lb = (xser + 1/bsh)/wrf
Rs src a 50 noisy=0
Ca a 0 {cport/2}
Lb a b {lb}
Cb b port {cport/2}
C0 port 0 {cport/2}
.ends duplexer

* mixer input, 1 kohm || 0.4 pF, returned to the mixer's own bias
.subckt mixer_input in vbias
Rin in vbias 1k noisy=0
Cin in 0 0.4p
.ends mixer_input

* PTAT reference into iref, 20 uA at 27 C, 5 Mohm shunt
.subckt reference iref
Bref 0 iref I = 20u*(temper+273.15)/300.15
Rshunt iref 0 5Meg
.ends reference

* drawn buses of lna_core, outside its extraction
* The extraction carries capacitance only, so the bus resistance of the
* drawn array is added here, between the pins and the coils, the nearest
* place to the buses that the extracted subcircuit allows. Both values are
* estimates from lna_core's drawn geometry, from the port labels to the 24
* units in parallel: squares of the Metal3 row tracks and of the Metal4 and
* Metal5 straps and bands (TopMetal1 for the base band) times each metal's
* sheet resistance, with 9 ohm a Via1 to Via4 cut over each via array.
.subckt core_buses base_pad base emit_pad emit
Rbase base_pad base 0.33
Remit emit_pad emit 0.37
.ends core_buses

zamterm low-gain iip3
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
* KLU solves these long transients about a sixth faster than Sparse 1.3.
* reltol=1e-7 replaces the header's 1e-4, whose Newton error is periodic
* and lands on the IM3 bins. Low-gain IM3 lies about 20 dB deeper than the
* iip3 bench's, so the deck keeps the sweep's tolerance. trtol=1e6 makes
* its product with reltol 0.1, as in the iip3 bench and the sweep, so that
* the truncation-error control keeps every step at tstep.
.options method=trap klu reltol=1e-7 trtol=1e6
* At this reltol the operating point of some mismatch samples and of
* slow_cold failed to converge. A 0.1 pS shunt on every node lets it converge; 1e12 ohm failed at slow_hot.
.options rshunt=1e13

* Fixed transient step, run alone: in low gain a smaller step moves IIP3 by
* hundredths of a dB, so the deck needs no run at half the step as iip3
* and resbias do. make stepcheck runs it at a half and a quarter of tstep
* (--at tstep=...). 17.75 ps, the iip3 bench's half step, replaced 14.2 ps
* for a fifth fewer steps.
.param tstep=17.75p
.csparam tstep={tstep}

* two tones of -20 dBm available, one pair at a time, low gain
.param ptone=-20
.param vtone={sqrt(8*50*1e-3*10**(ptone/10))}
.param near=1 far=0
Vdd vcc 0 {vdd}
Vt1 src n1 dc 0 ac 2 sin(0 {near*vtone} 879.3e6)
Vt2 n1 n2 dc 0 sin(0 {near*vtone} 880.2e6)
Vt3 n2 n3 dc 0 sin(0 {far*vtone} 857.5e6)
Vt4 n3 0 dc 0 sin(0 {far*vtone} 902.5e6)
Vmode mode_drive 0 0
Vpd pd_drive 0 0

.control
* small-signal gain at every tone and product
set appendwrite
shell rm -f lgiip3_gain.txt
foreach freq 878.4e6 879.3e6 880.2e6 881.1e6 812.5e6 857.5e6 902.5e6 947.5e6
  ac lin 1 $freq $freq
  wrdata lgiip3_gain.txt v(out)
end
unset appendwrite

* 900 kHz spacing: 0.3 us to settle, then two windows of one beat
* Low-gain IM3 lies near -104 dBc at typ, too near the floor that 28.4 ps
* steps leave.
tran $&tstep 2.53e-6 0 $&tstep
wrdata lgiip3_900k.txt v(out)

* 45 MHz spacing: two windows of 400 ns
alterparam near=0
alterparam far=1
reset
tran $&tstep 1.11e-6 0 $&tstep
wrdata lgiip3_45m.txt v(out)
.endc
.end

zamterm iip3
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
* KLU solves these long transients about a sixth faster than Sparse 1.3.
* reltol=1e-6 replaces the header's 1e-4, whose Newton error is periodic
* and lands on the IM3 bins. trtol is so high that the truncation-error
* control never cuts a step below tstep (the header's trtol cut steps of
* the 45 MHz run at 28.4 ps, trtol=7000 steps of this one); the step's own
* error is taken out by the run at half the step, and post refuses a run
* whose steps are not fixed.
.options method=trap klu reltol=1e-6 trtol=1e5
* At this reltol the operating point of some mismatch samples and of
* slow_cold failed to converge. A 0.1 pS shunt on every node lets it converge; 1e12 ohm failed at slow_hot.
.options rshunt=1e13

* Every pair runs at tstep over the settling time and two windows, and again
* at half of it to the end of the first window. The trapezoidal error falls
* as the square of the step, so post extrapolates the first windows of the
* two runs to zero step and moves the last window's figure by their change;
* 28.4 ps alone read IIP3 0.5 dB high near the 2w resonance. make stepcheck
* runs this at half and a quarter of tstep (--at tstep=...). 35.5 ps moved
* the extrapolated figures at typ by at most 0.015 dB from 28.4 ps, for a
* fifth fewer steps; 42.6 ps moved the spread by 0.105 dB.
.param tstep=35.5p
.csparam tstep={tstep}

* two tones of -35 dBm available, one pair at a time
.param ptone=-35
.param vtone={sqrt(8*50*1e-3*10**(ptone/10))}
.param near=1 far=0

* The mismatch samples run the 900 kHz pair alone (spacings=1).
.param spacings=2
.csparam spacings={spacings}
Vdd vcc 0 {vdd}
Vt1 src n1 dc 0 ac 2 sin(0 {near*vtone} 879.3e6)
Vt2 n1 n2 dc 0 sin(0 {near*vtone} 880.2e6)
Vt3 n2 n3 dc 0 sin(0 {far*vtone} 857.5e6)
Vt4 n3 0 dc 0 sin(0 {far*vtone} 902.5e6)
Vmode mode_drive 0 {vdd}
Vpd pd_drive 0 0

.control
let tfine = tstep/2

* small-signal gain at every tone and product
set appendwrite
shell rm -f iip3_gain.txt
foreach freq 878.4e6 879.3e6 880.2e6 881.1e6 812.5e6 857.5e6 902.5e6 947.5e6
  ac lin 1 $freq $freq
  wrdata iip3_gain.txt v(out)
end
unset appendwrite

* 900 kHz spacing: 0.3 us to settle, then two windows of one beat
tran $&tstep 2.53e-6 0 $&tstep
wrdata iip3_900k.txt v(out)
tran $&tfine 1.42e-6 0 $&tfine
wrdata iip3_900k_fine.txt v(out)

* 45 MHz spacing: two windows of 400 ns
if $&spacings = 2
  alterparam near=0
  alterparam far=1
  reset
  tran $&tstep 1.11e-6 0 $&tstep
  wrdata iip3_45m.txt v(out)
  tran $&tfine 0.71e-6 0 $&tfine
  wrdata iip3_45m_fine.txt v(out)
end
.endc
.end

zamterm resbias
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

* The pair runs at tstep over the settling time and two windows, and again
* at half of it to the end of the first window. The trapezoidal error falls
* as the square of the step, so post extrapolates the first windows of the
* two runs to zero step and moves the last window's figure by their change;
* 28.4 ps alone read the looped IIP3 0.5 dB high near the 2w resonance.
* make stepcheck runs this at half and a quarter of tstep (--at tstep=...).
* It runs at the iip3 bench's step.
.param tstep=35.5p
.csparam tstep={tstep}

* looped macro, two tones of -35 dBm at 900 kHz spacing
.param vtone={sqrt(8*50*1e-3*10**(-35/10))}
Vdd vcc 0 {vdd}
Vt1 src n1 dc 0 ac 2 sin(0 {vtone} 879.3e6)
Vt2 n1 0 dc 0 sin(0 {vtone} 880.2e6)
Vmode mode_drive 0 {vdd}
Vpd pd_drive 0 0

* same core and coils biased through 10 kohm and the choke
Vr1 src_r r1 dc 0 ac 2 sin(0 {vtone} 879.3e6)
Vr2 r1 0 dc 0 sin(0 {vtone} 880.2e6)
Xport_r src_r port_r duplexer cport={cport}
Xlg_r port_r base_pad_r coil l={lg_coil}
Xlch_r bias_r base_pad_r coil l={lch_coil}
Rbias_r supply_r bias_r 10k
Vbias_r supply_r 0 dc 0.9
Xle_r emit_pad_r 0 coil l={le_coil}
Xbuses_r base_pad_r base_r emit_pad_r emit_r core_buses
Xld_r vcc coll_r coil l={ld_coil}
Xpads_r vcc 0 base_pad_r bias_r emit_pad_r coll_r zamterm_pads
Xcore_r vcc 0 base_r emit_r coll_r out_r 0 vcc lna_core
Xbypass_r vcc 0 base_r emit_r coll_r vcc bypass
Xmixer_r out_r vmix mixer_input

.control
let tfine = tstep/2

* set the resistor bias for the looped base voltage and base current
op
let rchoke = @r.xapp.xlch.r1[resistance]
let vset = v(xapp.base_pad) + i(l.xapp.xlch.l1)*(10e3 + rchoke)
alter vbias_r dc = $&vset
op
let ic_loop = i(l.xapp.xle.l1) - i(l.xapp.xlch.l1)
let ic_res = i(l.xle_r.l1) - i(l.xlch_r.l1)
let ic_loop_ma = 1e3*ic_loop
echo "ic_loop_ma = $&ic_loop_ma"
let ic_res_ma = 1e3*ic_res
echo "ic_res_ma = $&ic_res_ma"

* small-signal gains at the tones and products
set appendwrite
shell rm -f resbias_gain.txt
foreach freq 878.4e6 879.3e6 880.2e6 881.1e6
  ac lin 1 $freq $freq
  wrdata resbias_gain.txt v(out) v(out_r)
end
unset appendwrite

* both stages in one transient
tran $&tstep 2.53e-6 0 $&tstep
wrdata resbias_tran.txt v(out) v(out_r)
tran $&tfine 1.42e-6 0 $&tfine
wrdata resbias_fine.txt v(out) v(out_r)
.endc
.end

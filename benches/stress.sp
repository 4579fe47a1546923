zamterm stress
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
* KLU solves these long transients about a sixth faster than Sparse 1.3.
.options method=trap klu

* two tones of -25 dBm available at the 45 MHz pair
.param vtone={sqrt(8*50*1e-3*10**(-25/10))}
Vdd vcc 0 {vdd}
Vt1 src n1 dc 0 sin(0 {vtone} 857.5e6)
Vt2 n1 0 dc 0 sin(0 {vtone} 902.5e6)
Vmode mode_drive 0 {vdd}
Vpd pd_drive 0 0

.control
save v(coll) v(emit) i(l.xapp.xlch.l1) i(l.xapp.xle.l1)

* collector peak under the two tones
tran 28.4e-12 0.71e-6 0 28.4e-12
let vce = v(coll) - v(emit)
meas tran vce_peak max vce from=0.3e-6 to=0.7e-6
meas tran vce_floor min vce from=0.3e-6 to=0.7e-6
echo "vce_peak_v = $&vce_peak"
echo "vce_floor_v = $&vce_floor"

* Q1's DC currents under the tones
* Lch carries Q1's whole base current from the loop, so a rise in avalanche
* current shows as a fall in it against the rise in Ic1.
meas tran ib_tones avg i(l.xapp.xlch.l1) from=0.3e-6 to=0.7e-6
meas tran ie_tones avg i(l.xapp.xle.l1) from=0.3e-6 to=0.7e-6
let ib_tones_ua = ib_tones * 1e6
let ic1_tones_ma = (ie_tones - ib_tones) * 1e3
echo "ib_tones_ua = $&ib_tones_ua"
echo "ic1_tones_ma = $&ic1_tones_ma"

* the same without the tones
* The operating point is already settled, so a short run suffices.
alter @vt1[sin] = [ 0 0 857.5e6 ]
alter @vt2[sin] = [ 0 0 902.5e6 ]
tran 28.4e-12 0.2e-6 0 28.4e-12
meas tran ib_idle avg i(l.xapp.xlch.l1) from=0.1e-6 to=0.2e-6
meas tran ie_idle avg i(l.xapp.xle.l1) from=0.1e-6 to=0.2e-6
let ib_idle_ua = ib_idle * 1e6
let ic1_idle_ma = (ie_idle - ib_idle) * 1e3
echo "ib_idle_ua = $&ib_idle_ua"
echo "ic1_idle_ma = $&ic1_idle_ma"
.endc
.end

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
tran 28.4e-12 0.71e-6 0 28.4e-12
let vce = v(coll) - v(emit)
meas tran vce_peak max vce from=0.3e-6 to=0.7e-6
meas tran vce_floor min vce from=0.3e-6 to=0.7e-6
echo "vce_peak_v = $&vce_peak"
echo "vce_floor_v = $&vce_floor"
.endc
.end

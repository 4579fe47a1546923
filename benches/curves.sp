zamterm curves
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
.options method=gear

Vdd vcc 0 {vdd}
Vs src 0 dc 0 ac 2
Vmode mode_drive 0 {vdd}
Vpd pd_drive 0 0

.control
* high gain: gain and input impedance, 5 MHz steps through 880 MHz
op
ac lin 121 600e6 1200e6
let zin = v(rfin)/i(vzin)
let gain = v(out)
let gain_db = db(gain)
meas ac gain_880_db find gain_db at=880e6
wrdata curves_high.txt zin gain

* high gain: noise, as in the noise bench
noise v(out) vs lin 71 700e6 1050e6
setplot noise1
wrdata curves_noise.txt inoise_spectrum onoise_spectrum

* low gain
alter vmode dc = 0
op
ac lin 121 600e6 1200e6
let zin = v(rfin)/i(vzin)
let gain = v(out)
let gain_db = db(gain)
meas ac lg_gain_880_db find gain_db at=880e6
wrdata curves_low.txt zin gain
.endc
.end

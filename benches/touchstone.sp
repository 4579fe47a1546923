zamterm touchstone
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.options method=gear

* macro with its coils, reference and controls
* The testbed is not included, because its duplexer and mixer models would
* sit inside the two-port. Neither carries DC, so the operating point is the
* same as in the sparam bench.
Xapp vcc 0 rfin out iref mode pd base bias emit coll zamterm_app
Xref iref reference
Vdd vcc 0 {vdd}
Vmode mode_drive 0 {vdd}
Rmode mode_drive mode 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* port 1 at rfin
* The 1 uF block keeps the port from pulling the base off its loop-set DC.
* The waves are taken at rfin, so the block stays out of the S-parameters.
V1 drive1 0 dc 0 ac 0
R1 drive1 block1 50
C1 block1 sense1 1u
Vi1 sense1 rfin dc 0

* port 2 at out
* The 50 ohm returns to the mixer's own 0.6 V bias, so out keeps its DC.
V2 drive2 0 dc 0.6 ac 0
R2 drive2 sense2 50
Vi2 sense2 out dc 0

.control
* high gain, drive port 1 then port 2
op
let out_dc = v(out)
echo "out_dc_high_v = $&out_dc"
alter @v1[acmag] = 2
ac lin 291 100e6 3000e6
wrdata touchstone_high_1.txt v(rfin) i(vi1) v(out) i(vi2)
let s21 = (v(out) - 50*i(vi2))/(v(rfin) + 50*i(vi1))
let s11 = (v(rfin) - 50*i(vi1))/(v(rfin) + 50*i(vi1))
let s21_db = db(s21)
let s11_db = db(s11)
meas ac s21_880_db find s21_db at=880e6
meas ac s11_880_db find s11_db at=880e6
alter @v1[acmag] = 0
alter @v2[acmag] = 2
ac lin 291 100e6 3000e6
wrdata touchstone_high_2.txt v(rfin) i(vi1) v(out) i(vi2)

* low gain, the same two runs
alter @v2[acmag] = 0
alter vmode dc = 0
op
let out_dc = v(out)
echo "out_dc_low_v = $&out_dc"
alter @v1[acmag] = 2
ac lin 291 100e6 3000e6
wrdata touchstone_low_1.txt v(rfin) i(vi1) v(out) i(vi2)
let s21 = (v(out) - 50*i(vi2))/(v(rfin) + 50*i(vi1))
let s11 = (v(rfin) - 50*i(vi1))/(v(rfin) + 50*i(vi1))
let s21_db = db(s21)
let s11_db = db(s11)
meas ac lg_s21_880_db find s21_db at=880e6
meas ac lg_s11_880_db find s11_db at=880e6
alter @v1[acmag] = 0
alter @v2[acmag] = 2
ac lin 291 100e6 3000e6
wrdata touchstone_low_2.txt v(rfin) i(vi1) v(out) i(vi2)
.endc
.end

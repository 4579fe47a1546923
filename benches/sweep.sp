zamterm level sweep
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
* KLU shortens the long transient; the deck runs no .noise, which KLU breaks.
.options method=trap klu

* two tones at 900 kHz spacing, stepped from -45 to -25 dBm available
.param ptone=-45
.param vtone={sqrt(8*50*1e-3*10**(ptone/10))}
Vdd vcc 0 {vdd}
Vt1 src n1 dc 0 ac 2 sin(0 {vtone} 879.3e6)
Vt2 n1 0 dc 0 sin(0 {vtone} 880.2e6)
Vmode mode_drive 0 {vdd}
Vpd pd_drive 0 0

.control
* small-signal gain at both tones and both products
set appendwrite
shell rm -f sweep_gain.txt
foreach freq 878.4e6 879.3e6 880.2e6 881.1e6
  ac lin 1 $freq $freq
  wrdata sweep_gain.txt v(out)
end
unset appendwrite

* each level: 0.3 us to settle, then two windows of one beat
foreach level -45 -40 -35 -30 -25
  alterparam ptone=$level
  reset
  tran 28.4e-12 2.53e-6 0 28.4e-12
  wrdata sweep_{$level}dbm.txt v(out)
end
.endc
.end

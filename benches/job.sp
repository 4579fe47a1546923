zamterm job
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
* KLU solves these long transients about a sixth faster than Sparse 1.3.
.options method=trap klu

* supply up, pd falls at 0.3 us, tone from 1.5 us, mode low from 2.5 to 3.5 us
.param vtone={sqrt(8*50*1e-3*10**(-30/10))}
Vdd vcc 0 pwl(0 0 100n {vdd})
Vs src 0 dc 0 sin(0 {vtone} 880e6 1.5e-6)
Vpd pd_drive 0 pwl(0 0 100n {vdd} 0.3u {vdd} 0.301u 0)
Vmode mode_drive 0 pwl(0 0 100n {vdd} 2.5u {vdd} 2.501u 0 3.5u 0 3.501u {vdd})

.control
tran 1e-9 4.5e-6 0 1e-9 uic
wrdata job.txt v(out)
.endc
.end

zamterm power
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.include $ROOT/circuits/zamterm.sp
.include $ROOT/benches/lib/testbed.sp
.param cport=10p
.options method=gear

* high gain with no RF, then power-down from 3.1 us with the reference on
Vdd vcc 0 pwl(0 0 100n {vdd})
Vs src 0 dc 0
Vmode mode_drive 0 pwl(0 0 100n {vdd})
Vpd pd_drive 0 pwl(0 0 3.1u 0 3.101u {vdd})

.control
save all @q.xapp.xmacro.xcore.xqr_1.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_2.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_3.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_4.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_5.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_6.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_7.qnpn13g2[ic] @q.xapp.xmacro.xcore.xqr_8.qnpn13g2[ic]
tran 1e-9 6e-6 0 1e-9 uic
let supply = -i(vdd)
let ic1 = i(l.xapp.xle.l1) - i(l.xapp.xlch.l1)
let irep = @q.xapp.xmacro.xcore.xqr_1.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_2.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_3.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_4.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_5.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_6.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_7.qnpn13g2[ic] + @q.xapp.xmacro.xcore.xqr_8.qnpn13g2[ic]
wrdata power.txt supply ic1 v(vcc) irep
.endc
.end

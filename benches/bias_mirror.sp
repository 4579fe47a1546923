zamterm bias mirror alone
.include $ROOT/benches/lib/parts.sp
.options method=gear

* mirror fed from the PTAP reference, powered up
Xmirror vcc 0 iref pd rep_c ntail bias_mirror
Vdd vcc 0 pwl(0 0 1u {vdd})
Vpd pd 0 0
Xref feed reference
Viref feed iref 0

* loads: the bias amplifier's tail gate, rep_c at the loop's set point
XMtail 0 ntail 0 0 sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=12p ps=76u pd=76u
Vrep rep_c 0 pwl(0 0 1u {0.625*vdd})

.control
save i(vrep) i(viref)
tran 10n 20u
meas tran irep avg i(vrep) from=15u to=20u
meas tran iin avg i(viref) from=15u to=20u
let ratio = irep / iin
let irep_ma = 1e3 * irep
let iref_ua = 1e6 * iin
echo "ratio = $&ratio"
echo "irep_ma = $&irep_ma"
echo "iref_ua = $&iref_ua"
.endc
.end

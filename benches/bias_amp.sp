bias_amp open-loop gain from rep_c to rep_b
.options method=gear

Vdd vcc 0 {vdd}
Vmode mode 0 {vdd}
Vpd pd 0 0
Xamp vcc 0 rep_c rep_b bias ntail mode pd bias_amp

* bias the tail from one 2u/1u unit of XMtail at 10 uA, for 300 uA in the tail
Iref vcc ntail 10u
Xref ntail ntail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load the outputs with the macro's base currents at typical
* The replica base draws 2.82 uA through Rbrep and Q1's base 8.38 uA through
* the choke, with Ic1 at 6.54 mA.
Irep_b rep_b 0 2.82u
Ibias bias 0 8.38u

* set Q1's base level from one npn13G2 unit at Q1's unit current, PTAT like iref
Bunit 0 vbe I = 275u*(temper+273.15)/300.15
Xunit vbe vbe 0 0 npn13g2

* drive rep_c open loop
Vin rep_c 0 dc {0.625*vdd} ac 1

.control
op
let level = v(vbe)
let setpoint = v(xamp.setp)
set base = "$&level"
let lo = setpoint - 0.25
let hi = setpoint + 0.25

* find the input that puts rep_b on the base level, coarse then fine
dc vin $&lo $&hi 1m
meas dc coarse when v(rep_b)=$base cross=1
let lo = coarse - 3m
let hi = coarse + 3m
dc vin $&lo $&hi 20u
meas dc fine when v(rep_b)=$base cross=1

* measure the small-signal gain at that input
alter vin dc = $&fine
op
let miss = 1e3*(v(rep_b) - $base)
let offset = 1e3*(v(rep_c) - v(xamp.setp))
if abs(miss) > 5
  echo "error: rep_b sits $&miss mV from the base level"
end
echo "offset_mv = $&offset"
ac lin 1 10 10
let gain = db(v(rep_b))
echo "gain_db = $&gain"
.endc
.end

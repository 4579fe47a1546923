zamterm core alone
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.param cport=10p
.options method=gear

* core with its coils, port and mixer
Xcore vcc 0 base emit coll out rep_b rep_c lna_core
Vs src 0 dc 0 ac 2
Xport src port duplexer cport={cport}
Xlg port base_pad coil l={lg_coil}
Xlch bias base_pad coil l={lch_coil}
Xle emit_pad 0 coil l={le_coil}
Xbuses base_pad base emit_pad emit core_buses
Xld vcc coll coil l={ld_coil}
Xpads vcc 0 base_pad bias emit_pad coll zamterm_pads
Xmixer out vmix mixer_input
Vmix vmix 0 0.6

* bias: base through the choke, replica at the set point
Vdd vcc 0 {vdd}
Vbias bias 0 dc 0.9
Vrep_c rep_c 0 dc {0.625*vdd}
Vrep_b rep_b 0 dc 0.9

.control
* walk the base bias to Ic1 = 6.6 mA
let vb = 0.9
repeat 8
  alter vbias dc = $&vb
  op
  let ic = i(l.xle.l1) - i(l.xlch.l1)
  let vb = vb + 0.03*ln(6.6e-3/ic)
end
let ic1_ma = 1e3*ic
echo "ic1_ma = $&ic1_ma"
let vbase = v(base)
alter vrep_b dc = $&vbase
op

* gain at 880 MHz
ac lin 1 880e6 880e6
wrdata core.txt v(out)
.endc
.end

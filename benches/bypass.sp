zamterm bypass alone
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.options method=gear

* bypass in low gain, base at 0 V DC as the bias pull-down holds it
Xdut vcc 0 base emit coll mode bypass
Vdd vcc 0 {vdd}
Vmode mode 0 0

* 50 ohm source into the base, current probe at the pin
Vs src 0 dc 0 ac 1
Rsrc src base_probe 50
Vprobe base_probe base 0

* emitter coil
Xle emit 0 coil l={le_coil}

* Collector load: Ld with lna_core's tank (Rq 55 ohm, Ct 10.4 pF) and the
* mixer behind Cout (10.2 pF), about 40 ohm at 880 MHz with Q1 off
Xld vcc coll coil l={ld_coil}
Rq coll vcc 55
Ct coll vcc 10.4p
Cpad coll 0 30f
Cout coll out 10.2p
Xmixer out vmix mixer_input
Vmix vmix 0 0.6

.control
op
ac lin 1 880e6 880e6
let z = (v(base) - v(coll)) / i(vprobe)
let r = real(z)
let x = imag(z)
echo "arm_r_ohm = $&r"
echo "arm_x_ohm = $&x"
.endc
.end

zamterm loop
.include $ROOT/benches/lib/parts.sp
.include $ROOT/circuits/application.sp
.param cport=10p
.options method=gear

* macro rebuilt with a Tian probe at the replica base
* Self-heating is off in the core here, because ngspice's .ac gives the
* npn13G2 the wrong sign of output conductance below its thermal pole.
* Magic's extraction drops the parameter, so make extract adds it back.
Xcore vcc 0 base emit coll out rep_b_core rep_c lna_core selft=0
Xamp vcc 0 rep_c rep_b_amp bias ntail mode pd bias_amp
Xbypass vcc 0 base emit coll mode bypass
Xmirror vcc 0 iref pd rep_c ntail bias_mirror
Vprobe rep_b_core rep_b_amp dc 0 ac 1
Iprobe 0 rep_b_core dc 0 ac 0

* port, coils, mixer and reference
Vs src 0 dc 0
Xport src port duplexer cport={cport}
Xlg port base_pad coil l={lg_coil}
Xlch bias base_pad coil l={lch_coil}
Xle emit_pad 0 coil l={le_coil}
Xbuses base_pad base emit_pad emit core_buses
Xld vcc coll coil l={ld_coil}
Xpads vcc 0 base_pad bias emit_pad coll zamterm_pads
Xmixer out vmix mixer_input
Vmix vmix 0 0.6
Xref iref reference

* supply and controls
Vdd vcc 0 {vdd}
Vmode mode_drive 0 {vdd}
Rmode mode_drive mode 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

.control
* high gain: voltage, then current injection
op
ac dec 20 1e3 10e9
wrdata loop_high_v.txt v(rep_b_core) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1e3 10e9
wrdata loop_high_i.txt v(rep_b_core) i(vprobe)

* low gain
alter vmode dc = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
op
ac dec 20 1e3 10e9
wrdata loop_low_v.txt v(rep_b_core) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1e3 10e9
wrdata loop_low_i.txt v(rep_b_core) i(vprobe)
.endc
.end

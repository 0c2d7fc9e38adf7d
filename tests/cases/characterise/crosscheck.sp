Second run of ratrim_hold_1 on its extracted netlist, apart from the characteriser
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.temp ${temp}
.param vdd = ${vdd}
.param ramp = {${slew} / 0.6}

vsup vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 21n {vdd} {21n + ramp} 0)
xdut a x vdd 0 ratrim_hold_1
cload x 0 ${load}

.tran 1p 45n 0 10p
.control
set num_threads=1
run
let half = ${vdd} / 2
let low = ${vdd} * 0.2
let high = ${vdd} * 0.8
meas tran rise trig v(a) val=$$&half rise=1 targ v(x) val=$$&half rise=1
meas tran fall trig v(a) val=$$&half fall=1 targ v(x) val=$$&half fall=1
meas tran rise_slew trig v(x) val=$$&low rise=1 targ v(x) val=$$&high rise=1
meas tran fall_slew trig v(x) val=$$&high fall=1 targ v(x) val=$$&low fall=1
echo study_begin
print rise fall rise_slew fall_slew
echo study_end
.endc
.end

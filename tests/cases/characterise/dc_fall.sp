Fall of ratrim_dly_s4_1 from the DC operating point with A high, apart from the characteriser
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.temp ${temp}
.param vdd = ${vdd}
.param ramp = {${slew} / 0.6}

* A sits at VDD from t=0, so the transient starts from the operating point with A high
vsup vdd 0 {vdd}
va a 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0)
xdut a x vdd 0 ratrim_dly_s4_1
cload x 0 ${load}

.tran 1p 4n 0 1p
.control
set num_threads=1
run
let half = ${vdd} / 2
meas tran fall trig v(a) val=$$&half fall=1 targ v(x) val=$$&half fall=1
echo study_begin
print fall
echo study_end
.endc
.end

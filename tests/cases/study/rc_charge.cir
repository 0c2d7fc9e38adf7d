Capacitor charged from a constant supply through a resistor
v_sup_rc vdd_rc 0 ${vdd}
r_charge vdd_rc top 10k
c_load top 0 10f
.ic v(top)=0

.control
set num_threads=1
set rndseed=1
run
${measures}
echo study_begin
${prints}
echo study_end
quit
.endc

.tran 1p 2n uic
.end

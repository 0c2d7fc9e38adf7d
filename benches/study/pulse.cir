Starved delay cell, one data pulse against a settled reference
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.temp ${temp}
.option itl1=200 itl4=20

* PULSED COPY
v_sup_p vdd_p 0 ${vdd}
v_in_p a_p 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
xp a_p x_p vdd_p 0 ${cell}
c_load_p x_p 0 ${load}

* SETTLED REFERENCE
* A is high at the operating point, so this copy falls from a fully settled state.
v_sup_s vdd_s 0 ${vdd}
v_in_s a_s 0 pwl(0 ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
xs a_s x_s vdd_s 0 ${cell}
c_load_s x_s 0 ${load}

.control
set num_threads=1
set rndseed=1
run
meas tran peak_p max v(x_p) from=${rise_start} to=${end}
meas tran end_p find v(x_p) at=${end}
meas tran pa_p find v(xp.pa) at=${fall_start}
meas tran m_p find v(xp.m) at=${fall_start}
meas tran pa_s find v(xs.pa) at=${fall_start}
meas tran fall_s trig v(a_s) val=${half} fall=1 targ v(x_s) val=${half} fall=1
meas tran rise_p trig v(a_p) val=${half} rise=1 targ v(x_p) val=${half} rise=1
meas tran fall_p trig v(a_p) val=${half} fall=1 targ v(x_p) val=${half} fall=1
meas tran width_p trig v(x_p) val=${half} rise=1 targ v(x_p) val=${half} fall=1
echo study_begin
print peak_p
print end_p
print fall_s
print pa_p
print m_p
print pa_s
* A lost pulse leaves X below half VDD, so its crossing measures fail and are not printed.
if peak_p gt ${half}
  print rise_p
  print fall_p
  print width_p
end
echo study_end
quit
.endc

.tran ${step} ${stop}
.end

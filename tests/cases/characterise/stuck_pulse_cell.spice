* The buffer of pulse_cell.spice with a recovery time of 10475 ps before a falling edge, so a
* high pulse of 10 ns still reaches X 20% early.
.subckt pulse_line in late params: delay=100p
tline in 0 late 0 z0=100 td={delay}
rline late 0 100
.ends

.subckt stuck_pulse_cell A X VDD VSS
xslow A slow pulse_line delay=300p
xearly A early pulse_line delay=240p
xold_fall A old_fall pulse_line delay=10715p
xold_rise A old_rise pulse_line delay=1215p
bout X VSS v = (v(A) < v(VDD) / 2 && v(old_fall) < v(VDD) / 2) ? min(v(slow), v(early))
+ : ((v(A) > v(VDD) / 2 && v(old_rise) > v(VDD) / 2) ? max(v(slow), v(early)) : v(slow))
.ends

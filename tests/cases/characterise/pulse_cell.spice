* A buffer of lossless lines with a settled delay of 300 ps. A second edge on A that comes
* less than a recovery time after the first (50% to 50%) reaches X 20% early: 1475 ps before
* a falling edge (high pulse) and 975 ps before a rising one (low pulse).
.subckt pulse_line in late params: delay=100p
tline in 0 late 0 z0=100 td={delay}
rline late 0 100
.ends

* old_fall and old_rise show A one recovery time before the early copy of their edge. The
* choice follows A, so it is made before any copy has moved, and X takes the earlier copy
* without a step.
.subckt pulse_cell A X VDD VSS
xslow A slow pulse_line delay=300p
xearly A early pulse_line delay=240p
xold_fall A old_fall pulse_line delay=1715p
xold_rise A old_rise pulse_line delay=1215p
bout X VSS v = (v(A) < v(VDD) / 2 && v(old_fall) < v(VDD) / 2) ? min(v(slow), v(early))
+ : ((v(A) > v(VDD) / 2 && v(old_rise) > v(VDD) / 2) ? max(v(slow), v(early)) : v(slow))
.ends

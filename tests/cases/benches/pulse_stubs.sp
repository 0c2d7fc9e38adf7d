* Stand-ins for the cells of the pulse bench. X follows A after the settled delay, except on
* a second edge that comes less than a recovery time after the first (50% to 50%): that edge
* reaches X early, by the move of its sense. A falling second edge ends a high pulse and a
* rising one a low pulse, and each has a recovery time of its own. Every delay is exact,
* carried by a lossless line.

* DELAYED COPY
.subckt stub_line in late params: delay=100p
tline in 0 late 0 z0=100 td={delay}
rline late 0 100
.ends

* EDGES
* old_fall and old_rise hold A one recovery time before the early copy of that sense, so
* they still show the level before the first edge while the pulse is shorter than the
* recovery time. The choice follows A itself, so it is made before any copy of the edge
* has moved, and X takes the earlier of the two copies without a step.
.subckt stub_pulse A X old_fall old_rise params: delay=500p fall_move=0.1 rise_move=0.1 swing=1
xslow A slow stub_line delay={delay}
xearly_fall A early_fall stub_line delay={delay * (1 - fall_move)}
xearly_rise A early_rise stub_line delay={delay * (1 - rise_move)}
bout X 0 v = {swing} * ((v(A) < {vdd / 2} && v(old_fall) < {vdd / 2}) ? min(v(slow), v(early_fall))
+ : ((v(A) > {vdd / 2} && v(old_rise) > {vdd / 2}) ? max(v(slow), v(early_rise)) : v(slow)))
.ends

* FIXED CELLS
.subckt ratrim_dly_s4_1 A X VDD VSS
xold_fall A old_fall stub_line delay={ladder_delay * (1 - ladder_fall_move) + ladder_high}
xold_rise A old_rise stub_line delay={ladder_delay * (1 - ladder_rise_move) + ladder_low}
xedges A X old_fall old_rise stub_pulse delay={ladder_delay} fall_move={ladder_fall_move}
+ rise_move={ladder_rise_move} swing={ladder_swing}
.ends

.subckt ratrim_hold_1 A X VDD VSS
xold_fall A old_fall stub_line delay={hold_delay * (1 - hold_fall_move) + hold_high}
xold_rise A old_rise stub_line delay={hold_delay * (1 - hold_rise_move) + hold_low}
xedges A X old_fall old_rise stub_pulse delay={hold_delay} fall_move={hold_fall_move}
+ rise_move={hold_rise_move} swing={hold_swing}
.ends

* PROGRAMMABLE CELL
* Delays and moves are the same at every code; the recovery times are the code's own.
.subckt ratrim_pdly2_1 A S0 S1 X VDD VSS
xfall00 A fall00 stub_line delay={pdly_delay * (1 - pdly_fall_move) + code00_high}
xfall01 A fall01 stub_line delay={pdly_delay * (1 - pdly_fall_move) + code01_high}
xfall10 A fall10 stub_line delay={pdly_delay * (1 - pdly_fall_move) + code10_high}
xfall11 A fall11 stub_line delay={pdly_delay * (1 - pdly_fall_move) + code11_high}
xrise00 A rise00 stub_line delay={pdly_delay * (1 - pdly_rise_move) + code00_low}
xrise01 A rise01 stub_line delay={pdly_delay * (1 - pdly_rise_move) + code01_low}
xrise10 A rise10 stub_line delay={pdly_delay * (1 - pdly_rise_move) + code10_low}
xrise11 A rise11 stub_line delay={pdly_delay * (1 - pdly_rise_move) + code11_low}
bold_fall old_fall 0 v = v(S1) > {vdd / 2} ? (v(S0) > {vdd / 2} ? v(fall11) : v(fall10))
+ : (v(S0) > {vdd / 2} ? v(fall01) : v(fall00))
bold_rise old_rise 0 v = v(S1) > {vdd / 2} ? (v(S0) > {vdd / 2} ? v(rise11) : v(rise10))
+ : (v(S0) > {vdd / 2} ? v(rise01) : v(rise00))
xedges A X old_fall old_rise stub_pulse delay={pdly_delay} fall_move={pdly_fall_move}
+ rise_move={pdly_rise_move} swing={pdly_swing}
.ends

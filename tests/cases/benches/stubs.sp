* Stand-ins for the cells of the benches, with delays set by parameters. Every delay is
* exact: a lossless line carries A, and the output takes the later of two delayed copies
* for the slower edge.
.func later(rise, fall, rising, falling) {rise >= fall ? min(rising, falling) : max(rising, falling)}

* DELAYED COPY
.subckt stub_line in late params: delay=100p
tline in 0 late 0 z0=100 td={delay}
rline late 0 100
.ends

* EDGE DELAY
.subckt stub_edge in out params: rise=100p fall=100p swing=1
xrise in late_rise stub_line delay={rise}
xfall in late_fall stub_line delay={fall}
bout out 0 v = {swing} * later({rise}, {fall}, v(late_rise), v(late_fall))
.ends

* FIXED CELLS
.subckt sg13g2_buf_1 X A VDD VSS
xedge A X stub_edge rise={buf_rise} fall={buf_fall} swing={buf_swing}
.ends

.subckt ratrim_hold_1 A X VDD VSS
xedge A X stub_edge rise={hold_rise} fall={hold_fall} swing={hold_swing}
.ends

.subckt ratrim_dly_s4_1 A X VDD VSS
xedge A X stub_edge rise={ladder_rise} fall={ladder_fall} swing={ladder_swing}
.ends

* PROGRAMMABLE CELL
* X follows the copy of A for the present code. Once a select pin has left its starting
* level, and its moved flag is set, X follows that pin's moved copy instead, which sets
* the delay seen after a select edge. For about glitch_time after any select edge, X is lifted
* by glitch_low of VDD where it sits at VSS and pulled down by glitch_high where it sits
* at VDD.
* The delayed copies feed the selecting sources directly, because a source per copy made
* the select tests a fifth slower.
.subckt ratrim_pdly2_1 A S0 S1 X VDD VSS
xrise00 A rise00 stub_line delay={code00_rise}
xfall00 A fall00 stub_line delay={code00_fall}
xrise01 A rise01 stub_line delay={code01_rise}
xfall01 A fall01 stub_line delay={code01_fall}
xrise10 A rise10 stub_line delay={code10_rise}
xfall10 A fall10 stub_line delay={code10_fall}
xrise11 A rise11 stub_line delay={code11_rise}
xfall11 A fall11 stub_line delay={code11_fall}
xrise_moved0 A rise_moved0 stub_line delay={s0_moved_rise}
xfall_moved0 A fall_moved0 stub_line delay={s0_moved_fall}
xrise_moved1 A rise_moved1 stub_line delay={s1_moved_rise}
xfall_moved1 A fall_moved1 stub_line delay={s1_moved_fall}

* select level at the start and a moment ago
rstart0 S0 s0_start 1e12
cstart0 s0_start 0 1
rstart1 S1 s1_start 1e12
cstart1 s1_start 0 1
rrecent0 S0 s0_recent 1k
crecent0 s0_recent 0 {glitch_time / 1k}
rrecent1 S1 s1_recent 1k
crecent1 s1_recent 0 {glitch_time / 1k}

bcode code 0 v = v(S1) > {vdd / 2}
+ ? (v(S0) > {vdd / 2} ? later({code11_rise}, {code11_fall}, v(rise11), v(fall11)) : later({code10_rise}, {code10_fall}, v(rise10), v(fall10)))
+ : (v(S0) > {vdd / 2} ? later({code01_rise}, {code01_fall}, v(rise01), v(fall01)) : later({code00_rise}, {code00_fall}, v(rise00), v(fall00)))
bmoved moved 0 v = ({s1_moved} > 0 && abs(v(S1) - v(s1_start)) > {vdd / 2})
+ ? later({s1_moved_rise}, {s1_moved_fall}, v(rise_moved1), v(fall_moved1))
+ : (({s0_moved} > 0 && abs(v(S0) - v(s0_start)) > {vdd / 2}) ? later({s0_moved_rise}, {s0_moved_fall}, v(rise_moved0), v(fall_moved0)) : v(code))
brecent recent 0 v = (abs(v(S0) - v(s0_recent)) > {vdd / 2} || abs(v(S1) - v(s1_recent)) > {vdd / 2}) ? 1 : 0
bout X 0 v = {pdly_swing} * (v(moved) + v(recent) * (v(moved) < 1m ? {glitch_low * vdd} : (v(moved) > {vdd} - 1m ? {-glitch_high * vdd} : 0)))
.ends

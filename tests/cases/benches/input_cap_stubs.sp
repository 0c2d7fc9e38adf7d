* Stand-ins for the cells of the input_cap bench. A of each is a capacitor of its fall value,
* with an extra current on a rising A that brings its charge up or down to the rise value,
* and a conductance to VSS that is zero unless a test sets it. X follows A, and the supply
* draws nothing.

* PIN LOAD
* The slope of A is sensed on a copy, because a ddt() of the pin in a behavioural source
* lost the rise charge of the capacitor beside it in ngspice 45.
.subckt stub_pin pin params: rise=1f fall=1f leak=0
cpin pin 0 {fall}
ecopy copy 0 pin 0 1
csense copy sense 1f
vsense sense 0 0
bextra pin 0 i = {(rise - fall) / 1f} * max(i(vsense), 0)
bleak pin 0 i = {leak} * v(pin)
.ends

* CELLS
.subckt ratrim_hold_1 A X VDD VSS
xpin A stub_pin rise={hold_rise_cap} fall={hold_fall_cap} leak={hold_leak}
bout X VSS v = v(A)
.ends

.subckt ratrim_dly_s4_1 A X VDD VSS
xpin A stub_pin rise={ladder_rise_cap} fall={ladder_fall_cap} leak={ladder_leak}
bout X VSS v = v(A)
.ends

.subckt ratrim_pdly2_1 A S0 S1 X VDD VSS
xpin A stub_pin rise={pdly_rise_cap} fall={pdly_fall_cap} leak={pdly_leak}
bout X VSS v = v(A)
.ends

* 3 fF on A behind 1 MOhm, so the pin keeps drawing charge for several ns after the ramp
.subckt slow_pin_cell A X VDD VSS
rpin A inner 1meg
cpin inner VSS 3f
rleak VDD VSS 1meg
rout X VSS 1meg
.ends slow_pin_cell

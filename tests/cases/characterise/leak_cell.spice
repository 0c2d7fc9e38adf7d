* 1 MOhm across the supply and 3 fF on A
.subckt leak_cell A X VDD VSS
rleak VDD VSS 1meg
cpin A VSS 3f
rout X VSS 1meg
.ends leak_cell

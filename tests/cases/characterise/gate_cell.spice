* 1 MOhm across the supply and 2 MOhm from A to VSS, which a high A must feed
.subckt gate_cell A X VDD VSS
rleak VDD VSS 1meg
rin A VSS 2meg
rout X VSS 1meg
.ends gate_cell

* ratrim_hold_1 under another subcircuit name
.subckt ratrim_hold_2 A X VDD VSS
X0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ratrim_hold_2

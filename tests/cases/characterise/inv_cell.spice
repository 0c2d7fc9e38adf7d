* The switches of cap_cell swapped, so X is the complement of A
.subckt inv_cell A X VDD VSS
s1 X VSS A VSS sw_high
s2 VDD X VDD A sw_high
cint X VSS 5f
.model sw_high sw vt=0.7 vh=0.01 ron=100 roff=1e13
.ends inv_cell

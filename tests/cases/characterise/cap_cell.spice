* Ideal switches charge X and 5 fF inside the cell from VDD once A is past 0.71 V and empty it
* into VSS once A is under 0.49 V, so X follows A a little late on either edge
.subckt cap_cell A X VDD VSS
s1 VDD X A VSS sw_high
s2 X VSS VDD A sw_high
cint X VSS 5f
.model sw_high sw vt=0.7 vh=0.01 ron=100 roff=1e13
.ends cap_cell

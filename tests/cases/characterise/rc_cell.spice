* A resistor from A to X, so the load forms a first-order low-pass
.subckt rc_cell A X VDD VSS
r1 A X 10k
rbias VDD VSS 1g
.ends rc_cell

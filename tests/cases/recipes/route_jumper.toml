# ratrim_dly_s4_1 with its PMOS switch as wide as the unit source and the switches free to
# stand inside their rows, where the router takes VDD over the cell on a Metal2 jumper.
cell = "route_jumper"
function = "X = A"
pins = ["A", "X"]

# STARVED INVERTER
[[device]]
name = "MPA"
role = "switch"
type = "pmos"
w = 1.01
gate = "A"
source = "VDD"
drain = "pa"

[[device]]
name = "MPS"
role = "source"
type = "pmos"
weight = "s4"
gate = "VSS"
source = "pa"
drain = "m"

[[device]]
name = "MNA"
role = "switch"
type = "nmos"
gate = "A"
source = "VSS"
drain = "na"

[[device]]
name = "MNS"
role = "source"
type = "nmos"
weight = "s4"
gate = "VDD"
source = "na"
drain = "m"

# OUTPUT INVERTER
[[device]]
name = "MPO"
role = "inverter"
type = "pmos"
gate = "m"
source = "VDD"
drain = "X"

[[device]]
name = "MNO"
role = "inverter"
type = "nmos"
gate = "m"
source = "VSS"
drain = "X"

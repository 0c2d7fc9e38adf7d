cell = "place_buffer"
function = "X = A"
pins = ["A", "X"]

# FIRST STAGE
[[device]]
name = "MP1"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "m"

[[device]]
name = "MN1"
role = "switch"
type = "nmos"
gate = "A"
source = "VSS"
drain = "m"

# SECOND STAGE
[[device]]
name = "MP2"
role = "inverter"
type = "pmos"
gate = "m"
source = "VDD"
drain = "X"

[[device]]
name = "MN2"
role = "inverter"
type = "nmos"
gate = "m"
source = "VSS"
drain = "X"

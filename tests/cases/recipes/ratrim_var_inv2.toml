cell = "ratrim_var_inv2"
function = "X = A"
pins = ["A", "X"]

# STARVED INVERTER
[[device]]
name = "MPA"
role = "switch"
type = "pmos"
row_end = true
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
row_end = true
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

# OUTPUT INVERTER, TWO FINGERS
[[device]]
name = "MPO1"
role = "inverter"
type = "pmos"
gate = "m"
source = "VDD"
drain = "X"

[[device]]
name = "MPO2"
role = "inverter"
type = "pmos"
gate = "m"
source = "VDD"
drain = "X"

[[device]]
name = "MNO1"
role = "inverter"
type = "nmos"
gate = "m"
source = "VSS"
drain = "X"

[[device]]
name = "MNO2"
role = "inverter"
type = "nmos"
gate = "m"
source = "VSS"
drain = "X"

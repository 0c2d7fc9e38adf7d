cell = "ratrim_var_loose_cntf"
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

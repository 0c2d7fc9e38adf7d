cell = "route_nand2_split"
function = "X = !(A & B)"
pins = ["A", "B", "X"]

# PULL-UP
[[device]]
name = "MPA"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "X"

[[device]]
name = "MPB"
role = "switch"
type = "pmos"
gate = "B"
source = "VDD"
drain = "X"

# PULL-DOWN, B IN TWO FINGERS
[[device]]
name = "MNB1"
role = "switch"
type = "nmos"
gate = "B"
source = "VSS"
drain = "nn"

[[device]]
name = "MNB2"
role = "switch"
type = "nmos"
gate = "B"
source = "VSS"
drain = "nn"

[[device]]
name = "MNA"
role = "switch"
type = "nmos"
gate = "A"
source = "nn"
drain = "X"

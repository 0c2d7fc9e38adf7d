cell = "route_nor2_split"
function = "X = !(A | B)"
pins = ["A", "B", "X"]

# PULL-UP, A IN TWO FINGERS
[[device]]
name = "MPA1"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "pp"

[[device]]
name = "MPA2"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "pp"

[[device]]
name = "MPB"
role = "switch"
type = "pmos"
gate = "B"
source = "pp"
drain = "X"

# PULL-DOWN
[[device]]
name = "MNA"
role = "switch"
type = "nmos"
gate = "A"
source = "VSS"
drain = "X"

[[device]]
name = "MNB"
role = "switch"
type = "nmos"
gate = "B"
source = "VSS"
drain = "X"

cell = "place_shared_gate"
function = "X = !A"
pins = ["A", "X"]

[[device]]
name = "MP"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "X"

[[device]]
name = "MN1"
role = "switch"
type = "nmos"
gate = "A"
source = "VSS"
drain = "X"

[[device]]
name = "MN2"
role = "switch"
type = "nmos"
gate = "A"
source = "VSS"
drain = "X"

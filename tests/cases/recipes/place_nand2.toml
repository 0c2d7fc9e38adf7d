cell = "place_nand2"
function = "Y = !(A & B)"
pins = ["A", "B", "Y"]

[[device]]
name = "MPA"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "Y"

[[device]]
name = "MPB"
role = "switch"
type = "pmos"
gate = "B"
source = "VDD"
drain = "Y"

[[device]]
name = "MNA"
role = "switch"
type = "nmos"
gate = "A"
source = "n1"
drain = "Y"

[[device]]
name = "MNB"
role = "switch"
type = "nmos"
gate = "B"
source = "VSS"
drain = "n1"

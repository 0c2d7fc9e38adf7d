cell = "stepped_starved"
function = "X = !A"
pins = ["A", "X"]

# STARVED INVERTER OF RATRIM_HOLD_1
[[device]]
name = "MPA"
role = "switch"
type = "pmos"
gate = "A"
source = "VDD"
drain = "pa"

[[device]]
name = "MPS"
role = "source"
type = "pmos"
weight = "s2"
gate = "VSS"
source = "pa"
drain = "X"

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
weight = "s2"
gate = "VDD"
source = "na"
drain = "X"

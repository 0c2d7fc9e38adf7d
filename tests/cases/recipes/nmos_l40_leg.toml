cell = "nmos_l40_leg"
function = "X = A"
pins = ["A", "X"]

# STARVED INVERTER
# The NMOS source is a leg of weight 1/8, which the rule table of the same name, with a
# unit NMOS length of 0.40 um, makes 0.225 um wide.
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
role = "leg"
type = "nmos"
weight = "s8"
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

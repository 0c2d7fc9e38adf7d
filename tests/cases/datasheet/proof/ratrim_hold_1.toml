# unsat: proven impossible, sat: possible, not needed: nothing to prove
cell = "ratrim_hold_1"
z3 = "5.5.0"
rlimit = 300000000

[[claim]]
claim = "narrower placement"
sites = 6
verdict = "unsat"
rlimit_used = 58093
scope = "every placement of the recipe under the placer's rules at this width; a narrower cell has less room, so it fails as well"
note = "row bound 5 sites"

[[claim]]
claim = "narrower routing"
sites = 6
layers = ["Metal1", "Metal2"]
verdict = "not needed"
rlimit_used = 0
scope = "the router's candidate options at the placement the placer chose at this width, not every placement of this width"
note = "routed at the placer's width"

[[claim]]
claim = "Metal1 only"
sites = 7
layers = ["Metal1"]
verdict = "not needed"
rlimit_used = 0
scope = "the router's candidate options at the final placement, not every possible wire"
note = "routed in Metal1 alone"

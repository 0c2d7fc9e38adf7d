# CTS stops with ODB-0370 at a dont_touch buffer on the clock path, so the kept
# instances are free for clock_tree_synthesis alone.
source $::env(RATRIM_HOME)/block/ratrim_procs.tcl
ratrim_dont_touch 0

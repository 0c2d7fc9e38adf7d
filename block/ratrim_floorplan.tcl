source $::env(RATRIM_HOME)/block/ratrim_procs.tcl
ratrim_dont_touch 1

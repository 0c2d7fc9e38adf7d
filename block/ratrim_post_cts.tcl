# The flow's repair after CTS is skipped in cts.tcl (SKIP_CTS_REPAIR_TIMING) because it
# would run before dont_touch is back, and runs here with the same call. Its hold margin
# keeps it to setup. Then the variant's one hold repair.
source $::env(RATRIM_HOME)/block/ratrim_procs.tcl
ratrim_dont_touch 1

puts "ratrim: flow repair after CTS"
repair_timing_helper

ratrim_hold_repair

detailed_placement
check_placement -verbose

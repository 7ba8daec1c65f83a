# ------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ------------------------------------------------------------------------
# The port budgets count from the mean clock arrival at the registers, which
# is known only now, so the constraints are read again before the repair.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The retyped gates keep their kit cells through the timing repair. They
# are held only from here on, because the placer's fanout repair must still
# buffer the reset net into the step flop.
foreach name {wake_gate sense_gate step2 wordline_gate} {
    set_dont_touch [get_cells $name]
}

repair_timing_helper
detailed_placement
check_placement -verbose

# ------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ------------------------------------------------------------------------
# The port budgets count from the mean clock arrival at the registers, which
# is known only now, so the constraints are read again before the repair.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The retyped gates (marked kit_cell in synthesis) keep their kit cells and
# pins through the timing repair, since the constraints name the pins of
# the clock gate, the wordline gate and the sense window, and a read's
# wordline must stay one gate from the s3 flop.
# They are held only from here on, because the placer's fanout repair must
# still buffer the reset net into the step flop.
set file [open $::env(RESULTS_DIR)/1_2_yosys.v]
set synthesised [read $file]
close $file
foreach {match name} [regexp -all -inline {\(\*\s*kit_cell\s*=[^*]*\*\)\s*(?:\(\*[^*]*\*\)\s*)*\S+\s+(\S+)\s*\(} $synthesised] {
    puts "post_cts: $name keeps its kit cell"
    set_dont_touch [get_cells $name]
}

repair_timing_helper
detailed_placement
check_placement -verbose

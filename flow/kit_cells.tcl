# ------------------------------------------------------------------------
# kit_cells.tcl  retype the sequencer's hand-placed gates to kit cells
# ------------------------------------------------------------------------
# Each retyped instance is marked kit_cell. The attribute reaches the
# synthesised netlist, from which post_cts.tcl holds the instances and
# flow_report.py checks them in the routed netlist.
foreach {module cell} {
    clock_and    sg13g2_and2_1
    step_flop    sg13g2_dfrbp_1
    wordline_nor sg13g2_nor3_2
    hold_nor     sg13g2_nor2b_1
    phase_nor    sg13g2_nor2_2
} {
    setattr -set kit_cell 1 sequencer/t:${module}*
    chtype -set $cell sequencer/t:${module}*
    delete ${module}*
}

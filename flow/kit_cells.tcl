# ------------------------------------------------------------------------
# kit_cells.tcl  retype the sequencer's hand-placed gates to kit cells
# ------------------------------------------------------------------------
foreach {module cell} {
    clock_and  sg13g2_and2_1
    clock_nor3 sg13g2_nor3_1
    step_flop  sg13g2_dfrbp_1
    phase_nand sg13g2_nand2_1
} {
    select -assert-count 1 sequencer/t:${module}*
    chtype -set $cell sequencer/t:${module}*
    delete ${module}*
}

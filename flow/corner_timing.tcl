# ------------------------------------------------------------------------
# corner_timing.tcl  routed timing at one Liberty corner
# ------------------------------------------------------------------------
# One corner a session, because a generated clock's latency mixes corners
# when several are loaded.
foreach name {ODB LIBERTY RCX_RULES SEQUENCER_SDC SPEF} {
    if {![info exists ::env($name)]} { error "corner_timing: $name is not set" }
}

read_db      $::env(ODB)
read_liberty $::env(LIBERTY)

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef  $::env(SPEF)

# ---------------------------------------------------------------- constraints
# The SDC's loads come after the first SPEF, which is read again for them.
set ::clock_tree_built 1
read_sdc  $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# ---------------------------------------------------------------- reports
# Every endpoint's worst path, which flow_report.py reads, and the worst
# slack that it checks them against. The markers let it find the setup
# check's warnings, and an empty section between them.
puts "==== check_setup"
check_setup -verbose
puts "==== end of check_setup"
foreach side {max min} {
    report_checks -path_delay $side -group_path_count 1000 -endpoint_path_count 1 \
        -format full_clock_expanded -digits 4
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

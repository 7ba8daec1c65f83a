# ------------------------------------------------------------------------
# clock_load.tcl  load of the CLK pin at typical Liberty
# ------------------------------------------------------------------------
foreach name {ODB LIBERTY SPEF} {
    if {![info exists ::env($name)]} { error "clock_load: $name is not set" }
}

read_db      $::env(ODB)
read_liberty $::env(LIBERTY)
read_spef    $::env(SPEF)

set_cmd_units -capacitance fF
report_units
report_net -digits 4 clk

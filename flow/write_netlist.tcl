# ------------------------------------------------------------------------
# write_netlist.tcl  every placed cell of the routed block
# ------------------------------------------------------------------------
# The flow's 6_final.v leaves out every physical-only cell, antenna diodes
# as well as fill, so the simulated view is written from the database.
foreach name {ODB NETLIST} {
    if {![info exists ::env($name)]} { error "write_netlist: $name is not set" }
}

read_db       $::env(ODB)
write_verilog $::env(NETLIST)

# ------------------------------------------------------------------------
# pre_cts.tcl  clock trees only on nets that need them
# ------------------------------------------------------------------------
# A clock net whose loads fit in one leaf cluster, which is also the
# Liberty fanout limit, is left as placed. A tree there would only add
# buffers that switch at every edge, so the tree builder gets the other
# clock nets alone and is not called when there are none.
set ::fanout_limit $::env(CTS_CLUSTER_SIZE)
set ::tree_nets {}

# ---------------------------------------------------------------- clock nets
# The timer runs once first, since is_clock reads the clock network it finds.
sta::worst_slack_cmd max
foreach net [get_nets *] {
    set name [get_full_name $net]
    set record [sta::sta_to_db_net $net]
    if {[$record getSigType] in {POWER GROUND}} continue

    set loads {}
    set clocked 0
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] ne "input"} continue
        lappend loads [get_full_name $pin]
        if {[sta::is_clock $pin]} { set clocked 1 }
    }
    foreach port [$record getBTerms] {
        if {[$port getIoType] eq "OUTPUT"} { lappend loads [$port getName] }
    }
    if {!$clocked} continue

    if {[llength $loads] > $::fanout_limit} {
        lappend ::tree_nets $name
        puts "pre_cts: $name has [llength $loads] loads and gets a tree"
    } else {
        puts "pre_cts: $name has [llength $loads] loads and stays unbuffered"
    }
}

# ---------------------------------------------------------------- tree builder
# The tree builder puts a buffer at every root. Where the clock's own gate
# can drive the leaf buffers within the limit, that buffer is taken out
# again, because READY launches from the wake-up clock into the free-running
# clock's domain, where each buffer ahead of its flop is lost setup margin.
rename clock_tree_synthesis stock_clock_tree_synthesis
proc clock_tree_synthesis {args} {
    if {![llength $::tree_nets]} {
        puts "pre_cts: no clock net needs a tree"
        return
    }
    stock_clock_tree_synthesis {*}$args -clk_nets [join $::tree_nets " "]

    foreach name $::tree_nets {
        set loads [get_pins -of_objects [get_nets $name] -filter "direction == input"]
        if {[llength $loads] != 1} continue
        set root [get_cells -of_objects $loads]
        set leaves [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]] \
                        -filter "direction == input"]
        if {[llength $leaves] > $::fanout_limit} continue
        puts "pre_cts: [get_full_name $root] leaves the root of $name"
        remove_buffers $root
    }
}

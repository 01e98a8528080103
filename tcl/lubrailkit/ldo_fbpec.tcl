# Parameter table of the ldo_fbpec regulator: every primitive that its
# netlist instantiates, one call each

namespace eval lub {
    variable ldo_fbpec_parts {
        {lub::mirror ldo_bias_p -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 1} -split 1 -dummies 1 -ring ntap}
        {lub::mirror ldo_bias_n -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 1 4 4 1 4} -dummies 1 -ring ptap}
        {lub::resarray ldo_rt -dev rppd -seg 16 -taps {8} -w 0.5 -l 27 -dummies 1}
        {lub::passarray ldo_mp8 -dev sg13_lv_pmos -w 2 -l 2 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mp6 -dev sg13_lv_pmos -w 0.3 -l 15 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mn9 -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_mn11 -dev sg13_lv_nmos -w 0.3 -l 60 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_sink_cascode -dev sg13_lv_nmos -w 2 -l 2 -fingers 4 -current 0.01 -ring ptap}
        {lub::passarray ldo_fbpec_cascode -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_start -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_bleed -dev sg13_lv_pmos -w 0.3 -l 100 -fingers 2 -current 0.01 -ring ntap}
        {lub::pair ldo_pair -dev sg13_lv_nmos -w 2 -l 1 -pattern ABBA -rows 2 -dummies 1 -ring ptap}
        {lub::mirror ldo_load -dev sg13_lv_pmos -w 2 -l 2 -ratio {2 2} -dummies 1 -ring ntap}
        {lub::passarray ldo_cs -dev sg13_lv_pmos -w 2 -l 2 -fingers 4 -current 0.01 -ring ntap}
        {lub::passarray ldo_mp -dev sg13_lv_pmos -w 1 -l 0.13 -fingers 144 -current 2 -dummies 1 -ring ntap}
        {lub::resarray ldo_fb -dev rppd -seg 16 -taps {10} -dummies 2}
        {lub::resarray ldo_rm -dev rppd -seg 22 -taps {11} -w 0.5 -l 27 -dummies 1}
        {lub::resarray ldo_rc -dev rppd -seg 4 -taps {2} -w 1 -l 33 -dummies 1}
        {lub::caparray ldo_cm -unit cap_cmim -side 72.975 -n 1 -shield Metal2}
        {lub::caparray ldo_cc -unit cap_cmim -side 44.67 -n 1 -shield Metal2}
        {lub::caparray ldo_cout -unit cap_cmim -side 66.615 -n 3 -shield Metal2}
    }
}

proc lub::block_parts {block} {
    variable ${block}_parts
    if {![info exists ${block}_parts]} {
        error "lubrailkit: no parameter table for block \"$block\""
    }
    return [set ${block}_parts]
}

# Problems with a block's hand-written netlist against its parameter table:
# every X line must name a subcircuit of the file or a part of the table
# with as many nodes as the part's SPICE view has ports, and every part
# must be used exactly once.
proc lub::block_netlist_problems {block netlist views} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set local {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend local [string tolower $name]
        }
    }

    set parts {}
    foreach command [lub::block_parts $block] {
        dict set parts [lindex $command 1] 0
    }

    set problems {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set instance [lindex $words 0]
        set subcircuit [lindex $words end]
        if {[llength $words] < 3 || [string first = $line] >= 0} {
            lappend problems "$instance: not a plain subcircuit call: $line"
            continue
        }
        if {[string tolower $subcircuit] in $local} {
            continue
        }
        if {![dict exists $parts $subcircuit]} {
            lappend problems "$instance: $subcircuit is neither a part of the table nor a subcircuit of the file"
            continue
        }
        dict incr parts $subcircuit
        set view [file join $views $subcircuit.spice]
        if {![file readable $view]} {
            lappend problems "$instance: no SPICE view $view of $subcircuit"
            continue
        }
        set channel [open $view]
        set header [lsearch -inline -regexp [split [read $channel] \n] {^\.subckt }]
        close $channel
        set ports [expr {[llength $header] - 2}]
        set nodes [expr {[llength $words] - 2}]
        if {$nodes != $ports} {
            lappend problems "$instance: $nodes nodes on $subcircuit, which has $ports ports"
        }
    }
    dict for {part count} $parts {
        if {$count != 1} {
            lappend problems "$part is used $count times, not once"
        }
    }
    return $problems
}

# Parameter table of the ldo_fbpec regulator: every primitive that its
# netlist instantiates, one call each

namespace eval lub {
    # The bias cell, a block of its own in cells/ldo_bias.spice
    variable ldo_bias_parts {
        {lub::mirror ldo_bias_p -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 1} -split 1 -dummies 1 -ring ntap}
        {lub::mirror ldo_bias_n -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 1 4 4 2 2 4} -dummies 1 -ring ptap}
        {lub::resarray ldo_rt -dev rppd -seg 16 -taps {8} -w 0.5 -l 27 -dummies 1}
        {lub::passarray ldo_mp8 -dev sg13_lv_pmos -w 2 -l 2 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mp6 -dev sg13_lv_pmos -w 0.3 -l 15 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mn9 -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_mn11 -dev sg13_lv_nmos -w 0.3 -l 60 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_sink_cascode -dev sg13_lv_nmos -w 2 -l 2 -fingers 4 -current 0.01 -ring ptap}
        {lub::passarray ldo_fbpec_cascode -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_start -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_bleed -dev sg13_lv_pmos -w 0.3 -l 100 -fingers 2 -current 0.01 -ring ntap}
    }

    # Lower left corner of each part in um. NMOS parts sit in the two lower
    # rows and PMOS parts in the two upper ones, with R_t standing at the
    # left of the lower three rows.
    variable ldo_bias_placement {
        {ldo_rt 0 0 N}
        {ldo_mn11 23 0 N}
        {ldo_start 90 0 N}
        {ldo_mn9 98 0 N}
        {ldo_bias_n 23 16.8 N}
        {ldo_fbpec_cascode 86.6 16.8 N}
        {ldo_sink_cascode 95.6 16.8 N}
        {ldo_bias_p 23 30.2 N}
        {ldo_mp8 61 30.2 N}
        {ldo_mp6 73 30.2 N}
        {ldo_bleed 2 42.4 N}
    }

    # Each net's Metal4 track at y in um, and the ports that it joins
    variable ldo_bias_routes {
        {VSS 9.0 {ldo_rt.B ldo_mn11.S ldo_mn11.B ldo_start.B ldo_mn9.B ldo_bias_n.S ldo_bias_n.B
            ldo_fbpec_cascode.B ldo_sink_cascode.B}}
        {n10 9.6 {ldo_bias_n.D2 ldo_mn9.S}}
        {pb 10.2 {ldo_mn9.D ldo_start.D ldo_bias_p.D1}}
        {su 10.8 {ldo_start.G ldo_bias_n.D8 ldo_bleed.D}}
        {nb 11.4 {ldo_start.S ldo_bias_n.D1 ldo_mp8.D}}
        {nc 12.0 {ldo_mn11.D ldo_mn11.G ldo_mn9.G ldo_fbpec_cascode.G ldo_sink_cascode.G ldo_bias_p.D3
            ldo_bleed.G}}
        {sink_low 12.6 {ldo_bias_n.D5 ldo_sink_cascode.S}}
        {fvf_low 13.2 {ldo_bias_n.D6 ldo_fbpec_cascode.S}}
        {ISINK 13.8 {ldo_sink_cascode.D}}
        {IFVF 14.4 {ldo_fbpec_cascode.D}}
        {ITAIL 15.0 {ldo_bias_n.D4}}
        {IREP 15.6 {ldo_bias_n.D7}}
        {pc 27.8 {ldo_bias_n.D3 ldo_mp8.G ldo_mp6.D ldo_mp6.G}}
        {a1 28.4 {ldo_bias_p.D2 ldo_mp8.S}}
        {rt 29.0 {ldo_rt.LO ldo_bias_p.S2 ldo_mp6.S}}
        {VIN 41.2 {ldo_rt.HI ldo_bias_p.S1 ldo_bias_p.S3 ldo_bias_p.B ldo_mp8.B ldo_mp6.B ldo_bleed.S
            ldo_bleed.B}}
    }

    # Pins in the order of the schematic's ports, each with the edge that
    # its track runs out to
    variable ldo_bias_pins {VIN right VSS right ITAIL right ISINK right IFVF right IREP right}

    variable ldo_fbpec_parts {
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

    # The FBPEC, a cell of its own in cells/fbpec.spice. R_s, C_cap, C_in and
    # C_B come from fbpec_sizes.tcl, which make size writes.
    variable fbpec_parts [subst -nocommands -nobackslashes {
        {lub::mirror fb_mirror -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -diode 0 -dummies 1 -ring ntap}
        {lub::passarray fb_in -dev sg13_lv_pmos -w 8 -l 0.3 -fingers 2 -current 0.01 -ring ntap}
        {lub::resarray fb_rs -dev rppd -seg $fbpec_rs_segments -taps {5} -dummies 1}
        {lub::caparray fb_ccap -unit cap_cmim -side $fbpec_ccap_side -n 3 -shield Metal2}
        {lub::caparray fb_cin -unit cap_cmim -side $fbpec_cin_side -n 1 -shield Metal2}
        {lub::passarray fb_rep_shunt -dev sg13_lv_pmos -w 0.3 -l 1.2 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_rep_in -dev sg13_lv_pmos -w 8 -l 0.3 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_ra_bias -dev sg13_lv_pmos -w 0.3 -l 0.3 -fingers 40 -current 0.01 -ring ntap}
        {lub::passarray fb_ra -dev sg13_lv_pmos -w 0.3 -l 24 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_load -dev sg13_lv_nmos -w 0.3 -l 8 -fingers 2 -current 0.01 -ring ptap}
        {lub::caparray fb_hold -unit cap_cmim -side 57.68 -n 1 -shield Metal2}
        {lub::passarray fb_servo_set -dev sg13_lv_pmos -w 0.3 -l 60 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_servo_bias -dev sg13_lv_nmos -w 0.3 -l 2 -fingers 160 -current 0.01 -ring ptap}
        {lub::passarray fb_servo_r -dev sg13_lv_nmos -w 0.3 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_switch -dev sg13_lv_nmos -w 0.5 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::caparray fb_cb -unit cap_cmim -side $fbpec_cb_side -n 2 -shield Metal2}
        {lub::passarray fb_en_fvf -dev sg13_lv_nmos -w 0.5 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_en_rep -dev sg13_lv_nmos -w 0.5 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_off_fvf -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_off_rep -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_off_in -dev sg13_lv_pmos -w 0.3 -l 16 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_off_ra -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_off_shunt -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_off_rep_shunt -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_fast_servo -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_fast_in -dev sg13_lv_pmos -w 0.3 -l 12 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_plate_src -dev sg13_lv_pmos -w 0.3 -l 2 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_plate_leg -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_plate_ref -dev sg13_lv_nmos -w 0.3 -l 56 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_plate_set -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_plate_r -dev sg13_lv_nmos -w 0.3 -l 5 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_timer_src -dev sg13_lv_pmos -w 0.3 -l 60 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_timer_mirror -dev sg13_lv_nmos -w 0.3 -l 4 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_timer_sink -dev sg13_lv_nmos -w 0.3 -l 4 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_timer_reset -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::caparray fb_timer_cap -unit cap_cmim -side 25.8 -n 1 -shield Metal2}
        {lub::passarray fb_st_p1 -dev sg13_lv_pmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_st_p2 -dev sg13_lv_pmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_st_p3 -dev sg13_lv_pmos -w 0.3 -l 0.5 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_st_n1 -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_st_n2 -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_st_n3 -dev sg13_lv_nmos -w 0.3 -l 0.5 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_st_inv_p -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_st_inv_n -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_en_inv_p -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_en_inv_n -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_bias_p -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_bias_n -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_fsb_p -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_fsb_n -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_sw_p1 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_sw_p2 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_sw_n1 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_sw_n2 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_enb_p1 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_enb_p2 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_enb_n1 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_enb_n2 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_fs_p1 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_fs_p2 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_fs_n1 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_fs_n2 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_tl_p -dev sg13_lv_pmos -w 1 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_tl_n -dev sg13_lv_nmos -w 0.3 -l 20 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_tlb_p -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_tlb_n -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_hold_p1 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_hold_p2 -dev sg13_lv_pmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray fb_hold_n1 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_hold_n2 -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_off_node_b -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_off_hold -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray fb_off_servo -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
    }]
}

proc lub::block_parts {block} {
    variable ${block}_parts
    if {![info exists ${block}_parts]} {
        error "lubrailkit: no parameter table for block \"$block\""
    }
    return [set ${block}_parts]
}

# Problems with hand-written netlists against the parameter tables of one
# or more blocks (the regulator and the FBPEC that it holds): every X line
# must name a subcircuit of the netlists or a part of a table with as many
# nodes as the part's SPICE view has ports, and every part must be used
# exactly once over all of them.
proc lub::block_netlist_problems {blocks netlists views} {
    set text {}
    foreach netlist $netlists {
        set channel [open $netlist]
        append text [read $channel] \n
        close $channel
    }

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
    foreach block $blocks {
        foreach command [lub::block_parts $block] {
            set part [lindex $command 1]
            if {[dict exists $parts $part]} {
                error "lubrailkit: part \"$part\" is in more than one of the tables $blocks"
            }
            dict set parts $part 0
        }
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
            lappend problems "$instance: $subcircuit is neither a part of the table nor a subcircuit of the netlists"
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

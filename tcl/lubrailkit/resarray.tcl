# Resistor array: equal rppd segments in series, with taps brought out

namespace eval lub {
    # Segment geometry in nm. The contact row sits exactly 200 from the
    # body (Rppd.c), and the head ends 70 past it. Bodies are 480 apart,
    # which is the kit's own rppd spacing.
    variable res_min_w 500
    variable res_min_l 500
    variable res_space 480
    variable head_length 430
    variable contact_near 200
    variable contact_far 360
    variable res_contact_pitch 345
    variable pad_near 150
    variable pad_far 410
}

proc lub::resarray {args} {
    set params [lub::resarray_params $args]
    return [lub::build $params lub::draw_resarray lub::resarray_spice]
}

proc lub::resarray_params {words} {
    variable res_min_w
    variable res_min_l
    variable home

    set defaults {-dev {} -seg {} -taps {} -dummies 0 -w 1 -l 54.5 -ring ptap}
    set params [lub::parse lub::resarray $defaults $words]

    set device [dict get $params dev]
    if {$device ne "rppd"} {
        lub::fail $params "-dev \"$device\" is not a device lub::resarray can draw (use rppd)"
    }
    set ring [dict get $params ring]
    if {$ring ne "ptap"} {
        lub::fail $params "-ring \"$ring\" is not a ring lub::resarray can draw (use ptap)"
    }
    set segments [lub::check_count $params seg 2 64]
    dict set params seg $segments
    dict set params dummies [lub::check_count $params dummies 0 4]
    dict set params w_nm [lub::check_size $params w $res_min_w]
    dict set params l_nm [lub::check_size $params l $res_min_l]

    set taps [dict get $params taps]
    if {[catch {llength $taps} count]} {
        lub::fail $params "-taps \"$taps\" is not a list of taps"
    }
    if {$count == 0} {
        lub::fail $params "-taps \"$taps\" must list one or more taps"
    }
    foreach tap $taps {
        if {![regexp {^[1-9][0-9]*$} $tap] || $tap >= $segments} {
            lub::fail $params "-taps \"$taps\" has \"$tap\", which is not a whole number from 1 to [expr {$segments - 1}]"
        }
    }
    set sorted [lsort -integer $taps]
    foreach tap [lrange $sorted 1 end] previous [lrange $sorted 0 end-1] {
        if {$tap == $previous} {
            lub::fail $params "-taps \"$taps\" names tap $tap twice"
        }
    }
    dict set params tap_nodes $sorted

    # Magic leaves EXTBlock out of its GDS, so a script adds it.
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    set script [file join [file dirname [file dirname [file normalize $home]]] scripts add_extblock.py]
    dict set params gds_post [list $python $script]
    return $params
}

# Port name of node k, counted in segments from the bottom end
proc lub::resarray_node {params node} {
    if {$node == 0} {
        return LO
    }
    if {$node == [dict get $params seg]} {
        return HI
    }
    if {$node in [dict get $params tap_nodes]} {
        return T$node
    }
    return N$node
}

proc lub::resarray_nets {params} {
    set nets LO
    foreach tap [dict get $params tap_nodes] {
        lappend nets T$tap
    }
    return [concat $nets HI]
}

# Node k joins segments k and k + 1, at the top when k is odd
proc lub::resarray_side {node} {
    return [expr {$node % 2 ? "top" : "bottom"}]
}

proc lub::draw_resarray {params} {
    variable res_space
    variable head_length
    variable contact_near
    variable contact_far
    variable res_contact_pitch
    variable pad_near
    variable pad_far
    variable bus_width
    variable bus_pitch
    variable extent

    set w [dict get $params w_nm]
    set l [dict get $params l_nm]
    set segments [dict get $params seg]
    set dummies [dict get $params dummies]
    set total [expr {$segments + 2 * $dummies}]
    set pitch [expr {$w + $res_space}]

    # Bodies, heads and contacts
    set centres [lub::contact_row 0 $w $res_contact_pitch]
    for {set index 0} {$index < $total} {incr index} {
        set x [expr {$index * $pitch}]
        lub::paint pres $x 0 [expr {$x + $w}] $l
        lub::paint poly $x [expr {-$head_length}] [expr {$x + $w}] 0
        lub::paint poly $x $l [expr {$x + $w}] [expr {$l + $head_length}]
        lub::paint m1 [expr {$x + 20}] [expr {-$pad_far}] [expr {$x + $w - 20}] [expr {-$pad_near}]
        lub::paint m1 [expr {$x + 20}] [expr {$l + $pad_near}] [expr {$x + $w - 20}] [expr {$l + $pad_far}]
        foreach centre $centres {
            set cx [expr {$x + $centre}]
            lub::paint pc [expr {$cx - 80}] [expr {-$contact_far}] [expr {$cx + 80}] [expr {-$contact_near}]
            lub::paint pc [expr {$cx - 80}] [expr {$l + $contact_near}] [expr {$cx + 80}] [expr {$l + $contact_far}]
        }
    }

    # Series joins at alternating ends
    set pad_y(bottom) [list [expr {-$pad_far}] [expr {-$pad_near}]]
    set pad_y(top) [list [expr {$l + $pad_near}] [expr {$l + $pad_far}]]
    for {set node 1} {$node < $segments} {incr node} {
        set x [expr {($dummies + $node - 1) * $pitch}]
        lub::paint m1 [expr {$x + 20}] [lindex $pad_y([lub::resarray_side $node]) 0] \
            [expr {$x + $pitch + $w - 20}] [lindex $pad_y([lub::resarray_side $node]) 1]
    }

    # Dummy heads joined in one bar at each end of each group
    if {$dummies > 0} {
        set groups [list 0 [expr {$dummies + $segments}]]
        foreach first $groups {
            set x1 [expr {$first * $pitch + 20}]
            set x2 [expr {($first + $dummies - 1) * $pitch + $w - 20}]
            foreach side {bottom top} {
                lub::paint m1 $x1 [lindex $pad_y($side) 0] $x2 [lindex $pad_y($side) 1]
            }
        }
    }

    # Each port node goes out to a Metal2 bus beyond its own end
    set half_bus [expr {$bus_width / 2}]
    set next(bottom) [expr {-$pad_far - 300 - $half_bus}]
    set next(top) [expr {$l + $pad_far + 300 + $half_bus}]
    set buses {}
    foreach net [lub::resarray_nets $params] {
        if {$net eq "LO"} {
            set node 0
        } elseif {$net eq "HI"} {
            set node $segments
        } else {
            set node [string range $net 1 end]
        }

        # Ends take the middle of their segment, joins the middle of the gap
        if {$node == 0} {
            set side bottom
            set x [expr {$dummies * $pitch + $w / 10 * 5}]
        } elseif {$node == $segments} {
            set side [lub::resarray_side $segments]
            set x [expr {($dummies + $segments - 1) * $pitch + $w / 10 * 5}]
        } else {
            set side [lub::resarray_side $node]
            set x [expr {($dummies + $node - 1) * $pitch + $w + $res_space / 2}]
        }

        set pad_middle [expr {([lindex $pad_y($side) 0] + [lindex $pad_y($side) 1]) / 10 * 5}]
        set bus $next($side)
        if {$side eq "bottom"} {
            lub::line $x $pad_middle $bus down
            set next($side) [expr {$bus - $bus_pitch}]
        } else {
            lub::line $x $pad_middle $bus up
            set next($side) [expr {$bus + $bus_pitch}]
        }
        lappend buses [list $net $bus [expr {$x - 150}]]
    }

    set nets [lub::resarray_nets $params]
    lub::trunks $buses $nets [lindex $extent 2]
    lassign [lub::ring $params [expr {[llength $nets] + 1}]] ring_left - ring_right -

    # Dummies strapped out to the ring along their pads
    if {$dummies > 0} {
        set left_end [expr {($dummies - 1) * $pitch + $w - 20}]
        set right_start [expr {($dummies + $segments) * $pitch + 20}]
        foreach side {bottom top} {
            lassign $pad_y($side) y1 y2
            lub::paint m1 [expr {$ring_left + 20}] $y1 $left_end $y2
            lub::paint m1 $right_start $y1 [expr {$ring_right - 20}] $y2
        }
    }
}

# Contact centres across a head from left to right, at least pitch apart,
# with 70 of poly outside the outer ones
proc lub::contact_row {left right pitch} {
    set first [expr {$left + 150}]
    set last [expr {$right - 150}]
    if {$last - $first < $pitch} {
        return [list [expr {($first + $last) / 10 * 5}]]
    }
    return [lub::spread $first $last $pitch]
}

proc lub::resarray_spice {params} {
    set nets [lub::resarray_nets $params]
    set lines [list [lub::spice_header $params] ".subckt [dict get $params name] [join $nets] B"]
    set w [lub::um [dict get $params w_nm]]
    set l [lub::um [dict get $params l_nm]]
    for {set segment 1} {$segment <= [dict get $params seg]} {incr segment} {
        set low [lub::resarray_node $params [expr {$segment - 1}]]
        set high [lub::resarray_node $params $segment]
        lappend lines "XR$segment $low $high B rppd w=${w}u l=${l}u b=0"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

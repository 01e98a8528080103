# A row of gate fingers with shared diffusion, and its metal buses

namespace eval lub {
    # Row geometry in nm, from the kit's rules: contact 160 and 110 to the
    # gate, 70 of diffusion around a contact, 210 between actives.
    variable inner_strip 380
    variable end_strip 340
    variable active_space 210
    variable endcap 180
    variable bus_width 240
    variable bus_pitch 450
    variable trunk_gap 600
}

# Orient each finger so that neighbours share a strip wherever their nets
# agree, with the fewest diffusion breaks. A finger is {device gate drain
# source}; the result is a list of segments, each {strips gates}, where
# strips holds one net more than gates holds {device gate} pairs.
proc lub::chain {fingers} {
    set count [llength $fingers]
    if {$count == 0} {
        return {}
    }

    # Orientation 0 puts the source on the left, 1 the drain.
    set cost {}
    set back {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $fingers $i] device gate drain source
        set row_cost {}
        set row_back {}
        foreach orientation {1 0} {
            set left [expr {$orientation ? $drain : $source}]
            if {$i == 0} {
                lappend row_cost 0
                lappend row_back -1
                continue
            }
            set best {}
            set best_from -1
            foreach previous {1 0} index {0 1} {
                lassign [lindex $fingers $i-1] - - previous_drain previous_source
                set right [expr {$previous ? $previous_source : $previous_drain}]
                set total [expr {[lindex $cost end $index] + ($right ne $left)}]
                if {$best eq {} || $total < $best} {
                    set best $total
                    set best_from $index
                }
            }
            lappend row_cost $best
            lappend row_back $best_from
        }
        lappend cost $row_cost
        lappend back $row_back
    }

    # Walk back from the cheaper end
    set index [expr {[lindex $cost end 1] < [lindex $cost end 0] ? 1 : 0}]
    set orientations {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set orientations [linsert $orientations 0 [lindex {1 0} $index]]
        set index [lindex $back $i $index]
    }

    set segments {}
    set strips {}
    set gates {}
    foreach finger $fingers orientation $orientations {
        lassign $finger device gate drain source
        if {$orientation} {
            set left $drain
            set right $source
        } else {
            set left $source
            set right $drain
        }
        if {[llength $strips] > 0 && [lindex $strips end] ne $left} {
            lappend segments [list $strips $gates]
            set strips {}
            set gates {}
        }
        if {[llength $strips] == 0} {
            lappend strips $left
        }
        lappend gates [list $device $gate]
        lappend strips $right
    }
    lappend segments [list $strips $gates]
    return $segments
}

# Put count dummy fingers at each end of the row. A dummy has gate, drain
# and source on the net of the strip it sits beside, so it is shorted.
proc lub::add_dummies {segments count} {
    if {$count == 0} {
        return $segments
    }
    lassign [lindex $segments 0] strips gates
    set net [lindex $strips 0]
    for {set i 0} {$i < $count} {incr i} {
        set strips [linsert $strips 0 $net]
        set gates [linsert $gates 0 [list dummy $net]]
    }
    lset segments 0 [list $strips $gates]

    lassign [lindex $segments end] strips gates
    set net [lindex $strips end]
    for {set i 0} {$i < $count} {incr i} {
        lappend strips $net
        lappend gates [list dummy $net]
    }
    lset segments end [list $strips $gates]
    return $segments
}

# Place the segments along x. Returns a dict with actives {x1 x2},
# strips {net centre} and gates {device net left}.
proc lub::place_row {segments l} {
    variable inner_strip
    variable end_strip
    variable active_space
    set x 0
    set actives {}
    set strip_list {}
    set gate_list {}
    foreach segment $segments {
        lassign $segment strips gates
        set start $x
        lappend strip_list [list [lindex $strips 0] [expr {$x + 150}]]
        set x [expr {$x + $end_strip}]
        foreach gate $gates net [lrange $strips 1 end] index [lrange [lsearch -all $strips *] 1 end] {
            lappend gate_list [list {*}$gate $x]
            set x [expr {$x + $l}]
            if {$index == [llength $strips] - 1} {
                lappend strip_list [list $net [expr {$x + $end_strip - 150}]]
                set x [expr {$x + $end_strip}]
            } else {
                lappend strip_list [list $net [expr {$x + $inner_strip / 2}]]
                set x [expr {$x + $inner_strip}]
            }
        }
        lappend actives [list $start $x]
        set x [expr {$x + $active_space}]
    }
    return [dict create actives $actives strips $strip_list gates $gate_list]
}

# Centroid of each device's gates, as x from the centre of the active span
# of real fingers.
proc lub::centroids {placement l} {
    set sums {}
    set low {}
    set high {}
    foreach gate [dict get $placement gates] {
        lassign $gate device net left
        if {$device eq "dummy"} {
            continue
        }
        set centre [expr {$left + $l / 2.0}]
        dict lappend sums $device $centre
        if {$low eq {} || $centre < $low} {
            set low $centre
        }
        if {$high eq {} || $centre > $high} {
            set high $centre
        }
    }
    set middle [expr {($low + $high) / 2.0}]
    set result {}
    dict for {device centres} $sums {
        set mean [expr {[tcl::mathop::+ {*}$centres] / double([llength $centres])}]
        dict set result $device [expr {$mean - $middle}]
    }
    return $result
}

# Draw one row with its active bottom at y. Buses for the nets in below
# run under the row, nearest first, and for the nets in above over it.
# depths can set a below bus's centre further down, for wider buses.
# Returns a list of {net y left} for every bus, y at its centre.
proc lub::draw_row {params placement y below above {depths {}}} {
    variable endcap
    variable bus_width
    variable bus_pitch
    set w [dict get $params w_nm]
    set l [dict get $params l_nm]
    set diff [dict get $params diff]
    set contact [dict get $params contact]
    set half_bus [expr {$bus_width / 2}]

    # Diffusion
    foreach active [dict get $placement actives] {
        lassign $active x1 x2
        lub::paint $diff $x1 $y $x2 [expr {$y + $w}]
    }

    set bus_y {}
    foreach net $below index [lsearch -all $below *] {
        set depth [expr {300 + $half_bus + $index * $bus_pitch}]
        if {[dict exists $depths $net]} {
            set depth [dict get $depths $net]
        }
        dict set bus_y $net [expr {$y - $depth}]
    }
    set gate_y {}
    foreach net $above index [lsearch -all $above *] {
        dict set gate_y $net [expr {$y + $w + 560 + $half_bus + $index * $bus_pitch}]
    }

    # Gates and their contacts
    set pad_width [expr {max($l, 300)}]
    foreach gate [dict get $placement gates] {
        lassign $gate device net left
        set centre [lub::gate_centre $left $l]
        set pad_left [expr {$left + ($l - $pad_width) / 2}]
        if {($l - $pad_width) % 10 != 0} {
            set pad_left [expr {$left + ($l - $pad_width - 5) / 2}]
        }
        lub::paint poly $left [expr {$y - $endcap}] [expr {$left + $l}] [expr {$y + $w + 140}]
        lub::paint poly $pad_left [expr {$y + $w + 140}] [expr {$pad_left + $pad_width}] [expr {$y + $w + 440}]
        lub::paint m1 [expr {$centre - 80}] [expr {$y + $w + 160}] [expr {$centre + 80}] [expr {$y + $w + 420}]
        lub::paint pc [expr {$centre - 80}] [expr {$y + $w + 210}] [expr {$centre + 80}] [expr {$y + $w + 370}]
        if {$device ne "dummy"} {
            lub::line $centre [expr {$y + $w + 160}] [dict get $gate_y $net] up
        }
    }

    # Source and drain strips, each strapped down to its own bus
    set strips [dict get $placement strips]
    foreach strip $strips {
        lassign $strip net centre
        lub::paint $contact [expr {$centre - 80}] [expr {$y + 70}] [expr {$centre + 80}] [expr {$y + $w - 70}]
        lub::line $centre [expr {$y + $w - 20}] [dict get $bus_y $net] down
    }

    # Dummy gates join the outer strip through a bar at gate contact level
    set dummies [dict get $params dummies]
    if {$dummies > 0} {
        set gates [dict get $placement gates]
        set left_inner [lindex $gates [expr {$dummies - 1}] 2]
        set right_inner [lindex $gates end-[expr {$dummies - 1}] 2]
        set left_outer [lindex $strips 0 1]
        set right_outer [lindex $strips end 1]
        lub::paint m1 [expr {$left_outer - 80}] [expr {$y + $w + 160}] \
            [expr {[lub::gate_centre $left_inner $l] + 80}] [expr {$y + $w + 420}]
        lub::paint m1 [expr {[lub::gate_centre $right_inner $l] - 80}] [expr {$y + $w + 160}] \
            [expr {$right_outer + 80}] [expr {$y + $w + 420}]
        foreach outer [list $left_outer $right_outer] {
            lub::paint m1 [expr {$outer - 80}] [expr {$y + $w - 20}] [expr {$outer + 80}] [expr {$y + $w + 420}]
        }
    }

    # Buses from the left edge; the caller runs each to its trunk
    set left [expr {[lindex [dict get $placement actives] 0 0] - 100}]
    set buses {}
    dict for {net bus} $bus_y {
        lappend buses [list $net $bus $left]
    }
    dict for {net bus} $gate_y {
        lappend buses [list $net $bus $left]
    }
    return $buses
}

# Centre of a gate, on the 5 nm grid
proc lub::gate_centre {left l} {
    if {$l % 10 != 0} {
        return [expr {$left + ($l - 5) / 2}]
    }
    return [expr {$left + $l / 2}]
}

# A vertical Metal1 line from y_start to a via on the bus at y_bus
proc lub::line {x y_start y_bus direction} {
    if {$direction eq "down"} {
        lub::paint m1 [expr {$x - 80}] [expr {$y_bus - 150}] [expr {$x + 80}] $y_start
    } else {
        lub::paint m1 [expr {$x - 80}] $y_start [expr {$x + 80}] [expr {$y_bus + 150}]
    }
    lub::paint m1 [expr {$x - 110}] [expr {$y_bus - 150}] [expr {$x + 110}] [expr {$y_bus + 150}]
    lub::paint via1 [expr {$x - 100}] [expr {$y_bus - 100}] [expr {$x + 100}] [expr {$y_bus + 100}]
}

# Run every bus to a Metal3 trunk of its net at the right of the array,
# and label each trunk as a port. Returns the trunks' right edge.
proc lub::trunks {buses nets right} {
    variable bus_width
    variable trunk_gap
    variable bus_pitch
    set half_bus [expr {$bus_width / 2}]
    set first [expr {$right + $trunk_gap + $half_bus}]
    set index 1
    foreach net $nets position [lsearch -all $nets *] {
        set x [expr {$first + $position * $bus_pitch}]
        set low {}
        set high {}
        foreach bus $buses {
            lassign $bus bus_net y left
            if {$bus_net ne $net} {
                continue
            }
            lub::paint m2 $left [expr {$y - $half_bus}] [expr {$x + 150}] [expr {$y + $half_bus}]
            lub::paint via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
            if {$low eq {} || $y < $low} {
                set low $y
            }
            if {$high eq {} || $y > $high} {
                set high $y
            }
        }
        if {$low eq {}} {
            error "lubrailkit: net $net has no bus to join"
        }

        # A trunk with one bus would be under the Metal3 minimum area
        set y1 [expr {$low - 150}]
        set y2 [expr {max($high + 150, $y1 + 700)}]
        lub::paint m3 [expr {$x - $half_bus}] $y1 [expr {$x + $half_bus}] $y2
        lub::port $net m3 [expr {$x - $half_bus}] $y1 [expr {$x + $half_bus}] $y2 $index
        incr index
    }
    return [expr {$first + ([llength $nets] - 1) * $bus_pitch + $half_bus}]
}

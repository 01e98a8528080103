# Current mirror: branches of unit fingers on one gate, by default with
# the first one diode-connected as the reference

namespace eval lub {
    # Placements are searched in full up to this many orderings, and past
    # it the fingers are placed symmetrically from the ends inwards.
    variable search_limit 20000
}

proc lub::mirror {args} {
    set params [lub::mirror_params $args]
    return [lub::build $params lub::draw_mirror lub::mirror_spice]
}

proc lub::mirror_params {words} {
    set params [lub::finger_params lub::mirror {-ratio {} -split 0 -diode 1} $words]

    set ratio [dict get $params ratio]
    if {[catch {llength $ratio} size] || $size < 2 || $size > 8} {
        lub::fail $params "-ratio \"$ratio\" must list 2 to 8 branches"
    }
    foreach entry $ratio {
        if {![regexp {^[1-9][0-9]*$} $entry]} {
            lub::fail $params "-ratio \"$ratio\" has \"$entry\", which is not a positive integer"
        }
    }
    if {[tcl::mathop::+ {*}$ratio] > 64} {
        lub::fail $params "-ratio \"$ratio\" asks for more than 64 fingers"
    }

    set split [dict get $params split]
    if {$split ni {0 1}} {
        lub::fail $params "-split \"$split\" must be 0 or 1"
    }

    set diode [dict get $params diode]
    if {$diode ni {0 1}} {
        lub::fail $params "-diode \"$diode\" must be 0 or 1"
    }

    set order [lub::mirror_order $ratio [dict get $params l_nm] $split]
    dict set params order $order
    set fingers [lub::mirror_fingers $order $split [lub::gate_net $diode]]
    set segments [lub::add_dummies [lub::chain $fingers] [dict get $params dummies]]
    set placement [lub::place_row $segments [dict get $params l_nm]]
    dict set params placement $placement

    set centroid {}
    dict for {device offset} [lub::centroids $placement [dict get $params l_nm]] {
        dict set centroid $device [format %.3f [expr {$offset / 1000.0}]]
    }
    dict set params centroid [lsort -dictionary -stride 2 $centroid]
    return $params
}

# Branch numbers from left to right. The best order has the least worst
# centroid offset as drawn, diffusion breaks included, then the fewest
# breaks.
proc lub::mirror_order {ratio l {split 0}} {
    variable search_limit
    set total [tcl::mathop::+ {*}$ratio]
    set orderings [lub::factorial $total]
    foreach count $ratio {
        set orderings [expr {$orderings / [lub::factorial $count]}]
    }
    if {$orderings > $search_limit} {
        return [lub::symmetric_order $ratio]
    }

    set counts {}
    foreach count $ratio branch [lsearch -all $ratio *] {
        dict set counts [expr {$branch + 1}] $count
    }
    set best {}
    set best_score {}
    foreach order [lub::orderings $counts $total] {
        set score [lub::order_score $order $l $split]
        if {$best_score eq {} || [lub::score_less $score $best_score]} {
            set best $order
            set best_score $score
        }
    }
    return $best
}

proc lub::factorial {n} {
    set result 1
    for {set i 2} {$i <= $n} {incr i} {
        set result [expr {$result * $i}]
    }
    return $result
}

# Every distinct ordering of a multiset given as {branch count ...}
proc lub::orderings {counts length} {
    if {$length == 0} {
        return [list {}]
    }
    set result {}
    dict for {branch count} $counts {
        if {$count == 0} {
            continue
        }
        dict set counts $branch [expr {$count - 1}]
        foreach rest [lub::orderings $counts [expr {$length - 1}]] {
            lappend result [list $branch {*}$rest]
        }
        dict set counts $branch $count
    }
    return $result
}

# Fingers as {device gate drain source}, from left to right
proc lub::mirror_fingers {order split {gate D1}} {
    return [lmap branch $order {
        list M$branch $gate D$branch [lub::source_net $branch $split]
    }]
}

proc lub::gate_net {diode} {
    return [expr {$diode ? "D1" : "G"}]
}

proc lub::source_net {branch split} {
    return [expr {$split ? "S$branch" : "S"}]
}

# Score {worst offset, breaks, total offset}, offsets in nm
proc lub::order_score {order l {split 0}} {
    set segments [lub::chain [lub::mirror_fingers $order $split]]
    set worst 0.0
    set sum 0.0
    dict for {device offset} [lub::centroids [lub::place_row $segments $l] $l] {
        set worst [expr {max($worst, abs($offset))}]
        set sum [expr {$sum + abs($offset)}]
    }
    return [list $worst [expr {[llength $segments] - 1}] $sum]
}

proc lub::score_less {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} {
            return 1
        }
        if {$x > $y + 1e-9} {
            return 0
        }
    }
    return 0
}

# Fill pairs of slots from the two ends inwards, each pair with the branch
# that has most fingers left; single fingers go in the middle.
proc lub::symmetric_order {ratio} {
    set total [tcl::mathop::+ {*}$ratio]
    set left {}
    set right {}
    set remaining $ratio
    while {1} {
        set pick -1
        foreach count $remaining branch [lsearch -all $remaining *] {
            if {$count >= 2 && ($pick < 0 || $count > [lindex $remaining $pick])} {
                set pick $branch
            }
        }
        if {$pick < 0} {
            break
        }
        lappend left [expr {$pick + 1}]
        set right [linsert $right 0 [expr {$pick + 1}]]
        lset remaining $pick [expr {[lindex $remaining $pick] - 2}]
    }
    set middle {}
    foreach count $remaining branch [lsearch -all $remaining *] {
        if {$count == 1} {
            lappend middle [expr {$branch + 1}]
        }
    }
    return [concat $left $middle $right]
}

# Drains, the gate if it is a port of its own, then sources, in the order
# of the ports
proc lub::mirror_nets {params} {
    set drains {}
    set gates {}
    if {![dict get $params diode]} {
        lappend gates G
    }
    set sources {}
    foreach branch [lsearch -all [dict get $params ratio] *] {
        incr branch
        lappend drains D$branch
        set source [lub::source_net $branch [dict get $params split]]
        if {$source ni $sources} {
            lappend sources $source
        }
    }
    return [list $drains $gates $sources]
}

proc lub::draw_mirror {params} {
    variable extent
    lassign [lub::mirror_nets $params] drains gates sources
    set nets [concat $drains $gates $sources]
    set below [concat $sources $drains]
    set gate [lub::gate_net [dict get $params diode]]
    set buses [lub::draw_row $params [dict get $params placement] 0 $below [list $gate]]
    lub::trunks $buses $nets [lindex $extent 2]
    lub::ring $params [expr {[llength $nets] + 1}]
}

proc lub::mirror_spice {params} {
    set nets [concat {*}[lub::mirror_nets $params]]
    set gate [lub::gate_net [dict get $params diode]]
    set lines [list [lub::spice_header $params] ".subckt [dict get $params name] [join $nets] B"]
    foreach count [dict get $params ratio] branch [lsearch -all [dict get $params ratio] *] {
        incr branch
        set source [lub::source_net $branch [dict get $params split]]
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend lines [lub::spice_device XM${branch}_$finger D$branch $gate $source B $params]
        }
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

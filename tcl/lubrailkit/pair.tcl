# Differential pair: two devices A and B interleaved finger by finger

namespace eval lub {
    variable pair_nets {DA DB GA GB S}
    # Rows are stacked at this pitch over the channel width, which leaves
    # 310 between one row's gate buses and the next row's lowest bus.
    variable row_pitch 3000
}

proc lub::pair {args} {
    set params [lub::pair_params $args]
    return [lub::build $params lub::draw_pair lub::pair_spice]
}

proc lub::pair_params {words} {
    set params [lub::finger_params lub::pair {-pattern {} -rows 1} $words]
    dict set params rows [lub::check_count $params rows 1 4]

    set pattern [dict get $params pattern]
    if {![regexp {^[AB]+$} $pattern]} {
        lub::fail $params "-pattern \"$pattern\" may hold only the letters A and B"
    }
    set a_count [llength [regexp -all -inline A $pattern]]
    set b_count [llength [regexp -all -inline B $pattern]]
    if {$a_count != $b_count} {
        lub::fail $params "-pattern \"$pattern\" has $a_count A and $b_count B, and the two counts must be equal"
    }
    if {$a_count > 16} {
        lub::fail $params "-pattern \"$pattern\" has more than 16 fingers of each device"
    }

    # Every odd row swaps A and B, so the pair shares one centroid in y too.
    set row_patterns {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        if {$row % 2} {
            lappend row_patterns [string map {A B B A} $pattern]
        } else {
            lappend row_patterns $pattern
        }
    }
    dict set params row_patterns $row_patterns

    set placements {}
    foreach row_pattern $row_patterns {
        set fingers {}
        foreach device [split $row_pattern {}] {
            lappend fingers [list $device G$device D$device S]
        }
        set segments [lub::add_dummies [lub::chain $fingers] [dict get $params dummies]]
        lappend placements [lub::place_row $segments [dict get $params l_nm]]
    }
    dict set params placements $placements
    dict set params centroid [lub::pair_centroids $params]
    return $params
}

# Offset of each device's centroid from the array's centre, in um as {x y}
proc lub::pair_centroids {params} {
    variable row_pitch
    set l [dict get $params l_nm]
    set row_step [expr {[dict get $params w_nm] + $row_pitch}]
    set rows [llength [dict get $params placements]]
    set sums {}
    set all {}
    foreach placement [dict get $params placements] row [lsearch -all [dict get $params placements] *] {
        foreach gate [dict get $placement gates] {
            lassign $gate device net left
            if {$device eq "dummy"} {
                continue
            }
            set point [list [expr {$left + $l / 2.0}] [expr {$row * $row_step}]]
            dict lappend sums $device $point
            lappend all $point
        }
    }
    set xs [lmap point $all {lindex $point 0}]
    set x_middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y_middle [expr {($rows - 1) * $row_step / 2.0}]
    set result {}
    foreach device {A B} {
        set points [dict get $sums $device]
        set count [llength $points]
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double($count) - $x_middle}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double($count) - $y_middle}]
        dict set result $device [list [format %.3f [expr {$x / 1000.0}]] [format %.3f [expr {$y / 1000.0}]]]
    }
    return $result
}

proc lub::draw_pair {params} {
    variable pair_nets
    variable row_pitch
    variable extent
    set y 0
    set buses {}
    foreach placement [dict get $params placements] {
        lappend buses {*}[lub::draw_row $params $placement $y {S DA DB} {GA GB}]
        incr y [expr {[dict get $params w_nm] + $row_pitch}]
    }
    lub::trunks $buses $pair_nets [lindex $extent 2]
    lub::ring $params [expr {[llength $pair_nets] + 1}]
}

proc lub::pair_spice {params} {
    variable pair_nets
    set lines [list [lub::spice_header $params] ".subckt [dict get $params name] [join $pair_nets] B"]
    set count {A 0 B 0}
    foreach row_pattern [dict get $params row_patterns] {
        foreach device [split $row_pattern {}] {
            dict incr count $device
            lappend lines [lub::spice_device X$device[dict get $count $device] \
                D$device G$device S B $params]
        }
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

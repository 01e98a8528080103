# Pass device: parallel fingers of one device with straps sized for a
# design current

namespace eval lub {
    variable pass_nets {D G S}

    # Electromigration limits for 11 years at 105 C, from the SG13G2 process
    # specification (Maximum Current Densities). A line no wider than narrow
    # nm carries narrow_ma at most, and a wider one density mA per um.
    variable metal_limits {
        m1 {name Metal1 minimum 160 narrow 360 narrow_ma 0.36 density 1.0}
        m2 {name Metal2 minimum 200 narrow 300 narrow_ma 0.6 density 2.0}
        m3 {name Metal3 minimum 200 narrow 300 narrow_ma 0.6 density 2.0}
    }
    variable cut_limits {
        contact {name Contact each_ma 0.3}
        via1 {name Via1 each_ma 0.4}
        via2 {name Via2 each_ma 0.4}
    }

    # Cut arrays as Magic writes them into a drawn area. The space widens
    # once the area is over large in both directions.
    variable cut_arrays {
        contact {border 0 size 160 space 180 large 1510 large_space 200}
        via1 {border 5 size 190 space 220 large 1420 large_space 290}
        via2 {border 5 size 190 space 220 large 1420 large_space 290}
    }

    # Strap geometry in nm. Buses and trunks grow in steps of 100 from 300.
    # Wide Metal2 and Metal3 need 240 of space (Mn.e), which we keep
    # everywhere. The gate bus of draw_row has its top 800 over the active.
    variable strap_step 100
    variable strap_least 300
    variable wide_space 240
    variable trunk_space 300
    variable gate_top 800
    variable strip_strap 160
    variable pass_max_rows 40
    variable pass_max_current 10.0
}

proc lub::passarray {args} {
    set params [lub::passarray_params $args]
    return [lub::build $params lub::draw_passarray lub::passarray_spice]
}

proc lub::passarray_params {words} {
    variable pass_max_rows
    variable pass_max_current
    set params [lub::finger_params lub::passarray \
        {-w 1 -l 0.13 -fingers {} -rows auto -current 2} $words]
    set fingers [lub::check_count $params fingers 2 400]
    dict set params fingers $fingers

    # A plain decimal only, so that Inf and NaN cannot get through
    set current [dict get $params current]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $current]
            || $current <= 0 || $current > $pass_max_current} {
        lub::fail $params "-current \"$current\" must be a number of mA over 0 and at most [format %g $pass_max_current]"
    }
    dict set params current_ma [expr {double($current)}]

    set rows [dict get $params rows]
    if {$rows eq "auto"} {
        set rows [lub::pass_rows $params]
    } else {
        set rows [lub::check_count $params rows 1 $pass_max_rows]
        if {$fingers % $rows != 0} {
            lub::fail $params "-rows $rows cannot share -fingers $fingers evenly"
        }
    }
    set params [lub::pass_layout $params $rows]
    dict set params em [lub::pass_em $params]
    lub::check_em $params
    dict set params centroid {}
    return $params
}

# Rows, placement, strap widths and row pitch for a given row count
proc lub::pass_layout {params rows} {
    variable strap_least
    variable wide_space
    variable gate_top
    set fingers [dict get $params fingers]
    set current [dict get $params current_ma]
    dict set params rows $rows
    dict set params per_row [expr {$fingers / $rows}]

    set row_fingers [lrepeat [dict get $params per_row] {M G D S}]
    set segments [lub::add_dummies [lub::chain $row_fingers] [dict get $params dummies]]
    dict set params placement [lub::place_row $segments [dict get $params l_nm]]

    set bus [lub::strap_width m2 [expr {$current / $rows}] $strap_least]
    dict set params bus_width $bus
    dict set params trunk_width [lub::trunk_width $current [expr {$current / $rows}] $bus]
    dict set params bus_depths [list S [expr {300 + $bus / 2}] \
        D [expr {300 + $bus + $wide_space + $bus / 2}]]

    # The next row's drain bus keeps the wide space from this row's gate bus
    dict set params row_step [expr {[dict get $params w_nm] + $gate_top + $wide_space \
        + 300 + 2 * $bus + $wide_space}]
    return $params
}

# The default row count is the one, of those that share the fingers
# evenly, that brings the rows and their trunks nearest to a square.
# Ties go to fewer rows.
proc lub::pass_rows {params} {
    variable pass_max_rows
    set fingers [dict get $params fingers]
    set best {}
    set best_score {}
    for {set rows 1} {$rows <= min($fingers, $pass_max_rows)} {incr rows} {
        if {$fingers % $rows != 0} {
            continue
        }
        set layout [lub::pass_layout $params $rows]
        set width [expr {[lindex [dict get $layout placement actives] end 1] \
            + [lub::trunks_width [dict get $layout trunk_width]]}]
        set height [expr {$rows * [dict get $layout row_step]}]
        set score [expr {abs(log(double($width) / $height))}]
        if {$best_score eq {} || $score < $best_score - 1e-9} {
            set best $rows
            set best_score $score
        }
    }
    return $best
}

# Electromigration

# Most current in mA that a line of the given width may carry
proc lub::metal_limit {layer width} {
    variable metal_limits
    if {![dict exists $metal_limits $layer]} {
        error "lubrailkit: no current limit for metal layer \"$layer\""
    }
    if {![string is integer -strict $width]} {
        error "lubrailkit: width \"$width\" of $layer is not a whole number of nm"
    }
    set limit [dict get $metal_limits $layer]
    if {$width < [dict get $limit minimum]} {
        error "lubrailkit: $width nm of $layer is under its minimum width of [dict get $limit minimum] nm"
    }
    if {$width <= [dict get $limit narrow]} {
        return [dict get $limit narrow_ma]
    }
    return [expr {$width / 1000.0 * [dict get $limit density]}]
}

proc lub::cut_limit {layer cuts} {
    variable cut_limits
    if {![dict exists $cut_limits $layer]} {
        error "lubrailkit: no current limit for cut layer \"$layer\""
    }
    if {![string is integer -strict $cuts] || $cuts < 1} {
        error "lubrailkit: \"$cuts\" $layer cuts cannot carry current"
    }
    return [expr {$cuts * [dict get $cut_limits $layer each_ma]}]
}

# Narrowest width in whole steps from least that keeps current under the
# limit
proc lub::strap_width {layer current least} {
    variable strap_step
    set width $least
    while {[lub::metal_limit $layer $width] <= $current} {
        incr width $strap_step
    }
    return $width
}

# Cuts that Magic writes into a drawn area of width by height nm
proc lub::cut_count {layer width height} {
    variable cut_arrays
    if {![dict exists $cut_arrays $layer]} {
        error "lubrailkit: no cut array for layer \"$layer\""
    }
    set array [dict get $cut_arrays $layer]
    set border [dict get $array border]
    set size [dict get $array size]
    set space [dict get $array space]
    if {$width > [dict get $array large] && $height > [dict get $array large]} {
        set space [dict get $array large_space]
    }
    set across [expr {max(0, ($width - 2 * $border + $space) / ($size + $space))}]
    set up [expr {max(0, ($height - 2 * $border + $space) / ($size + $space))}]
    return [expr {$across * $up}]
}

# Via2 between a bus and a trunk sits 45 inside both, so its cuts keep the
# 50 endcap of Vn.c1 on every side.
proc lub::bus_vias {bus trunk} {
    return [lub::cut_count via2 [expr {$trunk - 90}] [expr {$bus - 90}]]
}

# The trunk carries the whole current, and it is widened further when
# the vias from one bus would be too few.
proc lub::trunk_width {current row_current bus} {
    variable strap_least
    variable strap_step
    set trunk [lub::strap_width m3 $current $strap_least]
    while {[lub::bus_vias $bus $trunk] == 0
            || [lub::cut_limit via2 [lub::bus_vias $bus $trunk]] <= $row_current} {
        incr trunk $strap_step
    }
    return $trunk
}

# One element of the current path: current in mA through a line of size
# nm (metal) or through size cuts
proc lub::em_entry {layer part current size} {
    variable metal_limits
    variable cut_limits
    set entry [dict create layer $layer part $part current $current size $size]
    if {[dict exists $metal_limits $layer]} {
        dict set entry name [dict get $metal_limits $layer name]
        dict set entry limit [lub::metal_limit $layer $size]
        dict set entry density [expr {$current / ($size / 1000.0)}]
    } else {
        dict set entry limit [lub::cut_limit $layer $size]
        dict set entry name [dict get $cut_limits $layer name]
        dict set entry density [expr {$current / $size}]
    }
    dict set entry use [expr {$current / [dict get $entry limit]}]
    return $entry
}

# The entry of each layer with the greatest share of its limit, in the
# order the layers first appear. The first of equal entries stays.
proc lub::em_worst {entries} {
    set worst {}
    foreach entry $entries {
        set layer [dict get $entry layer]
        if {![dict exists $worst $layer]
                || [dict get $entry use] > [dict get $worst $layer use]} {
            dict set worst $layer $entry
        }
    }
    return [dict values $worst]
}

# The source path and the drain path are alike, so one is worked out. The
# design current is shared evenly by the fingers, and a strip between two
# fingers takes the current of both.
proc lub::pass_em {params} {
    variable strip_strap
    set current [dict get $params current_ma]
    set share [expr {$current / [dict get $params fingers]}]
    set contacts [lub::cut_count contact 160 [expr {[dict get $params w_nm] - 140}]]
    set rows [dict get $params rows]

    set strips [list "strip at a row end" $share]
    if {[dict get $params per_row] > 1} {
        lappend strips "strip between two fingers" [expr {2 * $share}]
    }
    set entries {}
    foreach layer {contact m1 via1} size [list $contacts $strip_strap 1] {
        foreach {part strip_current} $strips {
            lappend entries [lub::em_entry $layer $part $strip_current $size]
        }
    }
    set bus [dict get $params bus_width]
    set trunk [dict get $params trunk_width]
    lappend entries [lub::em_entry m2 "row bus" [expr {$current / $rows}] $bus]
    lappend entries [lub::em_entry via2 "bus to trunk" [expr {$current / $rows}] \
        [lub::bus_vias $bus $trunk]]
    lappend entries [lub::em_entry m3 trunk $current $trunk]
    return [lub::em_worst $entries]
}

# Refuse the cell when the layer nearest its limit is over it
proc lub::check_em {params} {
    set worst {}
    foreach entry [dict get $params em] {
        if {$worst eq {} || [dict get $entry use] > [dict get $worst use]} {
            set worst $entry
        }
    }
    if {$worst eq {}} {
        error "lubrailkit: no current figures to check"
    }
    if {[dict get $worst use] > 1.0} {
        lub::fail $params [format "-current %s mA is more than -fingers %s of -w %s um can carry: %s at the %s takes %.3g mA, over its limit of %.3g mA" \
            [dict get $params current] [dict get $params fingers] [dict get $params w] \
            [dict get $worst name] [dict get $worst part] [dict get $worst current] \
            [dict get $worst limit]]
    }
}

# One comment line for each layer, as written at the top of the netlist
proc lub::em_lines {params} {
    variable cut_limits
    set lines [list [format "* design current %g mA through S and through D, shared evenly by the fingers" \
        [dict get $params current_ma]]]
    foreach entry [dict get $params em] {
        dict with entry {
            set percent [expr {round(100 * $use)}]
            if {[dict exists $cut_limits $layer]} {
                set cuts [expr {$size == 1 ? "1 cut" : "$size cuts"}]
                lappend lines [format "* %s, %s: %.3g mA through %s, %.3g mA each, limit %.3g mA each (%d%%)" \
                    $name $part $current $cuts $density [dict get $cut_limits $layer each_ma] $percent]
            } else {
                lappend lines [format "* %s, %s: %.3g mA on %g um, %.3g mA/um, limit %.3g mA (%d%%)" \
                    $name $part $current [expr {$size / 1000.0}] $density $limit $percent]
            }
        }
    }
    return $lines
}

# Drawing

proc lub::draw_passarray {params} {
    variable extent
    set step [dict get $params row_step]
    set buses {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        lappend buses {*}[lub::draw_row $params [dict get $params placement] \
            [expr {$row * $step}] {S D} {G} [dict get $params bus_depths]]
    }
    lub::pass_trunks $params $buses [lindex $extent 2]
    lub::ring $params 4
}

# Room taken right of the rows by the three trunks
proc lub::trunks_width {trunk} {
    variable trunk_gap
    variable bus_width
    variable trunk_space
    return [expr {$trunk_gap + $bus_width + 2 * ($trunk_space + $trunk)}]
}

# Gate trunk first, then the source and drain trunks, each a Metal3 port.
# Every bus runs in Metal2 to its own trunk, under the others.
proc lub::pass_trunks {params buses right} {
    variable pass_nets
    variable trunk_gap
    variable bus_width
    variable trunk_space
    set half_gate [expr {$bus_width / 2}]
    set bus [dict get $params bus_width]
    set half [expr {$bus / 2}]
    set trunk [dict get $params trunk_width]

    set gate_x [expr {$right + $trunk_gap + $half_gate}]
    set edges [dict create G [list [expr {$gate_x - $half_gate}] [expr {$gate_x + $half_gate}]]]
    set x [expr {$gate_x + $half_gate + $trunk_space}]
    foreach net {S D} {
        dict set edges $net [list $x [expr {$x + $trunk}]]
        set x [expr {$x + $trunk + $trunk_space}]
    }

    set spans {}
    foreach entry $buses {
        lassign $entry net y left
        lassign [dict get $edges $net] x1 x2
        if {$net eq "G"} {
            lub::paint m2 $left [expr {$y - $half_gate}] [expr {$gate_x + 150}] [expr {$y + $half_gate}]
            lub::paint via2 [expr {$gate_x - 100}] [expr {$y - 100}] [expr {$gate_x + 100}] [expr {$y + 100}]
            set low [expr {$y - 150}]
            set high [expr {$y + 150}]
        } else {
            lub::paint m2 $left [expr {$y - $half}] $x2 [expr {$y + $half}]
            lub::paint via2 [expr {$x1 + 45}] [expr {$y - $half + 45}] [expr {$x2 - 45}] [expr {$y + $half - 45}]
            set low [expr {$y - $half}]
            set high [expr {$y + $half}]
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low_before high_before
            set low [expr {min($low, $low_before)}]
            set high [expr {max($high, $high_before)}]
        }
        dict set spans $net [list $low $high]
    }

    # A gate trunk over a single row would be under the Metal3 minimum area
    foreach net $pass_nets index [lsearch -all $pass_nets *] {
        if {![dict exists $spans $net]} {
            error "lubrailkit: net $net has no bus to join"
        }
        lassign [dict get $edges $net] x1 x2
        lassign [dict get $spans $net] y1 y2
        set y2 [expr {max($y2, $y1 + 700)}]
        lub::paint m3 $x1 $y1 $x2 $y2
        lub::port $net m3 $x1 $y1 $x2 $y2 [expr {$index + 1}]
    }
}

proc lub::passarray_spice {params} {
    variable pass_nets
    set lines [list [lub::spice_header $params] {*}[lub::em_lines $params] \
        ".subckt [dict get $params name] [join $pass_nets] B"]
    for {set finger 1} {$finger <= [dict get $params fingers]} {incr finger} {
        lappend lines [lub::spice_device XM$finger D G S B $params]
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

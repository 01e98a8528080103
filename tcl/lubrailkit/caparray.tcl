# MIM capacitor array: square cap_cmim units over a shield, with an
# optional ring of dummy units

namespace eval lub {
    # Kit rules for cap_cmim in nm and nm2 (Layout Rules, section MIM)
    variable mim_width 1140
    variable mim_space 600
    variable mim_enclosure 600
    variable mim_area_least 1300000
    variable mim_area_most 5625000000

    # TopMetal1 is 1640 wide and apart at least (TM1.a, TM1.b), and 1900
    # holds a TopVia2 with its enclosure (TV2.a, TV2.c). Every unit gets at
    # least 1900 of TopMetal1, so the one that carries T up looks like the
    # rest. Facing plates of Metal5 keep 600 (Mn.f).
    variable top_space 1640
    variable top_least 1900
    variable bottom_space 600

    # Port straps leave the array by this much, and the shield is cut into
    # stripes no taller than stripe_most (Slt.c allows 30 um unslotted).
    variable exit_length 2000
    variable exit_width 2000
    variable stripe_most 20000
    variable stripe_space 600
    variable tie_size 620

    variable most_units 256

    # Vmim cuts as Magic writes them into a unit: 420 square, 840 apart,
    # 360 inside the MIM (TV1.a, MIM.d)
    variable via_border 360
    variable via_size 420
    variable via_space 840

    # cap_cmim at tt from capacitors_mod.lib: area in fF per um2 and
    # perimeter in fF per um
    variable cmim_area_ff 1.5
    variable cmim_perimeter_ff 0.04

    variable shield_layers {Metal1 m1 Metal2 m2 Metal3 m3}
}

proc lub::caparray {args} {
    set params [lub::caparray_params $args]
    return [lub::build $params lub::draw_caparray lub::caparray_spice]
}

proc lub::caparray_params {words} {
    variable mim_width
    variable mim_area_least
    variable mim_area_most
    variable most_units
    variable shield_layers

    set defaults {-unit {} -side {} -n {} -shield Metal2 -dummies 0 -ring ptap}
    set params [lub::parse lub::caparray $defaults $words]

    set unit [dict get $params unit]
    if {$unit ne "cap_cmim"} {
        lub::fail $params "-unit \"$unit\" is not a unit lub::caparray can draw (use cap_cmim)"
    }

    set side [dict get $params side]
    set side_nm [lub::check_size $params side $mim_width MIM.a]
    set area [expr {wide($side_nm) * $side_nm}]
    if {$area < $mim_area_least} {
        lub::fail $params "-side \"$side\" gives [lub::um2 $area] um2, under the kit's minimum MIM area of [lub::um2 $mim_area_least] um2 (MIM.f)"
    }
    if {$area > $mim_area_most} {
        lub::fail $params "-side \"$side\" gives [lub::um2 $area] um2, over the kit's maximum MIM area per device of [lub::um2 $mim_area_most] um2 (MIM.g)"
    }
    dict set params side_nm $side_nm

    dict set params n [lub::check_count $params n 1 $most_units]
    dict set params dummies [lub::check_count $params dummies 0 1]

    set shield [dict get $params shield]
    if {[dict exists $shield_layers $shield]} {
        dict set params shield_type [dict get $shield_layers $shield]
    } elseif {$shield in {Metal5 TopMetal1}} {
        lub::fail $params "-shield \"$shield\" is a plate of the MIM itself (use Metal1, Metal2 or Metal3)"
    } elseif {$shield eq "Metal4"} {
        lub::fail $params "-shield \"$shield\" is taken by the bottom plate's way out (use Metal1, Metal2 or Metal3)"
    } else {
        lub::fail $params "-shield \"$shield\" is not a shield layer (use Metal1, Metal2 or Metal3)"
    }

    set ring [dict get $params ring]
    if {$ring ne "ptap"} {
        lub::fail $params "-ring \"$ring\" is not a ring lub::caparray can draw (use ptap)"
    }

    set params [dict merge $params [lub::cap_grid $params]]
    lub::cap_rules $params
    return $params
}

# The spacing, enclosure and contacts that follow from the options, held
# against the kit's rules before anything is drawn
proc lub::cap_rules {params} {
    variable mim_space
    variable mim_enclosure
    variable via_border
    variable via_size
    variable via_space

    set gap [dict get $params gap]
    if {$gap < $mim_space} {
        lub::fail $params "units [lub::um $gap] um apart, under the kit's MIM spacing of [lub::um $mim_space] um (MIM.b)"
    }
    if {[dict get $params enclosure] < $mim_enclosure} {
        lub::fail $params "Metal5 around the MIM is [lub::um [dict get $params enclosure]] um, under the kit's [lub::um $mim_enclosure] um (MIM.c)"
    }
    set vias [expr {([dict get $params side_nm] - 2 * $via_border + $via_space) / ($via_size + $via_space)}]
    if {$vias < 1} {
        lub::fail $params "-side \"[dict get $params side]\" holds no TopVia1 with [lub::um $via_border] um of MIM around it (MIM.d, MIM.h)"
    }
}

proc lub::um2 {nm2} {
    return [format %g [expr {$nm2 / 1e6}]]
}

# Columns and rows for n units. A divisor of n from sqrt(n) up to
# 2 sqrt(n) gives a full grid; otherwise the top row is left part empty.
proc lub::cap_columns {n} {
    set root [expr {sqrt($n)}]
    for {set columns [expr {int(ceil($root))}]} {$columns <= 2 * $root} {incr columns} {
        if {$n % $columns == 0} {
            return $columns
        }
    }
    return [expr {int(ceil($root))}]
}

# Slot kinds, the unit gap and the TopMetal1 margin around each MIM
proc lub::cap_grid {params} {
    variable mim_space
    variable mim_enclosure
    variable bottom_space
    variable top_space
    variable top_least

    set side [dict get $params side_nm]
    set n [dict get $params n]
    set dummies [dict get $params dummies]
    set columns [lub::cap_columns $n]
    set rows [expr {($n + $columns - 1) / $columns}]

    set margin [expr {$side >= $top_least ? 0 : ($top_least - $side + 9) / 10 * 5}]

    # Without dummies every plate of a kind is joined, so units sit at the
    # MIM spacing. A dummy's plates face the array's own across the gap.
    if {$dummies} {
        set gap [expr {max(2 * $mim_enclosure + $bottom_space, $top_space + 2 * $margin)}]
    } else {
        set gap $mim_space
    }

    set kinds {}
    set wide [expr {$columns + 2 * $dummies}]
    set high [expr {$rows + 2 * $dummies}]
    for {set row 0} {$row < $high} {incr row} {
        for {set column 0} {$column < $wide} {incr column} {
            set index [expr {($row - $dummies) * $columns + $column - $dummies}]
            set inside [expr {$column >= $dummies && $column < $columns + $dummies
                && $row >= $dummies && $row < $rows + $dummies}]
            if {$inside && $index < $n} {
                dict set kinds $column,$row unit
            } elseif {$dummies} {
                dict set kinds $column,$row dummy
            }
        }
    }

    return [dict create columns $columns rows $rows gap $gap margin $margin enclosure $mim_enclosure \
        pitch [expr {$side + $gap}] slots_wide $wide slots_high $high kinds $kinds]
}

proc lub::cap_kind {params column row} {
    set kinds [dict get $params kinds]
    if {[dict exists $kinds $column,$row]} {
        return [dict get $kinds $column,$row]
    }
    return {}
}

# Lower left corner of a slot's MIM
proc lub::cap_corner {params column row} {
    set pitch [dict get $params pitch]
    return [list [expr {$column * $pitch}] [expr {$row * $pitch}]]
}

# A slot's plate on a layer: Metal5 encloses the MIM, TopMetal1 covers it
proc lub::cap_plate {params column row layer} {
    set side [dict get $params side_nm]
    set grow [dict get $params [expr {$layer eq "m5" ? "enclosure" : "margin"}]]
    lassign [lub::cap_corner $params $column $row] x y
    return [list [expr {$x - $grow}] [expr {$y - $grow}] \
        [expr {$x + $side + $grow}] [expr {$y + $side + $grow}]]
}

proc lub::cap_union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# The unit that carries T up (middle of the top row) and the one that
# takes B down (middle of the bottom row)
proc lub::cap_exits {params} {
    set dummies [dict get $params dummies]
    set columns [dict get $params columns]
    set rows [dict get $params rows]
    set top_count [expr {[dict get $params n] - ($rows - 1) * $columns}]
    return [list \
        [expr {$dummies + ($top_count - 1) / 2}] [expr {$dummies + $rows - 1}] \
        [expr {$dummies + ($columns - 1) / 2}] $dummies]
}

proc lub::draw_caparray {params} {
    variable exit_length
    variable exit_width
    variable extent

    set side [dict get $params side_nm]
    set wide [dict get $params slots_wide]
    set high [dict get $params slots_high]
    set margin [dict get $params margin]

    # Plates, joined to the next slot of the same kind, crossings included
    foreach layer {m5 m6} {
        for {set row 0} {$row < $high} {incr row} {
            for {set column 0} {$column < $wide} {incr column} {
                set kind [lub::cap_kind $params $column $row]
                if {$kind eq {}} {
                    continue
                }
                set plate [lub::cap_plate $params $column $row $layer]
                lub::paint $layer {*}$plate
                set right [lub::cap_kind $params [expr {$column + 1}] $row]
                set up [lub::cap_kind $params $column [expr {$row + 1}]]
                set corner [lub::cap_kind $params [expr {$column + 1}] [expr {$row + 1}]]
                if {$right eq $kind} {
                    lub::paint $layer {*}[lub::cap_union $plate \
                        [lub::cap_plate $params [expr {$column + 1}] $row $layer]]
                }
                if {$up eq $kind} {
                    lub::paint $layer {*}[lub::cap_union $plate \
                        [lub::cap_plate $params $column [expr {$row + 1}] $layer]]
                }
                if {$right eq $kind && $up eq $kind && $corner eq $kind} {
                    lub::paint $layer {*}[lub::cap_union $plate \
                        [lub::cap_plate $params [expr {$column + 1}] [expr {$row + 1}] $layer]]
                }
            }
        }
    }

    # MIM with its Vmim contacts, painted last so the plates cannot cover them
    dict for {slot kind} [dict get $params kinds] {
        lassign [lub::cap_corner $params {*}[split $slot ,]] x y
        lub::paint mimcc $x $y [expr {$x + $side}] [expr {$y + $side}]
    }

    # Routes of a block keep off the plates
    variable drawn_keepout $extent

    lassign [lub::cap_exits $params] top_column top_row bottom_column bottom_row
    lassign $extent left bottom right top

    # T goes up on TopMetal2 from a TopVia2 at the top edge of its unit
    lassign [lub::cap_corner $params $top_column $top_row] x y
    set middle [expr {$x + $side / 10 * 5}]
    set via_top [expr {$y + $side + $margin}]
    set half [expr {$exit_width / 2}]
    lub::paint via6 [expr {$middle - 950}] [expr {$via_top - 1900}] [expr {$middle + 950}] $via_top
    set strap_top [expr {$top + $exit_length}]
    lub::paint m7 [expr {$middle - $half}] [expr {$via_top - 1900}] [expr {$middle + $half}] $strap_top
    lub::port T m7 [expr {$middle - $half}] [expr {$strap_top - $exit_width}] \
        [expr {$middle + $half}] $strap_top 1

    # B goes down on Metal4 from a row of Via4 under the bottom plate's edge
    lassign [lub::cap_corner $params $bottom_column $bottom_row] x y
    set middle [expr {$x + $side / 10 * 5}]
    set half [expr {min($side, $exit_width) / 10 * 5}]
    set strap_bottom [expr {$bottom - $exit_length}]
    lub::paint m4 [expr {$middle - $half - 50}] $strap_bottom [expr {$middle + $half + 50}] [expr {$y - 200}]
    lub::paint via4 [expr {$middle - $half}] [expr {$y - 450}] [expr {$middle + $half}] [expr {$y - 250}]
    lub::port B m4 [expr {$middle - $half - 50}] $strap_bottom \
        [expr {$middle + $half + 50}] [expr {$strap_bottom + $exit_width}] 2

    lub::cap_ties $params
    set content $extent
    lassign [lub::ring $params 3 SHIELD] ring_left - ring_right -
    lub::cap_shield $params $content $ring_left $ring_right
}

# Each gap between two dummies holds a stack from TopMetal1 down to the
# shield, which ties both plates of every dummy to SHIELD.
proc lub::cap_ties {params} {
    variable tie_size
    set pitch [dict get $params pitch]
    set side [dict get $params side_nm]
    set gap [dict get $params gap]
    set layers [lub::cap_stack m4 [dict get $params shield_type]]
    set half [expr {$tie_size / 2}]

    dict for {slot kind} [dict get $params kinds] {
        if {$kind ne "dummy"} {
            continue
        }
        lassign [split $slot ,] column row
        set ties {}
        if {[lub::cap_kind $params [expr {$column + 1}] $row] eq "dummy"} {
            lappend ties [list [expr {$column * $pitch + $side + $gap / 2}] \
                [expr {$row * $pitch + $side / 2}]]
        }
        if {[lub::cap_kind $params $column [expr {$row + 1}]] eq "dummy"} {
            lappend ties [list [expr {$column * $pitch + $side / 2}] \
                [expr {$row * $pitch + $side + $gap / 2}]]
        }
        foreach tie $ties {
            lassign $tie x y
            set x [expr {$x / 5 * 5}]
            set y [expr {$y / 5 * 5}]
            foreach layer [dict get $layers metals] {
                lub::paint $layer [expr {$x - $half - 50}] [expr {$y - $half - 50}] \
                    [expr {$x + $half + 50}] [expr {$y + $half + 50}]
            }
            foreach via [concat via5 [dict get $layers vias]] {
                lub::paint $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
    }
}

# Metals from top down to bottom, both included, and the vias between
# them and the metal over top
proc lub::cap_stack {top bottom} {
    set order {m5 m4 m3 m2 m1}
    set first [lsearch -exact $order $top]
    set last [lsearch -exact $order $bottom]
    set metals [lrange $order $first $last]
    set vias {}
    foreach metal $metals {
        lappend vias via[string range $metal 1 end]
    }
    return [dict create metals $metals vias $vias]
}

# Stripes of the shield layer under everything inside the ring, reaching
# over the ring's sides, where vias tie them to its Metal1
proc lub::cap_shield {params content ring_left ring_right} {
    variable stripe_most
    variable stripe_space
    variable ring_width
    set shield [dict get $params shield_type]
    lassign $content - bottom - top

    set height [expr {$top - $bottom}]
    set count [expr {($height + $stripe_space + $stripe_most + $stripe_space - 1) / ($stripe_most + $stripe_space)}]
    set each [expr {($height - ($count - 1) * $stripe_space) / $count / 5 * 5}]
    set x1 [expr {$ring_left + 20}]
    set x2 [expr {$ring_right - 20}]
    set layers [lub::cap_stack $shield m1]

    for {set stripe 0} {$stripe < $count} {incr stripe} {
        set y1 [expr {$bottom + $stripe * ($each + $stripe_space)}]
        set y2 [expr {$stripe == $count - 1 ? $top : $y1 + $each}]
        lub::paint $shield $x1 $y1 $x2 $y2
        foreach left [list $x1 [expr {$ring_right - $ring_width + 20}]] {
            foreach layer [lrange [dict get $layers metals] 1 end-1] {
                lub::paint $layer $left $y1 [expr {$left + 260}] $y2
            }
            foreach via [lrange [dict get $layers vias] 1 end] {
                lub::paint $via [expr {$left + 30}] [expr {$y1 + 50}] [expr {$left + 230}] [expr {$y2 - 50}]
            }
        }
    }
}

# Capacitance of one unit at tt from the kit's model, area and perimeter
# parts in fF
proc lub::cap_unit_ff {params} {
    variable cmim_area_ff
    variable cmim_perimeter_ff
    set side [expr {[dict get $params side_nm] / 1000.0}]
    return [list [expr {$cmim_area_ff * $side * $side}] [expr {$cmim_perimeter_ff * 4 * $side}]]
}

proc lub::caparray_spice {params} {
    set name [dict get $params name]
    set side [lub::um [dict get $params side_nm]]
    set n [dict get $params n]
    lassign [lub::cap_unit_ff $params] area perimeter
    set unit [expr {$area + $perimeter}]
    set dummies [expr {[dict size [dict get $params kinds]] - $n}]

    set lines [list [lub::spice_header $params]]
    lappend lines "* grid of [dict get $params columns] by [dict get $params rows] units at a pitch of [lub::um [dict get $params pitch]] um, $dummies dummy units"
    lappend lines [format "* capacitance at tt, 27 C: %.4f fF a unit (%.4f fF of area, %.4f fF of perimeter), total %.4f fF" \
        $unit $area $perimeter [expr {$n * $unit}]]
    lappend lines ".subckt $name T B SHIELD"
    for {set unit_index 1} {$unit_index <= $n} {incr unit_index} {
        lappend lines "XC$unit_index T B cap_cmim w=${side}u l=${side}u"
    }
    for {set dummy 1} {$dummy <= $dummies} {incr dummy} {
        lappend lines "XD$dummy SHIELD SHIELD cap_cmim w=${side}u l=${side}u"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

# Route helpers of lub::block: via stacks from a part's port up to Metal4,
# Metal5 drops and Metal4 tracks, in nm. Parts stand in orientation N, so
# an array's T strap always leaves northwards and its B strap southwards.

namespace eval lub {
    # Metal2 to Metal5 share these rules. A drop is as wide as a trunk, so
    # drops over neighbouring trunks keep the 210 of M4.b and M5.b.
    variable route_space 210
    variable drop_width 240
    variable track_width 300
    variable pad_height 260
    variable route_via 200
    variable via_step 450

    # A stack reaches its track in Metal4 alone when the track is this near.
    # Any farther, and the Metal4 pad of the Via4 one step up keeps the
    # 210 of M4.b from its own track.
    variable short_reach 1000

    variable route_layers {m2 m3 m4 m5}

    # A track is 300 to 5000 wide. Where a line is wider than 390, its
    # neighbours keep the 240 of Mn.e instead of the 210 of Mn.b; no
    # track comes near the 10 um of Mn.f.
    variable track_widest 5000
    variable wide_line 390
    variable wide_space 240

    # A T strap is carried on out of its array to a TopMetal1 pad that
    # keeps the 1640 of TM1.b from the strap's inner end, which no top
    # plate passes. The pad holds a TopVia2 with its enclosure (TV2.a,
    # TV2.c), and a TopVia1 in Magic's contact of 620 (TV1.a, TV1.c)
    # brings it down to Metal5.
    variable top_pad 1900
    variable top_pad_space 1640
    variable top_via 620
}

proc lub::snap {value} {
    return [expr {int(round($value / 5.0)) * 5}]
}

# A port of a placed part, as {part port layer x1 y1 x2 y2}. The
# placement maps each part to its drawn extent and its offset.
proc lub::find_port {block placed spec} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)$} $spec -> part port]} {
        error "lub::block $block: \"$spec\" is not a port (write PART.PORT, such as ldo_mn9.D)"
    }
    if {![dict exists $placed $part]} {
        error "lub::block $block: port $spec names part \"$part\", which is not placed"
    }
    set ports [dict get $placed $part ports]
    if {![dict exists $ports $port]} {
        error "lub::block $block: part $part has no port \"$port\" (it has [join [dict keys $ports] {, }])"
    }
    return [concat [list $part $port] [dict get $ports $port]]
}

# Shapes from a port to a track at y_track, each {layer x1 y1 x2 y2}, and
# the x where the hookup meets the track
proc lub::hookup {block port y_track} {
    variable pad_height
    lassign $port part name layer x1 y1 x2 y2
    switch -- $layer {
        m3 - m4 {
            # A trunk takes its via where it comes nearest the track. An
            # array's B strap runs on in Metal4 to a near track, else takes
            # a Via4 and a Metal5 drop.
            set x [lub::snap [expr {($x1 + $x2) / 2.0}]]
            lassign [lub::port_reach $block $port] low high
            set y [expr {max($low, min($high, $y_track))}]
            if {$layer eq "m3"} {
                return [lub::stack_up $x $y $y_track]
            }
            return [list [lub::strap_down $x $y $y_track] $x]
        }
        m1 {
            # A ring's port steps up through Via1 and Via2 along the ring,
            # away from the corner, and then rises like a trunk.
            set x [lub::snap [expr {$x1 + 500}]]
            set y [lub::snap [expr {($y1 + $y2) / 2.0}]]
            if {$x + 1500 > $x2 || $y2 - $y1 < $pad_height} {
                error "lub::block $block: port $part.$name on Metal1 is too small for a via stack"
            }
            set half [expr {$pad_height / 2}]
            set shapes [list \
                [list via1 {*}[lub::via_box $x $y]] \
                [list m2 [expr {$x - 150}] [expr {$y - $half}] [expr {$x + 600}] [expr {$y + $half}]] \
                [list via2 {*}[lub::via_box [expr {$x + 450}] $y]] \
                [list m3 [expr {$x + 300}] [expr {$y - $half}] [expr {$x + 1050}] [expr {$y + $half}]]]
            lassign [lub::stack_up [expr {$x + 900}] $y $y_track] rise x_track
            return [list [concat $shapes $rise] $x_track]
        }
        m7 {
            # An array's T strap, carried on to its TopMetal1 pad, then
            # TopVia1 and a Metal5 drop to the track
            variable top_pad
            variable top_via
            set x [lub::snap [expr {($x1 + $x2) / 2.0}]]
            lassign [lub::port_reach $block $port] y
            set pad_low [expr {$y - $top_pad / 2}]
            set pad_high [expr {$y + $top_pad / 2}]
            set half [expr {$top_pad / 2}]
            set via_half [expr {$top_via / 2}]
            set shapes [list \
                [list m7 $x1 $y2 $x2 [expr {max($y2, $pad_high)}]] \
                [list m6 [expr {$x - $half}] $pad_low [expr {$x + $half}] $pad_high] \
                [list via6 [expr {$x - $half}] $pad_low [expr {$x + $half}] $pad_high] \
                [list via5 [expr {$x - $via_half}] [expr {$y - $via_half}] \
                    [expr {$x + $via_half}] [expr {$y + $via_half}]]]
            return [list [concat $shapes [lub::drop $x $y $y_track]] $x]
        }
        default {
            error "lub::block $block: port $part.$name is on $layer, and routes start only from Metal1 rings, Metal3 trunks and an array's Metal4 and TopMetal2 straps"
        }
    }
}

# The heights, as {low high}, at which a port meets a track with no drop:
# anywhere along a trunk or a B strap 150 inside its ends, the height of a
# ring's stack, and the height of a T strap's TopMetal1 pad
proc lub::port_reach {block port} {
    variable top_pad
    variable top_pad_space
    lassign $port part name layer x1 y1 x2 y2
    switch -- $layer {
        m3 - m4 {
            set low [expr {$y1 + 150}]
            set high [expr {$y2 - 150}]
            if {$high < $low} {
                error "lub::block $block: port $part.$name is too short for a via"
            }
            return [list $low $high]
        }
        m1 {
            set y [lub::snap [expr {($y1 + $y2) / 2.0}]]
            return [list $y $y]
        }
        m7 {
            if {$x2 - $x1 < $top_pad} {
                error "lub::block $block: port $part.$name on TopMetal2 is too narrow for its TopMetal1 pad"
            }
            set y [expr {$y1 + $top_pad_space + $top_pad / 2}]
            return [list $y $y]
        }
        default {
            error "lub::block $block: port $part.$name is on $layer, and routes start only from Metal1 rings, Metal3 trunks and an array's Metal4 and TopMetal2 straps"
        }
    }
}

proc lub::via_box {x y} {
    variable route_via
    set half [expr {$route_via / 2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# From a point on Metal3 up to a Metal4 track: Metal4 alone when the track
# is near, else a Metal4 pad, Via4 and a Metal5 drop. The Via4 of the pad
# sits one step off the Via3, because a stacked pair needs more Metal4.
proc lub::stack_up {x y y_track} {
    variable drop_width
    variable via_step
    variable short_reach
    set half [expr {$drop_width / 2}]
    set shapes [list [list via3 {*}[lub::via_box $x $y]]]

    if {abs($y_track - $y) <= $short_reach} {
        lappend shapes [list m4 [expr {$x - $half}] [expr {min($y, $y_track) - 150}] \
            [expr {$x + $half}] [expr {max($y, $y_track) + 150}]]
        return [list $shapes $x]
    }

    set step [expr {$y_track > $y ? $via_step : -$via_step}]
    set y_via [expr {$y + $step}]
    lappend shapes \
        [list m4 [expr {$x - $half}] [expr {min($y, $y_via) - 150}] [expr {$x + $half}] [expr {max($y, $y_via) + 150}]] \
        [list via4 {*}[lub::via_box $x $y_via]]
    return [list [concat $shapes [lub::drop $x $y_via $y_track]] $x]
}

# From a point on Metal4 to a Metal4 track: Metal4 alone when the track
# is near, else a Via4, a Metal5 drop and a Via4 on the track
proc lub::strap_down {x y y_track} {
    variable drop_width
    variable short_reach
    set half [expr {$drop_width / 2}]
    if {abs($y_track - $y) <= $short_reach} {
        return [list [list m4 [expr {$x - $half}] [expr {min($y, $y_track) - 150}] \
            [expr {$x + $half}] [expr {max($y, $y_track) + 150}]]]
    }
    return [concat [list [list via4 {*}[lub::via_box $x $y]]] [lub::drop $x $y $y_track]]
}

# A Metal5 drop from y to a track at y_track, with the track's Via4
proc lub::drop {x y y_track} {
    variable drop_width
    set half [expr {$drop_width / 2}]
    return [list \
        [list m5 [expr {$x - $half}] [expr {min($y, $y_track) - 150}] \
            [expr {$x + $half}] [expr {max($y, $y_track) + 150}]] \
        [list via4 {*}[lub::via_box $x $y_track]]]
}

# The Metal4 track of a net through every hookup's x, stretched to reach
# from and to where given
proc lub::track {y xs {from {}} {to {}} {width {}}} {
    variable track_width
    if {$width eq {}} {
        set width $track_width
    }
    set half [expr {$width / 2}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 150}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 150}]
    if {$from ne {}} {
        set left [expr {min($left, $from)}]
    }
    if {$to ne {}} {
        set right [expr {max($right, $to)}]
    }
    return [list m4 $left [expr {$y - $half}] $right [expr {$y + $half}]]
}

# Pairs of shapes on one routing layer that break its space, each as a
# message: shapes of two nets that touch or come closer than the space,
# and shapes of one net that neither touch nor keep the space, which the
# deck sees as a notch. Shapes are {net layer x1 y1 x2 y2}. A gap is taken
# along both axes at once, which is stricter than the deck at a corner,
# and a wide line takes the wide space whatever the pair's parallel run.
proc lub::route_clashes {shapes} {
    variable route_space
    variable route_layers
    variable wide_line
    variable wide_space
    set by_layer {}
    foreach shape $shapes {
        set layer [lindex $shape 1]
        if {$layer in $route_layers} {
            dict lappend by_layer $layer $shape
        } elseif {$layer eq "via5"} {
            # Magic's TopVia1 contact is a Metal5 pad of its own size
            dict lappend by_layer m5 [lreplace $shape 1 1 m5]
        }
    }
    set clashes {}
    dict for {layer list} $by_layer {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net_a - ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] net_b - bx1 by1 bx2 by2
                set dx [expr {max($ax1 - $bx2, $bx1 - $ax2)}]
                set dy [expr {max($ay1 - $by2, $by1 - $ay2)}]
                set gap [expr {max($dx, $dy)}]
                set narrow [expr {max(min($ax2 - $ax1, $ay2 - $ay1), min($bx2 - $bx1, $by2 - $by1))}]
                set space [expr {$narrow > $wide_line ? $wide_space : $route_space}]
                if {$gap >= $space || ($net_a eq $net_b && $gap <= 0)} {
                    continue
                }
                set near "near ([lub::um [expr {max($ax1, $bx1)}]], [lub::um [expr {max($ay1, $by1)}]]) um"
                if {$net_a eq $net_b} {
                    lappend clashes "$net_a comes within [lub::um $gap] um of itself on $layer $near"
                } else {
                    lappend clashes "$net_a and $net_b come within [lub::um [expr {max($gap, 0)}]] um on $layer $near"
                }
            }
        }
    }
    return $clashes
}

# The length of the routes on each metal, in nm, as a dict in the order
# Metal2 to TopMetal2. A shape counts its longer side, so a via's pad
# counts its size.
proc lub::route_lengths {shapes} {
    set lengths {}
    foreach layer {m2 m3 m4 m5 m6 m7} {
        set total 0
        foreach shape $shapes {
            lassign $shape - shape_layer x1 y1 x2 y2
            if {$shape_layer eq $layer} {
                incr total [expr {max($x2 - $x1, $y2 - $y1)}]
            }
        }
        if {$total > 0} {
            dict set lengths $layer $total
        }
    }
    return $lengths
}

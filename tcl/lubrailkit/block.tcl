# A block: the parts of its parameter table placed as subcells, routed on
# Metal4 and Metal5, with its pins labelled on their tracks

namespace eval lub {
    # Least space between the extents of two parts, which keeps their rings
    # and wells apart
    variable part_space 1000
    variable pin_sides {left right}
}

proc lub::block {args} {
    if {[llength $args] != 1} {
        error "lub::block: usage: lub::block NAME"
    }
    set name [lindex $args 0]
    set params [dict create command lub::block name $name keys {} views {gds}]
    foreach table {parts placement routes pins} {
        dict set params $table [lub::block_table $name $table]
    }

    # Every part is drawn first, with its own views
    foreach command [dict get $params parts] {
        {*}$command
    }

    dict set params placed [lub::place_parts $params]
    lassign [lub::route_shapes $params] shapes tracks
    dict set params shapes $shapes
    dict set params tracks $tracks
    if {"gds" in $lub::views} {
        lub::read_parts $params
    }
    set result [lub::build $params lub::draw_block {}]
    puts [lub::block_summary $name $shapes]
    return $result
}

# The block's size and area, and its routes' length on each metal
proc lub::block_summary {name shapes} {
    variable cells
    lassign [dict get $cells $name extent] x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
    set lengths {}
    dict for {layer length} [lub::route_lengths $shapes] {
        lappend lengths "$layer [format %.1f [expr {$length / 1000.0}]] um"
    }
    return [format "lub::block %s: %.1f by %.1f um, %.0f um2; routes %s" $name \
        [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] $area [join $lengths {, }]]
}

# Magic loses the pSD over rppd when it writes a cell a second time, so the
# block takes its parts back from their own GDS, read-only, and writes
# them out unchanged with EXTBlock and every implant in place.
proc lub::read_parts {params} {
    variable outdir
    set block [dict get $params name]
    dict for {part info} [dict get $params placed] {
        set path [file join $outdir gds $part.gds]
        if {![file readable $path]} {
            error "lub::block $block: part $part has no GDS at $path"
        }
        lub::close_cell $part
        magic::gds readonly true
        set status [catch {magic::gds read $path} message]
        magic::gds readonly false
        if {$status != 0 || $part ni [magic::cellname list allcells]} {
            error "lub::block $block: cannot read part $part from $path: $message"
        }
    }
}

proc lub::block_table {block table} {
    variable ${block}_$table
    if {![info exists ${block}_$table]} {
        error "lub::block $block: no $table table (lub::${block}_$table)"
    }
    return [set ${block}_$table]
}

# A box {x1 y1 x2 y2} moved by dx and dy
proc lub::moved {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Each placed part as its extent, its offset and its ports, all moved to
# where the placement puts the part's lower left corner
proc lub::place_parts {params} {
    variable cells
    variable part_space
    set block [dict get $params name]
    set names {}
    foreach command [dict get $params parts] {
        lappend names [lindex $command 1]
    }

    set placed {}
    foreach entry [dict get $params placement] {
        if {[llength $entry] != 4} {
            error "lub::block $block: placement \"$entry\" is not {part x y orientation}"
        }
        lassign $entry part x y orientation
        if {$part ni $names} {
            error "lub::block $block: placed part \"$part\" is not in the parameter table"
        }
        if {[dict exists $placed $part]} {
            error "lub::block $block: part $part is placed twice"
        }
        if {$orientation ne "N"} {
            error "lub::block $block: part $part has orientation \"$orientation\", and only N is drawn yet"
        }
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "lub::block $block: part $part is placed at \"$x $y\", which is not a point in um"
            }
        }
        set x_nm [lub::snap [expr {$x * 1000.0}]]
        set y_nm [lub::snap [expr {$y * 1000.0}]]
        lassign [dict get $cells $part extent] left bottom right top
        set dx [expr {$x_nm - $left}]
        set dy [expr {$y_nm - $bottom}]
        set ports {}
        foreach {port box} [dict get $cells $part ports] {
            dict set ports $port [concat [lindex $box 0] [lub::moved [lrange $box 1 end] $dx $dy]]
        }
        set keepout [dict get $cells $part keepout]
        if {$keepout ne {}} {
            set keepout [lub::moved $keepout $dx $dy]
        }
        dict set placed $part [dict create \
            x $x_nm y $y_nm left $left bottom $bottom \
            extent [lub::moved [dict get $cells $part extent] $dx $dy] \
            keepout $keepout command [dict get $cells $part command] ports $ports]
    }
    foreach part $names {
        if {![dict exists $placed $part]} {
            error "lub::block $block: part $part is not placed"
        }
    }

    # Parts keep their distance
    set parts [dict keys $placed]
    for {set i 0} {$i < [llength $parts]} {incr i} {
        lassign [dict get $placed [lindex $parts $i] extent] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $parts]} {incr j} {
            lassign [dict get $placed [lindex $parts $j] extent] bx1 by1 bx2 by2
            set gap [expr {max($ax1 - $bx2, $bx1 - $ax2, $ay1 - $by2, $by1 - $ay2)}]
            if {$gap < $part_space} {
                error "lub::block $block: parts [lindex $parts $i] and [lindex $parts $j] are\
                    [lub::um $gap] um apart, under the [lub::um $part_space] um they need"
            }
        }
    }
    return $placed
}

# A route of the table as a dict of net, shape, ports, y and width, the
# last two in nm. The forms are
#   {NET Y {PORT ...}}     a track at Y um through every port
#   {NET straight {A B}}   a track at a height both ports reach
#   {NET L {A B}}          leaves A at a height it reaches and turns at B
#   {NET C {A B} Y}        a track at Y um, above or below both ports
# and each may end in -width W, the track's width in um.
proc lub::parse_route {block route} {
    variable track_width
    variable track_widest
    set words $route
    set width $track_width
    if {[llength $words] >= 2 && [lindex $words end-1] eq "-width"} {
        set value [lindex $words end]
        if {![string is double -strict $value]} {
            error "lub::block $block: route \"$route\" has width \"$value\", which is not a number in um"
        }
        set width [lub::snap [expr {$value * 1000.0}]]
        if {$width < $track_width || $width > $track_widest} {
            error "lub::block $block: route \"$route\" has width $value um, outside\
                [lub::um $track_width] to [lub::um $track_widest] um"
        }
        set words [lrange $words 0 end-2]
    }
    lassign $words net kind ports y
    set parsed [dict create net $net width $width ports $ports y {}]
    if {[llength $words] == 3 && [string is double -strict $kind]} {
        dict set parsed shape track
        dict set parsed y [lub::snap [expr {$kind * 1000.0}]]
    } elseif {[llength $words] == 3 && $kind in {straight L} && [llength $ports] == 2} {
        dict set parsed shape $kind
    } elseif {[llength $words] == 4 && $kind eq "C" && [llength $ports] == 2
            && [string is double -strict $y]} {
        dict set parsed shape C
        dict set parsed y [lub::snap [expr {$y * 1000.0}]]
    } else {
        error "lub::block $block: route \"$route\" is not {net y {PART.PORT ...}},\
            {net straight {A B}}, {net L {A B}} or {net C {A B} y}, with -width W at its end or not"
    }
    return $parsed
}

# The height of a two-port route's track from the heights its ports reach
# with no drop: inside both for straight, inside the first and nearest
# the second for L, and a C's own, which must lie beyond both
proc lub::shape_height {block route ends} {
    if {[dict get $route shape] eq "track"} {
        return [dict get $route y]
    }
    lassign [lub::port_reach $block [lindex $ends 0]] a_low a_high
    lassign [lub::port_reach $block [lindex $ends 1]] b_low b_high
    lassign [dict get $route ports] a b
    set net [dict get $route net]
    set low [expr {max($a_low, $b_low)}]
    set high [expr {min($a_high, $b_high)}]
    switch -- [dict get $route shape] {
        straight {
            if {$low > $high} {
                error "lub::block $block: net $net: $a and $b share no height, so no straight route joins them"
            }
            return [lub::snap [expr {($low + $high) / 2.0}]]
        }
        L {
            if {$b_high < $a_low} {
                return $a_low
            } elseif {$b_low > $a_high} {
                return $a_high
            }
            return [lub::snap [expr {($low + $high) / 2.0}]]
        }
        C {
            set y [dict get $route y]
            if {$y <= max($a_high, $b_high) && $y >= min($a_low, $b_low)} {
                error "lub::block $block: net $net: a C route's track at [lub::um $y] um must lie above or\
                    below both $a and $b, which reach [lub::um $a_low] to [lub::um $a_high] and\
                    [lub::um $b_low] to [lub::um $b_high] um"
            }
            return $y
        }
    }
}

# The shapes of one parsed route between the given ports, each as
# {layer x1 y1 x2 y2}, its track last, which runs out to from or to if
# they are given
proc lub::route_one {block route ends {from {}} {to {}}} {
    set y [lub::shape_height $block $route $ends]
    set shapes {}
    set xs {}
    foreach port $ends {
        lassign [lub::hookup $block $port $y] hookup x
        set shapes [concat $shapes $hookup]
        lappend xs $x
    }
    lappend shapes [lub::track $y $xs $from $to [dict get $route width]]
    return $shapes
}

# Every shape of the routes as {net layer x1 y1 x2 y2}, and each net's
# track, refused where two nets clash or a route crosses the plates of a
# capacitor array
proc lub::route_shapes {params} {
    variable pin_sides
    set block [dict get $params name]
    set placed [dict get $params placed]

    # The block's left and right edges, which pin tracks run out to
    set lefts {}
    set rights {}
    dict for {part info} $placed {
        lappend lefts [lindex [dict get $info extent] 0]
        lappend rights [lindex [dict get $info extent] 2]
    }
    set left [tcl::mathfunc::min {*}$lefts]
    set right [tcl::mathfunc::max {*}$rights]

    set pins {}
    foreach {pin side} [dict get $params pins] {
        if {$side ni $pin_sides} {
            error "lub::block $block: pin $pin has side \"$side\" (use [join $pin_sides { or }])"
        }
        dict set pins $pin $side
    }

    set shapes {}
    set tracks {}
    set used {}
    set routed {}
    foreach entry [dict get $params routes] {
        set route [lub::parse_route $block $entry]
        set net [dict get $route net]
        set ports [dict get $route ports]
        if {$net in $routed} {
            error "lub::block $block: net $net has two routes"
        }
        lappend routed $net
        if {[llength $ports] < 1 || ([llength $ports] < 2 && ![dict exists $pins $net])} {
            error "lub::block $block: net $net joins [llength $ports] port, and a route needs two or a pin"
        }
        set ends {}
        foreach spec $ports {
            if {[dict exists $used $spec]} {
                error "lub::block $block: port $spec is on two routes"
            }
            dict set used $spec $net
            lappend ends [lub::find_port $block $placed $spec]
        }
        set from {}
        set to {}
        if {[dict exists $pins $net]} {
            if {[dict get $pins $net] eq "left"} {
                set from $left
            } else {
                set to $right
            }
        }
        set drawn [lub::route_one $block $route $ends $from $to]
        foreach shape $drawn {
            lappend shapes [concat [list $net] $shape]
        }
        dict set tracks $net [lindex $drawn end]
    }
    dict for {pin side} $pins {
        if {$pin ni $routed} {
            error "lub::block $block: pin $pin has no route"
        }
    }

    # No route over the plates of a capacitor array
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2
        if {$layer ni {m4 m5 m6 m7 via4 via5 via6}} {
            continue
        }
        dict for {part info} $placed {
            if {[dict get $info keepout] eq {}} {
                continue
            }
            lassign [dict get $info keepout] px1 py1 px2 py2
            if {$x1 < $px2 && $px1 < $x2 && $y1 < $py2 && $py1 < $y2} {
                error "lub::block $block: net $net crosses capacitor array $part on $layer"
            }
        }
    }

    # The parts' own ports on the routing layers count as shapes of the
    # net routed to them, or of no other net where none is
    set obstacles {}
    dict for {part info} $placed {
        dict for {port box} [dict get $info ports] {
            set net [expr {[dict exists $used $part.$port] ? [dict get $used $part.$port] : "$part.$port"}]
            lappend obstacles [concat [list $net] $box]
        }
    }
    set clashes [lub::route_clashes [concat $obstacles $shapes]]
    if {[llength $clashes] > 0} {
        error "lub::block $block: routes clash: [join $clashes {; }]"
    }
    return [list $shapes $tracks]
}

proc lub::draw_block {params} {
    variable extent
    set placed [dict get $params placed]
    dict for {part info} $placed {
        set origin_x [expr {[dict get $info x] - [dict get $info left]}]
        set origin_y [expr {[dict get $info y] - [dict get $info bottom]}]
        magic::getcell $part child 0 0 parent [expr {$origin_x / 5}]i [expr {$origin_y / 5}]i
        lub::grow {*}[dict get $info extent]
    }

    # Metals go down before the vias, which would otherwise be painted over
    set shapes [dict get $params shapes]
    foreach pass {metal via} {
        foreach shape $shapes {
            lassign $shape net layer x1 y1 x2 y2
            if {[string match via* $layer] == ($pass eq "via")} {
                lub::paint $layer $x1 $y1 $x2 $y2
            }
        }
    }

    # Each pin is labelled on its whole track
    set index 1
    foreach {pin side} [dict get $params pins] {
        lub::port $pin {*}[dict get $params tracks $pin] $index
        incr index
    }
}

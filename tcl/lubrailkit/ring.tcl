# Closed tap ring around everything drawn so far

namespace eval lub {
    # Tap diffusion 300 wide holds a 160 contact with 70 on each side, and
    # the ring keeps 600 from the nearest shape inside it. Contacts are
    # spread at 345 or more, so rounding to the grid keeps 180 between them.
    variable ring_width 300
    variable ring_gap 600
    variable contact_pitch 345
    variable well_overlap 240

    variable tap_layers {
        ptap {diff psd contact psc}
        ntap {diff nsd contact nsc}
    }
}

# Returns the ring's outer edges {left bottom right top}. The ring's port,
# B unless named, is labelled on its Metal1.
proc lub::ring {params index {port B}} {
    variable extent
    variable ring_width
    variable ring_gap
    variable contact_pitch
    variable well_overlap
    variable tap_layers

    set layers [dict get $tap_layers [dict get $params ring]]
    set diff [dict get $layers diff]
    set contact [dict get $layers contact]

    lassign $extent left bottom right top
    set x1 [expr {$left - $ring_gap - $ring_width}]
    set y1 [expr {$bottom - $ring_gap - $ring_width}]
    set x2 [expr {$right + $ring_gap + $ring_width}]
    set y2 [expr {$top + $ring_gap + $ring_width}]
    set sides [lub::ring_sides $x1 $y1 $x2 $y2 $ring_width]

    # Tap diffusion and Metal1 along all four sides
    foreach side $sides {
        lub::paint $diff {*}$side
    }
    foreach side [lub::ring_sides [expr {$x1 + 20}] [expr {$y1 + 20}] \
            [expr {$x2 - 20}] [expr {$y2 - 20}] 260] {
        lub::paint m1 {*}$side
    }

    # Contacts on the centre line, corners included
    set half [expr {$ring_width / 2}]
    set xs [lub::spread [expr {$x1 + $half}] [expr {$x2 - $half}] $contact_pitch]
    set ys [lub::spread [expr {$y1 + $half}] [expr {$y2 - $half}] $contact_pitch]
    foreach x $xs {
        foreach y [list [expr {$y1 + $half}] [expr {$y2 - $half}]] {
            lub::paint $contact [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
        }
    }
    foreach y [lrange $ys 1 end-1] {
        foreach x [list [expr {$x1 + $half}] [expr {$x2 - $half}]] {
            lub::paint $contact [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
        }
    }

    # The well goes on last. Painted over n diffusion it would turn it into
    # p diffusion, so only a PMOS ring gets one.
    if {[dict get $params ring] eq "ntap"} {
        lub::paint nwell [expr {$x1 - $well_overlap}] [expr {$y1 - $well_overlap}] \
            [expr {$x2 + $well_overlap}] [expr {$y2 + $well_overlap}]
    }

    lub::port $port m1 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y1 + 280}] $index
    return [list $x1 $y1 $x2 $y2]
}

# The four sides of a loop of the given width, as rectangles
proc lub::ring_sides {x1 y1 x2 y2 width} {
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
}

# Centres from first to last, both included, no closer than pitch and on
# the 5 nm grid
proc lub::spread {first last pitch} {
    set span [expr {$last - $first}]
    set count [expr {$span / $pitch}]
    if {$count == 0} {
        return [list $first]
    }
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$first + ($span * $i / $count) / 5 * 5}]
    }
    lappend centres $last
    return $centres
}

# Unit tests of lub::block and its route helpers, sourced by tests/run.tcl

# Via stacks, worked out by hand from the 200 nm vias, 240 nm drops and the
# 450 nm step between Via3 and Via4

check_equal stack_far_up [lub::stack_up 1000 2000 5000] [list [list \
    {via3 900 1900 1100 2100} \
    {m4 880 1850 1120 2600} \
    {via4 900 2350 1100 2550} \
    {m5 880 2300 1120 5150} \
    {via4 900 4900 1100 5100}] 1000]
check_equal stack_far_down [lub::stack_up 1000 2000 -1000] [list [list \
    {via3 900 1900 1100 2100} \
    {m4 880 1400 1120 2150} \
    {via4 900 1450 1100 1650} \
    {m5 880 -1150 1120 1700} \
    {via4 900 -1100 1100 -900}] 1000]
check_equal stack_near_up [lub::stack_up 1000 2000 3000] [list [list \
    {via3 900 1900 1100 2100} {m4 880 1850 1120 3150}] 1000]
check_equal stack_near_down [lub::stack_up 1000 2000 1000] [list [list \
    {via3 900 1900 1100 2100} {m4 880 850 1120 2150}] 1000]
check_equal stack_just_far [llength [lindex [lub::stack_up 1000 2000 3005] 0]] 5

# Just past the near reach, the Via4's pad still keeps the Metal4 space
# from its own track
lassign [lub::stack_up 1000 2000 3005] shapes
set pad [lsearch -inline -index 0 $shapes m4]
check_equal stack_just_far_clean [lub::route_clashes [list [concat a $pad] \
    [concat a [lub::track 3005 1000]]]] {}

# A trunk takes its via where it comes nearest the track, 150 nm inside
# its end, or right under a track that crosses it
set trunk {p D m3 880 1000 1120 4000}
check_equal hookup_trunk_above [lindex [lub::hookup tb $trunk 9000] 0 0] {via3 900 3750 1100 3950}
check_equal hookup_trunk_below [lindex [lub::hookup tb $trunk -5000] 0 0] {via3 900 1050 1100 1250}
check_equal hookup_trunk_across [lub::hookup tb $trunk 2500] [list [list \
    {via3 900 2400 1100 2600} {m4 880 2350 1120 2650}] 1000]

# A ring's port steps up along the ring from 500 nm inside its end
check_equal hookup_ring [lub::hookup tb {p B m1 0 0 5000 260} 0] [list [list \
    {via1 400 30 600 230} \
    {m2 350 0 1100 260} \
    {via2 850 30 1050 230} \
    {m3 800 0 1550 260} \
    {via3 1300 30 1500 230} \
    {m4 1280 -150 1520 280}] 1400]

# An array's B strap on Metal4: Metal4 alone to a near track, else a Via4
# on the strap 150 nm inside its end and a Metal5 drop
set strap {c B m4 0 0 1000 2000}
check_equal hookup_strap_near [lub::hookup tb $strap -500] [list [list \
    {m4 380 -650 620 300}] 500]
check_equal hookup_strap_far [lub::hookup tb $strap -5000] [list [list \
    {via4 400 50 600 250} \
    {m5 380 -5150 620 300} \
    {via4 400 -5100 600 -4900}] 500]

# An array's T strap on TopMetal2 is carried on to a TopMetal1 pad 1640 nm
# past the port's inner end, 1900 nm square, whose TopVia1 sits at its
# middle, 2590 nm up, and drops on Metal5 to the track
check_equal hookup_top [lub::hookup tb {c T m7 0 0 2000 2000} 8000] [list [list \
    {m7 0 2000 2000 3540} \
    {m6 50 1640 1950 3540} \
    {via6 50 1640 1950 3540} \
    {via5 690 2280 1310 2900} \
    {m5 880 2440 1120 8150} \
    {via4 900 7900 1100 8100}] 1000]
check_fails hookup_top_narrow {lub::hookup tb {c T m7 0 0 1800 2000} 8000} {c.T {too narrow}}
check_fails hookup_other_layer {lub::hookup tb {c X m6 0 0 3000 1000} 0} {c.X m6}
check_fails hookup_strap_short {lub::hookup tb {c B m4 0 0 1000 290} 0} {c.B {too short}}

# Two-port routes in the three shapes, between a trunk A that reaches 150
# to 3850 nm and trunks B, reaching 3150 to 7850 nm, and D, reaching 6150
# to 8850 nm
set trunk_a {a D m3 0 0 240 4000}
set trunk_b {b G m3 5000 3000 5240 8000}
set trunk_d {d G m3 5000 6000 5240 9000}
# A route's shapes, to be held against a list written over several lines
proc tb_route {entry ends} {
    return [lub::route_one tb [lub::parse_route tb $entry] $ends]
}

# Straight, at the middle of the heights that both reach
check_equal route_straight [tb_route {n straight {a.D b.G}} [list $trunk_a $trunk_b]] [lrange {
    {via3 20 3400 220 3600} {m4 0 3350 240 3650}
    {via3 5020 3400 5220 3600} {m4 5000 3350 5240 3650}
    {m4 -30 3350 5270 3650}} 0 end]
check_fails route_straight_apart {tb_route {n straight {a.D d.G}} [list $trunk_a $trunk_d]} \
    {a.D d.G {no height}}

# An L leaves its first port at the height nearest the second, and turns
# at the second's x: the corner is at (5120, 3850) one way round and at
# (120, 6150) the other
check_equal route_l_first [tb_route {n L {a.D d.G}} [list $trunk_a $trunk_d]] [lrange {
    {via3 20 3750 220 3950} {m4 0 3700 240 4000}
    {via3 5020 6050 5220 6250} {m4 5000 5550 5240 6300} {via4 5020 5600 5220 5800}
    {m5 5000 3700 5240 5850} {via4 5020 3750 5220 3950}
    {m4 -30 3700 5270 4000}} 0 end]
check_equal route_l_second [tb_route {n L {d.G a.D}} [list $trunk_d $trunk_a]] [lrange {
    {via3 5020 6050 5220 6250} {m4 5000 6000 5240 6300}
    {via3 20 3750 220 3950} {m4 0 3700 240 4450} {via4 20 4200 220 4400}
    {m5 0 4150 240 6300} {via4 20 6050 220 6250}
    {m4 -30 6000 5270 6300}} 0 end]

# A C's track lies above both ports, or below both
check_equal route_c_above [tb_route {n C {a.D d.G} 10} [list $trunk_a $trunk_d]] [lrange {
    {via3 20 3750 220 3950} {m4 0 3700 240 4450} {via4 20 4200 220 4400}
    {m5 0 4150 240 10150} {via4 20 9900 220 10100}
    {via3 5020 8750 5220 8950} {m4 5000 8700 5240 9450} {via4 5020 9200 5220 9400}
    {m5 5000 9150 5240 10150} {via4 5020 9900 5220 10100}
    {m4 -30 9850 5270 10150}} 0 end]
check_equal route_c_below [tb_route {n C {a.D d.G} -2} [list $trunk_a $trunk_d]] [lrange {
    {via3 20 50 220 250} {m4 0 -450 240 300} {via4 20 -400 220 -200}
    {m5 0 -2150 240 -150} {via4 20 -2100 220 -1900}
    {via3 5020 6050 5220 6250} {m4 5000 5550 5240 6300} {via4 5020 5600 5220 5800}
    {m5 5000 -2150 5240 5850} {via4 5020 -2100 5220 -1900}
    {m4 -30 -2150 5270 -1850}} 0 end]
check_fails route_c_between {tb_route {n C {a.D d.G} 5} [list $trunk_a $trunk_d]} \
    {a.D d.G {above or below}}

# Two ports on one trunk, as a diode's drain and gate would be, take the
# same stack, which the clash check accepts as one net, and the track
# spans that stack alone
set diode_d {p D m3 0 0 240 4000}
set diode_g {p G m3 0 0 240 4000}
set shapes [tb_route {n 9 {p.D p.G}} [list $diode_d $diode_g]]
check_equal route_same_trunk [lindex $shapes end] {m4 -30 8850 270 9150}
check_equal route_same_trunk_stacks [lrange $shapes 0 4] [lrange $shapes 5 9]
set named {}
foreach shape $shapes {
    lappend named [concat n $shape]
}
check_equal route_same_trunk_clean [lub::route_clashes $named] {}

# A track's width, and the routes that are not one of the forms
check_equal route_width [lindex [tb_route {n straight {a.D b.G} -width 1} [list $trunk_a $trunk_b]] end] \
    {m4 -30 3000 5270 4000}
foreach {name entry words} {
    width_narrow {n straight {a.D b.G} -width 0.295} {0.295 0.3 5}
    width_wide {n straight {a.D b.G} -width 5.005} {5.005 0.3 5}
    width_garbled {n straight {a.D b.G} -width wide} {wide {not a number}}
    width_missing {n straight {a.D b.G} -width} {{n straight {a.D b.G} -width}}
    straight_three {n straight {a.D b.G d.G}} {{n straight {a.D b.G d.G}}}
    l_one {n L {a.D}} {{n L {a.D}}}
    c_no_height {n C {a.D b.G}} {{n C {a.D b.G}}}
    c_garbled_height {n C {a.D b.G} up} {{n C {a.D b.G} up}}
    unknown_shape {n S {a.D b.G}} {{n S {a.D b.G}}}
} {
    check_fails route_$name [list lub::parse_route tb $entry] $words
}

# Route lengths on each metal, by hand: a drop of 5 um, two pads of
# 0.75 um and a track of 10 um on Metal4
check_equal route_lengths [lub::route_lengths {
    {n m5 0 0 240 5000} {n m4 0 0 240 750} {n m4 0 0 750 240} {n via4 0 0 200 200}
    {n m4 0 0 10000 300}}] {m4 11500 m5 5000}
check_equal route_lengths_none [lub::route_lengths {{n via4 0 0 200 200}}] {}
check_fails hookup_trunk_short {lub::hookup tb {p G m3 0 0 240 290} 0} {p.G {too short}}
check_fails hookup_ring_short {lub::hookup tb {p B m1 0 0 1400 260} 0} {p.B {too small}}

# Clashes between nets: 210 nm apart is the least space of Metal2 to Metal5
set left {a m4 0 0 1000 300}
check_equal clash_at_space [lub::route_clashes [list $left {b m4 1210 0 2000 300}]] {}
set clashes [lub::route_clashes [list $left {b m4 1205 0 2000 300}]]
report clash_under_space [expr {[llength $clashes] == 1 && [string match "a and b *0.205 um on m4*" [lindex $clashes 0]]}] \
    "clashes \"$clashes\""
set clashes [lub::route_clashes [list {b m4 1205 0 2000 300} $left]]
report clash_under_space_swapped [expr {[llength $clashes] == 1 && [string match "b and a *" [lindex $clashes 0]]}] \
    "clashes \"$clashes\""
check_equal clash_same_net [lub::route_clashes [list $left {a m4 500 0 2000 300}]] {}
check_equal clash_same_net_touching [lub::route_clashes [list $left {a m4 1000 0 2000 300}]] {}
check_equal clash_same_net_at_space [lub::route_clashes [list $left {a m4 1210 0 2000 300}]] {}
set clashes [lub::route_clashes [list $left {a m4 1060 0 2000 300}]]
report clash_same_net_notch [expr {[llength $clashes] == 1 && [string match "a comes within 0.06 um of itself on m4*" [lindex $clashes 0]]}] \
    "clashes \"$clashes\""
check_equal clash_other_layer [lub::route_clashes [list $left {b m5 500 0 2000 300}]] {}
check_equal clash_via_ignored [lub::route_clashes [list {a via3 0 0 200 200} {b via3 0 0 200 200}]] {}
set clashes [lub::route_clashes [list $left {b m4 500 100 700 200} {c m4 0 250 1000 550}]]
report clash_overlap_and_corner [expr {[llength $clashes] == 3}] "clashes \"$clashes\""

# A line wider than 0.39 um keeps 0.24 um from its neighbours, in either
# order; one just at 0.39 um keeps 0.21 um
set wide {a m4 0 0 1000 395}
check_equal clash_wide_at_space [lub::route_clashes [list $wide {b m4 1240 0 2000 300}]] {}
check_equal clash_wide_under_space [llength [lub::route_clashes [list $wide {b m4 1235 0 2000 300}]]] 1
check_equal clash_wide_under_space_swapped [llength [lub::route_clashes [list {b m4 1235 0 2000 300} $wide]]] 1
check_equal clash_at_wide_line [lub::route_clashes [list {a m4 0 0 1000 390} {b m4 1210 0 2000 300}]] {}

# A TopVia1 is a Metal5 pad of its own size
check_equal clash_top_via [llength [lub::route_clashes [list {a via5 0 0 620 620} {b m5 800 0 1040 3000}]]] 1

# A stand-in block of two NMOS devices, a resistor and its tables

namespace eval lub {
    variable tb_block_parts {
        {lub::passarray tb_a -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray tb_b -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::resarray tb_r -dev rppd -seg 2 -taps {1} -w 0.5 -l 2}
    }
    variable tb_block_placement {
        {tb_a 0 0 N}
        {tb_b 7 0 N}
        {tb_r 14 0 N}
    }
    variable tb_block_routes {
        {VSS 9.0 {tb_a.S tb_a.B tb_b.S tb_b.B tb_r.B tb_r.LO}}
        {drain 9.6 {tb_a.D tb_b.G}}
        {gate 10.2 {tb_a.G tb_b.D tb_r.HI}}
        {OUT -2.0 {tb_r.T1}}
    }
    variable tb_block_pins {OUT left VSS right}
}
set lub::tb_block_good [list $lub::tb_block_placement $lub::tb_block_routes $lub::tb_block_pins]

# Sets the stand-in's tables, the good ones where not given
proc tb_tables {{placement {}} {routes {}} {pins {}}} {
    lassign $lub::tb_block_good good_placement good_routes good_pins
    set lub::tb_block_placement [expr {$placement eq {} ? $good_placement : $placement}]
    set lub::tb_block_routes [expr {$routes eq {} ? $good_routes : $routes}]
    set lub::tb_block_pins [expr {$pins eq {} ? $good_pins : $pins}]
}

tb_tables
check_accepted block_stand_in {lub::block tb_block}
set gds [file join $lub::outdir gds tb_block.gds]
report block_stand_in_gds [file exists $gds] "no $gds"
check_equal block_stand_in_no_spice [file exists [file join $lub::outdir spice tb_block.spice]] 0

# Pins are labelled in the table's order on their whole tracks, OUT out to
# the block's left edge and VSS to its right edge
set ports [dict get $lub::cells tb_block ports]
check_equal block_pin_order [dict keys $ports] {OUT VSS}
lassign [dict get $lub::cells tb_block extent] block_left - block_right
check_equal block_pin_left [lrange [dict get $ports OUT] 0 1] [list m4 $block_left]
check_equal block_pin_right [lindex [dict get $ports VSS] 3] $block_right

# Every ring is tied to VSS in metal, and the resistor keeps its EXTBlock
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set status [catch {exec $python checks/ties_check.py $gds 2>@1} output]
report block_stand_in_ties [expr {$status == 0 && [string match "*3 of 3 items tied*" $output]}] $output
set status [catch {exec $python -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layer = layout.find_layer(111, 0)
print(0 if layer is None else db.Region(layout.top_cell().begin_shapes_rec(layer)).count())
} $gds 2>@1} output]
report block_stand_in_extblock [expr {$status == 0 && $output > 0}] $output

# A refused block must leave nothing behind, so the good build goes first
proc tb_clean {} {
    file delete [file join $lub::outdir gds tb_block.gds]
    lub::close_cell tb_block
}
tb_clean

# The bias cell's pins follow its schematic's ports
check_accepted ldo_bias_block {lub::block ldo_bias}
set channel [open cells/ldo_bias.spice]
set subckt [lsearch -inline [split [read $channel] \n] .subckt*]
close $channel
check_equal ldo_bias_pins [dict keys [dict get $lub::cells ldo_bias ports]] [lrange $subckt 2 end]

# Bad tables, each refused with nothing of the block left behind
check_refused block_unknown {lub::block nokit} {nokit {no parts table}}
check_refused block_no_name {lub::block} {usage}

set placement $lub::tb_block_placement
foreach {name changed words} [list \
    placement_unknown_part [lreplace $placement 0 0 {tb_x 0 0 N}] {tb_x {not in the parameter table}} \
    placement_twice [lreplace $placement 1 1 {tb_a 7 0 N}] {tb_a {placed twice}} \
    placement_missing [lrange $placement 0 1] {tb_r {not placed}} \
    placement_turned [lreplace $placement 0 0 {tb_a 0 0 R90}] {tb_a R90} \
    placement_garbled [lreplace $placement 0 0 {tb_a 0 N}] {{tb_a 0 N}} \
    placement_not_a_number [lreplace $placement 0 0 {tb_a zero 0 N}] {tb_a zero} \
] {
    tb_tables $changed
    check_refused block_$name {lub::block tb_block} $words
}

# Parts keep 1 um between their extents
set width [expr {([lindex [dict get $lub::cells tb_a extent] 2] - [lindex [dict get $lub::cells tb_a extent] 0]) / 1000.0}]
tb_tables [lreplace $placement 1 1 [list tb_b [expr {$width + 0.995}] 0 N]]
check_refused block_parts_close {lub::block tb_block} {tb_a tb_b 0.995}
tb_tables [lreplace $placement 1 1 [list tb_b [expr {$width + 1}] 0 N]]
check_accepted block_parts_at_space {lub::block tb_block}
tb_clean

# Rings that overlap by 0.5 um are refused whichever part the table
# places first
set overlapping [list tb_b [expr {$width - 0.5}] 0 N]
tb_tables [lreplace $placement 1 1 $overlapping]
check_refused block_rings_overlap {lub::block tb_block} {tb_a tb_b -0.5}
tb_tables [list $overlapping [lindex $placement 0] [lindex $placement 2]]
check_refused block_rings_overlap_swapped {lub::block tb_block} {tb_b tb_a -0.5}

set routes $lub::tb_block_routes
foreach {name changed pins words} [list \
    route_garbled [lreplace $routes 1 1 {drain {tb_a.D tb_b.G}}] {} {{drain {tb_a.D tb_b.G}}} \
    route_unknown_port [lreplace $routes 1 1 {drain 9.6 {tb_a.X tb_b.G}}] {} {tb_a X {D, G, S, B}} \
    route_unknown_part [lreplace $routes 1 1 {drain 9.6 {tb_z.D tb_b.G}}] {} {tb_z {not placed}} \
    route_bad_port [lreplace $routes 1 1 {drain 9.6 {tb_a-D tb_b.G}}] {} {tb_a-D PART.PORT} \
    route_port_twice [lreplace $routes 1 1 {drain 9.6 {tb_a.D tb_a.G}}] {} {tb_a.G {two routes}} \
    route_net_twice [lreplace $routes 1 1 {gate 9.6 {tb_a.D tb_b.G}}] {} {gate {two routes}} \
    route_one_port [lreplace $routes 1 1 {drain 9.6 {tb_a.D}}] {} {drain {1 port}} \
    route_clash [lreplace $routes 1 1 {drain 10.2 {tb_a.D tb_b.G}}] {} {drain gate clash} \
    pin_no_route $routes {OUT left VSS right IN left} {IN {no route}} \
    pin_bad_side $routes {OUT left VSS top} {VSS top} \
] {
    tb_tables {} $changed $pins
    check_refused block_$name {lub::block tb_block} $words
}

# A route may not cross a capacitor array: the drop from tb_a.D to a
# track above passes over tb_c
namespace eval lub {
    lappend tb_block_parts {lub::caparray tb_c -unit cap_cmim -side 1.145 -n 1 -shield Metal1}
}
tb_tables [concat $placement {{tb_c 2 20 N}}] [lreplace $routes 1 1 {drain 40 {tb_a.D tb_b.G}}]
check_refused block_over_array {lub::block tb_block} {drain tb_c}
tb_tables [concat $placement {{tb_c 2 20 N}}]
check_accepted block_beside_array {lub::block tb_block}
tb_clean

# A stand-in block of an NMOS device and a capacitor array, whose three
# kinds of port are each routed: T on an L to the drain, B and SHIELD to
# VSS below. In block coordinates the array's plates lie within (7.9,
# 2.9) and (14.1, 9.1) um, its B strap reaches 1.05 to 2.75 um, and T's
# TopMetal1 pad sits at 11.69 um.
namespace eval lub {
    variable tb_array_parts {
        {lub::passarray tb_an -dev sg13_lv_nmos -w 0.3 -l 0.13 -fingers 2 -current 0.01 -ring ptap}
        {lub::caparray tb_ac -unit cap_cmim -side 5 -n 1 -shield Metal2}
    }
    variable tb_array_placement {
        {tb_an 0 0 N}
        {tb_ac 7 0 N}
    }
    variable tb_array_routes {
        {top L {tb_ac.T tb_an.D}}
        {VSS -2.0 {tb_an.S tb_an.B tb_ac.B tb_ac.SHIELD}}
    }
    variable tb_array_pins {VSS right}
}
set array_routes $lub::tb_array_routes
check_accepted block_array {lub::block tb_array}
set gds [file join $lub::outdir gds tb_array.gds]
set status [catch {exec $python checks/ties_check.py $gds 2>@1} output]
report block_array_ties [expr {$status == 0 && [string match "*3 of 3 items tied*" $output]}] $output
check_equal block_array_keepout [dict get $lub::cells tb_ac keepout] {-600 -600 5600 5600}

# The size line, by hand: the parts span 0 to 15 um across; the VSS track
# reaches down to -2.15 um and T's TopMetal1 pad up to 12.64 um, so the
# block is 15.0 by 14.79 um, 221.85 um2
set summary [lub::block_summary tb_array {}]
check_equal block_array_summary $summary "lub::block tb_array: 15.0 by 14.8 um, 222 um2; routes "
file delete $gds
lub::close_cell tb_array

# A track of another net across the B strap, and a C route from T down
# across the plates, are refused
set lub::tb_array_routes [concat $array_routes {{OUT 2.0 {tb_an.G}}}]
set lub::tb_array_pins {VSS right OUT right}
check_refused block_across_strap {lub::block tb_array} {OUT VSS m4}
set lub::tb_array_routes [lreplace $array_routes 0 0 {top C {tb_ac.T tb_an.D} -4}]
set lub::tb_array_pins {VSS right}
check_refused block_top_over_plates {lub::block tb_array} {top tb_ac}
set lub::tb_array_routes $array_routes

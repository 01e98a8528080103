# Unit tests of lub::passarray, sourced by tests/run.tcl

proc check_near {name got want} {
    report $name [expr {[string is double -strict $got] && abs($got - $want) < 1e-9}] \
        "got \"$got\", want $want"
}

proc em_of {params layer} {
    foreach entry [dict get $params em] {
        if {[dict get $entry layer] eq $layer} {
            return $entry
        }
    }
    return {}
}

# Bad input

set pmos {-dev sg13_lv_pmos}
check_refused pass_unknown_device {lub::passarray bad -dev nokit -fingers 48} {-dev nokit}
check_refused pass_fingers_one [list lub::passarray bad {*}$pmos -fingers 1] {-fingers 1}
check_refused pass_fingers_over [list lub::passarray bad {*}$pmos -fingers 401] {-fingers 401}
check_accepted pass_fingers_least [list lub::passarray_params [list bad {*}$pmos -fingers 2 -current 0.3]]
check_accepted pass_fingers_most [list lub::passarray_params [list bad {*}$pmos -fingers 400]]
check_refused pass_fingers_text [list lub::passarray bad {*}$pmos -fingers many] {-fingers many}
check_refused pass_fingers_fraction [list lub::passarray bad {*}$pmos -fingers 4.5] {-fingers 4.5}
check_refused pass_rows_uneven [list lub::passarray bad {*}$pmos -fingers 48 -rows 5] {{-rows 5} {-fingers 48}}
check_refused pass_rows_uneven_prime [list lub::passarray bad {*}$pmos -fingers 37 -rows 2] {{-rows 2} {-fingers 37}}
check_refused pass_rows_none [list lub::passarray bad {*}$pmos -fingers 48 -rows 0] {-rows 0}
check_refused pass_rows_over [list lub::passarray bad {*}$pmos -fingers 400 -rows 41] {-rows 41}
check_accepted pass_rows_most [list lub::passarray_params [list bad {*}$pmos -fingers 400 -rows 40]]
check_refused pass_rows_text [list lub::passarray bad {*}$pmos -fingers 48 -rows two] {-rows two}
check_refused pass_w_under [list lub::passarray bad {*}$pmos -fingers 48 -w 0.295] {-w 0.295}
check_refused pass_w_off_grid [list lub::passarray bad {*}$pmos -fingers 48 -w 1.003] {-w 1.003}
check_refused pass_w_text [list lub::passarray bad {*}$pmos -fingers 48 -w wide] {-w wide}
check_refused pass_l_under [list lub::passarray bad {*}$pmos -fingers 48 -l 0.125] {-l 0.125}
check_refused pass_l_off_grid [list lub::passarray bad {*}$pmos -fingers 48 -l 0.132] {-l 0.132}
check_refused pass_l_text [list lub::passarray bad {*}$pmos -fingers 48 -l short] {-l short}
check_refused pass_ring_wrong [list lub::passarray bad {*}$pmos -fingers 48 -ring ptap] {{-ring "ptap"} sg13_lv_pmos}
check_refused pass_ring_wrong_nmos {lub::passarray bad -dev sg13_lv_nmos -fingers 48 -ring ntap} {{-ring "ntap"} sg13_lv_nmos}
check_refused pass_ring_unknown [list lub::passarray bad {*}$pmos -fingers 48 -ring guard] {-ring guard}
check_refused pass_dummies_five [list lub::passarray bad {*}$pmos -fingers 48 -dummies 5] {-dummies 5}
check_refused pass_current_zero [list lub::passarray bad {*}$pmos -fingers 48 -current 0] {-current 0}
check_refused pass_current_negative [list lub::passarray bad {*}$pmos -fingers 48 -current -1] {-current -1}
check_refused pass_current_text [list lub::passarray bad {*}$pmos -fingers 48 -current lots] {-current lots}
check_refused pass_current_nan [list lub::passarray bad {*}$pmos -fingers 48 -current NaN] {-current NaN}
check_refused pass_current_over [list lub::passarray bad {*}$pmos -fingers 400 -current 10.5] {-current 10.5}
check_accepted pass_current_most [list lub::passarray_params [list bad {*}$pmos -fingers 400 -current 10]]
check_refused pass_unknown_option [list lub::passarray bad {*}$pmos -fingers 48 -pattern AB] {-pattern}
check_refused pass_missing_value [list lub::passarray bad {*}$pmos -fingers] {-fingers {needs a value}}
check_refused pass_missing_fingers [list lub::passarray bad {*}$pmos] {{missing option -fingers}}
check_refused pass_missing_dev {lub::passarray bad -fingers 48} {{missing option -dev}}
check_refused pass_missing_name [list lub::passarray {*}$pmos -fingers 48] {lub::passarray {missing cell name}}
check_refused pass_no_words {lub::passarray} {lub::passarray {missing cell name}}

# More current than the fingers can carry. Two fingers in one row share
# the drain strip, which takes the whole current. A Metal1 strap of
# 0.16 um carries 0.36 mA, and one contact on a 0.3 um finger 0.3 mA.
check_refused pass_two_fingers_default [list lub::passarray bad {*}$pmos -fingers 2] \
    {{-current 2} {-fingers 2} Metal1}
check_accepted pass_strap_at_limit [list lub::passarray_params [list bad {*}$pmos -fingers 2 -current 0.36]]
check_refused pass_strap_past_limit [list lub::passarray bad {*}$pmos -fingers 2 -current 0.365] \
    {{-current 0.365} Metal1}
check_accepted pass_contact_at_limit [list lub::passarray_params [list bad {*}$pmos -fingers 2 -w 0.3 -current 0.3]]
check_refused pass_contact_past_limit [list lub::passarray bad {*}$pmos -fingers 2 -w 0.3 -current 0.305] \
    {{-current 0.305} {-w 0.3} Contact}

# Current limits of the process specification, each side of the width
# where the rule changes
check_near limit_m1_narrow [lub::metal_limit m1 360] 0.36
check_near limit_m1_wide [lub::metal_limit m1 365] 0.365
check_near limit_m1_least [lub::metal_limit m1 160] 0.36
check_near limit_m2_narrow [lub::metal_limit m2 300] 0.6
check_near limit_m2_wide [lub::metal_limit m2 305] 0.61
check_near limit_m3_wide [lub::metal_limit m3 1100] 2.2
check_near limit_contact [lub::cut_limit contact 3] 0.9
check_near limit_via2 [lub::cut_limit via2 2] 0.8
check_fails limit_m1_under {lub::metal_limit m1 155} {155 m1 minimum}
check_fails limit_m2_under {lub::metal_limit m2 195} {195 m2 minimum}
check_fails limit_unknown_metal {lub::metal_limit poly 500} {poly}
check_fails limit_width_text {lub::metal_limit m2 wide} {wide m2}
check_fails limit_no_cuts {lub::cut_limit via1 0} {via1 0}
check_fails limit_unknown_cut {lub::cut_limit nokit 2} {nokit}
check_fails em_entry_unknown {lub::em_entry nokit strap 1.0 500} {nokit}

# Straps grow in 100 nm steps until the current is under the limit
check_equal strap_bus_narrow [lub::strap_width m2 0.5 300] 300
check_equal strap_bus_at_limit [lub::strap_width m2 0.6 300] 400
check_equal strap_trunk [lub::strap_width m3 2.0 300] 1100

# Cut counts against what Magic itself writes for the same areas
set probe lub_cut_probe
magic::load $probe -silent
foreach {layer cif width height} {
    via2 VIA2 1010 210
    via2 VIA2 1630 1630
    via2 VIA2 1630 1420
    via1 VIA1 200 200
    contact CONT 160 860
    contact CONT 160 160
} {
    magic::select top cell
    magic::erase *
    lub::paint [expr {$layer eq "contact" ? "pdc" : $layer}] 0 0 $width $height
    magic::feedback clear
    magic::cif see $cif
    check_equal cuts_${layer}_${width}_$height [lub::cut_count $layer $width $height] [magic::feedback count]
    magic::feedback clear
}
lub::close_cell $probe
check_fails cuts_unknown_layer {lub::cut_count nokit 500 500} {nokit}

# The worst entry of a layer wins in either order, and the first of two
# equal ones stays
set small [lub::em_entry m1 "row end" 0.1 160]
set large [lub::em_entry m1 "between two" 0.2 160]
set via [lub::em_entry via1 "between two" 0.2 1]
check_equal em_worst_large_last [dict get [lindex [lub::em_worst [list $small $large $via]] 0] part] "between two"
check_equal em_worst_large_first [dict get [lindex [lub::em_worst [list $large $small $via]] 0] part] "between two"
check_equal em_worst_layers [llength [lub::em_worst [list $small $large $via]]] 2
set twin [lub::em_entry m1 twin 0.2 160]
check_equal em_worst_equal [dict get [lindex [lub::em_worst [list $large $twin]] 0] part] "between two"

# The refusal names the layer furthest over its limit, in either order
set over_m1 [lub::em_entry m1 strap 0.72 160]
set over_contact [lub::em_entry contact strip 0.45 1]
set fake [dict create command lub::passarray name fake current 0.72 fingers 2 w 1]
check_fails check_em_worst_last [list lub::check_em [dict replace $fake em [list $over_contact $over_m1]]] {Metal1 0.72}
check_fails check_em_worst_first [list lub::check_em [dict replace $fake em [list $over_m1 $over_contact]]] {Metal1 0.72}
check_fails check_em_nothing [list lub::check_em [dict replace $fake em {}]] {no current figures}
check_accepted check_em_at_limit [list lub::check_em [dict replace $fake em [list [lub::em_entry m1 strap 0.36 160]]]]

# Default rows: of the counts that divide the fingers, the one nearest a
# square. A prime count above the row limit can only go in one row.
check_equal rows_default_48 [dict get [lub::passarray_params {x -dev sg13_lv_pmos -fingers 48}] rows] 3
check_equal rows_default_144 [dict get [lub::passarray_params {x -dev sg13_lv_pmos -fingers 144 -dummies 1}] rows] 6
check_equal rows_default_prime [dict get [lub::passarray_params {x -dev sg13_lv_pmos -fingers 43}] rows] 1

# mp_ldo by hand: 2 mA needs more than 1.0 um of Metal3 at 2 mA/um, so the
# trunk is 1.1 um and runs at 2 / 1.1 = 1.818 mA/um. Each of the six row
# buses takes 2 / 6 mA, under the 0.6 mA that 0.3 um of Metal2 carries.
set mp_ldo [lub::passarray_params {mp_ldo -dev sg13_lv_pmos -fingers 144 -w 1 -l 0.13 -dummies 1 -ring ntap}]
set trunk [em_of $mp_ldo m3]
check_equal em_trunk_width [dict get $trunk size] 1100
check_near em_trunk_density [dict get $trunk density] [expr {2.0 / 1.1}]
check_near em_trunk_use [dict get $trunk use] [expr {2.0 / 2.2}]
set bus [em_of $mp_ldo m2]
check_equal em_bus_width [dict get $bus size] 300
check_near em_bus_use [dict get $bus use] [expr {(2.0 / 6) / 0.6}]
check_near em_strip_current [dict get [em_of $mp_ldo m1] current] [expr {2 * 2.0 / 144}]

# The usage line and the regulator's cell build, and their netlists hold
# one instance of the drawn size per finger

set lub::outdir [file join [pwd] build unit usage]
check_accepted usage_passarray {lub::passarray mp -dev sg13_lv_pmos -fingers 48 -ring ntap}
check_accepted usage_passarray_ldo {lub::passarray mp_ldo -dev sg13_lv_pmos -fingers 144 -w 1 -l 0.13 -dummies 1 -ring ntap}
foreach {cell fingers} {mp 48 mp_ldo 144} {
    set text [built_views $cell]
    if {$text eq {}} {
        continue
    }
    set lines [split $text \n]
    check_equal ${cell}_subckt [lsearch -inline $lines .subckt*] ".subckt $cell D G S B"
    set devices [lsearch -all -inline $lines X*]
    check_equal ${cell}_devices [llength $devices] $fingers
    set sized [lsearch -all -inline -regexp $devices {^XM[0-9]+ D G S B sg13_lv_pmos w=1u l=0.13u ng=1$}]
    check_equal ${cell}_device_size [llength $sized] $fingers
    check_equal ${cell}_no_m [regexp -nocase {\sm=} $text] 0
}
check_equal mp_ldo_trunk_line [lsearch -inline $lines {* Metal3*}] \
    "* Metal3, trunk: 2 mA on 1.1 um, 1.82 mA/um, limit 2.2 mA (91%)"

# A failure while writing leaves nothing of the cell behind
set lub::outdir [file join [pwd] build unit]
set params [lub::passarray_params {half_pass -dev sg13_lv_pmos -fingers 48}]
check_refused pass_spice_failure [list lub::build $params lub::draw_passarray \
    {apply {{params} {error "planted netlist failure"}}}] {{planted netlist failure}} half_pass

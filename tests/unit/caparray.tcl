# Unit tests of lub::caparray, sourced by tests/run.tcl

set usage {-unit cap_cmim -side 8 -n 12 -shield Metal2}

# Bad input

check_refused cap_unknown_unit {lub::caparray bad -unit nokit -side 8 -n 12} {-unit nokit}
check_refused cap_rf_unit {lub::caparray bad -unit cap_rfcmim -side 8 -n 12} {-unit cap_rfcmim cap_cmim}
check_refused cap_guard {lub::caparray bad -unit cap_cmim -side 8 -n 12 -guard 1} {-guard}
check_refused cap_side_under_width {lub::caparray bad -unit cap_cmim -side 1.135 -n 12} {-side 1.135 MIM.a}
check_refused cap_side_under_area {lub::caparray bad -unit cap_cmim -side 1.14 -n 12} {-side 1.14 1.2996 MIM.f}
check_accepted cap_side_least_params {lub::caparray_params {bad -unit cap_cmim -side 1.145 -n 12}}
check_refused cap_side_over {lub::caparray bad -unit cap_cmim -side 75.005 -n 1} {-side 75.005 5625 MIM.g}
check_accepted cap_side_most_params {lub::caparray_params {bad -unit cap_cmim -side 75 -n 1}}
check_refused cap_side_off_grid {lub::caparray bad -unit cap_cmim -side 8.002 -n 12} {-side 8.002 grid}
check_refused cap_side_text {lub::caparray bad -unit cap_cmim -side wide -n 12} {-side wide}
check_refused cap_side_negative {lub::caparray bad -unit cap_cmim -side -8 -n 12} {-side -8 MIM.a}
check_refused cap_n_zero {lub::caparray bad -unit cap_cmim -side 8 -n 0} {-n 0 {1 to 256}}
check_refused cap_n_negative {lub::caparray bad -unit cap_cmim -side 8 -n -3} {-n -3 {1 to 256}}
check_refused cap_n_text {lub::caparray bad -unit cap_cmim -side 8 -n twelve} {-n twelve}
check_refused cap_n_fraction {lub::caparray bad -unit cap_cmim -side 8 -n 2.5} {-n 2.5}
check_refused cap_n_over {lub::caparray bad -unit cap_cmim -side 8 -n 257} {-n 257}
check_accepted cap_n_most_params {lub::caparray_params {bad -unit cap_cmim -side 8 -n 256}}
check_refused cap_shield_unknown {lub::caparray bad -unit cap_cmim -side 8 -n 12 -shield Metal9} {-shield Metal9 Metal1}
check_refused cap_shield_metal5 {lub::caparray bad -unit cap_cmim -side 8 -n 12 -shield Metal5} {-shield Metal5 {plate of the MIM}}
check_refused cap_shield_topmetal1 {lub::caparray bad -unit cap_cmim -side 8 -n 12 -shield TopMetal1} {-shield TopMetal1 {plate of the MIM}}
check_refused cap_shield_metal4 {lub::caparray bad -unit cap_cmim -side 8 -n 12 -shield Metal4} {-shield Metal4}
check_refused cap_shield_lower {lub::caparray bad -unit cap_cmim -side 8 -n 12 -shield metal2} {-shield metal2}
check_refused cap_dummies_two {lub::caparray bad -unit cap_cmim -side 8 -n 12 -dummies 2} {-dummies 2}
check_refused cap_ring_ntap {lub::caparray bad -unit cap_cmim -side 8 -n 12 -ring ntap} {-ring ntap}
check_refused cap_missing_value {lub::caparray bad -unit cap_cmim -side 8 -n} {-n {needs a value}}
check_refused cap_value_is_option {lub::caparray bad -unit cap_cmim -side -n 12} {-side {needs a value}}
check_refused cap_missing_unit {lub::caparray bad -side 8 -n 12} {{missing option -unit}}
check_refused cap_missing_side {lub::caparray bad -unit cap_cmim -n 12} {{missing option -side}}
check_refused cap_missing_n {lub::caparray bad -unit cap_cmim -side 8} {{missing option -n}}
check_refused cap_missing_name [list lub::caparray {*}$usage] {lub::caparray {missing cell name}}
check_refused cap_no_words {lub::caparray} {lub::caparray {missing cell name}}

# Geometry that breaks a rule is refused before drawing, whatever made it

set params [lub::caparray_params [list x {*}$usage]]
check_fails cap_rule_space [list lub::cap_rules [dict replace $params gap 595]] {0.595 MIM.b}
check_accepted cap_rule_space_least [list lub::cap_rules [dict replace $params gap 600]]
check_fails cap_rule_enclosure [list lub::cap_rules [dict replace $params enclosure 595]] {0.595 MIM.c}
check_fails cap_rule_contact [list lub::cap_rules [dict replace $params side_nm 1135 side 1.135]] {-side MIM.h}
check_accepted cap_rule_contact_least [list lub::cap_rules [dict replace $params side_nm 1140 side 1.14]]

# Grids: the fewest columns at or over sqrt(n) that divide n, up to
# 2 sqrt(n), else a top row left part empty

foreach {n columns} {1 1 2 2 3 3 4 2 5 3 7 3 8 4 10 5 12 4 13 4 256 16} {
    check_equal cap_columns_$n [lub::cap_columns $n] $columns
}
check_equal cap_union_order [lub::cap_union {0 10 50 40} {20 -5 30 60}] {0 -5 50 60}
check_equal cap_union_swapped [lub::cap_union {20 -5 30 60} {0 10 50 40}] {0 -5 50 60}

set plain [lub::caparray_params {x -unit cap_cmim -side 10 -n 5}]
set ringed [lub::caparray_params {x -unit cap_cmim -side 10 -n 5 -dummies 1}]
set least [lub::caparray_params {x -unit cap_cmim -side 1.145 -n 3 -dummies 1}]
check_equal cap_gap_plain [dict get $plain gap] 600
check_equal cap_gap_ringed [dict get $ringed gap] 1800
# 1145 nm of MIM takes 380 of TopMetal1 on each side to reach 1900, and
# the plates of facing units then need 1640 + 2 * 380 between the MIMs.
check_equal cap_margin_least [dict get $least margin] 380
check_equal cap_gap_least [dict get $least gap] 2400
check_equal cap_slots_plain [dict size [dict get $plain kinds]] 5
check_equal cap_slots_ringed [dict size [dict get $ringed kinds]] 20
check_equal cap_hole_ringed [lub::cap_kind $ringed 3 2] dummy
check_equal cap_unit_ringed [lub::cap_kind $ringed 2 2] unit
check_equal cap_hole_plain [lub::cap_kind $plain 2 1] {}
# Five units in three columns leave two in the top row, so T leaves from
# the first of them and B from the middle of the bottom row.
check_equal cap_exits_plain [lub::cap_exits $plain] {0 1 1 0}
check_equal cap_exits_ringed [lub::cap_exits $ringed] {1 2 2 1}

# The usage line builds, and its netlist holds the units meant

set lub::outdir [file join [pwd] build unit usage]
check_accepted usage_caparray [list lub::caparray c_cap {*}$usage]
set lines [split [built_views c_cap] \n]
check_equal c_cap_subckt [lsearch -inline $lines .subckt*] {.subckt c_cap T B SHIELD}
check_equal c_cap_units [llength [lsearch -all -regexp $lines {^XC[0-9]+ T B cap_cmim w=8u l=8u$}]] 12
check_equal c_cap_instances [llength [lsearch -all $lines X*]] 12
check_equal c_cap_no_m [llength [lsearch -all -regexp $lines {\sm=}]] 0

# 12 units of 8 um at 1.5 fF/um2 and 0.04 fF/um: 12 * (96 + 1.28) fF
set stated {}
regexp {total (\S+) fF} [lsearch -inline $lines {* capacitance *}] - stated
check_equal c_cap_total $stated 1167.3600

# Cases just inside the bounds draw

set lub::outdir [file join [pwd] build unit]
check_accepted cap_side_least_draws {lub::caparray cap_least -unit cap_cmim -side 1.145 -n 1 -shield Metal1}
built_views cap_least
check_accepted cap_side_most_draws {lub::caparray cap_most -unit cap_cmim -side 75 -n 1 -shield Metal3}
built_views cap_most
check_accepted cap_n_most_draws {lub::caparray cap_many -unit cap_cmim -side 1.145 -n 256 -dummies 1}
set lines [split [built_views cap_many] \n]
check_equal cap_many_units [llength [lsearch -all -regexp $lines {^XC[0-9]+ T B cap_cmim }]] 256
check_equal cap_many_dummies [llength [lsearch -all -regexp $lines {^XD[0-9]+ SHIELD SHIELD cap_cmim }]] 68

# The stated total against ngspice .ac of the same netlist with the kit's
# models. The perimeter is 1.3 % of an 8 um unit, so 0.05 % tells it.

set view [file join [pwd] build unit usage spice c_cap.spice]
if {[catch {run_bench caparray_total [list $view caparray.spice]} output]} {
    report caparray_ngspice 0 $output
} elseif {[catch {spice_figure $output c_total_ff} simulated]} {
    report caparray_ngspice 0 $simulated
} else {
    report caparray_total_ngspice [expr {[string is double -strict $stated]
        && abs($simulated / $stated - 1) < 5e-4}] "ngspice $simulated fF, stated \"$stated\" fF"
}

#!/usr/bin/env tclsh
# Runs the op and startup benches of ldo_fbpec on its schematic at the
# corner crossings, which signoff does not run. Usage, after make:
#   tclsh scripts/crossings.tcl [build/crossings]

source [file join [file dirname [info script]] bench_deck.tcl]
source [file join [file dirname [info script]] .. tcl lubrailkit ldo_fbpec.tcl]

set output_dir [expr {$argc > 0 ? [lindex $argv 0] : "build/crossings"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# name process vdd temp res cap
set crossings {
    ss_hot      ss 1.1  85  wcs wcs
    ff_cold     ff 1.1  -20 bcs bcs
    ss_cold_bcs ss 1.1  -20 bcs bcs
    ff_hot_wcs  ff 1.32 85  wcs wcs
    tt_hot      tt 1.2  85  typ typ
}

set includes {}
foreach command [lub::block_parts ldo_fbpec] {
    lappend includes build/spice/[lindex $command 1].spice
}
lappend includes cells/ldo_fbpec.spice

set runs {
    op      {iload 0 en 1}  {bias_ua core_ua tail_ua sink_ua fbpec_bias_ua startup_ua bias_cell_ua bias_headroom_mv}
    startup {ramp 1u en 1}  {bias_op_ua bias_ua bias_ratio release_ua}
    startup {ramp 1m en 1}  {bias_op_ua bias_ua bias_ratio release_ua}
}

set missing 0
foreach {name process vdd temp res cap} $crossings {
    foreach {bench params wanted} $runs {
        set label "$name $bench"
        dict for {key value} $params {
            append label " $key=$value"
        }
        set corner [corner_lines $process $vdd $temp $res $cap $params]
        set folder [file join $output_dir ${name}_${bench}_[join [dict values $params] _]]
        if {[catch {run_deck $folder [bench_deck benches/$bench.sp $corner $includes]} output]} {
            puts "$label: $output"
            incr missing
            continue
        }
        set figures [bench_figures $output]
        set line {}
        foreach figure $wanted {
            if {![dict exists $figures $figure]} {
                lappend line "$figure missing"
                incr missing
                continue
            }
            set values [dict get $figures $figure]
            if {[llength $values] > 1} {
                lappend line "$figure [format %.4g [tcl::mathfunc::min {*}$values]] (least of [llength $values])"
            } else {
                lappend line "$figure [format %.4g $values]"
            }
        }
        puts "$label: [join $line {, }]"
    }
}

if {$missing > 0} {
    puts "error: $missing figures missing"
    exit 1
}

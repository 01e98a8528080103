# The start-up bench's check of its reference current, run on a stand-in
# block whose R_t carries a set current

proc startup_stub_run {name stub_ua {stub tests/cases/bias_stub.spice}} {
    set corner [corner_lines tt 1.2 27 typ typ [dict create ramp 1u en 1 stub_ua $stub_ua]]
    set includes [list build/spice/ldo_rt.spice build/spice/ldo_bleed.spice $stub]
    set text [bench_deck benches/startup.sp $corner $includes]
    if {[catch {run_deck [file join $lub::outdir startup_$name] $text} output]} {
        return [dict create error $output]
    }
    return [bench_figures $output]
}

# Inside 0.1 to 0.6 uA the ratio is printed, just outside it is not
foreach {name stub_ua printed} {
    under_low 0.0995 0
    over_low 0.1005 1
    under_high 0.5995 1
    over_high 0.6005 0
} {
    set figures [startup_stub_run $name $stub_ua]
    set reference [expr {[dict exists $figures bias_op_ua] ? [lindex [dict get $figures bias_op_ua] 0] : {}}]
    report startup_reference_$name [expr {$reference ne {} && abs($reference - $stub_ua) < 1e-4}] \
        "bias_op_ua \"$reference\" for a set $stub_ua uA"
    check_equal startup_ratio_printed_$name [dict exists $figures bias_ratio] $printed
}

set figures [startup_stub_run ratio 0.3]
set ratio [expr {[dict exists $figures bias_ratio] ? [lindex [dict get $figures bias_ratio] 0] : {}}]
report startup_ratio_steady [expr {$ratio ne {} && abs($ratio - 1.0) < 1e-3}] "bias_ratio \"$ratio\""

# A stand-in without the R_t node gives no figures at all
set broken [file join $lub::outdir bias_stub_broken.spice]
set channel [open tests/cases/bias_stub.spice]
set text [string map {{XRT rt } {XRT rt_other } {IRT rt } {IRT rt_other }} [read $channel]]
close $channel
set channel [open $broken w]
puts $channel $text
close $channel
set figures [startup_stub_run broken 0.3 $broken]
check_equal startup_no_rt_node [expr {[dict exists $figures bias_ratio] || [dict exists $figures bias_op_ua]}] 0

check_fails startup_missing_deck {bench_deck benches/none.sp {} {}} {benches/none.sp}
check_fails startup_missing_cell {bench_deck benches/startup.sp {} {build/spice/none.spice}} {build/spice/none.spice}

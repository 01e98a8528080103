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

# The regulator's figures, on copies of the stand-in whose VOUT follows a
# set waveform and whose VIN feeds 120 kOhm more in one case
proc startup_vout_run {name lines} {
    set channel [open tests/cases/bias_stub.spice]
    set text [read $channel]
    close $channel
    set text [string map [list "xbias VIN VSS stub_bias\n" "xbias VIN VSS stub_bias\n[join $lines \n]\n"] $text]
    set stub [file join $lub::outdir bias_stub_$name.spice]
    set channel [open $stub w]
    puts -nonewline $channel $text
    close $channel
    return [startup_stub_run $name 0.3 $stub]
}

# VOUT = 0.9 (1 - exp(-t / 2 us)) enters 0.873 V for good at
# -2 us ln(0.03) = 7.013 us. The bench reports the last sample outside the
# band, which lies at most one 0.1 us step before that.
set figures [startup_vout_run rising {{BOUT VOUT VSS V = 0.9 * (1 - exp(-time / 2u))}}]
set tstart [single_figure $figures tstart_us]
report startup_tstart_rising [expr {$tstart ne {} && $tstart <= 7.013 && $tstart > 6.91}] "tstart_us \"$tstart\", by hand 7.013"
set vout [single_figure $figures vout_v]
report startup_vout_end [expr {$vout ne {} && abs($vout - 0.9) < 1e-4}] "vout_v \"$vout\""

# VOUT overshoots to 0.95 V and falls back to 0.9 V from 10 to 12 us, so it
# leaves the band for good going down through 0.927 V at
# 10 + 2 * 0.023 / 0.05 = 10.92 us.
set figures [startup_vout_run falling {{VOUTSET VOUT VSS pwl(0 0 5u 0.95 10u 0.95 12u 0.9)}}]
set tstart [single_figure $figures tstart_us]
report startup_tstart_falling [expr {$tstart ne {} && $tstart <= 10.92 && $tstart > 10.82}] "tstart_us \"$tstart\", by hand 10.92"

# A VOUT that ends outside the band gives no start-up time
set figures [startup_vout_run stuck {{VOUTSET VOUT VSS pwl(0 0 5u 0.95)}}]
check_equal startup_tstart_stuck [dict exists $figures tstart_us] 0

# 120 kOhm more on VIN draws 10 uA more over the last 20 us
set base [single_figure [startup_vout_run base {{VOUTSET VOUT VSS dc 0.9}}] iq_ua]
set more [single_figure [startup_vout_run more {{VOUTSET VOUT VSS dc 0.9} {RMORE VIN VSS 120k}}] iq_ua]
report startup_iq_step [expr {$base ne {} && $more ne {} && abs($more - $base - 10.0) < 0.01}] \
    "iq_ua \"$more\" with 10 uA more, \"$base\" without"

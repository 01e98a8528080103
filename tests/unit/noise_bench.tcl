# The noise bench on a stand-in of two resistors, and the sum by part of
# scripts/noise_parts.tcl on densities worked out by hand

source scripts/noise_parts.tcl

proc check_noise {test got want {tolerance 0.001}} {
    report $test [expr {$got ne {} && abs($got / $want - 1.0) < $tolerance}] \
        "\"$got\", want $want within [expr {$tolerance * 100}] percent"
}

proc noise_part {result part} {
    foreach row [dict get $result parts] {
        if {[lindex $row 0] eq $part} {
            return [lindex $row 1]
        }
    }
    return {}
}

# Thermal noise of a divider from VIN at 27 C: each resistor's 4kTR, times
# the square of the other's share, over 100 Hz to 100 kHz (99900 Hz). With
# 100 and 200 Ohm that is 0.271289 uVrms from the 100 Ohm resistor,
# 0.191831 uVrms from the 200 Ohm one, 0.332260 uVrms in all, and 1.05122
# nV per root hertz everywhere. The divider is kept low so that the bench's
# sink, whose noise current it turns into a voltage, stays under 0.01
# percent of the total; with 10 and 20 kOhm it added 0.5 percent.
foreach {case top bottom top_uv bottom_uv largest} {
    top_larger 100 200 0.271289 0.191831 xdut.xtop
    bottom_larger 200 100 0.191831 0.271289 xdut.xbottom
} {
    set folder [file join $lub::outdir noise_$case]
    set figures [tt_figures $folder benches/noise.sp \
        [dict create iload 0 en 1 stub_top $top stub_bottom $bottom] {tests/cases/noise_stub.spice}]
    check_noise noise_${case}_vnoise [single_figure $figures vnoise_uvrms] 0.332260
    check_noise noise_${case}_density_1k [single_figure $figures density_nv_1000] 1.05122
    check_noise noise_${case}_density_100k [single_figure $figures density_nv_100000] 1.05122

    if {[catch {noise_parts::parts [file join $folder noise_spectra.raw]} result]} {
        report noise_${case}_parts 0 $result
        continue
    }
    check_noise noise_${case}_total [dict get $result total] 0.332260
    check_noise noise_${case}_top [noise_part $result xdut.xtop] $top_uv
    check_noise noise_${case}_bottom [noise_part $result xdut.xbottom] $bottom_uv
    check_equal noise_${case}_largest [lindex [dict get $result parts] 0 0] $largest
}

# Densities written as ngspice writes them, 20 points a decade from 100 Hz
# to 10 kHz. Each column is a list of squared densities in V^2/Hz.
proc noise_raw {path columns} {
    set frequencies {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend frequencies [expr {100.0 * pow(10.0, $k / 20.0)}]
    }
    set names [list frequency {*}[dict keys $columns]]
    set text "Title: noise test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $frequencies]\nVariables:\n"
    foreach name $names index [lsearch -all $names *] {
        append text "\t$index\t$name\tvoltage-density\n"
    }
    append text "Values:\n"
    foreach frequency $frequencies point [lsearch -all $frequencies *] {
        append text " $point\t[format %.15e $frequency]\n"
        dict for {name square} $columns {
            append text "\t[format %.15e [expr {sqrt([apply [list f [list expr $square]] $frequency])}]]\n"
        }
        append text \n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A: 1/f, 1e-10 / f V^2/Hz, which gives 1e-10 ln(100), 21.4597 uVrms
# (a trapezoid on the same points gives 0.11 percent more, so these hold
# to 0.01 percent). B: white,
# 1e-14 V^2/Hz, 9.94987 uVrms. C: white, 2.5e-15 V^2/Hz, 4.97494 uVrms,
# a part of the bias cell. Each of A and B also has a piece of its own
# under its name, which must not count twice. 24.1716 uVrms in all.
set flicker {1e-10 / $f}
set white 1e-14
set bias 2.5e-15
set columns [dict create \
    onoise_spectrum "$flicker + $white + $bias" \
    inoise_spectrum 1 \
    onoise_n.xdut.xa.xm1.nmodel $flicker \
    onoise_n.xdut.xa.xm1.nmodel_flicker $flicker \
    onoise_r.xdut.xb.r1 $white \
    {onoise_r.xdut.xb.r1_body thermal noise} $white \
    onoise_n.xdut.xbias.xn.xm1.nmodel $bias]
set raw [noise_raw [file join $lub::outdir noise_hand.raw] $columns]
if {[catch {noise_parts::parts $raw} result]} {
    report noise_hand_parts 0 $result
} else {
    check_noise noise_hand_flicker [noise_part $result xdut.xa] 21.4597 0.0001
    check_noise noise_hand_white [noise_part $result xdut.xb] 9.94987 0.0001
    check_noise noise_hand_bias_part [noise_part $result xdut.xbias.xn] 4.97494 0.0001
    check_noise noise_hand_bias_cell [lindex [dict get $result cells] 0 1] 4.97494 0.0001
    check_noise noise_hand_total [dict get $result total] 24.1716 0.0001
    check_equal noise_hand_order [lmap row [dict get $result parts] {lindex $row 0}] \
        {xdut.xa xdut.xb xdut.xbias.xn}
}

# The same with A a hundred times weaker (2.14597 uVrms), so B comes
# first though A is still written first
set weak {1e-12 / $f}
set columns [dict create \
    onoise_spectrum "$weak + $white" \
    onoise_n.xdut.xa.xm1.nmodel $weak \
    onoise_r.xdut.xb.r1 $white]
set raw [noise_raw [file join $lub::outdir noise_weak.raw] $columns]
if {[catch {noise_parts::parts $raw} result]} {
    report noise_weak_parts 0 $result
} else {
    check_noise noise_weak_flicker [noise_part $result xdut.xa] 2.14597 0.0001
    check_equal noise_weak_order [lmap row [dict get $result parts] {lindex $row 0}] {xdut.xb xdut.xa}
}

# Parts that do not add up to the output density, a missing output
# density, and files that cannot be read
set columns [dict create \
    onoise_spectrum "2 * ($flicker + $white)" \
    onoise_n.xdut.xa.xm1.nmodel $flicker \
    onoise_r.xdut.xb.r1 $white]
set raw [noise_raw [file join $lub::outdir noise_short.raw] $columns]
check_fails noise_parts_short [list noise_parts::parts $raw] {add up to}

set raw [noise_raw [file join $lub::outdir noise_no_output.raw] \
    [dict create onoise_n.xdut.xa.xm1.nmodel $flicker]]
check_fails noise_parts_no_output [list noise_parts::parts $raw] {no vector onoise_spectrum}

check_fails noise_parts_no_file [list noise_parts::parts [file join $lub::outdir nothing.raw]] \
    {cannot be read}

set channel [open [file join $lub::outdir noise_hand.raw]]
set text [read $channel]
close $channel
foreach {case from to words} {
    garbled "\t1.000000000000000e-07\n" "\tone\n" {"one"}
    truncated "No. Points: 41" "No. Points: 42" {point 41}
    variable "\t3\tonoise_n.xdut.xa.xm1.nmodel\t" "\t7\tonoise_n.xdut.xa.xm1.nmodel\t" {variable 3}
} {
    set at [string first $from $text]
    set copy [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set path [file join $lub::outdir noise_$case.raw]
    set channel [open $path w]
    puts -nonewline $channel $copy
    close $channel
    check_fails noise_parts_$case [list noise_parts::parts $path] $words
}

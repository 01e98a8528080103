# The FBPEC bench on stand-ins of known band, then on the cell at tt

proc fbpec_includes {stub} {
    return [concat [block_includes {ldo_bias ldo_fbpec} {cells/ldo_bias.spice}] [list $stub]]
}

proc fbpec_stub_run {name params {stub tests/cases/fbpec_stub.spice}} {
    set params [dict merge {iload 0 en 1 stub_g 0 stub_fc 1 stub_fp 1e12 stub_f1 1meg stub_f2 1meg
        stub_q 1 stub_h1 0 stub_h2 0} $params]
    return [tt_figures [file join $lub::outdir fbpec_$name] benches/fbpec.sp $params [fbpec_includes $stub]]
}

proc fbpec_check {name figures figure want share} {
    set got [single_figure $figures $figure]
    set detail "$figure \"$got\", want $want within [expr {100 * $share}] percent"
    report $name [expr {$got ne {} && abs($got / $want - 1) <= $share}] $detail
}

# Edges of a first-order high pass at fc, 3 dB under its value at 100 kHz
proc high_pass_edge {fc} {
    set y [expr {1e5 / $fc}]
    set level [expr {$y / sqrt(2 * (1 + $y * $y))}]
    return [expr {$fc * sqrt($level * $level / (1 - $level * $level))}]
}

# and of a first-order low pass at fp
proc low_pass_edge {fp} {
    return [expr {$fp * sqrt(1 + 2 * pow(1e5 / $fp, 2))}]
}

# Band corner just past and just inside 70 kHz, with stand-in high passes
# whose edges fall at 70.5 and 69.5 kHz by hand
foreach {name fc} {past 913967.25 inside 377194.12} {
    set want [high_pass_edge $fc]
    set figures [fbpec_stub_run corner_$name [list stub_g 30 stub_fc $fc]]
    fbpec_check fbpec_corner_$name $figures corner_khz [expr {$want / 1000}] 0.002
}
set past [single_figure [fbpec_stub_run corner_past_again {stub_g 30 stub_fc 913967.25}] corner_khz]
report fbpec_corner_past_fails_limit [expr {$past ne {} && $past > 70}] "corner_khz \"$past\""

# First pole just under 5 MHz: a low pass whose edge is 4.95 MHz by hand
set want [low_pass_edge 4947979.39]
set figures [fbpec_stub_run pole_under {stub_g 30 stub_fp 4947979.39}]
fbpec_check fbpec_pole_under $figures pole_mhz [expr {$want / 1e6}] 0.002
set got [single_figure $figures pole_mhz]
report fbpec_pole_under_fails_limit [expr {$got ne {} && $got < 5}] "pole_mhz \"$got\""

# A band of 30 uS with its edges at 40 kHz and 20 MHz, and the phase of a
# high pass at 100 kHz, atan(fc / f)
set figures [fbpec_stub_run band {stub_g 30 stub_fc 40000 stub_fp 2e7}]
set level [expr {30 * 2.5 / sqrt(1 + 6.25) / sqrt(1 + pow(1e5 / 2e7, 2))}]
fbpec_check fbpec_band_100k $figures gm_100k_us $level 0.001
fbpec_check fbpec_band_phase $figures gm_100k_deg [expr {atan(0.4) * 180 / acos(-1) - atan(0.005) * 180 / acos(-1)}] 0.005

# Two humps, equal and unequal in both orders. The bench takes the largest
# grid point from 100 kHz to 10 MHz, and both humps sit on grid points, so
# the sum of the two tanks there is computed here at every grid point.
proc hump_peak {h1 h2 f1 f2 q} {
    set peak 0
    for {set k 60} {$k <= 100} {incr k} {
        set f [expr {100 * pow(10, $k / 20.0)}]
        set re 0
        set im 0
        foreach h [list $h1 $h2] f0 [list $f1 $f2] {
            # tank of quality q, normalised to 1 at f0: 1 / (1 + j q (f/f0 - f0/f))
            set x [expr {$q * ($f / $f0 - $f0 / $f)}]
            set re [expr {$re + $h / (1 + $x * $x)}]
            set im [expr {$im - $h * $x / (1 + $x * $x)}]
        }
        set peak [expr {max($peak, hypot($re, $im))}]
    }
    return $peak
}
set f1 316227.766
set f2 3162277.66
foreach {name h1 h2} {equal 40 40 first_higher 46 40 second_higher 40 46} {
    set figures [fbpec_stub_run hump_$name [list stub_f1 $f1 stub_f2 $f2 stub_q 3 stub_h1 $h1 stub_h2 $h2]]
    fbpec_check fbpec_hump_$name $figures gm_peak_us [hump_peak $h1 $h2 $f1 $f2 3] 0.002
}

# A stand-in with nothing on GATE has no band, so no edges are printed
set open [netlist_copy tests/cases/fbpec_stub.spice [file join $lub::outdir fbpec_stub_open.spice] \
    [list "Gband VSS GATE lp VSS" "Rnowhere nowhere VSS 1k\nGband VSS nowhere lp VSS"]]
set figures [fbpec_stub_run open {stub_g 30 stub_fc 40000} $open]
check_equal fbpec_open_ran [dict exists $figures error] 0
check_missing fbpec_open_edges $figures {corner_khz pole_mhz}

# A stand-in that shorts GATE to VSS breaks the analysis, so no band figure
# comes out at all
set short [netlist_copy tests/cases/fbpec_stub.spice [file join $lub::outdir fbpec_stub_short.spice] \
    [list "Ren EN VSS 1g" "Ren EN VSS 1g\nVshort GATE VSS 0"]]
set figures [fbpec_stub_run short {stub_g 30 stub_fc 40000} $short]
check_missing fbpec_short_figures $figures {gm_100k_us corner_khz pole_mhz gm_peak_us}

# A load that the pass array cannot carry leaves the gate side without a
# DC point, and the bench says so
set corner [corner_lines tt 1.2 27 typ typ {iload 10 en 1 stub_g 30 stub_fc 40000 stub_fp 1e12
    stub_f1 1meg stub_f2 1meg stub_q 1 stub_h1 0 stub_h2 0}]
catch {run_deck [file join $lub::outdir fbpec_no_gate] \
    [bench_deck benches/fbpec.sp $corner [fbpec_includes tests/cases/fbpec_stub.spice]]} output
report fbpec_no_gate_point [expr {[string first "error: the pass array replica" $output] >= 0}] \
    "no error line in the bench's output"

check_fails fbpec_missing_stub {bench_deck benches/fbpec.sp {} [fbpec_includes tests/cases/fbpec_none.spice]} \
    {tests/cases/fbpec_none.spice}

# The cell at tt, no load. Well above the band's corner, the FVF holds node
# C, so the transconductance is the mirror's 5 over R_s and C_cap in series
# (rppd segments of 14072 Ohm, and the total in the array's header), times
# the share of VSENSE that the input coupling passes to node A.
set includes [block_includes {ldo_bias ldo_fbpec fbpec} {cells/ldo_bias.spice cells/fbpec.spice}]
set corner [corner_lines tt 1.2 27 typ typ {iload 0 en 1}]
if {[catch {run_deck [file join $lub::outdir fbpec_cell] [bench_deck benches/fbpec.sp $corner $includes]} output]} {
    report fbpec_cell_ran 0 $output
    set output {}
}
set figures [bench_figures $output]
set channel [open build/spice/fb_ccap.spice]
regexp {total ([0-9.]+) fF} [read $channel] -> ccap_ff
close $channel
set rs [expr {$lub::fbpec_rs_segments * 14072.0}]
set xc [expr {1 / (2 * acos(-1) * 1e5 * $ccap_ff * 1e-15)}]
set coupling [single_figure $figures coupling_100k]
if {$coupling eq {}} {
    set coupling 0
}
set hand [expr {5 / hypot($rs, $xc) * $coupling * 1e6}]
set hand_deg [expr {atan($xc / $rs) * 180 / acos(-1)}]
fbpec_check fbpec_cell_hand $figures gm_100k_us $hand 0.10
set deg [single_figure $figures gm_100k_deg]
report fbpec_cell_sign [expr {$deg ne {} && abs($deg - $hand_deg) < 10}] \
    "gm_100k_deg \"$deg\", by hand $hand_deg"
set diode [single_figure $figures gm_diode_us]
set gm [single_figure $figures gm_100k_us]
if {$diode ne {} && $gm ne {}} {
    puts [format "fbpec_cell_hand: gm_100k_us %.2f, by hand %.2f (%.1f deg, coupling %.4f), gm_diode_us %.2f" \
        $gm $hand $hand_deg $coupling $diode]
}

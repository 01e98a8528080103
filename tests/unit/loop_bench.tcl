# The loop benches on stand-in blocks of known loop gain, then the Tian
# probe against the LC break on the block's schematic

proc loop_stub_run {name deck params {stub tests/cases/loop_stub.spice}} {
    set params [dict merge {iload 0 en 0 stub_f3 1e14 stub_rout 1 stub_fbgm 0 stub_rb 100k stub_cb 1f stub_gout 0} $params]
    return [tt_figures [file join $lub::outdir loop_$name] benches/$deck.sp $params [list $stub]]
}

proc check_near {name figures figure want tolerance} {
    set got [single_figure $figures $figure]
    set detail "$figure \"$got\", want $want within $tolerance"
    if {[dict exists $figures error]} {
        append detail ": [dict get $figures error]"
    }
    report $name [expr {$got ne {} && abs($got - $want) <= $tolerance}] $detail
}

# Two poles, T = 1000 / ((1 + jf/100) (1 + jf/100k)). |T| = 1 where
# (1 + (f/100)^2) (1 + (f/100k)^2) = 1e6, at 78.615 kHz, and the phase there
# is -atan(786.15) - atan(0.78615) = -89.927 - 38.173 deg, so pm = 51.900.
# |T| is 1000 / sqrt(101.0001) = 39.956 dB at 1 kHz and
# 1000 / sqrt(1000001 * 2) = -3.010 dB at 100 kHz.
set figures [loop_stub_run two_poles loop {stub_gain 1000 stub_f1 100 stub_f2 100k}]
check_near loop_pm_two_poles $figures pm_deg 51.900 0.05
check_near loop_ugf_two_poles $figures ugf_hz 78615 79
check_near loop_gain_1k $figures t1k_db 39.956 0.01
check_near loop_gain_100k $figures t100k_db -3.010 0.01

# Three poles, T = 1000 / ((1 + jf/100) (1 + jf/1M) (1 + jf/10M)). |T| = 1
# at 99.504 kHz, where the phase is -89.942 - 5.682 - 0.570 deg, so
# pm = 83.805. The phase reaches -180 deg at 3.1625 MHz, where
# |T| = 1000 / (31625 * sqrt(11.0014) * sqrt(1.10002)) = -40.829 dB.
set figures [loop_stub_run three_poles loop {stub_gain 1000 stub_f1 100 stub_f2 1meg stub_f3 10meg}]
check_near loop_pm_three_poles $figures pm_deg 83.805 0.05
check_near loop_ugf_three_poles $figures ugf_hz 99504 100
check_near loop_gm_three_poles $figures gm_db 40.829 0.05

# The two poles again behind 10 kOhm. At 0 pF nothing changes. The 20 pF
# adds a pole at 1 / (2 pi 10k 20p) = 795.8 kHz, so |T| = 1 at 78.341 kHz
# and pm = 180 - 89.927 - 38.076 - 5.622 = 46.375 deg. The voltage run
# alone would read about 50.1 deg here, because 10 kOhm against the 20 pF
# is not a small ratio.
set figures [loop_stub_run rail loop {stub_gain 1000 stub_f1 100 stub_f2 100k stub_rout 10k}]
check_near loop_pm_rail_0p $figures pm_deg 51.900 0.05
check_near loop_pm_rail_20p $figures pm_20p_deg 46.375 0.05
check_near loop_ugf_rail_20p $figures ugf_20p_hz 78341 78
set pm [single_figure $figures pm_deg]
set pm_20p [single_figure $figures pm_20p_deg]
report loop_pm_rail_drop [expr {$pm ne {} && $pm_20p ne {} && abs($pm - $pm_20p - 5.525) < 0.05}] \
    "pm_deg \"$pm\" less pm_20p_deg \"$pm_20p\", want 5.525"

# The same stand-in through the LC break, with the 20 pF on VOUT
set figures [loop_stub_run rail_lc loop_lc {stub_gain 1000 stub_f1 100 stub_f2 100k stub_rout 10k}]
check_near loop_lc_pm_rail_0p $figures pm_deg 51.900 0.05
check_near loop_lc_pm_rail_20p $figures pm_20p_deg 46.375 0.05
check_near loop_lc_amp1_gain $figures amp1_gain_db 60.000 0.01
check_near loop_lc_amp2_gain $figures amp2_gain_db 0.000 0.01
check_near loop_lc_amp_gain $figures amp_gain_db 60.000 0.01

# The FBPEC's band on the two-pole stand-in with 30 uS into b, 100 kOhm
# and 10 pF. With the gate held the current is 30 uS times
# 100k / sqrt(100k^2 + X^2), X = 1 / (2 pi f 10p): 1.8812, 15.961, 29.627
# and 29.996 uS at 10 kHz, 100 kHz, 1 MHz and 10 MHz. The gate's ripple
# is up to 20 times VSENSE's below 100 kHz, and drives its own current
# through the 188 kOhm or more of C_B and b, so fbpec_icb is off by up to
# that share where fbpec_gm is not.
set figures [loop_stub_run band loop {stub_gain 1000 stub_f1 100 stub_f2 100k stub_fbgm 30u stub_cb 10p stub_gout 0.1m}]
foreach {point want} {10k 1.8812 100k 15.961 1meg 29.627 10meg 29.996} {
    check_near loop_fbpec_gm_$point $figures fbpec_gm_${point}_us $want [expr {$want * 0.002}]
}
set plain [single_figure $figures fbpec_icb_10k_us]
report loop_fbpec_icb_carries_gate [expr {$plain ne {} && abs($plain - 1.8812) > 0.1}] \
    "fbpec_icb_10k_us \"$plain\" is within 0.1 uS of the held-gate 1.8812 uS"

# Without C_B's units the band is not printed, and the margin still is
set no_cb [netlist_copy tests/cases/loop_stub.spice [file join $lub::outdir loop_stub_no_cb.spice] \
    [list "xfbpec VSENSE gate VSS loop_stub_fbpec\n" ""]]
set figures [loop_stub_run no_cb loop {stub_gain 1000 stub_f1 100 stub_f2 100k} $no_cb]
check_missing loop_fbpec_no_cb $figures {fbpec_gm_10k_us fbpec_icb_10k_us fbpec_gm_100k_us fbpec_icb_100k_us}
check_near loop_pm_no_cb $figures pm_deg 51.900 0.05

# |T| is at most 0.5, so there is no crossing and no margin, only the gain
# at 1 kHz: 0.5 / sqrt(101.0001) = -26.064 dB
set figures [loop_stub_run no_crossing loop {stub_gain 0.5 stub_f1 100 stub_f2 100k}]
check_equal loop_no_crossing_ran [dict exists $figures error] 0
check_near loop_no_crossing_gain $figures t1k_db -26.064 0.01

# There 1 + T = 1 + 0.5 (0.9 - j 10.01) / 101.0101 at 1 kHz, 0.0492 dB,
# and 1 + 0.5 (-999 - j 1001) / 2000002 at 100 kHz, -0.0022 dB
foreach {point re im} {1k 0.9 -10.01 100k -999 -1001} {
    set scale [expr {0.5 / ($re * $re + $im * $im)}]
    set want [expr {10 * log10((1 + $scale * $re) ** 2 + ($scale * $im) ** 2)}]
    check_near loop_return_$point $figures return_${point}_db $want 0.001
}
check_missing loop_no_crossing_margin $figures {pm_deg ugf_hz gm_db pm_20p_deg ugf_20p_hz}

# Positive feedback, T = -1000 at DC, gets no figures at all
set figures [loop_stub_run positive loop {stub_gain -1000 stub_f1 100 stub_f2 100k}]
check_missing loop_positive_feedback $figures {pm_deg ugf_hz t1k_db t100k_db gm_db pm_20p_deg ugf_20p_hz}

# A stand-in whose VSENSE drives nothing has no loop and no margin
set open [file join $lub::outdir loop_stub_open.spice]
set channel [open tests/cases/loop_stub.spice]
set text [string map {{G1 VSS x VREF VSENSE} {G1 VSS x VREF VSS}} [read $channel]]
close $channel
set channel [open $open w]
puts $channel $text
close $channel
set figures [loop_stub_run open loop {stub_gain 1000 stub_f1 100 stub_f2 100k} $open]
check_missing loop_open $figures {pm_deg ugf_hz gm_db pm_20p_deg ugf_20p_hz}

check_fails loop_missing_stub {bench_deck benches/loop.sp {} {tests/cases/loop_none.spice}} \
    {tests/cases/loop_none.spice}

# Two methods on the block at tt, 10 uA and FBPEC off.
#
# The LC break leaves the divider's 225 kOhm off VOUT. At the crossing VOUT
# holds at least C_out (20 pF at tt), so with the divider the loop gain
# there is T / (1 + z) with |z| at most 1 / (2 pi f_u 20p 225k), 0.069 at
# 0.51 MHz. That moves the crossing by at most that share and the phase by
# at most atan(|z|), 4.0 deg. The margins must agree within 3 deg, the
# limit of the check pm_second_method, which is tighter than that bound.
set includes [block_includes {ldo_bias ldo_fbpec fbpec} {cells/ldo_bias.spice cells/fbpec.spice cells/ldo_fbpec.spice}]
set corner [corner_lines tt 1.2 27 typ typ {iload 10u en 0}]
set margins {}
set gains {}
foreach deck {loop loop_lc op} {
    if {[catch {
        run_deck [file join $lub::outdir block_$deck] [bench_deck benches/$deck.sp $corner $includes]
    } output]} {
        report loop_block_$deck 0 $output
        set output {}
    }
    set figures [bench_figures $output]
    dict set margins $deck [list [single_figure $figures pm_deg] [single_figure $figures ugf_hz]]
    dict set gains $deck [list [single_figure $figures amp1_gain_db] [single_figure $figures amp2_gain_db] \
        [single_figure $figures sink_share]]
}
lassign [dict get $margins loop] pm ugf
lassign [dict get $margins loop_lc] pm_lc ugf_lc
if {$pm eq {} || $ugf eq {} || $pm_lc eq {} || $ugf_lc eq {}} {
    report loop_two_methods 0 "Tian pm_deg \"$pm\" ugf_hz \"$ugf\", LC pm_deg \"$pm_lc\" ugf_hz \"$ugf_lc\""
} else {
    set share [expr {1.0 / (2 * acos(-1) * $ugf * 20e-12 * 225e3)}]
    set tolerance 3.0
    set detail [format "Tian %.2f deg at %.0f Hz, LC %.2f deg at %.0f Hz, within %.2f deg and %.1f percent" \
        $pm $ugf $pm_lc $ugf_lc $tolerance [expr {100 * $share}]]
    puts "loop_two_methods: $detail"
    report loop_two_methods_pm [expr {abs($pm - $pm_lc) <= $tolerance}] $detail
    report loop_two_methods_ugf [expr {abs($ugf_lc / $ugf - 1) <= $share}] $detail
}

# The op bench's amplifier gain, from the devices' gm and gds, against the
# LC break's .ac at 10 mHz with the loop open, stage by stage. The sink
# takes sink_share of the gate's conductance (0.22 at tt), so its output
# resistance off by a factor of 2 would move the second stage's gain by
# 20 log10(1 + sink_share), 1.7 dB, and 0.5 dB is allowed.
lassign [dict get $gains op] op1 op2 share
lassign [dict get $gains loop_lc] lc1 lc2
if {$op1 eq {} || $op2 eq {} || $share eq {} || $lc1 eq {} || $lc2 eq {}} {
    report amp_gain_two_methods 0 "op \"$op1\" \"$op2\" share \"$share\", LC \"$lc1\" \"$lc2\""
} else {
    set detail [format "op %.2f and %.2f dB, LC %.2f and %.2f dB, sink share %.3f" $op1 $op2 $lc1 $lc2 $share]
    puts "amp_gain_two_methods: $detail"
    report amp1_gain_two_methods [expr {abs($op1 - $lc1) <= 0.5}] $detail
    report amp2_gain_two_methods [expr {abs($op2 - $lc2) <= 0.5}] $detail
    report amp2_gain_sink_seen [expr {20 * log10(1 + $share) > 1.0}] $detail
}

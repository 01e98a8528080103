# The step bench on a stand-in block whose VOUT, switch gate and nodes A
# and B follow set waveforms (tests/cases/step_stub.spice)

# Runs the step bench on the stand-in with each change {from to} made to
# a copy of it, and returns its figures and its whole output
proc step_stub_run {name {changes {}}} {
    set stub [netlist_copy tests/cases/step_stub.spice \
        [file join $lub::outdir step_$name stub.spice] $changes]
    set text [bench_deck benches/step.sp [corner_lines tt 1.2 27] [list $stub]]
    if {[catch {run_deck [file join $lub::outdir step_$name run] $text} output]} {
        return [list [dict create] $output]
    }
    return [list [bench_figures $output] $output]
}

proc check_step {test figures name want tolerance} {
    set got [single_figure $figures $name]
    report ${test}_$name [expr {$got ne {} && abs($got - $want) <= $tolerance}] \
        "$name \"$got\", want $want within $tolerance"
}

# The stand-in: VOUT falls by 50 mV once the load passes 10 uA. On the
# unload the high-pass kick lifts VOUT by 40 mV over its loaded level,
# so the overshoot from the loaded level is 90 mV. VOUT is below 0.873 V
# from 5.86 uA on the rising ramp (10.006 us) until 7.7 uA on the falling
# one (210.992 us), where the kick has grown to 0.256, and above 0.927 V
# for 10 us ln(40 / 27) = 3.930 us after the unload: 204.92 us in all.
# EN glitches last 60 us, from each EN edge to the switch's: 12 mV up at a
# fall and 21 mV up at a rise at 1 mA, halved at 10 uA and quartered at
# no load. Nodes A and B come within 1 mV of their end values 20 and 40 us
# after EN's edge.
lassign [step_stub_run base] figures output
foreach {name want tolerance} {
    undershoot_mv 50 0.01
    overshoot_mv 90 0.1
    outside_us 204.92 0.05
    undershoot_off_mv 50 0.01
    en_fall_1m_mv 12 0.01
    en_rise_short_1m_mv 21 0.01
    en_rise_1m_mv 21 0.01
    en_glitch_mv 21 0.01
    en_fall_10u_mv 6 0.01
    en_rise_10u_mv 10.5 0.01
    en_glitch_10u_mv 10.5 0.01
    en_fall_0_mv 3 0.01
    en_rise_0_mv 5.25 0.01
    en_glitch_0_mv 5.25 0.01
    en_delay_us 60 0.02
    en_delay_short_us 60 0.02
    en_delay_0_us 60 0.02
    en_timeout_us 400 0
    settle_a_us 20 0.02
    settle_b_us 40 0.02
} {
    check_step step_base $figures $name $want $tolerance
}
report step_base_no_error [expr {![regexp -nocase {error} $output]}] "the run printed an error"

# The fall's glitch larger than the rise's: 30 mV against 21 mV
lassign [step_stub_run fall_worse {{? -12m : 21m} {? -30m : 21m}}] figures
check_step step_fall_worse $figures en_fall_1m_mv 30 0.01
check_step step_fall_worse $figures en_glitch_mv 30 0.01

# Glitches downward: 12 mV at a fall and 21 mV at a rise
lassign [step_stub_run down {{? -12m : 21m} {? 12m : -21m}}] figures
check_step step_down $figures en_fall_1m_mv 12 0.01
check_step step_down $figures en_rise_1m_mv 21 0.01
check_step step_down $figures en_glitch_mv 21 0.01

# The band: a dip of 26.9 mV stays inside 0.873 V. One of 27.1 mV leaves
# it from 9.967 uA on the rising ramp (10.010 us) to the same current on
# the falling one (210.990 us): 200.98 us. No kick here.
foreach {name dip want tolerance} {inside 26.9m 0 0 outside 27.1m 200.98 0.02} {
    lassign [step_stub_run band_$name [list {0.9 - 50m} "0.9 - $dip" {+ 40m *} {+ 0 *}]] figures
    check_step step_band_$name $figures outside_us $want $tolerance
}

# Settling: a second step of 1.1 mV at 30 us is more than 1 mV from the
# end value until then, so node A settles at 30 us, not 20 us
lassign [step_stub_run settle_late {{0.9m * V(a_late)} {1.1m * V(a_late)}}] figures
check_step step_settle_late $figures settle_a_us 30 0.02

# The time-out: a switch 399 us late still gives a delay, one 401 us late
# gives none, no settling and an error line
lassign [step_stub_run timeout_inside {{td=60u} {td=399u}}] figures
check_step step_timeout_inside $figures en_delay_us 399 0.02
lassign [step_stub_run timeout_past {{td=60u} {td=401u}}] figures output
check_missing step_timeout_past $figures {en_delay_us en_delay_1m_us settle_a_us settle_b_us}
report step_timeout_past_error [regexp {error: switch gate does not rise} $output] "no error line"

# The pass gate's band before each run: 0.2 V up to VIN less 50 mV
foreach {name gate printed} {low_past 0.199 0 low_inside 0.201 1 high_inside 1.149 1 high_past 1.151 0} {
    lassign [step_stub_run gate_$name [list {VGATE gate VSS dc 0.6} "VGATE gate VSS dc $gate"]] figures
    check_equal step_gate_$name [dict exists $figures en_glitch_mv] $printed
}

# A stand-in without the switch gate or without node A gives neither the
# figures that need it nor a silent zero, and ngspice reports the error
lassign [step_stub_run no_switch {{TSWITCH en_copy VSS sw VSS} {TSWITCH en_copy VSS switch_gate VSS}
    {RSWITCH sw VSS} {RSWITCH switch_gate VSS} {V(sw)} {V(switch_gate)}}] figures output
check_missing step_no_switch $figures {en_delay_us settle_a_us settle_b_us}
report step_no_switch_error [regexp -nocase {error} $output] "no error for the missing switch gate"
lassign [step_stub_run no_node_a {{BA a VSS} {BA a_other VSS}}] figures output
check_missing step_no_node_a $figures {settle_a_us}
report step_no_node_a_error [regexp -nocase {error} $output] "no error for the missing node A"

check_fails step_missing_deck {bench_deck benches/none.sp {} {}} {benches/none.sp}

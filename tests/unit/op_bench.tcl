# The op bench on the block's schematic as make builds it, each case with
# its own change to a copy of the netlist

proc op_block_run {name changes {params {}}} {
    set copy [netlist_copy cells/ldo_fbpec.spice [file join $lub::outdir op_$name.spice] $changes]
    set includes [block_includes {ldo_bias ldo_fbpec fbpec} [list cells/ldo_bias.spice cells/fbpec.spice $copy]]
    set corner [corner_lines tt 1.2 27 typ typ [dict merge {iload 0 en 0} $params]]
    return [run_deck [file join $lub::outdir op_$name] [bench_deck benches/op.sp $corner $includes]]
}

# Unchanged block. The divider's current by hand is VOUT over 16 default
# rppd segments of 14072 Ohm (see rppd_segment.tcl).
if {[catch {op_block_run plain {}} plain]} {
    report op_plain 0 $plain
    set plain {}
}
set vout [single_figure [bench_figures $plain] vout_v]
set iq [single_figure [bench_figures $plain] iq_ua]
report op_vout [expr {$vout ne {} && abs($vout - 0.9) < 0.01}] "vout_v \"$vout\""
set divider [single_figure [bench_figures $plain] divider_ua]
set hand [expr {$vout ne {} ? $vout / (16 * 14072.0) * 1e6 : {}}]
report op_divider_hand [expr {$divider ne {} && abs($divider / $hand - 1) < 0.005}] \
    "divider_ua \"$divider\", by hand \"$hand\""

# VOUT's node takes the pass array's current and gives it to the bench
# sink and the divider, so the three summed over fingers and sources agree
set pass [single_figure [bench_figures $plain] pass_ua]
set load [single_figure [bench_figures $plain] load_ua]
report op_pass_sum [expr {$pass ne {} && $load ne {} && $divider ne {}
        && abs($pass - $load - $divider) < 0.001}] \
    "pass_ua \"$pass\", load_ua \"$load\" and divider_ua \"$divider\""

# At 1 mA the sink's own current is taken off VIN's, so iq_ua stays
# within 0.1 uA of its value at no load. The sink is a mirror of the
# bench's 1 mA, and its output runs about 9 percent high because its
# drain sits higher than the reference's.
if {![catch {op_block_run loaded {} {iload 1m}} output]} {
    set loaded [single_figure [bench_figures $output] iq_ua]
    set load [single_figure [bench_figures $output] load_ua]
    report op_iq_loaded [expr {$loaded ne {} && $iq ne {} && abs($loaded - $iq) < 0.1}] \
        "iq_ua \"$loaded\" at 1 mA, \"$iq\" at no load"
    report op_load_ua [expr {$load ne {} && $load > 1000 && $load < 1100}] "load_ua \"$load\""
} else {
    report op_iq_loaded 0 $output
}

# 1.2 MOhm more from VIN to VSS draws exactly 1 uA more at 1.2 V
if {![catch {op_block_run leak [list "XFB VSS fb VSENSE VSS ldo_fb\n" "XFB VSS fb VSENSE VSS ldo_fb\nRLEAK VIN VSS 1.2meg\n"]} output]} {
    set leak [single_figure [bench_figures $output] iq_ua]
    report op_iq_step [expr {$leak ne {} && $iq ne {} && abs($leak - $iq - 1.0) < 0.005}] \
        "iq_ua \"$leak\" with 1 uA more, \"$iq\" without"
} else {
    report op_iq_step 0 $output
}

# The pair sees VREF plus 1 percent of VIN, so VOUT moves by 1.6 times
# 0.01 times 0.22 V from VIN 1.1 V to 1.32 V: line_pct is 0.3911. The
# block's own line regulation is under 0.01 percent.
set changes [list "XPAIR d1 x VREF fb tail VSS ldo_pair" \
    "XPAIR d1 x vref_line fb tail VSS ldo_pair\nELINE vref_line VREF VIN VSS 0.01"]
if {![catch {op_block_run line $changes} output]} {
    set line [single_figure [bench_figures $output] line_pct]
    report op_line_hand [expr {$line ne {} && abs($line / 0.3911 - 1) < 0.03}] "line_pct \"$line\", by hand 0.3911"
} else {
    report op_line_hand 0 $output
}

# Pass gate held by a source just inside and just outside its band of
# 0.2 V to 50 mV under VIN. Outside, no regulator figure is printed and
# the run says why.
foreach {name gate printed} {
    gate_under_floor 0.195 0
    gate_over_floor  0.205 1
    gate_under_top   1.145 1
    gate_over_top    1.155 0
} {
    if {[catch {op_block_run $name [list "XMP VOUT gate VIN VIN ldo_mp" "XMP VOUT gate VIN VIN ldo_mp\nVFORCE gate VSS dc $gate"]} output]} {
        report op_$name 0 $output
        continue
    }
    set figures [bench_figures $output]
    set shown [expr {[dict exists $figures vout_v] + [dict exists $figures iq_ua]}]
    set said [regexp {error: pass gate at \S+ V is outside} $output]
    report op_$name [expr {$printed ? $shown == 2 && !$said : $shown == 0 && $said}] \
        "gate at $gate V: [expr {$shown ? {figures printed} : {no figures}}], error line [expr {$said ? {printed} : {missing}}]"
}

# A gate at 1.08 V lies in the band at VIN 1.2 V but not at 1.1 V, so
# line_pct is not printed
if {![catch {op_block_run gate_line [list "XMP VOUT gate VIN VIN ldo_mp" "XMP VOUT gate VIN VIN ldo_mp\nVFORCE gate VSS dc 1.08"]} output]} {
    set figures [bench_figures $output]
    report op_gate_line [expr {[dict exists $figures vout_v] && ![dict exists $figures line_pct]
        && [regexp {error: pass gate outside its band at VIN} $output]}] "line_pct printed or vout_v missing"
} else {
    report op_gate_line 0 $output
}

check_fails op_missing_change {op_block_run none [list "XNONE a b ldo_none" ""]} {XNONE}

# The sequencer's current, against the regulator's own: in a copy of the
# FBPEC whose timer is held reset, the timer's sink draws its current
# through the reset device and the plate's copy carries its current with
# EN high, and the sequencer's figure must grow by as much as VIN's
# current does. The devices' terminal leakage outside the channel current
# may make up some of the difference, so 5 percent is allowed.
proc op_fbpec_run {name changes} {
    set copy [netlist_copy cells/fbpec.spice [file join $lub::outdir op_fbpec_$name.spice] $changes]
    set includes [block_includes {ldo_bias ldo_fbpec fbpec} [list cells/ldo_bias.spice $copy cells/ldo_fbpec.spice]]
    set corner [corner_lines tt 1.2 27 typ typ {iload 0 en 1}]
    return [bench_figures [run_deck [file join $lub::outdir op_fbpec_$name] [bench_deck benches/op.sp $corner $includes]]]
}
if {[catch {
    set quiet [op_fbpec_run quiet {}]
    set held [op_fbpec_run held {{XTR t en_bias VIN VIN} {XTR t VSS VIN VIN}}]
} message]} {
    report op_sequencer_held 0 $message
} else {
    set sequencer_quiet [single_figure $quiet sequencer_na]
    set sequencer_held [single_figure $held sequencer_na]
    set iq_quiet [single_figure $quiet iq_ua]
    set iq_held [single_figure $held iq_ua]
    if {{} in [list $sequencer_quiet $sequencer_held $iq_quiet $iq_held]} {
        report op_sequencer_held 0 "sequencer_na or iq_ua missing"
    } else {
        set grown [expr {$sequencer_held - $sequencer_quiet}]
        set drawn [expr {($iq_held - $iq_quiet) * 1e3}]
        report op_sequencer_held [expr {$drawn > 10 && abs($grown / $drawn - 1) < 0.05}] \
            "sequencer_na grew by $grown nA, VIN's current by $drawn nA"
        # With EN high and the timer run out, the timer's copy of the
        # replica's current flows on through MTMD; the rest is leakage,
        # which must stay under 5 nA
        set copy_quiet [single_figure $quiet timer_copy_na]
        if {$copy_quiet eq {}} {
            report op_sequencer_quiet 0 "timer_copy_na missing"
        } else {
            set leakage [expr {$sequencer_quiet - $copy_quiet}]
            report op_sequencer_quiet [expr {$copy_quiet > 0 && $leakage >= 0 && $leakage < 5}] \
                "sequencer_na \"$sequencer_quiet\" with the timer's copy \"$copy_quiet\" nA, EN high and the timer run out"
        }
    }
}

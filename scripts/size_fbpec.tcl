# FBPEC sizing after section 3 of "Low quiescent current LDO with FVF-based
# PSRR enhanced circuit for EEG recording wearable devices"
#
#   tclsh scripts/size_fbpec.tcl choose   writes tcl/lubrailkit/fbpec_sizes.tcl
#   tclsh scripts/size_fbpec.tcl check    predicted against simulated poles
#   tclsh scripts/size_fbpec.tcl block    predicted against the block's gain
#
# Both run from the project's root after make, with PDK_ROOT set.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root tcl]
package require lubrailkit
source [file join $root scripts bench_deck.tcl]
source [file join $root scripts fbpec_sizing.tcl]

# Targets: the band's flat value and corner, node A's coupling corner and
# share at 100 kHz, and node B's own pole with C_B a decade under the band
set gm_target 35e-6
set corner_target 50e3
set coupling_corner 1.7e3
set coupling_share 0.98
set rppd_segment 14072.0
set loads {0 10u 500u 1m}
set outdir [file join $root build size]

proc sizing_fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc part_option {block part option} {
    foreach command [lub::block_parts $block] {
        if {[lindex $command 1] eq $part} {
            set at [lsearch -exact $command $option]
            if {$at < 0} {
                error "sizing: $part has no $option"
            }
            return [lindex $command $at+1]
        }
    }
    error "sizing: no part $part in the $block table"
}

# Mirror ratio, R_s and C_cap's units from the parameter table
set ratio [part_option fbpec fb_mirror -ratio]
set mirror [expr {double([lindex $ratio 1]) / [lindex $ratio 0]}]
set rs_segments [part_option fbpec fb_rs -seg]
set ccap_units [part_option fbpec fb_ccap -n]
set cb_units [part_option fbpec fb_cb -n]
set ccap_side [part_option fbpec fb_ccap -side]
set cb_side [part_option fbpec fb_cb -side]
set cin_side [part_option fbpec fb_cin -side]

set corners [sizing_corners signoff/ldo_fbpec.limits.toml]
set cell_includes [block_includes {ldo_bias ldo_fbpec fbpec} {cells/ldo_bias.spice}]

# A deck run in its own folder, its output kept as run.log
proc sizing_run {name corner params body includes} {
    global outdir
    set folder [file join $outdir $name]
    lassign $corner process vdd temp res cap
    set lines [corner_lines $process $vdd $temp $res $cap $params]
    set text [join [concat [list "FBPEC sizing: $name"] $lines] \n]
    foreach file $includes {
        if {![file readable $file]} {
            error "sizing: no netlist $file"
        }
        append text "\n.include [file normalize $file]"
    }
    append text \n$body
    return [sizing_execute $folder $text]
}

# Runs a deck in its folder and keeps its output there as run.log
proc sizing_execute {folder text} {
    if {[catch {run_deck $folder $text} output]} {
        error "sizing: ngspice failed in $folder"
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    return $folder
}

# The FBPEC alone with its bias cell, as in its bench
set fbpec_setup {
VIN vin 0 dc {vdd}
VBIAS vbias 0 dc {vdd}
VEN en 0 dc {vdd}
xbias vbias 0 vbias vbias ifvf irep ldo_bias
xdut vin 0 sense gate en ifvf irep fbpec
VSENSE sense 0 dc 0.9
}

# Operating point
set op_body $fbpec_setup
append op_body {VGATE gate 0 dc 0.8
.control
set num_threads=1
* no DC point by transient run: a failed .op is an error, as in the benches
optran 1 1 1 0 0 0
op
let out_gds = 0
let load_gds = 0
let diode_gm = 0
let node_d_f = 0
let finger = 1
while finger le 10
  let out_gds = out_gds + @n.xdut.xmirror.xm2_{$&finger}.nsg13_lv_pmos[gds]
  let node_d_f = node_d_f + @n.xdut.xmirror.xm2_{$&finger}.nsg13_lv_pmos[cgg]
  let finger = finger + 1
end
let finger = 1
while finger le 2
  let load_gds = load_gds + @n.xdut.xmn3.xm{$&finger}.nsg13_lv_nmos[gds]
  let diode_gm = diode_gm + @n.xdut.xmirror.xm1_{$&finger}.nsg13_lv_pmos[gm]
  let node_d_f = node_d_f + @n.xdut.xmirror.xm1_{$&finger}.nsg13_lv_pmos[cgg]
  let finger = finger + 1
end
let node_a_f = @n.xdut.xmp1.xm1.nsg13_lv_pmos[cgg] + @n.xdut.xmp1.xm2.nsg13_lv_pmos[cgg]
let input_r = 1 / (@n.xdut.xmra.xm1.nsg13_lv_pmos[gds] + @n.xdut.xmra.xm2.nsg13_lv_pmos[gds])
echo "out_gds = $&out_gds"
echo "load_gds = $&load_gds"
echo "diode_gm = $&diode_gm"
echo "node_d_f = $&node_d_f"
echo "node_a_f = $&node_a_f"
echo "input_r = $&input_r"
.endc
.end
}
set op_figures {out_gds load_gds diode_gm node_d_f node_a_f input_r}

proc fbpec_op {name corner} {
    global op_body op_figures cell_includes
    set folder [sizing_run op_$name $corner {} $op_body [concat $cell_includes cells/fbpec.spice]]
    return [sizing_figures [file join $folder run.log] $op_figures]
}

# Impedance of the pass gate in the block, which loads node B through C_B.
# The block runs with EN low, where the FBPEC's switch is open and C_B's
# bottom plate floats, with a 1 A AC current into the gate.
set gate_body {
VIN vin 0 dc {vdd}
VEN en 0 dc 0
VREF vref 0 dc 0.5625
xdut vin 0 vout vout vref en ldo_fbpec
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.8 v(xdut.x)=0.84 v(vout)=0.9
.control
set num_threads=1
* no DC point by transient run: a failed .op is an error, as in the benches
optran 1 1 1 0 0 0
ac dec 20 10 10meg
wrdata gate.txt v(xdut.gate)
wrdata vout.txt v(vout)
.endc
.end
}

# Impedance of node B with the servo frozen (C_h made 1 F) and the gate
# replaced by its impedance at the predicted pole, a resistor and a
# capacitor in series
set node_b_body $fbpec_setup
append node_b_body {RGATE gate gmid {gate_r}
CGATE gmid 0 {gate_c}
RGATEDC gate 0 1e12
.control
set num_threads=1
* no DC point by transient run: a failed .op is an error, as in the benches
optran 1 1 1 0 0 0
ac dec 20 1 100meg
wrdata nodeb.txt v(xdut.b)
.endc
.end
}

# The block's netlist with a 1 A AC current into the pass gate, for the
# gate deck, after the cells' includes
proc gate_probe_includes {} {
    global cell_includes outdir
    set copy [netlist_copy cells/ldo_fbpec.spice [file join $outdir ldo_fbpec_probe.spice] \
        [list ".subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC\n" \
            ".subckt ldo_fbpec VIN VSS VOUT VSENSE VREF EN_FBPEC\nIGATEPROBE VSS gate dc 0 ac 1\n"]]
    return [concat $cell_includes cells/fbpec.spice $copy]
}

# The FBPEC bench at one corner, no load and EN high, in its own folder
proc cell_bench_run {name corner} {
    global cell_includes outdir
    lassign $corner process vdd temp res cap
    set deck [bench_deck benches/fbpec.sp [corner_lines $process $vdd $temp $res $cap {iload 0 en 1}] \
        [concat $cell_includes cells/fbpec.spice]]
    return [sizing_execute [file join $outdir $name] $deck]
}

proc sizing_check {} {
    global corners loads mirror rs_segments rppd_segment ccap_side ccap_units cb_side cb_units
    global cell_includes outdir gate_body node_b_body

    set frozen [netlist_copy cells/fbpec.spice [file join $outdir fbpec_frozen.spice] \
        [list "XCH g3 VSS VSS fb_hold\n" "CFROZEN g3 VSS 1\nIBPROBE VSS b dc 0 ac 1\n"]]
    set block_includes [gate_probe_includes]
    set cb [sizing_mim $cb_side $cb_units]
    set rs [expr {$rs_segments * $rppd_segment}]
    set ccap [sizing_mim $ccap_side $ccap_units]
    set failed {}

    puts [format "%-8s %-5s %9s %9s %9s %9s %9s %9s %7s" corner load ro_Mohm \
        C_load_pF p_E_kHz p_B_kHz sim_kHz ratio ""]
    dict for {name corner} $corners {
        set op [fbpec_op $name $corner]
        set ro [expr {2 / ([dict get $op out_gds] + [dict get $op load_gds])}]
        set pe [expr {[dict get $op diode_gm] / (2 * acos(-1) * [dict get $op node_d_f])}]
        foreach iload $loads {
            set folder [sizing_run gate_${name}_$iload $corner [list iload $iload] $gate_body $block_includes]
            set gate [sizing_ac_table [file join $folder gate.txt]]

            # C_B in series with the gate at the pole that C_B alone gives
            set guess [sizing_pb $ro $cb]
            lassign [sizing_at $gate $guess] frequency re im
            set w [expr {2 * acos(-1) * $frequency}]
            set load_re [expr {$re}]
            set load_im [expr {$im - 1 / ($w * $cb)}]
            set denominator [expr {$load_re * $load_re + $load_im * $load_im}]
            set c_load [expr {-$load_im / $denominator / $w}]
            set pb [sizing_pb $ro $c_load]
            set dominant [sizing_dominant [list $pe $pb]]

            set gate_c [expr {$im < 0 ? -1 / ($w * $im) : 1}]
            set folder [sizing_run nodeb_${name}_$iload $corner [list gate_r [expr {max($re, 1e-3)}] gate_c $gate_c] \
                $node_b_body [concat $cell_includes $frozen]]
            set simulated [sizing_pole [sizing_ac_table [file join $folder nodeb.txt]] "node B's impedance in $folder"]
            lassign [sizing_ratio $dominant $simulated] ratio ok
            if {!$ok} {
                lappend failed "$name $iload: ratio $ratio"
            }
            puts [format "%-8s %-5s %9.3f %9.3f %9.0f %9.3f %9.3f %9.3f %7s" $name $iload [expr {$ro / 1e6}] \
                [expr {$c_load * 1e12}] [expr {$pe / 1e3}] [expr {$dominant / 1e3}] [expr {$simulated / 1e3}] \
                $ratio [expr {$ok ? "" : "outside"}]]
        }

        # the band from the cell's bench, against the cell's limits
        set folder [cell_bench_run band_$name $corner]
        set band [sizing_figures [file join $folder run.log] \
            {gm_100k_us gm_1meg_us gm_peak_us corner_khz pole_mhz coupling_100k}]
        set corner_hand [expr {1 / (2 * acos(-1) * $rs * $ccap) / 1e3}]
        set flat_hand [expr {$mirror / $rs * [dict get $band coupling_100k] * 1e6}]
        puts [format "%-8s band: corner %.1f kHz (R_s C_cap %.1f), flat %.1f uS at 1 MHz (5 / R_s %.1f), %.1f uS at 100 kHz, at most %.1f uS, first pole %.2f MHz" \
            $name [dict get $band corner_khz] $corner_hand [dict get $band gm_1meg_us] $flat_hand \
            [dict get $band gm_100k_us] [dict get $band gm_peak_us] [dict get $band pole_mhz]]
        if {[dict get $band gm_100k_us] < 20 || [dict get $band gm_100k_us] > 45
                || [dict get $band gm_peak_us] > 45 || [dict get $band corner_khz] > 70
                || [dict get $band pole_mhz] < 5} {
            lappend failed "$name: the band leaves the cell's limits"
        }
    }
    if {$failed ne {}} {
        error "[join $failed {; }]"
    }
    puts "every ratio within 1.5 and every band within the cell's limits"
}

# The FBPEC's improvement at 100 kHz from the cell's transconductance and
# the block's transimpedance from the gate to VOUT with EN low, against the
# rise of 1 + T in the block's loop bench from EN low to EN high. The rise
# of |T| is printed beside it. It is the smaller one, because |T| is only
# some 3 to 10 at 100 kHz.
set block_tolerance 0.5

proc sizing_block {} {
    global corners cell_includes outdir gate_body block_tolerance
    set probe_includes [gate_probe_includes]
    set block_includes [concat $cell_includes cells/fbpec.spice cells/ldo_fbpec.spice]
    set failed {}

    puts [format "%-8s %-5s %9s %9s %9s %9s %9s %9s %7s" corner load Yf_uS Yf_deg Z_kOhm \
        predicted return_dB T_dB ""]
    dict for {name corner} $corners {
        lassign $corner process vdd temp res cap
        set folder [cell_bench_run block_cell_$name $corner]
        set cell [sizing_figures [file join $folder run.log] {gm_100k_us gm_100k_deg}]

        foreach iload {0 1m} {
            set folder [sizing_run block_gate_${name}_$iload $corner [list iload $iload] $gate_body $probe_includes]
            lassign [sizing_at [sizing_ac_table [file join $folder vout.txt]] 100e3] frequency z_re z_im
            set predicted [sizing_improvement [dict get $cell gm_100k_us] [dict get $cell gm_100k_deg] $z_re $z_im]

            set loop {}
            foreach en {0 1} {
                set deck [bench_deck benches/loop.sp \
                    [corner_lines $process $vdd $temp $res $cap [list iload $iload en $en]] $block_includes]
                set folder [sizing_execute [file join $outdir block_loop_${name}_${iload}_$en] $deck]
                dict set loop $en [sizing_figures [file join $folder run.log] {return_100k_db t100k_db}]
            }
            set measured [expr {[dict get $loop 1 return_100k_db] - [dict get $loop 0 return_100k_db]}]
            set tian [expr {[dict get $loop 1 t100k_db] - [dict get $loop 0 t100k_db]}]
            set ok [sizing_within $predicted $measured $block_tolerance]
            if {!$ok} {
                lappend failed "$name $iload: predicted $predicted dB, block $measured dB"
            }
            puts [format "%-8s %-5s %9.2f %9.1f %9.1f %9.2f %9.2f %9.2f %7s" $name $iload \
                [dict get $cell gm_100k_us] [dict get $cell gm_100k_deg] [expr {hypot($z_re, $z_im) / 1e3}] \
                $predicted $measured $tian [expr {$ok ? "" : "outside"}]]
        }
    }
    if {$failed ne {}} {
        error "[join $failed {; }]"
    }
    puts "every predicted improvement within $block_tolerance dB of the block's"
}

switch -- [lindex $argv 0] {
    choose {
        if {[catch {
            set least_r {}
            set largest_g 0
            set largest_a 0
            dict for {name corner} $corners {
                set op [fbpec_op $name $corner]
                set r [dict get $op input_r]
                set least_r [expr {$least_r eq {} ? $r : min($least_r, $r)}]
                set largest_g [expr {max($largest_g, [dict get $op out_gds] + [dict get $op load_gds])}]
                set largest_a [expr {max($largest_a, [dict get $op node_a_f])}]
                puts [format "%-8s node B %.1f nS, MP2 gm %.2f uS, node D %.1f fF, node A %.1f fF, MRA %.1f MOhm" \
                    $name [expr {1e9 * ([dict get $op out_gds] + [dict get $op load_gds])}] \
                    [expr {1e6 * [dict get $op diode_gm]}] [expr {1e15 * [dict get $op node_d_f]}] \
                    [expr {1e15 * [dict get $op node_a_f]}] [expr {1e-6 * $r}]]
            }

            set segments [expr {round($mirror / $gm_target / $rppd_segment)}]
            set rs [expr {$segments * $rppd_segment}]
            set ccap_side [sizing_side [expr {1 / (2 * acos(-1) * $rs * $corner_target)}] $ccap_units]
            set cin [expr {max(1 / (2 * acos(-1) * $least_r * $coupling_corner),
                $largest_a * $coupling_share / (1 - $coupling_share))}]
            set cin_side [sizing_side $cin 1]
            set cb_side [sizing_side [expr {10 * $largest_g / (2 * acos(-1) * $corner_target)}] $cb_units]
        } message]} {
            sizing_fail $message
        }
        puts [format "R_s %d segments (%.1f kOhm), C_cap %d units of %s um (%.2f pF), C_in %s um (%.2f pF), C_B %d units of %s um (%.2f pF)" \
            $segments [expr {$rs / 1000}] $ccap_units $ccap_side [expr {1e12 * [sizing_mim $ccap_side $ccap_units]}] \
            $cin_side [expr {1e12 * [sizing_mim $cin_side 1]}] $cb_units $cb_side [expr {1e12 * [sizing_mim $cb_side $cb_units]}]]

        set path [file join $root tcl lubrailkit fbpec_sizes.tcl]
        set channel [open $path w]
        puts $channel "# Generated by scripts/size_fbpec.tcl choose. Do not edit; run make size."
        puts $channel "namespace eval lub \{"
        foreach {name value} [list fbpec_rs_segments $segments fbpec_ccap_side $ccap_side \
                fbpec_cin_side $cin_side fbpec_cb_side $cb_side] {
            puts $channel "    variable $name $value"
        }
        puts $channel "\}"
        close $channel
        puts "wrote $path"
    }
    check {
        if {[catch {sizing_check} message]} {
            sizing_fail $message
        }
    }
    block {
        if {[catch {sizing_block} message]} {
            sizing_fail $message
        }
    }
    default {
        sizing_fail "size_fbpec.tcl: say \"choose\", \"check\" or \"block\", not \"[lindex $argv 0]\""
    }
}

# Procedures of the FBPEC sizing script

source scripts/fbpec_sizing.tcl

proc sizing_file {name text} {
    set path [file join $lub::outdir sizing $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Ratio just inside and just past 1.5, predicted above and below
foreach {name predicted simulated want} {
    above_inside 1.499 1 1
    above_past 1.501 1 0
    below_inside 1 1.499 1
    below_past 1 1.501 0
} {
    check_equal sizing_ratio_$name [lindex [sizing_ratio $predicted $simulated] 1] $want
}

# Dominant pole in both orders
check_equal sizing_dominant_low_first [sizing_dominant {3900 2.4e7}] 3900
check_equal sizing_dominant_low_last [sizing_dominant {2.4e7 3900}] 3900
check_fails sizing_dominant_garbled {sizing_dominant {3900 pole}} {pole}

# The paper's p_B from the check's printed values at tt: ro 10.784 MOhm and
# C_load 7.528 pF give 2 / (2 pi 10.784e6 7.528e-12) = 3921 Hz by hand
set pb [sizing_pb 10.784e6 7.528e-12]
report sizing_pb_hand [expr {abs($pb / 3921.0 - 1) < 0.001}] "p_B $pb Hz, by hand 3921 Hz"

# A first-order pole at 4 kHz on a grid of 20 points a decade
set rows {}
for {set k 0} {$k <= 100} {incr k} {
    set f [expr {pow(10, $k / 20.0)}]
    set x [expr {$f / 4000.0}]
    lappend rows [format "%.6e %.6e %.6e" $f [expr {1e6 / (1 + $x * $x)}] [expr {-1e6 * $x / (1 + $x * $x)}]]
}
set table [sizing_ac_table [sizing_file pole.txt [join $rows \n]]]
set pole [sizing_pole $table]
report sizing_pole_4k [expr {abs($pole / 4000.0 - 1) < 0.01}] "pole $pole Hz"
check_fails sizing_pole_flat {sizing_pole {{1 1 0} {10 1 0} {100 0.9 0}} flat.txt} {flat.txt}

# Missing and garbled outputs name their file
set op [sizing_file op.log "out_gds = 5.4e-08\nload_gds = garbled\n"]
check_equal sizing_op_read [dict get [sizing_figures $op {out_gds}] out_gds] 5.4e-08
check_fails sizing_op_garbled [list sizing_figures $op {out_gds load_gds}] [list $op load_gds]
check_fails sizing_op_missing_figure [list sizing_figures $op {diode_gm}] [list $op diode_gm]
check_fails sizing_op_missing_file {sizing_figures build/none.log {out_gds}} {build/none.log}
set ac [sizing_file garbled.txt "1 2 3\n10 2 three\n"]
check_fails sizing_ac_garbled [list sizing_ac_table $ac] [list $ac]
set ac [sizing_file short.txt "1 2 3\n"]
check_fails sizing_ac_short [list sizing_ac_table $ac] [list $ac]
check_fails sizing_ac_missing_file {sizing_ac_table build/none.txt} {build/none.txt}

# Corners from the limits file
set corners [sizing_corners signoff/ldo_fbpec.limits.toml]
check_equal sizing_corners_names [dict keys $corners] {tt ss_cold ff_hot}
check_equal sizing_corners_ff_hot [dict get $corners ff_hot] {ff 1.32 85 bcs bcs}
set limits [sizing_file nocorner.toml "kind = \"analog\"\n\[\[spec\]\]\nname = \"x\"\n"]
check_fails sizing_corners_none [list sizing_corners $limits] [list $limits]

# Capacitor sides: 22.62 pF in three units needs 70.85 um
check_equal sizing_side_ccap [sizing_side 22.62e-12 3] 70.85
report sizing_side_covers [expr {[sizing_mim 70.85 3] >= 22.62e-12 && [sizing_mim 70.84 3] < 22.62e-12}] \
    "[sizing_mim 70.85 3] F at 70.85 um, [sizing_mim 70.84 3] F at 70.84 um"
check_fails sizing_side_too_big {sizing_side 30e-12 1} {75}

# The script refuses an unknown step
set status [catch {exec tclsh scripts/size_fbpec.tcl sizes 2>@1} output]
report sizing_unknown_step [expr {$status != 0 && [string first {"sizes"} $output] >= 0}] $output

# The FBPEC's return difference by hand. 30 uS at 90 degrees into
# -100 + j100 kOhm gives Y Z = -3 - j3, so 1 - Y Z = 4 + j3, 13.979 dB.
# The conjugate of Z would give 11.14 dB and 0 degrees 12.04 dB.
set gain [sizing_improvement 30 90 -1e5 1e5]
report sizing_improvement_hand [expr {abs($gain - 13.9794) < 0.001}] "$gain dB, by hand 13.979 dB"
set gain [sizing_improvement 30 0 -1e5 0]
report sizing_improvement_real [expr {abs($gain - 12.0412) < 0.001}] "$gain dB, by hand 12.041 dB"
check_fails sizing_improvement_garbled {sizing_improvement 30 deg -1e5 0} {deg}

# Tolerance just inside and just past, the prediction above and below
foreach {name predicted measured want} {
    above_inside 10.499 10 1
    above_past 10.501 10 0
    below_inside 10 10.499 1
    below_past 10 10.501 0
} {
    check_equal sizing_within_$name [sizing_within $predicted $measured 0.5] $want
}

# The default resarray segment against the kit's rppd model in ngspice

check_fails figure_missing {spice_figure "r_total = 225152" r_segment} {{no figure r_segment}}
check_fails figure_garbled {spice_figure "r_segment = 14.0k0" r_segment} {{no figure r_segment}}
check_equal figure_read [spice_figure "x\nr_segment = 14072\n" r_segment] 14072

# By hand from the model: rsh 260 Ohm at res_typ, the width grown by 6 nm
# in the subcircuit and 6 nm more by the model's xw, and 35 Ohm um of
# contact resistance at each end, so 260 * 54.5 / 1.012 + 2 * 35 / 1
# = 14072 Ohm.
if {[catch {run_bench rppd_segment} output]} {
    report rppd_ngspice 0 $output
} else {
    set params [lub::resarray_params {r -dev rppd -seg 16 -taps {6 10}}]
    set w [expr {[dict get $params w_nm] / 1000.0}]
    set l [expr {[dict get $params l_nm] / 1000.0}]
    set hand [expr {260.0 * $l / ($w + 0.012) + 2 * 35.0 / $w}]
    if {[catch {
        set segment [spice_figure $output r_segment]
        set total [spice_figure $output r_total]
        set tap [spice_figure $output v_tap10]
    } message]} {
        report rppd_ngspice 0 $message
    } else {
        report rppd_segment_hand [expr {abs($segment / $hand - 1) < 0.002}] "ngspice $segment Ohm, by hand $hand Ohm"
        report rppd_total_225k [expr {abs($total / 225e3 - 1) < 0.01}] "ngspice $total Ohm for 16 segments"
        report rppd_tap10 [expr {abs($tap - 0.5625) < 0.0005}] "tap 10 at $tap V"
    }
}

# The PSRR benches on stand-in blocks with a transfer worked out by hand

proc psrr_stub_run {name deck stub {params {}}} {
    set corner [corner_lines tt 1.2 27 typ typ [dict merge {iload 0} $params]]
    set text [bench_deck benches/$deck.sp $corner [list $stub]]
    if {[catch {run_deck [file join $lub::outdir ${deck}_$name] $text} output]} {
        return [dict create error $output]
    }
    return [bench_figures $output]
}

proc check_psrr {test figures name want} {
    set got [single_figure $figures $name]
    report ${test}_$name [expr {$got ne {} && abs($got - $want) < 0.05}] \
        "$name \"$got\", want $want within 0.05 dB"
}

# Stand-in: gain k (stub_on or stub_off, picked by EN_FBPEC), then a
# 1 kOhm, 1.591549 nF pole at 100 kHz. PSRR = -20 log10 k + 10 log10(1 +
# (f / 100 kHz)^2), where the pole adds 0.0004 dB at 1 kHz, 3.0103 dB at
# 100 kHz and 20.0432 dB at 1 MHz.
set stub tests/cases/psrr_stub.spice

# on 0.01 (40 dB), off 0.1 (20 dB), so gain_100k_db = 43.0103 - 23.0103
set better {stub_on 0.01 stub_off 0.1 stub_cubic 0}
set figures [psrr_stub_run better psrr $stub $better]
foreach {name want} {
    psrr_1k_off_db 20.0004 psrr_100k_off_db 23.0103 psrr_1meg_off_db 40.0432
    psrr_1k_on_db 40.0004 psrr_100k_on_db 43.0103 psrr_1meg_on_db 60.0432
    gain_100k_db 20.0
} {
    check_psrr psrr_better $figures $name $want
}

# on 0.2 (13.9794 dB), off 0.05 (26.0206 dB), so gain_100k_db = 16.9897 - 29.0309
set figures [psrr_stub_run worse psrr $stub {stub_on 0.2 stub_off 0.05 stub_cubic 0}]
foreach {name want} {
    psrr_1k_off_db 26.0210 psrr_100k_off_db 29.0309 psrr_1meg_off_db 46.0638
    psrr_1k_on_db 13.9798 psrr_100k_on_db 16.9897 psrr_1meg_on_db 34.0226
    gain_100k_db -12.0412
} {
    check_psrr psrr_worse $figures $name $want
}

# The transient bench on the first stand-in: the same figures from .ac and
# from the sine, so xcheck is 0
set hand {1k_on_db 40.0004 100k_on_db 43.0103 1meg_on_db 60.0432 1k_off_db 20.0004 100k_off_db 23.0103}
set figures [psrr_stub_run linear psrr_tran $stub $better]
dict for {name want} $hand {
    check_psrr psrr_tran_linear $figures psrr_ac_$name $want
    check_psrr psrr_tran_linear $figures psrr_tran_$name $want
    check_psrr psrr_tran_linear $figures xcheck_$name 0
}

# A cubic term c u^3 on the VIN ripple u = A sin(wt) adds 3 c A^2 / 4 to the
# fundamental's gain and nothing at the operating point. With A = 10 mV and
# c = 6666.667 the sine sees 1.5 times the gain, 3.5218 dB less PSRR than
# .ac. With c = -6666.667 it sees half, 6.0206 dB more.
foreach {case cubic shift} {cubic_up 6666.667 -3.5218 cubic_down -6666.667 6.0206} {
    set figures [psrr_stub_run $case psrr_tran $stub [dict replace $better stub_cubic $cubic]]
    dict for {name want} $hand {
        check_psrr psrr_tran_$case $figures psrr_ac_$name $want
        check_psrr psrr_tran_$case $figures psrr_tran_$name [expr {$want + $shift}]
        check_psrr psrr_tran_$case $figures xcheck_$name [expr {abs($shift)}]
    }
}

# With VOUT undriven neither bench prints a figure
set figures [psrr_stub_run undriven psrr tests/cases/psrr_undriven.spice]
set printed {}
foreach name {psrr_1k_off_db psrr_100k_off_db psrr_1meg_off_db psrr_1k_on_db psrr_100k_on_db
              psrr_1meg_on_db gain_100k_db} {
    if {[dict exists $figures $name]} {
        lappend printed $name
    }
}
check_equal psrr_undriven_printed $printed {}

# The sine bench also ends with an error there
proc psrr_tran_printed {figures names} {
    set printed {}
    foreach name $names {
        foreach prefix {psrr_ac_ psrr_tran_ xcheck_} {
            if {[dict exists $figures $prefix$name]} {
                lappend printed $prefix$name
            }
        }
    }
    return $printed
}

set figures [psrr_stub_run undriven psrr_tran tests/cases/psrr_undriven.spice]
check_equal psrr_tran_undriven_printed [psrr_tran_printed $figures [dict keys $hand]] {}
check_equal psrr_tran_undriven_error [expr {[dict exists $figures error]
    && [string match "*psrr_tran_1k_on_db has no figure*" [dict get $figures error]]}] 1

# Copies of the sine bench with a window of a hundredth of a period at
# 1 kHz, and with VOUT's probe on a node that does not exist. Each must
# end with an error and print no figure of its own.
set params [dict merge {iload 0} $better]
foreach {case from to words} {
    fraction {let periods = ceil($window / period)} {let periods = $window / period}
        {psrr_tran_1k_on_db has a window of 0.01 periods}
    missing_node {set probe_out = vout} {set probe_out = nowhere}
        {psrr_tran_1k_on_db has no vin or nowhere}
} {
    set copy [netlist_copy benches/psrr_tran.sp [file join $lub::outdir psrr_tran_$case.sp] [list $from $to]]
    set figures [tt_figures [file join $lub::outdir psrr_tran_$case] $copy $params [list $stub]]
    check_equal psrr_tran_${case}_printed [psrr_tran_printed $figures {1k_on_db}] {}
    check_equal psrr_tran_${case}_error [expr {[dict exists $figures error]
        && [string first $words [dict get $figures error]] >= 0}] 1
}

check_fails psrr_missing_stub {bench_deck benches/psrr.sp {} {tests/cases/psrr_none.spice}} \
    {tests/cases/psrr_none.spice}
check_fails psrr_tran_missing_stub {bench_deck benches/psrr_tran.sp {} {tests/cases/psrr_none.spice}} \
    {tests/cases/psrr_none.spice}

# With no DC point the PSRR bench prints no figure: its optran line turns
# off ngspice's transient run in place of .op, and the check after each
# .op ends the run. Each of the two alone is not enough, so a copy of the
# bench without either prints figures. The stand-in gains a node that a
# 1 nA source charges into a capacitor and nothing else holds, which a
# transient run from zero would leave at some 10 mV.
set no_dc [netlist_copy $stub [file join $lub::outdir psrr_no_dc.spice] \
    [list "Rx x VSS 1meg\n.ends" "Rx x VSS 1meg\nISTUCK VSS stuck dc 1n\nCSTUCK stuck VSS 1p\n.ends"]]
set params [dict merge {iload 0} $better]
set figures [tt_figures [file join $lub::outdir psrr_no_dc] benches/psrr.sp $params [list $no_dc]]
check_equal psrr_no_dc_printed [dict exists $figures psrr_1k_off_db] 0

set guard {let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end
}
foreach {case from} [list without_optran "optran 1 1 1 0 0 0\n" without_check $guard] {
    set copy [netlist_copy benches/psrr.sp [file join $lub::outdir psrr_$case.sp] [list $from ""]]
    set figures [tt_figures [file join $lub::outdir psrr_$case] $copy $params [list $no_dc]]
    check_equal psrr_no_dc_${case}_printed [dict exists $figures psrr_1k_off_db] 1
}

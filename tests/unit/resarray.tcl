# Unit tests of lub::resarray, sourced by tests/run.tcl

set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}
set here [file join [pwd] tests unit]
set rppd {-dev rppd -seg 16}

# Bad input

check_refused res_unknown_device {lub::resarray bad -dev nokit -seg 16 -taps {6 10}} {-dev nokit}
check_refused res_mos_device {lub::resarray bad -dev sg13_lv_nmos -seg 16 -taps {6 10}} {-dev sg13_lv_nmos}
check_refused res_tap_zero [list lub::resarray bad {*}$rppd -taps {0 10}] {-taps {"0"}}
check_refused res_tap_last [list lub::resarray bad {*}$rppd -taps {6 16}] {-taps {"16"} {1 to 15}}
check_accepted res_tap_first [list lub::resarray_params [list bad {*}$rppd -taps {1}]]
check_accepted res_tap_next_to_last [list lub::resarray_params [list bad {*}$rppd -taps {15}]]
check_refused res_tap_repeated [list lub::resarray bad {*}$rppd -taps {6 10 6}] {-taps {"6 10 6"} {tap 6 twice}}
check_refused res_tap_garbled [list lub::resarray bad {*}$rppd -taps "6 \{10"] [list "-taps \"6 \{10\"" {not a list}]
check_refused res_tap_text [list lub::resarray bad {*}$rppd -taps {6 ten}] {-taps {"ten"}}
check_refused res_tap_fraction [list lub::resarray bad {*}$rppd -taps {6.5}] {-taps 6.5}
check_refused res_tap_negative [list lub::resarray bad {*}$rppd -taps {-6}] {-taps -6}
check_refused res_tap_none [list lub::resarray bad {*}$rppd -taps {}] {-taps {one or more}}
check_refused res_seg_one {lub::resarray bad -dev rppd -seg 1 -taps {1}} {-seg 1}
check_refused res_seg_over {lub::resarray bad -dev rppd -seg 65 -taps {32}} {-seg 65}
check_refused res_seg_text {lub::resarray bad -dev rppd -seg many -taps {1}} {-seg many}
check_accepted res_seg_least {lub::resarray_params {bad -dev rppd -seg 2 -taps {1}}}
check_accepted res_seg_most {lub::resarray_params {bad -dev rppd -seg 64 -taps {32}}}
check_refused res_dummies_five [list lub::resarray bad {*}$rppd -taps {6} -dummies 5] {-dummies 5}
check_refused res_dummies_negative [list lub::resarray bad {*}$rppd -taps {6} -dummies -1] {-dummies -1}
check_accepted res_dummies_four [list lub::resarray_params [list bad {*}$rppd -taps {6} -dummies 4]]
check_refused res_w_under [list lub::resarray bad {*}$rppd -taps {6} -w 0.495] {-w 0.495}
check_accepted res_w_least [list lub::resarray_params [list bad {*}$rppd -taps {6} -w 0.5]]
check_refused res_w_off_grid [list lub::resarray bad {*}$rppd -taps {6} -w 1.002] {-w 1.002}
check_refused res_w_text [list lub::resarray bad {*}$rppd -taps {6} -w wide] {-w wide}
check_refused res_l_under [list lub::resarray bad {*}$rppd -taps {6} -l 0.495] {-l 0.495}
check_accepted res_l_least [list lub::resarray_params [list bad {*}$rppd -taps {6} -l 0.5]]
check_refused res_l_off_grid [list lub::resarray bad {*}$rppd -taps {6} -l 54.501] {-l 54.501}
check_refused res_l_over [list lub::resarray bad {*}$rppd -taps {6} -l 100.005] {-l 100.005}
check_refused res_ring_ntap [list lub::resarray bad {*}$rppd -taps {6} -ring ntap] {-ring ntap}
check_refused res_ring_unknown [list lub::resarray bad {*}$rppd -taps {6} -ring guard] {-ring guard}
check_refused res_unknown_option [list lub::resarray bad {*}$rppd -taps {6} -rows 2] {-rows}
check_refused res_missing_value [list lub::resarray bad {*}$rppd -taps] {-taps {needs a value}}
check_refused res_missing_dev {lub::resarray bad -seg 16 -taps {6}} {{missing option -dev}}
check_refused res_missing_seg {lub::resarray bad -dev rppd -taps {6}} {{missing option -seg}}
check_refused res_missing_taps [list lub::resarray bad {*}$rppd] {{missing option -taps}}
check_refused res_missing_name {lub::resarray -dev rppd -seg 16 -taps {6 10}} {lub::resarray {missing cell name}}
check_refused res_no_words {lub::resarray} {lub::resarray {missing cell name}}

# Nets and ends

check_equal res_nets_sorted [lub::resarray_nets [lub::resarray_params [list x {*}$rppd -taps {10 6}]]] {LO T6 T10 HI}
check_equal res_side_odd [lub::resarray_side 1] top
check_equal res_side_even [lub::resarray_side 2] bottom
check_equal res_contacts_one [lub::contact_row 0 500 345] 250
check_equal res_contacts_two [lub::contact_row 0 985 345] {150 835}
check_equal res_contacts_three [lub::contact_row 0 990 345] {150 495 840}

# A failing GDS post-processing step leaves nothing behind

set params [lub::resarray_params [list res_post {*}$rppd -taps {6}]]
dict set params gds_post [list sh -c {echo planted post failure >&2; exit 3} sh]
check_refused res_post_failure [list lub::build $params lub::draw_resarray lub::resarray_spice] \
    {{planted post failure}} res_post

# The EXTBlock script refuses what it cannot work on, and leaves the file alone

set script [file join [pwd] scripts add_extblock.py]
set cases [file join $lub::outdir extblock]
file mkdir $cases
set garbled [file join $cases garbled.gds]
set channel [open $garbled w]
puts $channel "not a layout"
close $channel
lub::pair res_mos -dev sg13_lv_nmos -w 1 -l 0.5 -pattern AB
set mos [file join $cases mos.gds]
file copy -force [file join $lub::outdir gds res_mos.gds] $mos
set before [file size $mos]

foreach {name path words} [list \
    extblock_missing [file join $cases none.gds] {cannot read} \
    extblock_garbled $garbled {cannot read} \
    extblock_no_resistor $mos {no p+ poly resistor}] {
    set status [catch {exec $python $script $path 2>@1} message]
    set named [expr {[string first $words $message] >= 0}]
    report $name [expr {$status != 0 && $named}] "status $status, message \"$message\""
}
check_equal extblock_untouched [file size $mos] $before
report extblock_usage [expr {[catch {exec $python $script} message] != 0}] "accepted no file"

# The usage line builds, and its netlist holds the segments meant

set lub::outdir [file join [pwd] build unit usage]
check_accepted usage_resarray {lub::resarray r_fb -dev rppd -seg 16 -taps {6 10} -dummies 2}
set lines [split [built_views r_fb] \n]
set gds [file join $lub::outdir gds r_fb.gds]
check_equal r_fb_subckt [lsearch -inline $lines .subckt*] {.subckt r_fb LO T6 T10 HI B}
check_equal r_fb_segments [llength [lsearch -all -regexp $lines {^XR[0-9]+ \S+ \S+ B rppd w=1u l=54.5u b=0$}]] 16
check_equal r_fb_instances [llength [lsearch -all $lines X*]] 16
foreach {instance line} {
    XR1 {XR1 LO N1 B rppd w=1u l=54.5u b=0}
    XR6 {XR6 N5 T6 B rppd w=1u l=54.5u b=0}
    XR7 {XR7 T6 N7 B rppd w=1u l=54.5u b=0}
    XR10 {XR10 N9 T10 B rppd w=1u l=54.5u b=0}
    XR11 {XR11 T10 N11 B rppd w=1u l=54.5u b=0}
    XR16 {XR16 N15 HI B rppd w=1u l=54.5u b=0}
} {
    check_equal r_fb_$instance [lsearch -inline $lines "$instance *"] $line
}
check_equal r_fb_no_m [regexp -nocase {\sm=} $text] 0

# Bodies read back from the GDS: drawn as the netlist says, with EXTBlock
# 180 nm around every resistor's poly, dummies included, and not 185.
# Magic's own GDS has none.

set cover [file join $here gds_resistors.py]
check_equal r_fb_read_back [catch {exec $python $cover $gds 180} message] 0
check_equal r_fb_extblock_180 $message {bodies 20 uncovered 0 sizes 1000x54500}
catch {exec $python $cover $gds 185} message
check_equal r_fb_extblock_185 $message {bodies 20 uncovered 20 sizes 1000x54500}

set lub::outdir [file join [pwd] build unit]
set params [lub::resarray_params {res_bare -dev rppd -seg 16 -taps {6 10} -dummies 2}]
dict unset params gds_post
lub::build $params lub::draw_resarray lub::resarray_spice
catch {exec $python $cover [file join $lub::outdir gds res_bare.gds] 180} message
check_equal magic_gds_extblock $message {bodies 20 uncovered 20 sizes 1000x54500}

report cover_missing [catch {exec $python $cover [file join $cases none.gds] 180}] "accepted a missing file"
report cover_garbled [catch {exec $python $cover $garbled 180}] "accepted a garbled file"
report cover_no_body [catch {exec $python $cover $mos 180}] "accepted a layout without resistors"
report cover_bad_margin [catch {exec $python $cover $gds wide}] "accepted margin \"wide\""

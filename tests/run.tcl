# Unit tests of the lubrailkit package, run in batch Magic from the
# repository root. Ends with a line "N passed, N failed".

lappend auto_path [file join [pwd] tcl]
package require lubrailkit
source [file join [pwd] scripts bench_deck.tcl]

set lub::outdir [file join [pwd] build unit]
file delete -force $lub::outdir
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc check_equal {name got want} {
    report $name [expr {$got eq $want}] "got \"$got\", want \"$want\""
}

# Nothing of the named cell may be left behind: no GDS, no SPICE, no
# staging folder and no Magic cell.
proc leftovers {cell} {
    set found {}
    foreach path [list gds/$cell.gds spice/$cell.spice .staging-$cell] {
        if {[file exists [file join $lub::outdir $path]]} {
            lappend found $path
        }
    }
    if {$cell in [magic::cellname list allcells]} {
        lappend found "cell $cell"
    }
    return $found
}

# Why the command was not refused with a message holding every one of
# words, or nothing when it was
proc refusal_problem {command words} {
    if {![catch {uplevel #0 $command} message]} {
        return "accepted: $command"
    }
    foreach word $words {
        if {[string first $word $message] < 0} {
            return "message \"$message\" does not name \"$word\""
        }
    }
    return {}
}

# A plain procedure must fail with a message holding every one of words
proc check_fails {name command words} {
    set problem [refusal_problem $command $words]
    report $name [expr {$problem eq {}}] $problem
}

# The command must fail with a message holding every one of words, and
# leave nothing of its cell behind. The cell is the command's first word
# unless it is named.
proc check_refused {name command words {cell {}}} {
    set problem [refusal_problem $command $words]
    if {$problem ne {}} {
        report $name 0 $problem
        return
    }
    if {$cell eq {}} {
        set cell [lindex $command 1]
    }
    set left [leftovers $cell]
    report $name [expr {[llength $left] == 0}] "left behind: $left"
}

# Reports whether a built cell has its GDS, and returns the text of its
# SPICE view, or nothing after reporting why it cannot be read
proc built_views {cell} {
    set gds [file join $lub::outdir gds $cell.gds]
    report ${cell}_gds [expr {[file exists $gds] && [file size $gds] > 1000}] "no GDS at $gds"
    if {[catch {
        set channel [open [file join $lub::outdir spice $cell.spice]]
        set text [read $channel]
        close $channel
    } message]} {
        report ${cell}_spice 0 $message
        return {}
    }
    return $text
}

# Figures printed as "name = number". A figure that is missing or not a
# number is an error, never a zero.
proc spice_figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text - value] || ![string is double -strict $value]} {
        error "no figure $name in the ngspice output"
    }
    return $value
}

# The value of a figure that a bench printed exactly once, or nothing
proc single_figure {figures name} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
        return {}
    }
    return [dict get $figures $name]
}

# Fails if any of the wanted figures was printed
proc check_missing {name figures wanted} {
    set printed {}
    foreach figure $wanted {
        if {[dict exists $figures $figure]} {
            lappend printed "$figure [dict get $figures $figure]"
        }
    }
    report $name [expr {[llength $printed] == 0}] "printed: [join $printed {, }]"
}

# Runs benches/DECK.sp in its own folder under the test output, with the
# kit's .spiceinit and any files given as {source name} pairs beside it,
# and returns what ngspice printed
proc run_bench {deck {files {}}} {
    set channel [open [file join [pwd] benches $deck.sp]]
    set text [read $channel]
    close $channel
    return [run_deck [file join $lub::outdir $deck] $text $files]
}

proc check_accepted {name command} {
    set status [catch {uplevel #0 $command} message]
    report $name [expr {$status == 0}] $message
}

# Bad input to lub::pair

set nmos {-dev sg13_lv_nmos -w 1 -l 0.5}
check_refused pair_unknown_device {lub::pair bad -dev nokit -w 1 -l 0.5 -pattern AB} {-dev nokit}
check_refused pair_pattern_letter [list lub::pair bad {*}$nmos -pattern ABCA] {-pattern ABCA}
check_refused pair_pattern_lower [list lub::pair bad {*}$nmos -pattern abba] {-pattern abba}
check_refused pair_pattern_unequal [list lub::pair bad {*}$nmos -pattern AAB] {-pattern AAB}
check_refused pair_pattern_too_long [list lub::pair bad {*}$nmos -pattern [string repeat AB 17]] {-pattern}
check_accepted pair_pattern_longest [list lub::pair_params [list bad {*}$nmos -pattern [string repeat AB 16]]]
check_refused pair_w_under [list lub::pair bad -dev sg13_lv_nmos -w 0.295 -l 0.5 -pattern AB] {-w 0.295}
check_accepted pair_w_least [list lub::pair_params [list bad -dev sg13_lv_nmos -w 0.3 -l 0.5 -pattern AB]]
check_refused pair_w_off_grid [list lub::pair bad -dev sg13_lv_nmos -w 4.003 -l 0.5 -pattern AB] {-w 4.003}
check_refused pair_w_text [list lub::pair bad -dev sg13_lv_nmos -w wide -l 0.5 -pattern AB] {-w wide}
check_refused pair_l_under [list lub::pair bad -dev sg13_lv_nmos -w 1 -l 0.125 -pattern AB] {-l 0.125}
check_accepted pair_l_least [list lub::pair_params [list bad -dev sg13_lv_nmos -w 1 -l 0.13 -pattern AB]]
check_refused pair_l_off_grid [list lub::pair bad -dev sg13_lv_nmos -w 1 -l 0.132 -pattern AB] {-l 0.132}
check_refused pair_rows_none [list lub::pair bad {*}$nmos -pattern AB -rows 0] {-rows 0}
check_refused pair_rows_five [list lub::pair bad {*}$nmos -pattern AB -rows 5] {-rows 5}
check_accepted pair_rows_four [list lub::pair_params [list bad {*}$nmos -pattern AB -rows 4]]
check_refused pair_dummies_five [list lub::pair bad {*}$nmos -pattern AB -dummies 5] {-dummies 5}
check_refused pair_dummies_negative [list lub::pair bad {*}$nmos -pattern AB -dummies -1] {-dummies -1}
check_refused pair_ring_wrong [list lub::pair bad {*}$nmos -pattern AB -ring ntap] {-ring ntap sg13_lv_nmos}
check_refused pair_ring_unknown [list lub::pair bad {*}$nmos -pattern AB -ring guard] {-ring guard}
check_refused pair_unknown_option [list lub::pair bad {*}$nmos -pattern AB -foo 1] {-foo}
check_refused pair_missing_value [list lub::pair bad {*}$nmos -pattern] {-pattern {needs a value}}
check_refused pair_value_is_option [list lub::pair bad -dev sg13_lv_nmos -w -l 0.5 -pattern AB] {-w {needs a value}}
check_refused pair_missing_option [list lub::pair bad {*}$nmos] {{missing option -pattern}}
check_refused pair_missing_name {lub::pair -dev sg13_lv_nmos -w 1 -l 0.5 -pattern AB} {lub::pair {missing cell name}}
check_refused pair_no_words {lub::pair} {lub::pair {missing cell name}}
check_refused pair_bad_name [list lub::pair 2nd {*}$nmos -pattern AB] {2nd}

# Bad input to lub::mirror

check_refused mirror_unknown_device {lub::mirror bad -dev nokit -w 1 -l 1 -ratio {1 2}} {-dev nokit}
check_refused mirror_ratio_zero [list lub::mirror bad {*}$nmos -ratio {1 0 4}] {-ratio {"0"}}
check_refused mirror_ratio_text [list lub::mirror bad {*}$nmos -ratio {1 x}] {-ratio {"x"}}
check_refused mirror_ratio_fraction [list lub::mirror bad {*}$nmos -ratio {1.5 2}] {-ratio 1.5}
check_refused mirror_ratio_negative [list lub::mirror bad {*}$nmos -ratio {-1 2}] {-ratio -1}
check_refused mirror_ratio_single [list lub::mirror bad {*}$nmos -ratio {4}] {-ratio 4}
check_refused mirror_ratio_garbled [list lub::mirror bad {*}$nmos -ratio "1 {2"] {-ratio}
check_refused mirror_ratio_too_many [list lub::mirror bad {*}$nmos -ratio {32 33}] {-ratio {32 33}}
check_accepted mirror_ratio_most [list lub::mirror_params [list bad {*}$nmos -ratio {32 32}]]
check_refused mirror_w_under [list lub::mirror bad -dev sg13_lv_nmos -w 0.2 -l 1 -ratio {1 2}] {-w 0.2}
check_refused mirror_l_under [list lub::mirror bad -dev sg13_lv_nmos -w 1 -l 0.1 -ratio {1 2}] {-l 0.1}
check_refused mirror_ring_wrong [list lub::mirror bad -dev sg13_lv_pmos -w 1 -l 1 -ratio {1 2} -ring ptap] {-ring ptap}
check_refused mirror_unknown_option [list lub::mirror bad {*}$nmos -ratio {1 2} -rows 2] {-rows}
check_refused mirror_missing_ratio [list lub::mirror bad {*}$nmos] {{missing option -ratio}}
check_refused mirror_missing_name {lub::mirror} {lub::mirror {missing cell name}}
check_refused mirror_split_two [list lub::mirror bad {*}$nmos -ratio {1 2} -split 2] {-split {"2"}}
check_refused mirror_split_word [list lub::mirror bad {*}$nmos -ratio {1 2} -split yes] {-split {"yes"}}
check_refused mirror_split_empty [list lub::mirror bad {*}$nmos -ratio {1 2} -split {}] {-split {""}}
check_refused mirror_split_padded [list lub::mirror bad {*}$nmos -ratio {1 2} -split 01] {-split {"01"}}
check_refused mirror_split_missing [list lub::mirror bad {*}$nmos -ratio {1 2} -split] {-split {needs a value}}
check_accepted mirror_split_zero [list lub::mirror_params [list bad {*}$nmos -ratio {1 2} -split 0]]
check_accepted mirror_split_one [list lub::mirror_params [list bad {*}$nmos -ratio {1 2} -split 1]]
check_refused mirror_diode_two [list lub::mirror bad {*}$nmos -ratio {1 2} -diode 2] {{-diode "2" must be 0 or 1}}
check_refused mirror_diode_word [list lub::mirror bad {*}$nmos -ratio {1 2} -diode no] {-diode {"no"}}
check_refused mirror_diode_missing [list lub::mirror bad {*}$nmos -ratio {1 2} -diode] {-diode {needs a value}}
check_accepted mirror_diode_zero [list lub::mirror_params [list bad {*}$nmos -ratio {1 2} -diode 0]]

# A failure while drawing or writing leaves nothing behind

set params [lub::pair_params [list half {*}$nmos -pattern AB]]
check_refused draw_failure [list lub::build $params \
    {apply {{params} {lub::paint m1 0 0 500 500; error "planted draw failure"}}} lub::pair_spice] \
    {{planted draw failure}} half
check_refused spice_failure [list lub::build $params lub::draw_pair \
    {apply {{params} {error "planted netlist failure"}}}] {{planted netlist failure}} half
set params [lub::mirror_params [list half_split {*}$nmos -ratio {1 2} -split 1]]
check_refused split_spice_failure [list lub::build $params lub::draw_mirror \
    {apply {{params} {error "planted netlist failure"}}}] {{planted netlist failure}} half_split

# Diffusion sharing, with strips worked out by hand

check_equal chain_ab [lub::chain {{A GA DA S} {B GB DB S}}] {{{DA S DB} {{A GA} {B GB}}}}
check_equal chain_abba [lub::chain {{A GA DA S} {B GB DB S} {B GB DB S} {A GA DA S}}] \
    {{{DA S DB S DA} {{A GA} {B GB} {B GB} {A GA}}}}
check_equal chain_break [lub::chain {{M3 D1 D3 S} {M1 D1 D1 S} {M2 D1 D2 S}}] \
    {{{D3 S D1} {{M3 D1} {M1 D1}}} {{D2 S} {{M2 D1}}}}
check_equal dummies_ends [lub::add_dummies {{{DA S DB} {{A GA} {B GB}}}} 1] \
    {{{DA DA S DB DB} {{dummy DA} {A GA} {B GB} {dummy DB}}}}

# Centroids against hand values. For AB at l = 0.5 um the gates sit at
# 340 to 840 and 1220 to 1720 nm, so A is 440 nm left of the middle.
check_equal centroid_pair_ab [dict get [lub::pair_params [list x {*}$nmos -pattern AB]] centroid] \
    {A {-0.440 0.000} B {0.440 0.000}}
check_equal centroid_pair_abba_two_rows \
    [dict get [lub::pair_params [list x {*}$nmos -pattern ABBA -rows 2]] centroid] \
    {A {0.000 0.000} B {0.000 0.000}}

# m_tail orders C C A B C C with one diffusion break and a dummy at each
# end. Real gate centres are 3720, 6100, 8480, 11370, 13750 and 16130 nm,
# so the middle is 9925 and A and B sit 1445 nm either side.
set m_tail [lub::mirror_params {m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -dummies 1 -ring ptap}]
check_equal mirror_order_m_tail [dict get $m_tail order] {3 3 1 2 3 3}
check_equal centroid_m_tail [dict get $m_tail centroid] {M1 -1.445 M2 1.445 M3 0.000}
check_equal mirror_order_reversed_ratio [lub::mirror_order {4 1 1} 2000] {1 1 2 3 1 1}

# m_split is mirror-symmetric about its single M1 finger at 16640 nm, with
# M3 either side of it and four M2 at each end. Split, every change of
# branch is a break, where the same order unsplit shares two sources.
set m_split [lub::mirror_params {m_split -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -dummies 1 -ring ntap}]
check_equal mirror_order_m_split [dict get $m_split order] {2 2 2 2 3 1 3 2 2 2 2}
check_equal centroid_m_split [dict get $m_split centroid] {M1 0.000 M2 0.000 M3 0.000}
check_equal score_m_split [lub::order_score {2 2 2 2 3 1 3 2 2 2 2} 2000 1] {0.0 4 0.0}
check_equal score_m_split_unsplit [lub::order_score {2 2 2 2 3 1 3 2 2 2 2} 2000 0] {0.0 2 0.0}

# For {2 2 4 1} both orders below centre every branch. Unsplit the first
# needs two breaks and wins. Split, both need six, and the search keeps
# the one it meets first.
check_equal mirror_order_wide_unsplit [lub::mirror_order {2 2 4 1} 500] {1 3 3 2 4 2 3 3 1}
check_equal mirror_order_wide_split [lub::mirror_order {2 2 4 1} 500 1] {1 2 3 3 4 3 3 2 1}

# An explicit -split 0 is the mirror as it was
set m_tail_zero [lub::mirror_params {m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -split 0 -dummies 1 -ring ptap}]
check_equal mirror_split_zero_order [dict get $m_tail_zero order] {3 3 1 2 3 3}
check_equal mirror_split_zero_spice [lub::mirror_spice $m_tail_zero] [lub::mirror_spice $m_tail]

# The gate takes no part in the order, and split sources follow G
set m_tail_gate [lub::mirror_params {m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -diode 0 -dummies 1 -ring ptap}]
check_equal mirror_diode_zero_order [dict get $m_tail_gate order] {3 3 1 2 3 3}
set split_gate [lub::mirror_params [list split_gate {*}$nmos -ratio {1 2} -split 1 -diode 0]]
check_equal mirror_diode_zero_split_ports \
    [lsearch -inline [split [lub::mirror_spice $split_gate] \n] .subckt*] {.subckt split_gate D1 D2 G S1 S2 B}

# The best score must win whichever order the two come in
check_equal score_less_breaks [lub::score_less {0.5 1 1.0} {0.5 2 0.0}] 1
check_equal score_less_breaks_swapped [lub::score_less {0.5 2 0.0} {0.5 1 1.0}] 0
check_equal score_less_offset [lub::score_less {0.5 3 0.0} {1.0 0 0.0}] 1
check_equal score_less_offset_swapped [lub::score_less {1.0 0 0.0} {0.5 3 0.0}] 0
check_equal score_less_equal [lub::score_less {0.5 1 1.0} {0.5 1 1.0}] 0

# Past the search limit the order is filled from both ends
set order [lub::mirror_order {1 2 4 8} 2000]
check_equal symmetric_counts [lmap branch {1 2 3 4} {llength [lsearch -all $order $branch]}] {1 2 4 8}
set mirrored 1
foreach branch {2 3 4} {
    set positions [lsearch -all $order $branch]
    set reflected [lsort -integer [lmap position $positions {expr {14 - $position}}]]
    if {$positions ne $reflected} {
        set mirrored 0
    }
}
check_equal symmetric_even_branches $mirrored 1

# Ring contacts
check_equal spread_three [lub::spread 0 1030 345] {0 515 1030}
check_equal spread_exact [lub::spread 0 690 345] {0 345 690}
check_equal spread_two [lub::spread 0 685 345] {0 685}

# The two usage lines build, and their netlists hold the devices meant

set lub::outdir [file join [pwd] build unit usage]
check_accepted usage_pair {lub::pair p_in -dev sg13_lv_pmos -w 4 -l 1 -pattern ABBA -rows 2 -ring ntap}
check_accepted usage_mirror {lub::mirror m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -dummies 1 -ring ptap}
foreach {cell subckt devices} {
    p_in {.subckt p_in DA DB GA GB S B} 8
    m_tail {.subckt m_tail D1 D2 D3 S B} 6
} {
    set text [built_views $cell]
    set views($cell) $text
    if {$text eq {}} {
        continue
    }
    check_equal ${cell}_subckt [lsearch -inline [split $text \n] .subckt*] $subckt
    check_equal ${cell}_devices [llength [lsearch -all [split $text \n] X*]] $devices
    check_equal ${cell}_no_m [regexp -nocase {\sm=} $text] 0
}

# Unsplit, every finger has its source on S. Split, each finger has its
# source on its own branch's net, and the sources follow the drains as ports.
# Every gate is on D1, except in m_nodiode, where they are all on the port G
# between the drains and the source.
set headers {
    m_tail {* -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -split 0 -diode 1 -dummies 1 -ring ptap}
    m_split {* -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -diode 1 -dummies 1 -ring ntap}
    m_nodiode {* -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -split 0 -diode 0 -dummies 1 -ring ntap}
}
check_accepted usage_m_split {lub::mirror m_split -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -dummies 1 -ring ntap}
set views(m_split) [built_views m_split]
check_accepted usage_m_nodiode {lub::mirror m_nodiode -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -diode 0 -dummies 1 -ring ntap}
set views(m_nodiode) [built_views m_nodiode]
foreach {cell ports gate sources ratio} {
    m_tail {D1 D2 D3 S B} D1 {S S S} {1 1 4}
    m_split {D1 D2 D3 S1 S2 S3 B} D1 {S1 S2 S3} {1 8 2}
    m_nodiode {D1 D2 G S B} G {S S} {2 10}
} {
    if {$views($cell) eq {}} {
        continue
    }
    set lines [split $views($cell) \n]
    check_equal ${cell}_header [lindex $lines 1] [dict get $headers $cell]
    check_equal ${cell}_ports [lsearch -inline $lines .subckt*] ".subckt $cell $ports"
    set wrong {}
    set gates {}
    set counts {}
    foreach branch [lsearch -all $ratio *] {
        dict set counts [expr {$branch + 1}] 0
    }
    foreach line [lsearch -all -inline $lines X*] {
        if {![regexp {^XM([0-9]+)_[0-9]+ D([0-9]+) (\S+) (\S+) B } $line - branch drain finger_gate source]
                || $drain ne $branch || $source ne [lindex $sources $branch-1]} {
            lappend wrong $line
            continue
        }
        dict incr counts $branch
        lappend gates $finger_gate
    }
    check_equal ${cell}_sources $wrong {}
    check_equal ${cell}_gates [lsort -unique $gates] $gate
    check_equal ${cell}_fingers [dict values $counts] $ratio
}

# Tests of each further primitive, one file each
foreach file [lsort [glob -nocomplain [file join [pwd] tests unit *.tcl]]] {
    set lub::outdir [file join [pwd] build unit]
    source $file
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
quit -noprompt

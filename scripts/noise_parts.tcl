# Output noise of the block by part, from the densities that the noise
# bench writes (noise_spectra.raw in its run folder).
#
#   tclsh scripts/noise_parts.tcl RAW [CELL ...]
#
# Generators are summed by the instance that holds them under the block
# (xdut.xload, xdut.xpair), and one level further down for each CELL given
# (default xdut.xbias xdut.xfbpec), whose instances are the parts of the
# bias cell and the FBPEC.

namespace eval noise_parts {}

# ngspice's ASCII raw format: a header, then for each point its index and
# one value a line, with a blank line between points
proc noise_parts::read_raw {path} {
    if {![file readable $path]} {
        error "noise raw file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set count {}
    set points {}
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count eq {}} {
                error "$path: no variable count before its variables"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [split [lindex $lines $index] \t]
                incr index
                if {[llength $fields] != 4 || [lindex $fields 1] != $k} {
                    error "$path: variable $k is not read from \"[join $fields { }]\""
                }
                lappend names [lindex $fields 2]
            }
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$names eq {} || $points eq {} || $points < 2} {
        error "$path: no variables, or fewer than two points"
    }

    set values [lrange $lines $index end]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set at 0
    for {set point 0} {$point < $points} {incr point} {
        while {$at < [llength $values] && [string trim [lindex $values $at]] eq {}} {
            incr at
        }
        set first [lindex $values $at]
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $first -> number value] || $number != $point} {
            error "$path: point $point does not start at \"$first\""
        }
        set row [list $value]
        for {set k 1} {$k < [llength $names]} {incr k} {
            lappend row [string trim [lindex $values [expr {$at + $k}]]]
        }
        incr at [llength $names]
        foreach name $names value $row {
            if {![string is double -strict $value]} {
                error "$path: value \"$value\" of $name at point $point is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Integral of a density over frequency, taking it as a power of frequency
# between points, which is exact for white and for 1/f noise. Densities
# are in V per root hertz, so their squares are integrated.
proc noise_parts::integral {frequencies densities} {
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        set s1 [expr {$d1 * $d1}]
        set s2 [expr {$d2 * $d2}]
        if {$s1 <= 0.0 || $s2 <= 0.0} {
            set sum [expr {$sum + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
            continue
        }
        set exponent [expr {log($s2 / $s1) / log($f2 / $f1) + 1.0}]
        if {abs($exponent) < 1e-9} {
            set sum [expr {$sum + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set sum [expr {$sum + $s1 * $f1 / $exponent * (pow($f2 / $f1, $exponent) - 1.0)}]
        }
    }
    return $sum
}

# Each generator's own density, without the pieces that ngspice also lists
# under the generator's name followed by an underscore or a space
proc noise_parts::generators {columns} {
    set all [dict create]
    foreach name [dict keys $columns] {
        if {[string match onoise_?.* $name]} {
            dict set all $name 1
        }
    }
    set own {}
    foreach name [dict keys $all] {
        set piece 0
        foreach cut [regexp -all -inline -indices {[_ ]} $name] {
            if {[dict exists $all [string range $name 0 [lindex $cut 0]-1]]} {
                set piece 1
                break
            }
        }
        if {!$piece} {
            lappend own $name
        }
    }
    return $own
}

proc noise_parts::part_of {generator cells} {
    set path [split [string range $generator 9 end] .]
    set instances [lrange $path 0 end-1]
    if {$instances eq {}} {
        return [join $path .]
    }
    set part [join [lrange $instances 0 1] .]
    if {[lsearch -exact $cells $part] >= 0 && [llength $instances] > 2} {
        set part [join [lrange $instances 0 2] .]
    }
    return $part
}

# Parts in uVrms, largest first, each cell's parts together, and the
# total. The parts must add up to the integral of ngspice's own output
# density within 0.5 percent.
proc noise_parts::parts {path {cells {xdut.xbias xdut.xfbpec}}} {
    set columns [read_raw $path]
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $columns $name]} {
            error "$path: no vector $name"
        }
    }
    set frequencies [dict get $columns frequency]
    set generators [generators $columns]
    if {$generators eq {}} {
        error "$path: no noise generators"
    }

    set squares [dict create]
    foreach generator $generators {
        set part [part_of $generator $cells]
        if {![dict exists $squares $part]} {
            dict set squares $part 0.0
        }
        dict set squares $part [expr {[dict get $squares $part]
            + [integral $frequencies [dict get $columns $generator]]}]
    }
    set sum 0.0
    dict for {part square} $squares {
        set sum [expr {$sum + $square}]
    }
    set total [integral $frequencies [dict get $columns onoise_spectrum]]
    if {$total <= 0.0 || abs($sum / $total - 1.0) > 0.005} {
        error "$path: the parts add up to [format %.4g [expr {sqrt($sum) * 1e6}]] uVrms\
            against [format %.4g [expr {sqrt($total) * 1e6}]] uVrms of the output density"
    }

    set rows {}
    set cell_rows {}
    dict for {part square} $squares {
        lappend rows [list $part [expr {sqrt($square) * 1e6}]]
    }
    foreach cell $cells {
        set cell_square 0.0
        dict for {part square} $squares {
            if {[string first "$cell." $part] == 0} {
                set cell_square [expr {$cell_square + $square}]
            }
        }
        lappend cell_rows [list $cell [expr {sqrt($cell_square) * 1e6}]]
    }
    return [dict create parts [lsort -real -decreasing -index 1 $rows] \
        cells $cell_rows total [expr {sqrt($total) * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh scripts/noise_parts.tcl RAW \[CELL ...\]"
        exit 2
    }
    set arguments [list [lindex $argv 0]]
    if {[llength $argv] > 1} {
        lappend arguments [lrange $argv 1 end]
    }
    if {[catch {noise_parts::parts {*}$arguments} result]} {
        puts stderr "error: $result"
        exit 1
    }
    foreach row [dict get $result parts] {
        puts [format "%-28s %8.2f uVrms" {*}$row]
    }
    foreach row [dict get $result cells] {
        puts [format "%-28s %8.2f uVrms" "[lindex $row 0] in all" [lindex $row 1]]
    }
    puts [format "%-28s %8.2f uVrms" total [dict get $result total]]
    foreach rank {1 2} row [lrange [dict get $result parts] 0 1] {
        puts [format "largest_%d = %s %.2f" $rank {*}$row]
    }
}

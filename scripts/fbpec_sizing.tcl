# Procedures of the FBPEC sizing script, kept apart so that the unit tests
# can call them

# The corners of a limits file, as a dict of name to {process vdd temp res
# cap}. Only the [[corner]] tables are read.
proc sizing_corners {path} {
    if {![file readable $path]} {
        error "sizing: no limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # one dict per [[corner]] table, closed by the next table header
    set tables {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend tables {}
            }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            lset tables end [dict replace [lindex $tables end] $key $value]
        }
    }

    set corners {}
    foreach table $tables {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "sizing: a corner of $path has no $key"
            }
        }
        set res [expr {[dict exists $table res] ? [dict get $table res] : "typ"}]
        set cap [expr {[dict exists $table cap] ? [dict get $table cap] : "typ"}]
        dict set corners [dict get $table name] [list [dict get $table process] \
            [dict get $table vdd] [dict get $table temp] $res $cap]
    }
    if {[dict size $corners] == 0} {
        error "sizing: no corners in $path"
    }
    return $corners
}

# The "name = number" lines of an ngspice log as a dict. A wanted figure
# that is missing or not a number is an error that names the file.
proc sizing_figures {path wanted} {
    if {![file readable $path]} {
        error "sizing: no ngspice output $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+)\s*=\s*(\S+)\s*$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "sizing: $path has no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "sizing: $path gives $name as \"[dict get $figures $name]\", not a number"
        }
    }
    return $figures
}

# A wrdata file of one complex vector: frequency, real and imaginary parts
# on each row, returned as such triples
proc sizing_ac_table {path} {
    if {![file readable $path]} {
        error "sizing: no .ac output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set table {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 2]]} {
            error "sizing: $path has a line that is not frequency, real and imaginary: \"$line\""
        }
        lappend table $words
    }
    if {[llength $table] < 2} {
        error "sizing: $path has fewer than two points"
    }
    return $table
}

# The row of a table nearest to a frequency in log f
proc sizing_at {table frequency} {
    set best {}
    foreach row $table {
        set distance [expr {abs(log([lindex $row 0] / $frequency))}]
        if {$best eq {} || $distance < $best} {
            set best $distance
            set nearest $row
        }
    }
    return $nearest
}

# Where a magnitude first falls 3 dB under its value at the lowest
# frequency, interpolated in log f
proc sizing_pole {table {source .ac}} {
    set magnitudes {}
    foreach row $table {
        lappend magnitudes [list [lindex $row 0] [expr {hypot([lindex $row 1], [lindex $row 2])}]]
    }
    set level [expr {[lindex $magnitudes 0 1] / sqrt(2)}]
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        lassign [lindex $magnitudes $k-1] f0 m0
        lassign [lindex $magnitudes $k] f1 m1
        if {$m1 < $level} {
            set share [expr {($m0 - $level) / ($m0 - $m1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "sizing: $source never falls 3 dB under its first value"
}

# The dominant pole of a list, the lowest in frequency
proc sizing_dominant {poles} {
    if {[llength $poles] == 0} {
        error "sizing: no poles to choose from"
    }
    set lowest {}
    foreach pole $poles {
        if {![string is double -strict $pole] || $pole <= 0} {
            error "sizing: \"$pole\" is not a pole frequency"
        }
        if {$lowest eq {} || $pole < $lowest} {
            set lowest $pole
        }
    }
    return $lowest
}

# Predicted over simulated, and whether it lies within a factor of 1.5
proc sizing_ratio {predicted simulated} {
    set ratio [expr {double($predicted) / $simulated}]
    return [list $ratio [expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}]]
}

# Paper's node B pole, 2 / (ro C_load), with ro the output resistance of
# each of the two devices on node B taken as equal
proc sizing_pb {ro c_load} {
    return [expr {2 / ($ro * $c_load) / (2 * acos(-1))}]
}

# Capacitance of n square cap_cmim units of a side (um), in F, at the
# kit's typical 1.5 fF/um2 and 0.04 fF/um of perimeter
proc sizing_mim {side units} {
    return [expr {$units * (1.5 * $side * $side + 0.16 * $side) * 1e-15}]
}

# The least side on a 0.01 um grid that gives at least c with n units
proc sizing_side {c units} {
    set per [expr {$c / $units * 1e15}]
    set side [expr {(-0.16 + sqrt(0.0256 + 6 * $per)) / 3}]
    set side [expr {ceil($side * 100) / 100.0}]
    if {$side > 75} {
        error "sizing: [format %.2f [expr {$c * 1e12}]] pF needs a side of $side um in $units units, over 75 um"
    }
    return [format %.2f $side]
}

# The FBPEC's own return difference 1 - Y_f Z in dB, the factor by which
# it raises the closed loop's 1 + T. Y_f is its transconductance into the
# gate (uS and degrees, current into the gate per volt at VSENSE) and Z
# the closed loop's transimpedance from a current into the gate to VOUT
# with EN low (real and imaginary parts, Ohm).
proc sizing_improvement {yf_us yf_deg z_re z_im} {
    foreach value [list $yf_us $yf_deg $z_re $z_im] {
        if {![string is double -strict $value]} {
            error "sizing: \"$value\" is not a number"
        }
    }
    set angle [expr {$yf_deg * acos(-1) / 180}]
    set y_re [expr {$yf_us * 1e-6 * cos($angle)}]
    set y_im [expr {$yf_us * 1e-6 * sin($angle)}]
    set re [expr {1 - ($y_re * $z_re - $y_im * $z_im)}]
    set im [expr {-($y_re * $z_im + $y_im * $z_re)}]
    return [expr {20 * log10(hypot($re, $im))}]
}

# Whether a predicted figure lies within a tolerance of the measured one
proc sizing_within {predicted measured tolerance} {
    return [expr {abs($predicted - $measured) <= $tolerance}]
}

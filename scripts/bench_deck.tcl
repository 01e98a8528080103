# Bench decks for plain ngspice runs outside signoff

# The deck's title line, then the corner lines and cell includes that
# signoff would write, then the rest of the deck. An include of a file
# that does not exist is refused here, because ngspice only warns.
proc bench_deck {deck corner includes} {
    if {![file readable $deck]} {
        error "bench_deck: no deck $deck"
    }
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set text [list [lindex $lines 0] {*}$corner]
    foreach file $includes {
        if {![file readable $file]} {
            error "bench_deck: no cell netlist $file"
        }
        lappend text ".include [file normalize $file]"
    }
    return [join [concat $text [lrange $lines 1 end]] \n]
}

# The SPICE views of the parts of one or more blocks as make builds them,
# then the netlists. Needs the lubrailkit package for the parameter
# tables.
proc block_includes {blocks netlists} {
    set includes {}
    foreach block $blocks {
        foreach command [lub::block_parts $block] {
            lappend includes build/spice/[lindex $command 1].spice
        }
    }
    return [concat $includes $netlists]
}

# Corner lines for one process, supply and temperature, with res and cap
# set apart from the transistors where asked
proc corner_lines {process vdd temp {res typ} {cap typ} {params {}}} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$res" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".temp $temp" \
        ".param vdd=$vdd"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# Write the deck into folder with the kit's .spiceinit and any files given
# as {source name} pairs, run ngspice there and return its output. A run
# that ngspice ends with an error is an error.
proc run_deck {folder text {files {}}} {
    file delete -force $folder
    file mkdir $folder
    file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    foreach {source name} $files {
        file copy $source [file join $folder $name]
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set status [catch {
        exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1"
    } output]
    if {$status != 0} {
        error "ngspice failed in $folder: $output"
    }
    return $output
}

# Every "name = number" line of an ngspice output, as a dict
proc bench_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# A copy of a netlist with every change {from to} made. A from that is not
# in the netlist is an error, so a stale change cannot pass unseen.
proc netlist_copy {source target changes} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "netlist_copy: \"$from\" is not in $source"
        }
        set text [string map [list $from $to] $text]
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# A deck's figures at tt on the given netlists, or {error message} when
# ngspice fails
proc tt_figures {folder deck params includes} {
    set corner [corner_lines tt 1.2 27 typ typ $params]
    if {[catch {run_deck $folder [bench_deck $deck $corner $includes]} output]} {
        return [dict create error $output]
    }
    return [bench_figures $output]
}

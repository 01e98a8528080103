# Options, checks, painting and the two views shared by every primitive

namespace eval lub {
    # Devices each primitive accepts, with the tap that biases its body
    variable devices {
        sg13_lv_nmos {type n tap ptap diff ndiff contact ndc}
        sg13_lv_pmos {type p tap ntap diff pdiff contact pdc}
    }

    # Kit minima in nm. A finger narrower than 300 nm cannot take a contact.
    variable min_w 300
    variable min_l 130
    variable grid 5
}

proc lub::fail {params message} {
    error "[dict get $params command] [dict get $params name]: $message"
}

# Read NAME and -option value pairs into one dict. Every option must be
# listed in defaults; a default of {} marks it as required.
proc lub::parse {command defaults words} {
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        error "$command: missing cell name (usage: $command NAME -option value ...)"
    }
    set name [lindex $words 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name \"$name\" must be letters, digits and underscores"
    }
    set params [dict create command $command name $name keys {}]
    foreach option [dict keys $defaults] {
        dict lappend params keys [string range $option 1 end]
    }

    set given {}
    set words [lrange $words 1 end]
    for {set i 0} {$i < [llength $words]} {incr i 2} {
        set option [lindex $words $i]
        if {![dict exists $defaults $option]} {
            lub::fail $params "unknown option \"$option\" (known: [join [dict keys $defaults] {, }])"
        }
        set value [lindex $words $i+1]
        if {$i + 1 >= [llength $words] || [dict exists $defaults $value]} {
            lub::fail $params "option $option needs a value"
        }
        dict set given $option $value
    }

    dict for {option default} $defaults {
        if {[dict exists $given $option]} {
            dict set params [string range $option 1 end] [dict get $given $option]
        } elseif {$default eq {}} {
            lub::fail $params "missing option $option"
        } else {
            dict set params [string range $option 1 end] $default
        }
    }
    return $params
}

proc lub::check_device {params} {
    variable devices
    set device [dict get $params dev]
    if {![dict exists $devices $device]} {
        lub::fail $params "-dev \"$device\" is not a device this primitive can draw (use [join [dict keys $devices] { or }])"
    }
    set info [dict get $devices $device]

    # An unset ring takes the device's own tap.
    set ring [dict get $params ring]
    if {$ring eq "auto"} {
        set ring [dict get $info tap]
    }
    if {$ring ni {ntap ptap}} {
        lub::fail $params "-ring \"$ring\" is not a ring type (use ntap or ptap)"
    }
    if {$ring ne [dict get $info tap]} {
        lub::fail $params "-ring \"$ring\" cannot bias $device (it needs [dict get $info tap])"
    }
    dict set params ring $ring
    return [dict merge $params $info]
}

# Turn a size in um into integer nm, refusing values under the minimum or
# off the 5 nm grid. A kit rule that sets the minimum is named if given.
proc lub::check_size {params option minimum {rule {}}} {
    variable grid
    set value [dict get $params $option]
    if {![string is double -strict $value]} {
        lub::fail $params "-$option \"$value\" is not a number of um"
    }
    set nm [expr {$value * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % $grid != 0} {
        lub::fail $params "-$option \"$value\" is off the $grid nm grid"
    }
    if {$rounded < $minimum} {
        set source [expr {$rule eq {} ? {} : " ($rule)"}]
        lub::fail $params "-$option \"$value\" is under the minimum of [format %g [expr {$minimum / 1000.0}]] um$source"
    }
    if {$rounded > 100000} {
        lub::fail $params "-$option \"$value\" is over 100 um"
    }
    return $rounded
}

proc lub::check_count {params option low high} {
    set value [dict get $params $option]
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        lub::fail $params "-$option \"$value\" must be a whole number from $low to $high"
    }
    return [expr {int($value)}]
}

# Options that every primitive built from rows of fingers takes, checked,
# with the primitive's own options added to them
proc lub::finger_params {command options words} {
    variable min_w
    variable min_l
    set defaults [dict merge {-dev {} -w {} -l {}} $options {-dummies 0 -ring auto}]
    set params [lub::check_device [lub::parse $command $defaults $words]]
    dict set params w_nm [lub::check_size $params w $min_w]
    dict set params l_nm [lub::check_size $params l $min_l]
    dict set params dummies [lub::check_count $params dummies 0 4]
    return $params
}

# Painting in nm

proc lub::box {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5 != 0} {
            error "lubrailkit: coordinate $value nm is off the 5 nm grid"
        }
    }
    magic::box values [expr {$x1 / 5}]i [expr {$y1 / 5}]i [expr {$x2 / 5}]i [expr {$y2 / 5}]i
}

proc lub::paint {layer x1 y1 x2 y2} {
    lub::box $x1 $y1 $x2 $y2
    magic::paint $layer
    lub::grow $x1 $y1 $x2 $y2
}

# Stretch the drawn extent over a box
proc lub::grow {x1 y1 x2 y2} {
    variable extent
    if {[info exists extent] && [llength $extent] == 4} {
        lassign $extent left bottom right top
        set extent [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
            [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
    } else {
        set extent [list $x1 $y1 $x2 $y2]
    }
}

proc lub::port {name layer x1 y1 x2 y2 index} {
    variable drawn_ports
    lub::box $x1 $y1 $x2 $y2
    lappend drawn_ports $name [list $layer $x1 $y1 $x2 $y2]
    magic::label $name c $layer
    magic::port make $index
}

proc lub::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# Cell and views

proc lub::open_cell {name} {
    if {$name in [magic::cellname list allcells]} {
        lub::close_cell $name
    }
    variable extent {}
    variable drawn_ports {}
    variable drawn_keepout {}
    magic::load $name -silent
    magic::drc off
}

proc lub::close_cell {name} {
    if {$name ni [magic::cellname list allcells]} {
        return
    }
    magic::load lub_scratch -silent
    magic::cellname delete $name
}

# Write every asked view to a hidden folder first, then move the files into
# place, so a failure never leaves half a GDS or netlist behind.
proc lub::build {params draw_command spice_command} {
    variable outdir
    variable views
    set name [dict get $params name]
    set staging [file join $outdir .staging-$name]
    set made {}

    # A block has no SPICE view of its own: its schematic is hand-written.
    set wanted {}
    foreach view $views {
        if {![dict exists $params views] || $view in [dict get $params views]} {
            lappend wanted $view
        }
    }

    set status [catch {
        file delete -force $staging
        file mkdir $staging
        lub::open_cell $name
        {*}$draw_command $params
        lub::record_cell $params

        if {"gds" in $wanted} {
            magic::gds write [file join $staging $name.gds]
            if {[dict exists $params gds_post]} {
                lub::post_process $params [file join $staging $name.gds]
            }
            lappend made gds [file join $outdir gds $name.gds]
        }
        if {"spice" in $wanted} {
            set channel [open [file join $staging $name.spice] w]
            puts -nonewline $channel [{*}$spice_command $params]
            close $channel
            lappend made spice [file join $outdir spice $name.spice]
        }

        foreach {view target} $made {
            file mkdir [file dirname $target]
            file rename -force [file join $staging $name.$view] $target
        }
    } result options]

    file delete -force $staging
    if {$status != 0} {
        foreach {view target} $made {
            file delete -force $target
        }
        catch {lub::close_cell $name}
        variable cells
        dict unset cells $name
        return -options $options $result
    }
    return $name
}

# Keep the command, the extent and the ports of a drawn cell in nm, so
# that a block can place it and route to its ports, and the box that the
# block's routes must keep off, if the cell draws one
proc lub::record_cell {params} {
    variable extent
    variable drawn_ports
    variable drawn_keepout
    variable cells
    dict set cells [dict get $params name] [dict create \
        command [dict get $params command] extent $extent ports $drawn_ports \
        keepout $drawn_keepout]
}

# Run the command a primitive gives for its staged GDS, with the file's
# path as the last word. Its output is kept only for the error message.
proc lub::post_process {params gds} {
    set command [dict get $params gds_post]
    if {[catch {exec {*}$command $gds 2>@1} output]} {
        lub::fail $params "GDS post-processing \"[join $command]\" failed: $output"
    }
}

proc lub::spice_header {params} {
    set lines [list "* [dict get $params name]: lubrailkit [dict get $params command], written from its parameter dict"]
    set words {}
    foreach key [dict get $params keys] {
        lappend words -$key [dict get $params $key]
    }
    lappend lines "* $words"
    if {[dict exists $params centroid]} {
        foreach {device offset} [dict get $params centroid] {
            lappend lines "* centroid offset of $device: $offset"
        }
    }
    return [join $lines \n]
}

proc lub::spice_device {instance drain gate source bulk params} {
    set model [dict get $params dev]
    set w [lub::um [dict get $params w_nm]]
    set l [lub::um [dict get $params l_nm]]
    return "$instance $drain $gate $source $bulk $model w=${w}u l=${l}u ng=1"
}

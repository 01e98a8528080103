package ifneeded lubrailkit 0.1 [list source [file join $dir lubrailkit.tcl]]

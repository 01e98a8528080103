# Matched layout primitives for IHP SG13G2, drawn in Magic

namespace eval lub {
    variable home [file dirname [info script]]
    variable outdir build
    variable views {gds spice}
    variable cells {}
}

foreach part {common row ring pair mirror resarray passarray caparray route block fbpec_sizes ldo_fbpec} {
    source [file join $lub::home $part.tcl]
}

package provide lubrailkit 0.1

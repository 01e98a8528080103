# The block's netlist against its parameter table

set netlist cells/ldo_bias.spice
set block {cells/ldo_bias.spice cells/fbpec.spice cells/ldo_fbpec.spice}
check_equal block_netlist_matches_table [lub::block_netlist_problems {ldo_bias ldo_fbpec fbpec} $block build/spice] {}
check_equal fbpec_netlist_matches_table [lub::block_netlist_problems fbpec cells/fbpec.spice build/spice] {}

# The regulator calls the FBPEC, so its netlist alone against its own
# table names fbpec as unknown
set problems [join [lub::block_netlist_problems {ldo_bias ldo_fbpec} {cells/ldo_bias.spice cells/ldo_fbpec.spice} build/spice] "; "]
report block_netlist_needs_fbpec [expr {[string first "fbpec is neither" $problems] >= 0}] \
    "problems \"$problems\""

# A part that two tables both hold is refused
namespace eval lub {
    variable twice_parts {{lub::passarray fb_switch -dev sg13_lv_nmos -w 0.5 -l 0.13 -fingers 2 -current 0.01 -ring ptap}}
}
check_fails block_netlist_part_in_two_tables {lub::block_netlist_problems {fbpec twice} cells/fbpec.spice build/spice} {fb_switch}
unset lub::twice_parts

# Copies of the bias cell, each with one fault
set channel [open $netlist]
set original [read $channel]
close $channel
foreach {name from to words} {
    unknown_part   { ldo_mn9\n} { ldo_mn99\n} {XMN9 ldo_mn99}
    part_twice     { ldo_mn11\n} { ldo_mn9\n} {ldo_mn9 {2 times} ldo_mn11 {0 times}}
    node_missing   {XMP6 pc pc rt VIN} {XMP6 pc pc rt} {XMP6 {3 nodes} 4}
    node_extra     {XMP6 pc pc rt VIN} {XMP6 pc pc rt VIN VIN} {XMP6 {5 nodes} 4}
    garbled_call   {XMB su nc VIN VIN ldo_bleed} {XMB su} {XMB {not a plain subcircuit call}}
    parameter_call {XMB su nc VIN VIN ldo_bleed} {XMB su nc VIN VIN ldo_bleed m=2} {XMB {not a plain subcircuit call}}
} {
    set changed [string map [list [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]] $original]
    if {$changed eq $original} {
        report block_netlist_$name 0 "the fault \"$from\" is not in $netlist"
        continue
    }
    set path [file join $lub::outdir block_$name.spice]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    set problems [join [lub::block_netlist_problems {ldo_bias ldo_fbpec fbpec} [list $path cells/fbpec.spice cells/ldo_fbpec.spice] build/spice] "; "]
    set missing {}
    foreach word $words {
        if {[string first $word $problems] < 0} {
            lappend missing $word
        }
    }
    report block_netlist_$name [expr {$problems ne {} && $missing eq {}}] \
        "problems \"$problems\" do not name [join $missing {, }]"
}

check_fails block_netlist_missing_file {lub::block_netlist_problems ldo_fbpec cells/none.spice build/spice} {cells/none.spice}
check_fails block_netlist_unknown_block {lub::block_netlist_problems nokit cells/ldo_fbpec.spice build/spice} {nokit}

# Without the bias cell's netlist, the block's call of ldo_bias is unknown
set problems [join [lub::block_netlist_problems ldo_fbpec cells/ldo_fbpec.spice build/spice] "; "]
report block_netlist_needs_bias_cell [expr {[string first "ldo_bias is neither" $problems] >= 0}] \
    "problems \"$problems\""

# Parameter table of the ldo_fbpec regulator: every primitive that its
# netlist instantiates, one call each

namespace eval lub {
    variable ldo_fbpec_parts {
        {lub::mirror ldo_bias_p -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 1} -split 1 -dummies 1 -ring ntap}
        {lub::mirror ldo_bias_n -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 1 4 4 1 4} -dummies 1 -ring ptap}
        {lub::resarray ldo_rt -dev rppd -seg 16 -taps {8} -w 0.5 -l 27 -dummies 1}
        {lub::passarray ldo_mp8 -dev sg13_lv_pmos -w 2 -l 2 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mp6 -dev sg13_lv_pmos -w 0.3 -l 15 -fingers 2 -current 0.01 -ring ntap}
        {lub::passarray ldo_mn9 -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_mn11 -dev sg13_lv_nmos -w 0.3 -l 60 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_sink_cascode -dev sg13_lv_nmos -w 2 -l 2 -fingers 4 -current 0.01 -ring ptap}
        {lub::passarray ldo_fbpec_cascode -dev sg13_lv_nmos -w 1 -l 2 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_start -dev sg13_lv_nmos -w 0.3 -l 1 -fingers 2 -current 0.01 -ring ptap}
        {lub::passarray ldo_bleed -dev sg13_lv_pmos -w 0.3 -l 100 -fingers 2 -current 0.01 -ring ntap}
    }
}

proc lub::block_parts {block} {
    variable ${block}_parts
    if {![info exists ${block}_parts]} {
        error "lubrailkit: no parameter table for block \"$block\""
    }
    return [set ${block}_parts]
}

# Draws every listed cell and writes its GDS and SPICE into build/

lappend auto_path [file join [pwd] tcl]
package require lubrailkit

if {[info exists env(LUB_VIEWS)]} {
    set lub::views $env(LUB_VIEWS)
}

set cells {
    {lub::pair p_in -dev sg13_lv_pmos -w 4 -l 1 -pattern ABBA -rows 2 -ring ntap}
    {lub::mirror m_tail -dev sg13_lv_nmos -w 2 -l 2 -ratio {1 1 4} -dummies 1 -ring ptap}
    {lub::pair p_ab -dev sg13_lv_nmos -w 2 -l 0.5 -pattern AB -rows 1 -ring ptap}
    {lub::mirror m_load -dev sg13_lv_pmos -w 3 -l 1 -ratio {1 2} -ring ntap}
    {lub::pair p_abab4 -dev sg13_lv_nmos -w 0.3 -l 0.13 -pattern ABAB -rows 4 -dummies 2 -ring ptap}
    {lub::pair p_odd -dev sg13_lv_pmos -w 1.005 -l 0.135 -pattern AABB -rows 3 -dummies 1}
    {lub::mirror m_min -dev sg13_lv_nmos -w 0.3 -l 0.13 -ratio {1 3 2} -dummies 2}
    {lub::mirror m_wide -dev sg13_lv_pmos -w 10 -l 0.5 -ratio {2 2 4 1} -dummies 4 -ring ntap}
    {lub::mirror m_split -dev sg13_lv_pmos -w 4 -l 2 -ratio {1 8 2} -split 1 -dummies 1 -ring ntap}
    {lub::mirror m_nodiode -dev sg13_lv_pmos -w 0.3 -l 1.2 -ratio {2 10} -diode 0 -dummies 1 -ring ntap}
    {lub::resarray r_fb -dev rppd -seg 16 -taps {6 10} -dummies 2}
    {lub::resarray r_min -dev rppd -seg 5 -taps {1 2 4} -w 0.5 -l 5 -ring ptap}
    {lub::passarray mp -dev sg13_lv_pmos -fingers 48 -ring ntap}
    {lub::passarray mp_ldo -dev sg13_lv_pmos -fingers 144 -w 1 -l 0.13 -dummies 1 -ring ntap}
    {lub::caparray c_cap -unit cap_cmim -side 8 -n 12 -shield Metal2}
    {lub::caparray c_out -unit cap_cmim -side 66.615 -n 3 -shield Metal2}
    {lub::caparray c_m -unit cap_cmim -side 72.975 -n 1 -shield Metal2}
    {lub::caparray c_c -unit cap_cmim -side 44.67 -n 1 -shield Metal2}
    {lub::caparray c_b -unit cap_cmim -side 57.68 -n 2 -shield Metal2}
    {lub::caparray c_match -unit cap_cmim -side 10 -n 5 -shield Metal3 -dummies 1}
    {lub::caparray c_least -unit cap_cmim -side 1.145 -n 3 -shield Metal1 -dummies 1}
}

if {[catch {
    foreach command [concat $cells [lub::block_parts ldo_fbpec] [lub::block_parts fbpec]] {
        set name [{*}$command]
        set params [[lindex $command 0]_params [lrange $command 1 end]]
        if {[dict exists $params centroid] && [dict get $params centroid] ne {}} {
            puts "built $name, centroid offsets (um): [dict get $params centroid]"
        } else {
            puts "built $name"
        }
    }

    # The bias cell draws its own parts
    puts "built [lub::block ldo_bias]"
} message]} {
    puts stderr "error: $message"
    if {[info exists env(LUB_TRACE)]} {
        puts stderr $errorInfo
    }
    exit 1
}
quit -noprompt

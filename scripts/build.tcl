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
}

if {[catch {
    foreach command $cells {
        set name [{*}$command]
        puts "built $name"
    }
} message]} {
    puts stderr "error: $message"
    if {[info exists env(LUB_TRACE)]} {
        puts stderr $errorInfo
    }
    exit 1
}
quit -noprompt

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here switch_quad.tcl]
source [file join $here rppd_array.tcl]
source [file join $here cmim_array.tcl]
source [file join $here inverter_chain.tcl]
source [file join $here guard_ring.tcl]
source [file join $here lo_shield.tcl]
source [file join [file dirname $here] mixer pulse_gate.tcl]
source [file join $here library.tcl]

proc shelf::build {cell folder} {
    variable library
    if {![dict exists $library $cell]} {error "build: no cell $cell in cells/library.tcl"}
    set call [dict get $library $cell]
    file mkdir [file join $folder mag] [file join $folder gds]
    shelf::[lindex $call 0] {*}[lrange $call 1 end]
    set here [pwd]
    cd [file join $folder mag]
    save $cell
    cd $here
    gds write [file join $folder gds $cell.gds]
}

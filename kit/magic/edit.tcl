# edit.tcl -- apply a Magic Tcl edit script to a built layout, inside Magic (planted faults).
#
#   SCB_BUILD=<build dir> SCB_CELL=<top cell> SCB_SCRIPT=<edit script> magic ... kit/magic/edit.tcl
#
# Loads the cells from <build>/mag, sources the script (which loads, paints, erases and moves as it
# needs, with `units internal`), saves the build's cells again, and writes <build>/gds/<top>.gds again.
# Writes <build>/mag/edit.result: "OK" or "FAIL <message>".

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc editrun {} {
    set bdir [file normalize $::env(SCB_BUILD)]
    set cell $::env(SCB_CELL)
    set magdir [file join $bdir mag]
    units internal
    scb::open_cell $bdir $cell
    uplevel #0 [list source $::env(SCB_SCRIPT)]
    # Save every cell of this build that is in memory: the script may have changed any of them.
    foreach c [cellname list allcells] {
        if {[file exists [file join $magdir $c.mag]]} { load $c; save $c }
    }
    load $cell
    gds write [file join $bdir gds $cell.gds]
}

set res [file join [file normalize $::env(SCB_BUILD)] mag edit.result]
file delete -force $res
if {[catch editrun msg]} {
    set f [open $res w]; puts $f "FAIL [string map {\n { | }} $msg]"; close $f
    exit 1
}
set f [open $res w]; puts $f OK; close $f
exit 0

# common.tcl -- sourced by the kit's Magic scripts (drc, extract, rule, edit): open a built cell.

namespace eval scb {}

# Load CELL from <bdir>/mag; work in WORKDIR (where Magic writes .ext files), by default <bdir>/mag.
proc scb::open_cell {bdir cell {workdir {}}} {
    set magdir [file join $bdir mag]
    if {![file exists [file join $magdir $cell.mag]]} {
        error "no [file join $magdir $cell.mag]: build the layout first"
    }
    cd [expr {$workdir eq "" ? $magdir : $workdir}]
    addpath $magdir
    load $cell
    if {[cellname list self] ne $cell} { error "could not load $cell" }
}

# build.tcl -- build every layout cell from cells/<cell>.tcl, inside Magic.
#
#   SCB_ROOT=<repo> SCB_BUILD=<build dir> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         kit/magic/build.tcl </dev/null
#
# SCB_ROOT defaults to the repo holding this script, SCB_BUILD to $SCB_ROOT/build.
# SCB_CELLS (optional) limits the build to the listed cells and whatever they
# need below them.
# Writes <build>/mag/<cell>.mag and <build>/gds/<cell>.gds for every cell, and
# <build>/mag/build.result: "OK <cells>" or "FAIL <message>".  Magic exits 0
# even after a Tcl error, so callers must read build.result; this script ends
# with "exit 0" only on success.

namespace eval build {
    # dependency order: a cell comes after every cell it instantiates
    variable order {mim_unit cs_array sw_nmos clk_inv dnw_ring th_plain}
    variable deps
    array set deps {
        mim_unit {} cs_array {mim_unit} sw_nmos {} clk_inv {} dnw_ring {}
        th_plain {clk_inv sw_nmos cs_array dnw_ring}
    }
}

proc build::closure {cells} {
    variable deps
    set want {}
    set todo $cells
    while {[llength $todo]} {
        set c [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {![info exists deps($c)]} { error "unknown cell '$c'" }
        if {$c ni $want} { lappend want $c; lappend todo {*}$deps($c) }
    }
    return $want
}

proc build::run {} {
    variable order
    set here [file dirname [file normalize [info script]]]
    if {[info exists ::env(SCB_ROOT)] && $::env(SCB_ROOT) ne ""} {
        set root [file normalize $::env(SCB_ROOT)]
    } else {
        set root [file dirname [file dirname $here]]
    }
    if {[info exists ::env(SCB_BUILD)] && $::env(SCB_BUILD) ne ""} {
        set bdir [file normalize $::env(SCB_BUILD)]
    } else {
        set bdir [file join $root build]
    }
    set cells $order
    if {[info exists ::env(SCB_CELLS)] && [string trim $::env(SCB_CELLS)] ne ""} {
        set want [closure [string trim $::env(SCB_CELLS)]]
        set cells {}
        foreach c $order { if {$c in $want} { lappend cells $c } }
    }
    set magdir [file join $bdir mag]
    set gdsdir [file join $bdir gds]
    file mkdir $magdir $gdsdir
    set ::build::result [file join $magdir build.result]
    file delete -force $::build::result

    uplevel #0 [list source [file join $root kit magic draw.tcl]]

    # A stale .mag would be loaded instead of a fresh cell (and "load" of a
    # missing name searches the PDK libraries): remove every target first.
    foreach c $cells {
        file delete -force [file join $magdir $c.mag] [file join $gdsdir $c.gds]
    }
    cd $magdir
    addpath $magdir

    set ::build::root $root
    set ::build::bdir $bdir
    foreach c $cells {
        set script [file join $root cells $c.tcl]
        if {![file exists $script]} { error "missing cell script $script" }
        uplevel #0 [list source $script]
        # the script leaves its cell as the edit cell
        if {[cellname list self] ne $c} {
            error "$script left '[cellname list self]' open, not '$c'"
        }
        select top cell
        save $c
        if {![file exists [file join $magdir $c.mag]]} {
            error "save of $c wrote no $c.mag"
        }
    }
    # GDS: one file per cell, each with its full hierarchy; and each cell's bounding box in um
    set bb [open [file join $magdir bbox.tsv] w]
    puts $bb "# cell\tllx\tlly\turx\tury"
    foreach c $cells {
        load $c
        gds write [file join $gdsdir $c.gds]
        if {![file exists [file join $gdsdir $c.gds]]} {
            error "gds write of $c wrote nothing"
        }
        select top cell
        set um {}
        foreach v [box values] { lappend um [format %.3f [expr {$v * [cif scale out]}]] }
        puts $bb [join [concat $c $um] \t]
    }
    close $bb
    return $cells
}

if {[catch {build::run} cells]} {
    set msg [string map {"\n" " | "} $cells]
    catch {
        set f [open $::build::result w]; puts $f "FAIL $msg"; close $f
    }
    puts stderr "build.tcl: FAIL $msg"
    puts stderr $::errorInfo
    exit 1
}
set f [open $::build::result w]; puts $f "OK $cells"; close $f
puts "build.tcl: OK $cells"
exit 0

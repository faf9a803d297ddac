# layout.tcl -- build the layout from cells/*.tcl (plain tclsh 8.6).
#
#   source kit/layout.tcl
#   layout::build BUILD_DIR ?CELLS? ?KNOBS?   -> list of cells built
#
# Runs kit/magic/build.tcl in Magic (needs $PDK_ROOT) and checks its result
# file, since Magic exits 0 even after a Tcl error.  Writes
# BUILD_DIR/mag/<cell>.mag and BUILD_DIR/gds/<cell>.gds for every cell (or for
# CELLS and what they instantiate), log in BUILD_DIR/mag/build.log.
# KNOBS (optional) overrides cell-script variables for planted faults, e.g.
# "cs_array.cap_gap=0.6" (see kit/magic/draw.tcl, ::draw::override).
# Prints one line "layout build: OK <cells>"; raises an error on failure.

namespace eval layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cells {mim_unit cs_array sw_nmos clk_inv dnw_ring th_plain}
}

proc layout::build {bdir {cells {}} {knobs {}}} {
    variable here
    variable root
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set bdir [file normalize $bdir]
    file mkdir [file join $bdir mag]
    set res [file join $bdir mag build.result]
    set log [file join $bdir mag build.log]
    file delete -force $res
    set saved [array get ::env SCB_*]
    set ::env(SCB_ROOT)  $root
    set ::env(SCB_BUILD) $bdir
    set ::env(SCB_CELLS) $cells
    set ::env(SCB_KNOBS) $knobs
    set rc [catch {
        exec magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $here magic build.tcl] </dev/null >$log 2>@1
    } msg]
    foreach k {SCB_ROOT SCB_BUILD SCB_CELLS SCB_KNOBS} { array unset ::env $k }
    array set ::env $saved
    set line ""
    if {[file exists $res]} {
        set f [open $res]; set line [string trim [read $f]]; close $f
    }
    if {![string match "OK *" $line]} {
        if {$line eq ""} { set line "no result ($msg)" }
        error "layout build: $line; see $log"
    }
    puts "layout build: $line"
    return [lrange $line 1 end]
}

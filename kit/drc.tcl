# drc.tcl -- run the two DRC decks on one layout cell (plain tclsh 8.6).
#
#   source kit/drc.tcl
#   drc::magic    CELL BUILD_DIR   -> Magic drc(full) error count
#   drc::klayout  CELL BUILD_DIR   -> number of <item>s in the KLayout mr report
#   drc::both     CELL BUILD_DIR   -> dict {magic N klayout M}
#
# Both need $PDK_ROOT and the layout built (kit/magic/build.tcl:
# BUILD_DIR/mag/CELL.mag and BUILD_DIR/gds/CELL.gds).  Each prints one line
# "drc <deck> CELL: N" and returns N; a count > 0 is a DRC failure, a tool
# failure raises a Tcl error.  Outputs:
#   BUILD_DIR/drc/CELL.magic.txt   count, then the "drc listall why" listing
#   BUILD_DIR/drc/CELL.lyrdb       KLayout report database
#   BUILD_DIR/drc/CELL.*.log       tool logs
# The KLayout deck runs with feol, beol and offgrid on; its other switches
# (seal, floating_met) stay off.  The mr deck holds no density rules (those are
# in met_min_ca_density.lydrc, which is not run: density only means something
# on a finished tile, not on a block).

namespace eval drc {
    variable threads 2     ;# KLayout threads per run (the deck's default is 4)
}

proc drc::magic {cell bdir} {
    set bdir [file normalize $bdir]
    set out [file join $bdir drc $cell.magic.txt]
    set log [file join $bdir drc $cell.magic.log]
    set lines [split [layout::step drc.tcl $log [dict create BUILD $bdir CELL $cell] $out] \n]
    set n [lindex $lines 0]
    if {[lindex $lines end] ne "END" || ![string is integer -strict $n]} {
        error "drc::magic $cell: incomplete result in $out; see $log"
    }
    puts "drc magic $cell: $n"
    return $n
}

proc drc::klayout {cell bdir} {
    set bdir [file normalize $bdir]
    set gds [file join $bdir gds $cell.gds]
    if {![file exists $gds]} { error "drc::klayout $cell: no $gds; build first" }
    file mkdir [file join $bdir drc]
    set rdb [file join $bdir drc $cell.lyrdb]
    set log [file join $bdir drc $cell.klayout.log]
    file delete -force $rdb
    set deck [pdk::klayout_drc]
    set rc [catch {
        exec klayout -b -r $deck -rd input=$gds -rd report=$rdb \
            -rd top_cell=$cell -rd feol=1 -rd beol=1 -rd offgrid=1 \
            -rd thr=$::drc::threads </dev/null >$log 2>@1
    } msg]
    if {$rc || ![file exists $rdb]} {
        error "drc::klayout $cell: KLayout failed ([string range $msg 0 200]); see $log"
    }
    set f [open $rdb]; set xml [read $f]; close $f
    if {![string match *</report-database>* $xml]} {
        error "drc::klayout $cell: truncated report $rdb"
    }
    set n [regexp -all {<item>} $xml]
    puts "drc klayout $cell: $n"
    return $n
}

proc drc::both {cell bdir} {
    return [dict create magic [magic $cell $bdir] klayout [klayout $cell $bdir]]
}

# Short listing of the KLayout violations by rule: {rule count ...}
proc drc::klayout_rules {cell bdir} {
    set rdb [file join [file normalize $bdir] drc $cell.lyrdb]
    set f [open $rdb]; set xml [read $f]; close $f
    set out [dict create]
    foreach item [lrange [split [string map {<item> \x01} $xml] \x01] 1 end] {
        if {[regexp {<category>'?([^<']*)'?</category>} $item -> cat]} {
            dict incr out $cat
        }
    }
    return $out
}

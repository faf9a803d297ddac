# drc.tcl -- run the two DRC decks on layout cells (plain tclsh 8.6).
#
#   source kit/drc.tcl
#   drc::run      CELLS BUILD_DIR ?WORKERS?  -> dict CELL -> {magic N klayout M magic_rules R klayout_rules R}
#   drc::both     CELL BUILD_DIR             -> dict {magic N klayout M}
#   drc::line     RESULT                     -> "magic N (rule, ...) klayout M (rule, ...)"
#
# drc::run starts every cell's two decks as separate processes, WORKERS at a time (default
# pool::workers: JOBS, else nproc), and reads the results when all have ended.  Magic's DRC is one
# thread; KLayout gets -rd thr=T with T = WORKERS / (jobs running at once), so the threads in use stay
# near the core count.  Measured on th_plain: KLayout takes 4.8 s with thr=1 and 5.5 s with thr=4
# (its time is start-up and deck parsing), so running cells side by side is what saves time.
#
# Both decks need $PDK_ROOT and the layout built (kit/magic/build.tcl: BUILD_DIR/mag/CELL.mag and
# BUILD_DIR/gds/CELL.gds).  A count > 0 is a DRC failure; a tool failure (no result, a count that is
# not a count, a truncated report, a report without its items, of another cell or from a deck run
# without its FEOL, BEOL or off-grid switch) raises a Tcl error and is never read as 0.  Outputs:
#   BUILD_DIR/drc/CELL.magic.txt   count, then the "drc listall why" listing, then END
#   BUILD_DIR/drc/CELL.lyrdb       KLayout report database
#   BUILD_DIR/drc/CELL.*.log       tool logs
# The KLayout deck runs with feol, beol and offgrid on; its other switches (seal, floating_met) stay
# off.  The mr deck holds no density rules (those are in met_min_ca_density.lydrc, which is not run:
# density only means something on a finished tile, not on a block).

namespace eval drc {
    variable here [file dirname [file normalize [info script]]]
}

# ---- the two decks as commands ------------------------------------------------

proc drc::magic_job {cell bdir} {
    variable here
    set out [file join $bdir drc $cell.magic.txt]
    file delete -force $out
    set env [dict create SCB_BUILD $bdir SCB_CELL $cell]
    set cmd [list magic -dnull -noconsole -rcfile [pdk::magicrc] [file join $here magic drc.tcl]]
    return [dict create cell $cell deck magic env $env cmd $cmd log [file join $bdir drc $cell.magic.log]]
}

proc drc::klayout_job {cell bdir thr} {
    set gds [file join $bdir gds $cell.gds]
    if {![file exists $gds]} { error "drc: no $gds; build first" }
    set rdb [file join $bdir drc $cell.lyrdb]
    file delete -force $rdb
    set cmd [list klayout -b -r [pdk::klayout_drc] -rd input=$gds -rd report=$rdb \
        -rd top_cell=$cell -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr]
    return [dict create cell $cell deck klayout env {} cmd $cmd log [file join $bdir drc $cell.klayout.log]]
}

# ---- reading the results --------------------------------------------------------

# Magic's result text -> {COUNT RULES}, RULES a dict rule -> boxes. Anything but an integer count on
# line 1, the listing, and END on the last line is a tool error.
proc drc::parse_magic {text {what "Magic result"}} {
    set lines [split [string trim $text] \n]
    set n [string trim [lindex $lines 0]]
    if {[llength $lines] < 2 || [lindex $lines end] ne "END"} {
        error "$what is incomplete (no END line)"
    }
    if {![string is integer -strict $n] || $n < 0} {
        error "$what: the error count '$n' is not a count"
    }
    set rules [dict create]
    set rule ""
    foreach l [lrange $lines 1 end-1] {
        if {[string match "RULE *" $l]} {
            set rule [rule_id [string range $l 5 end]]
            if {![dict exists $rules $rule]} { dict set rules $rule 0 }
        } elseif {[string trim $l] ne ""} {
            if {$rule eq ""} { error "$what: an error box before any rule" }
            dict incr rules $rule
        }
    }
    if {$n > 0 && [dict size $rules] == 0} { error "$what: $n errors but no rule listed" }
    if {$n == 0 && [dict size $rules] > 0} { error "$what: count 0 but rules listed ([join [dict keys $rules] {, }])" }
    return [list $n $rules]
}

# Magic's rule text ends with the rule's name in parentheses, e.g. "Metal1 spacing < 0.14um (met1.2)".
proc drc::rule_id {why} {
    if {[regexp {\(([^()]+)\)\s*$} $why -> id]} { return [string trim $id] }
    return [string trim $why]
}

# A KLayout report database -> {COUNT RULES}, RULES a dict category -> items. A report cut short,
# without its items section, of another top cell than CELL (when given), or listing none of the
# rules of FEOL, BEOL or the off-grid checks (the deck run without its switches reads clean) is a tool
# error, never a count.
proc drc::parse_klayout {xml {what "KLayout report"} {cell {}}} {
    if {![string match *</report-database>* $xml]} { error "$what is truncated" }
    if {![regexp {<items>.*</items>|<items/>} $xml]} { error "$what has no items section" }
    if {$cell ne ""} {
        if {![regexp {<top-cell>([^<]*)</top-cell>} $xml -> top]} { set top "" }
        if {$top ne $cell} { error "$what is a report of top cell '$top', not $cell" }
    }
    foreach {switch rule} {feol poly.1a beol m1.1 offgrid m1_OFFGRID} {
        if {![regexp "<name>'?[string map {. \\.} $rule]'?</name>" $xml]} {
            error "$what lists no rule $rule: the deck ran without $switch"
        }
    }
    set rules [dict create]
    set n 0
    foreach item [lrange [split [string map {<item> \x01} $xml] \x01] 1 end] {
        incr n
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> cat]} { set cat ? }
        dict incr rules $cat
    }
    return [list $n $rules]
}

proc drc::read_magic {cell bdir} {
    set out [file join $bdir drc $cell.magic.txt]
    if {![file exists $out]} {
        error "drc magic $cell: no result ([last_line [file join $bdir drc $cell.magic.log]]); see [file join $bdir drc $cell.magic.log]"
    }
    return [parse_magic [kit::slurp $out] "drc magic $cell: $out"]
}

proc drc::read_klayout {cell bdir} {
    set rdb [file join $bdir drc $cell.lyrdb]
    if {![file exists $rdb]} {
        error "drc klayout $cell: no report ([last_line [file join $bdir drc $cell.klayout.log]]); see [file join $bdir drc $cell.klayout.log]"
    }
    return [parse_klayout [kit::slurp $rdb] "drc klayout $cell: $rdb" $cell]
}

proc drc::last_line {log} {
    if {![file exists $log]} { return "no log" }
    set l [lindex [split [string trim [kit::slurp $log]] \n] end]
    return [string range $l 0 200]
}

# ---- the runner -------------------------------------------------------------------

# Start the next queued job as a pipe (its output goes to its log when it ends). A job whose process
# exits non-zero is remembered in ::drc::failed: drc::run then raises the tool error.
proc drc::spawn {} {
    variable queue
    variable busy
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    # Each child gets exactly its own SCB_* variables (Magic scripts read them).
    set saved [array get ::env SCB_*]
    foreach k [array names ::env SCB_*] { unset ::env($k) }
    dict for {k v} [dict get $job env] { set ::env($k) $v }
    set rc [catch {open |[list {*}[dict get $job cmd] </dev/null 2>@1] r} fh]
    foreach k [array names ::env SCB_*] { unset ::env($k) }
    array set ::env $saved
    if {$rc} {
        kit::spit [dict get $job log] "cannot start: $fh\n"
        variable failed
        dict set failed [dict get $job deck],[dict get $job cell] "cannot start [lindex [dict get $job cmd] 0]"
        incr ::drc::ended
        return
    }
    fconfigure $fh -blocking 0 -translation binary
    variable jobof
    variable text
    set jobof($fh) $job
    set text($fh) ""
    fileevent $fh readable [list drc::output $fh]
    incr busy
}

proc drc::output {fh} {
    variable jobof
    variable text
    append text($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc [catch {close $fh} msg]
    set job $jobof($fh)
    kit::spit [dict get $job log] $text($fh)
    unset jobof($fh) text($fh)
    if {$rc} {
        variable failed
        dict set failed [dict get $job deck],[dict get $job cell] "exit status non-zero"
    }
    variable busy
    variable queue
    incr busy -1
    if {[llength $queue]} { spawn }
    incr ::drc::ended
}

proc drc::run {cells bdir {workers 0}} {
    set bdir [file normalize $bdir]
    if {$workers <= 0} { set workers [pool::workers] }
    file mkdir [file join $bdir drc]
    set njobs [expr {2 * [llength $cells]}]
    if {$njobs == 0} { return {} }
    set slots [expr {min($workers, $njobs)}]
    set thr [expr {max(1, $workers / $slots)}]
    # KLayout's runs are the long ones (about 4 s against Magic's 1 s): start them first.
    set jobs {}
    foreach c $cells { lappend jobs [klayout_job $c $bdir $thr] }
    foreach c $cells { lappend jobs [magic_job $c $bdir] }
    variable queue $jobs
    variable busy 0
    variable failed [dict create]
    variable jobof
    variable text
    array unset jobof
    array unset text
    set ::drc::ended 0
    while {$busy < $slots && [llength $queue]} { spawn }
    while {$::drc::ended < $njobs} { vwait ::drc::ended }
    # Read every result; the first tool that failed, or result that is missing or unreadable, is the error.
    set res [dict create]
    foreach c $cells {
        foreach deck {klayout magic} {
            if {[dict exists $failed $deck,$c]} {
                set log [file join $bdir drc $c.$deck.log]
                error "drc $deck $c: [dict get $failed $deck,$c] ([last_line $log]); see $log"
            }
        }
        lassign [read_klayout $c $bdir] kn kr
        lassign [read_magic $c $bdir] mn mr
        dict set res $c [dict create magic $mn klayout $kn magic_rules $mr klayout_rules $kr]
    }
    return $res
}

# One cell's result as one line: "magic N (rule, ...) klayout M (rule, ...)".
proc drc::line {r} {
    set out {}
    foreach deck {magic klayout} {
        set rules [lsort [dict keys [dict get $r ${deck}_rules]]]
        set s "$deck [dict get $r $deck]"
        if {[llength $rules]} { append s " ([join $rules {, }])" }
        lappend out $s
    }
    return [join $out " "]
}

proc drc::both {cell bdir} {
    set r [dict get [run [list $cell] $bdir] $cell]
    return [dict create magic [dict get $r magic] klayout [dict get $r klayout]]
}

# Short listing of the KLayout violations by rule of the last run: {rule count ...}
proc drc::klayout_rules {cell bdir} {
    lindex [read_klayout $cell [file normalize $bdir]] 1
}

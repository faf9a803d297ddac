# pool.tcl: runs ngspice decks over the machine's cores, one run folder and one thread a run.
# Limits are counts (runs, steps), never seconds.

namespace eval pool {}

proc pool::workers {} {
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0} { return $::env(JOBS) }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

# Run `ngspice -b deck.cir` in each folder of dirs, at most `workers` at a time; return when all ended,
# with the folders whose run failed (the caller names them; the good runs stay).
proc pool::run {dirs {workers 0}} {
    if {$workers <= 0} { set workers [pool::workers] }
    variable queue $dirs
    variable busy 0
    variable done 0
    variable failed {}
    variable total [llength $dirs]
    if {$total == 0} { return {} }
    while {$busy < $workers && [llength $queue]} { pool::start }
    while {$done < $total} { vwait ::pool::done }
    return $failed
}

proc pool::start {} {
    variable queue
    variable busy
    set dir [lindex $queue 0]
    set queue [lrange $queue 1 end]
    # env -C gives each run its own working folder, so .spiceinit and out.raw stay in it.
    set fh [open [list | env -C $dir ngspice -b -o ngspice.log deck.cir 2>@1] r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list pool::ended $fh $dir]
    incr busy
}

proc pool::ended {fh dir} {
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    variable failed
    if {[catch {close $fh}]} { lappend failed $dir }
    variable busy
    variable queue
    incr busy -1
    if {[llength $queue]} { pool::start }
    incr ::pool::done
}

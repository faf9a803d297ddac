# follower: the second simulation of slew_rise, slew_fall, vterm (a transient on a finer time axis than the slew
# bench's, from its own operating point at step_lo) and psrr (.tf at Vcm against the dc bench's .ac). It measures no
# row: checker/amp.py reads op.raw, tf.raw and out.raw.

proc deck {ctx} {
    set b [dict get $ctx block]
    set h [bench::setting slew_hold]
    set e [bench::setting slew_edge]
    set t1 [bench::setting follower_first]
    set t2 [expr {$t1 + $h}]
    set t3 [expr {$t2 + $h}]
    # The follower's nets on XDUT's pins (INN on OUT): the nodes of every device's terminals, written beside OUT and
    # INP (numpy's own terminal voltages; the stress lines themselves are not run here).
    set nets [list vdd vss inp out out ibias]
    dict set ctx nets $nets
    set nodes [lindex [stress::lines $ctx 0 $t3] 1]
    set save {}
    foreach n $nodes { if {$n ni {0 out inp} && "v($n)" ni $save} { lappend save v($n) } }
    set ms [bench::setting follower_maxstep]
    list [list @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @LO@ [spec::cond step_lo $b] @HI@ [spec::cond step_hi $b] \
        @T1@ $t1 @T1E@ [expr {$t1 + $e}] @T2@ $t2 @T2E@ [expr {$t2 + $e}] @T3@ $t3 \
        @TSTEP@ [expr {$ms / 10.0}] @MAXSTEP@ $ms @SAVE@ [join $save]] \
        [dict create nets $nets step_lo [spec::cond step_lo $b] step_hi [spec::cond step_hi $b] first $t1 hold $h edge $e maxstep $ms cload [spec::cond cload $b]]
}

# No figure of a row: the record's end, that the transient ran to it (numpy reads the raw files).
proc parse {meas meta dir} {
    if {![dict exists $meas vlo_end]} { kit::die "bench: no vlo_end in [file join $dir ngspice.log] (the transient did not reach its end)" }
    list [list vlo_end [dict get $meas vlo_end] V "the follower's output at the record's end"]
}

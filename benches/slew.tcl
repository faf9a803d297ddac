# slew: rows slew_rise, slew_fall and vterm of an amplifier as a unity-gain follower; the offset and the supply
# current again (the second routes of dc's offset and isupply). numpy reads out.raw again.

proc deck {ctx} {
    set b [dict get $ctx block]
    set h [bench::setting slew_hold]
    set e [bench::setting slew_edge]
    set t1 $h
    set t2 [expr {2 * $h}]
    set t3 [expr {3 * $h}]
    set t4 [expr {4 * $h}]
    # The follower's nets on XDUT's pins (INN on OUT), for the devices' terminals.
    set nets [list vdd vss inp out out ibias]
    dict set ctx nets $nets
    lassign [stress::lines $ctx 0 $t4] stress nodes
    # The nodes the vterm lines read, written beside OUT and INP (numpy reads each device's terminals from out.raw).
    set save {}
    foreach n $nodes { if {$n ni {0 out inp} && "v($n)" ni $save} { lappend save v($n) } }
    list [list @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @LO@ [spec::cond step_lo $b] @HI@ [spec::cond step_hi $b] \
        @T1@ $t1 @T1E@ [expr {$t1 + $e}] @T2@ $t2 @T2E@ [expr {$t2 + $e}] @T3@ $t3 @T3E@ [expr {$t3 + $e}] @T4@ $t4 \
        @TOS@ [expr {$t1 - $h / 100.0}] @TIA@ [expr {$t1 / 2.0}] @TLO1@ [expr {$t2 - $h / 100.0}] @THI@ [expr {$t3 - $h / 100.0}] @TLO2@ [expr {$t4 - $h / 100.0}] \
        @TSTEP@ [expr {[bench::setting slew_maxstep] / 10.0}] @MAXSTEP@ [bench::setting slew_maxstep] @STRESS@ $stress @SAVE@ [join $save]] \
        [dict create nets $nets step_lo [spec::cond step_lo $b] step_hi [spec::cond step_hi $b] hold $h edge $e cload [spec::cond cload $b]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    foreach k {vos vin_os iavg vlo1 vhi vlo2 tr20 tr80 tf80 tf20} {
        if {![dict exists $meas $k]} { kit::die "bench: no $k in $log (the output never crossed its step's 20% or 80%?)" }
    }
    dict with meas {
        set sr [expr {0.6 * ($vhi - $vlo1) / ($tr80 - $tr20)}]
        set sf [expr {0.6 * ($vhi - $vlo2) / ($tf20 - $tf80)}]
        set os [expr {abs($vos - $vin_os)}]
        set is [expr {-$iavg}]
    }
    lassign [stress::worst $meas $meta $dir] st who
    list [list slew_rise $sr V/s] [list slew_fall $sf V/s] [list vterm $st V $who] [list offset $os V "settled follower"] [list isupply $is A "settled follower"]
}

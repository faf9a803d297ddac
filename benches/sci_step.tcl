# sci_step: row settle of an SC integrator, and the second route of int_idd (numpy reads out.raw again: its own
# reading of the three instants, and of the supply's charge).

proc deck {ctx} {
    set b [dict get $ctx block]
    set S [bench::setting settle_periods]
    set P [bench::setting sci_step_periods]
    set hold [bench::setting settle_hold]
    set edge [bench::setting clk_edge]
    set T [expr {1.0 / [spec::cond fs $b]}]
    set vdd [dict get $ctx vdd]
    # CLK: high in the first half of each of S + P periods, low in the second; the last low half held `hold` longer.
    set pwl [list "0 $vdd"]
    for {set n 0} {$n < $S + $P} {incr n} {
        set tf [expr {($n + 0.5) * $T}]
        lappend pwl "$tf $vdd" "[expr {$tf + $edge}] 0"
        if {$n < $S + $P - 1} { lappend pwl "[expr {($n + 1) * $T}] 0" "[expr {($n + 1) * $T + $edge}] $vdd" }
    }
    set ta [expr {($S + $P) * $T}]
    set tb [expr {$ta + $hold}]
    lappend pwl "$tb 0"
    set vstep [expr {[dict get $ctx vcm] + [spec::cond step_out $b] / [spec::cond ratio $b]}]
    list [list @CLKPWL@ [join $pwl " "] @TIN@ [expr {$S * $T}] @TIN2@ [expr {$S * $T + [bench::setting ripple_edge]}] @VSTEP@ $vstep \
        @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {$tb + $T / 100.0}] \
        @TI0@ $T @TI1@ $ta @TY0@ [expr {$ta - 0.75 * $T}] @TYA@ $ta @TYB1@ [expr {$ta + $hold / 3.0}] @TYB@ $tb] \
        [dict create S $S P $P ta $ta tb1 [expr {$ta + $hold / 3.0}] tb $tb ty0 [expr {$ta - 0.75 * $T}] ti0 $T ti1 $ta step_out [spec::cond step_out $b] vstep $vstep]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    foreach k {iavg y0 ya yb1 yb} { if {![dict exists $meas $k]} { kit::die "bench: no $k in $log" } }
    set ta [dict get $meta ta]; set t1 [dict get $meta tb1]; set tb [dict get $meta tb]
    dict with meas {
        # The held phi2's straight line (yb1 .. yb) taken back to ta: the settled value without the leakage's drift.
        set ys [expr {$yb1 - ($yb - $yb1) * ($t1 - $ta) / ($tb - $t1)}]
        if {abs($ys - $y0) < 1e-3} { kit::die "bench: the output did not step in $log (y0 [format %.4f $y0] V, settled [format %.4f $ys] V)" }
        set e [expr {100.0 * abs($ya - $ys) / abs($ys - $y0)}]
        set step [expr {$ys - $y0}]
        set drift [expr {($yb - $yb1) / ($tb - $t1)}]
    }
    list [list settle $e % [format "end of phi2 %.6f V, settled %.6f V, step %.4f V, drift in the held phi2 %.3g V/s" [dict get $meas ya] $ys $step $drift]] \
        [list int_idd [expr {0.0 - [dict get $meas iavg]}] A "over the step record's whole periods"]
}

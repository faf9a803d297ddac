# step: no row of its own; the raw waveform numpy reads for the second route to `bw`. The step comes a
# quarter period into the track phase after step_periods clocked periods; the record ends step_tstop
# later, still inside that track phase. The clocked periods run at the common max step (maxstep), the
# record at step_maxstep at most (a breakpoint every step_maxstep from the step on, benches/step.cir).

proc deck {ctx} {
    set T [expr {1.0 / [spec::cond fs]}]
    set td [expr {([bench::setting step_periods] + 0.25) * $T}]
    set len [bench::setting step_tstop]
    if {$len >= 0.24 * $T} { kit::die "bench: step_tstop $len s runs past the track phase (a quarter period is [expr {$T / 4}] s)" }
    set dv [bench::setting step_dv]
    set vcm [dict get $ctx vcm]
    list [list @VLOW@ [expr {$vcm - $dv / 2.0}] @VHIGH@ [expr {$vcm + $dv / 2.0}] @TDELAY@ $td \
        @TSTEP@ 1e-12 @TSTOP@ [expr {$td + $len}] @RECSTEP@ [bench::setting step_maxstep] \
        @RELTOL@ [bench::setting step_reltol]] [dict create tstep_at $td dv $dv]
}

proc parse {meas meta dir} { return {} }

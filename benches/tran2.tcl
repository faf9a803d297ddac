# tran2: no row of its own; the raw waveform numpy reads for the second route to sfdr, idd and stress
# (spec/rows.tsv `route2`). A coherent record of tran2_points held samples after the settling periods,
# the tone at that record's own bin nearest tone_frac (another bin and length than tran's), at a largest
# step of tran2_maxstep; every node a device terminal sits on is written, for numpy's stress.

proc deck {ctx} {
    set tm [bench::timing [bench::setting tran2_points]]
    set T [dict get $tm T]
    set N [dict get $tm N]
    lassign [bench::tone $N] k fin amp
    set save {}
    if {"stress" in [split [dict get $ctx rows] ,]} {
        lassign [stress::lines $ctx [dict get $tm t0] [dict get $tm t1]] lines nodes
        foreach n $nodes { if {"v($n)" ni $save && $n ni [concat $::stress::bench_nets 0]} { lappend save v($n) } }
    }
    set map [list @AMP@ $amp @FIN@ $fin @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {[dict get $tm t1] + $T / 2.0}] \
        @T0@ [dict get $tm t0] @T1@ [dict get $tm t1] @SAMPLES@ [bench::sample_lines [dict get $tm samples] vout s] \
        @STEP2@ [bench::setting tran2_maxstep] @SAVE@ [join $save]]
    list $map [dict create N $N k $k fin $fin t0 [dict get $tm t0] t1 [dict get $tm t1]]
}

proc parse {meas meta dir} { return {} }

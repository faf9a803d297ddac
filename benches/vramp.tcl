# vramp: no row of its own; the raw waveform numpy reads for the second route to `vgs`. VIN ramps from
# Vcm - A to Vcm + A (A = half the tone's Vpp) over vramp_periods clocked periods after the settling ones.

proc deck {ctx} {
    set T [expr {1.0 / [spec::cond fs]}]
    set S [bench::setting settle_periods]
    set M [bench::setting vramp_periods]
    set A [expr {[spec::cond tone_vpp] / 2.0}]
    set vcm [dict get $ctx vcm]
    set save [expr {[dict get $ctx gate] eq "-" ? "" : "v(xdut.[dict get $ctx gate])"}]
    list [list @VLOW@ [expr {$vcm - $A}] @VHIGH@ [expr {$vcm + $A}] @T0@ [expr {$S * $T}] @T1@ [expr {($S + $M) * $T}] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {($S + $M) * $T}] @VGS@ [bench::vgs_lines $ctx $S $M] @SAVE@ $save] \
        [dict create periods $M]
}

proc parse {meas meta dir} { return {} }

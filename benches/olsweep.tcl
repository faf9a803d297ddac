# olsweep: the second simulation of swing_lo and swing_hi (the open loop's DC transfer, one .dc sweep of one copy,
# against the openloop bench's .ac gain of one copy a level) and noise (the open loop's input-referred .noise against
# the noise bench's follower). It measures no row: checker/amp.py reads swing.raw and noise.raw.

proc deck {ctx} {
    set b [dict get $ctx block]
    set vcm [dict get $ctx vcm]
    set st [bench::setting swing2_step]
    # OUT from 0.1 V to VDD - 0.1 V, the openloop bench's range: the shift VSH is OUT - INN, INN near Vcm. The sweep's
    # points are from - to in whole steps; the last one reaches the top within half a step.
    set from [expr {round((0.1 - $vcm) * 1e6) / 1e6}]
    set n [expr {int(round(([dict get $ctx vdd] - 0.2) / $st))}]
    set to [expr {round(($from + $n * $st) * 1e6) / 1e6}]
    set nf [spec::cond noise_f $b]
    list [list @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @AMPRELTOL@ [bench::setting amp_reltol] \
        @SHFROM@ $from @SHTO@ $to @SHSTEP@ $st @NPPD@ [bench::setting amp_noise_ppd] @NFIDX@ [bench::setting amp_noise_ppd] @NFROM@ [expr {$nf / 10.0}] @NTO@ [expr {$nf * 10.0}]] \
        [dict create shift_from $from shift_to $to shift_step $st noise_f $nf cload [spec::cond cload $b]]
}

# No figure of a row: the open loop's input-referred density at noise_f's decade, as the log prints it (the sweep's point NPPD, a decade above its start)
# (numpy reads the raw files).
proc parse {meas meta dir} {
    if {![dict exists $meas noise_ol]} { kit::die "bench: no noise_ol in [file join $dir ngspice.log] (the .noise did not run)" }
    list [list noise_ol [dict get $meas noise_ol] V/rtHz "the open loop's input-referred density at noise_f"]
}

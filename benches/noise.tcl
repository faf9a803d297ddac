# noise: row noise of an amplifier, the input-referred density at noise_f (numpy reads it again from the output noise
# and the closed loop's .ac).

proc deck {ctx} {
    set b [dict get $ctx block]
    list [list @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @NPPD@ [bench::setting amp_noise_ppd] \
        @FSTOP@ [bench::setting amp_fstop] @NF@ [spec::cond noise_f $b]] [dict create noise_f [spec::cond noise_f $b] cload [spec::cond cload $b]]
}

proc parse {meas meta dir} {
    if {![dict exists $meas noise]} { kit::die "bench: no input-referred noise at noise_f in [file join $dir ngspice.log]" }
    list [list noise [dict get $meas noise] V/rtHz]
}

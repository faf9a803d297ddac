# loopgain: rows gain, ugf and pm of an amplifier in unity-gain feedback (Middlebrook's double injection, one copy,
# two .ac runs; numpy
# reads them again from `openloop`, and recomputes T from out.raw).

proc deck {ctx} {
    set b [dict get $ctx block]
    list [list @PPD@ [bench::setting amp_ppd] @FSTART@ [bench::setting amp_fstart] @FSTOP@ [bench::setting amp_fstop] \
        @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b]] [dict create cload [spec::cond cload $b] ibias [spec::cond ibias $b]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    foreach k {gain ugf pm} {
        if {![dict exists $meas $k]} { kit::die "bench: no $k in $log[expr {$k ne {gain} ? { (the loop gain never falls through 0 dB in the sweep)} : {}}]" }
    }
    list [list gain [dict get $meas gain] dB] [list ugf [dict get $meas ugf] Hz] [list pm [dict get $meas pm] deg]
}

# dc: rows offset, isupply and psrr of an amplifier as a unity-gain follower (numpy reads offset and isupply again
# from `slew`, psrr from the .dc sweep in dc.raw).

proc deck {ctx} {
    set b [dict get $ctx block]
    set vdd [dict get $ctx vdd]
    set dv [bench::setting psrr_dv]
    list [list @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @DCFROM@ [expr {$vdd - $dv}] @DCTO@ [expr {$vdd + $dv}] \
        @DCSTEP@ [expr {$dv / 2.0}]] [dict create psrr_dv $dv cload [spec::cond cload $b]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    foreach k {vos vos_signed idd psrr} { if {![dict exists $meas $k]} { kit::die "bench: no $k in $log" } }
    # The offset's sign in the note: the Monte Carlo's figure over mismatch is |mean| + 3 sigma of the signed draws.
    list [list offset [dict get $meas vos] V "OUT - INP = [dict get $meas vos_signed]"] [list isupply [dict get $meas idd] A] [list psrr [dict get $meas psrr] dB]
}

# sci_tran: rows gain_err, int_offset, int_sfdr, int_idd and int_stress of an SC integrator (numpy reads out.raw
# again; sci_dc is the second route of gain_err and int_offset, sci_snr's noiseless twin of int_sfdr, sci_step of
# int_idd).

proc deck {ctx} {
    set b [dict get $ctx block]
    set N [bench::setting fft_points]
    set tm [bench::two_phase $b $N]
    lassign [bench::tone_of $b $N] k fin
    set amp [expr {[spec::cond tone_vpp $b] / [spec::cond ratio $b] / 2.0}]
    set save {}
    set stress "* no stress row for this block"
    set nodes {}
    if {"int_stress" in [split [dict get $ctx rows] ,]} { lassign [stress::lines $ctx [dict get $tm t0] [dict get $tm t1]] stress nodes }
    foreach n $nodes { if {"v($n)" ni $save && $n ni [concat [stress::nets $b] 0]} { lappend save v($n) } }
    set T [dict get $tm T]
    list [list @CLK@ [dict get $tm clk] @AMP@ $amp @FIN@ $fin @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {[dict get $tm t1] + $T / 4.0}] @T0@ [dict get $tm t0] @T1@ [dict get $tm t1] \
        @SAMPLES@ [bench::sample_lines [dict get $tm out] vout s] @INSAMPLES@ [bench::sample_lines [dict get $tm in] vin u] \
        @STRESS@ $stress @SAVE@ [join $save]] \
        [dict create fs [spec::cond fs $b] N $N k $k fin $fin amp $amp t0 [dict get $tm t0] t1 [dict get $tm t1] \
            ratio [spec::cond ratio $b] cload [spec::cond cload $b] ibias [spec::cond ibias $b]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set s [bench::samples $meas s $N $log]
    set u [bench::samples $meas u $N $log]
    if {![dict exists $meas idd]} { kit::die "bench: idd missing from $log" }
    lassign [bench::line_fit $u $s [dict get $meta vcm]] g c
    set ratio [dict get $meta ratio]
    set a [fft::analyse $s [dict get $meta k] [bench::setting harmonics]]
    lappend res [list gain_err [expr {100.0 * abs($g / $ratio - 1.0)}] % [format "slope %.6f against C1/C2 = %g" $g $ratio]]
    lappend res [list int_offset [expr {abs($c - [dict get $meta vcm])}] V [format "held output at VIN = VCM: %.6f V" $c]]
    lappend res [list int_sfdr [dict get $a sfdr] dB]
    lappend res [list int_idd [expr {0.0 - [dict get $meas idd]}] A]
    if {"int_stress" in [split [dict get $meta rows] ,]} {
        lassign [stress::worst $meas $meta $dir] v who
        lappend res [list int_stress $v V $who]
    }
    bench::write_samples $dir [dict create vin $u vout $s]
    return $res
}

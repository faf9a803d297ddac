# snr: row snr, from the FFT of the held samples: tone power over the power of every bin but DC, the tone
# and its harmonics, scaled to the whole band (a block that distorts past those harmonics reads it as
# noise, as an FFT of its samples would). The noise alone (held samples minus the noiseless twin's) must
# equal what .noise integrates at VOUT within noise_tol_db: the trnoise source is checked against .noise
# in every run, so a source sized wrong (2x, or a tenth) fails by name.

proc deck {ctx} {
    set N [bench::setting snr_points]
    set tm [bench::timing $N]
    set T [dict get $tm T]
    lassign [bench::tone $N [bench::setting snr_harmonics]] k fin amp
    # A draw every half period, on the clock's edges: each hold starts just after a fresh draw.
    set tstop [expr {[dict get $tm t1] + $T / 2.0}]
    set draws [bench::gauss_draws [bench::setting noise_seed] [expr {int(ceil($tstop / ($T / 2.0))) + 1}]]
    set pwl {}
    set i 0
    foreach g $draws { lappend pwl [format "%.9g %.6f" [expr {$i * $T / 2.0}] $g]; incr i }
    set map [list @AMP@ $amp @FIN@ $fin @DRAWS@ [join $pwl "\n+ "] \
        @NPPD@ [bench::setting noise_ppd] @FSTART@ [bench::setting ac_fstart] @NSTOP@ [bench::setting noise_fstop] \
        @NSCALE@ [bench::knob snr.noise_scale 1] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ $tstop \
        @SAMPLES@ [bench::sample_lines [dict get $tm samples] vout s] \
        @QSAMPLES@ [bench::sample_lines [dict get $tm samples] voutq q] @HOLD@ [bench::hold_lines $ctx {xdut vin xq vsig}]]
    list $map [dict create N $N k $k fin $fin amp $amp]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set x [bench::samples $meas s $N $log]
    if {![dict exists $meas vn]} { kit::die "bench: no .noise total (vn) in $log" }
    set vn [dict get $meas vn]
    set q [bench::samples $meas q $N $log]
    set a [fft::noise $x [dict get $meta k] [bench::setting snr_harmonics]]
    # The noise alone: rms about its mean of the difference to the noiseless twin.
    set d [lmap u $x v $q { expr {$u - $v} }]
    set mean [expr {[tcl::mathop::+ {*}$d] / double($N)}]
    set got [expr {sqrt([tcl::mathop::+ {*}[lmap u $d { expr {($u - $mean) ** 2} }]] / double($N - 1))}]
    set off [expr {20 * log10($got / $vn)}]
    set tol [bench::setting noise_tol_db]
    if {abs($off) > $tol} {
        kit::die "snr: trnoise sized wrong against .noise: the held samples carry [kit::eng $got]V rms of noise,\
            .noise integrates [kit::eng $vn]V rms at VOUT ([format %+.2f $off] dB, tolerance +-$tol dB) in $dir"
    }
    bench::write_samples $dir [dict create vout $x voutq $q]
    list [list snr [dict get $a snr] dB "noise [kit::eng $got]V rms, .noise [kit::eng $vn]V rms"]
}

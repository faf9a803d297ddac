# sci_snr: row int_snr of an SC integrator (see the deck); numpy reads out.raw and noise.raw again. The kit also
# reads the noiseless twin's SFDR, kept under int_sfdr in result.tsv (the row's figure is sci_tran's).

proc deck {ctx} {
    bench::load sci_loop
    set b [dict get $ctx block]
    set N [bench::setting sci_snr_points]
    set tm [bench::two_phase $b $N]
    set T [dict get $tm T]
    lassign [bench::tone_of $b $N [bench::setting snr_harmonics]] k fin
    set amp [expr {[spec::cond tone_vpp $b] / [spec::cond ratio $b] / 2.0}]
    lassign [::benches::sci_loop::phi2_copy $ctx] copy
    # One draw a period, at each input sampling instant, and one before the first and after the last.
    set tstop [expr {[dict get $tm t1] + $T / 4.0}]
    set n [expr {int(ceil($tstop / $T)) + 2}]
    set pwl {}
    set i 0
    foreach g [bench::gauss_draws [bench::setting noise_seed] $n] {
        lappend pwl [format "%.9g %.6f" [expr {($i - 0.5) * $T}] $g]
        incr i
    }
    set pwl [lreplace $pwl 0 0 [format "0 %s" [lindex [lindex $pwl 1] 1]]]
    set c1 [dict get [spec::block $b] ideal_c1]
    set tk [expr {[dict get $ctx temp] + 273.15}]
    set ktc [expr {sqrt($::bench::boltzmann * $tk / $c1)}]
    set scale [bench::knob sci_snr.noise_scale 1]
    list [list @PHI2@ $copy @CLK@ [dict get $tm clk] @AMP@ $amp @FIN@ $fin @DRAWS@ [join $pwl "\n+ "] \
        @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] @NPPD@ [bench::setting amp_noise_ppd] \
        @NSTART@ [expr {[spec::cond fs $b] / $N}] @NSTOP@ [bench::setting noise_fstop] \
        @C1@ [format %.6g $c1] @TEMPK@ $tk @NSCALE@ $scale @NA@ [format %.6g [expr {$scale * $ktc}]] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ $tstop \
        @SAMPLES@ [bench::sample_lines [dict get $tm out] vout s] @QSAMPLES@ [bench::sample_lines [dict get $tm out] voutq q]] \
        [dict create N $N k $k fin $fin amp $amp c1 $c1 temp_k $tk ktc1 $ktc ratio [spec::cond ratio $b] nstart [expr {[spec::cond fs $b] / $N}]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set vn [bench::noise_total $meas vn $log]
    lassign [bench::held_noise $meas $N $log] x q held
    bench::write_samples $dir [dict create vout $x voutq $q]
    set k [dict get $meta k]
    set a [fft::noise $x $k [bench::setting snr_harmonics]]
    set nf [dict get $a noise_rms]
    set sig [expr {$nf ** 2 * pow(10, [dict get $a snr] / 10.0)}]
    set snr [expr {10 * log10($sig / ($nf ** 2 + $vn ** 2))}]
    set want [expr {[dict get $meta ratio] * [dict get $meta ktc1]}]
    set twin [fft::analyse $q $k [bench::setting harmonics]]
    list [list int_snr $snr dB [format "held noise %sV rms (kT/C1 times C1/C2: %sV), FFT noise %sV rms, .noise of phi2 %sV rms" \
            [kit::eng $held] [kit::eng $want] [kit::eng $nf] [kit::eng $vn]]] \
        [list int_sfdr [dict get $twin sfdr] dB "the noiseless twin's held samples, N $N, bin $k"]
}

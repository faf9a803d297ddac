# noise_fit: the model bench that sizes the noise source from .noise (the snr bench's former route) and
# checks it twice in one run: the noise in the held samples (against the noiseless twin) must sit within the
# block's window about the .noise integral at VOUT that sized it (benches/noise_tol.tsv), so a source sized
# 2x in power fails by name, naming the dB it reads and the window; and a static .noise of a resistor
# (noise_fit_r) and the block's own capacitance on VOUT must integrate kT/C within noise_fit_tol. It gives
# no row: its figures (held noise, .noise at VOUT, kT/C, the static case, the SNR of the .noise-sized
# record) are printed by the tests that run it, and numpy reads them again (checker/models.py, noise_fit).

proc deck {ctx} {
    lassign [bench::noise_record $ctx] map meta
    set c [bench::ktc $ctx]
    lappend map @NSCALE@ [bench::knob noise_fit.noise_scale 1] @RFIT@ [bench::setting noise_fit_r] \
        @CFIT@ [format %.6g [dict get $c c]]
    list $map [dict merge $meta [bench::ktc_meta $c]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set vn [bench::noise_total $meas vn $log]
    set vrc [bench::noise_total $meas vn_rc $log]
    lassign [bench::held_noise $meas $N $log] x q got
    # The samples first: a run refused below still leaves them to look at.
    bench::write_samples $dir [dict create vout $x voutq $q]
    set ktc [dict get $meta ktc]
    set off [expr {20 * log10($got / $vn)}]
    lassign [bench::noise_window noise_fit [dict get $meta block] [dict get $meta view]] lo hi row
    if {$off < $lo || $off > $hi} {
        kit::die "noise_fit: noise source sized wrong against .noise: the held samples carry [kit::eng $got]V rms of noise,\
            .noise integrates [kit::eng $vn]V rms at VOUT ([format %+.2f $off] dB, window [format %+.2f..%+.2f $lo $hi] dB,\
            benches/noise_tol.tsv `$row`) in $dir"
    }
    # kT/C from the same capacitance and temperature the deck's static case was given.
    set rel [expr {$vrc / $ktc - 1}]
    set rtol [bench::setting noise_fit_tol]
    if {abs($rel) > $rtol} {
        kit::die "noise_fit: the static .noise of [kit::eng [bench::setting noise_fit_r]]ohm and [kit::eng [dict get $meta c_vout] 4]F\
            integrates [kit::eng $vrc 4]V rms, kT/C at [dict get $meta temp_k] K is [kit::eng $ktc 4]V rms\
            ([format %+.2f [expr {100 * $rel}]]%, tolerance +-[expr {100 * $rtol}]%) in $dir"
    }
    set snr [dict get [fft::noise $x [dict get $meta k] [bench::setting snr_harmonics]] snr]
    set note [format "held noise %sV rms against .noise %sV rms (%+.2f dB, window %+.2f..%+.2f dB); .noise against kT/C %sV rms (%s, %s K): %+.2f dB;\
        static .noise of %sohm and the same C: %sV rms (%+.2f%% of kT/C); SNR of the .noise-sized record %.2f dB" \
        [kit::eng $got] [kit::eng $vn] $off $lo $hi [kit::eng $ktc] [dict get $meta c_how] [dict get $meta temp_k] \
        [expr {20 * log10($vn / $ktc)}] [kit::eng [bench::setting noise_fit_r]] [kit::eng $vrc 4] [expr {100 * $rel}] $snr]
    list [list held $got V $note] [list vn $vn V] [list ktc $ktc V] [list vn_rc $vrc V] [list c_vout [dict get $meta c_vout] F] \
        [list snr $snr dB]
}

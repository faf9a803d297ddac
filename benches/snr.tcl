# snr: row snr, from the FFT of the held samples: tone power over the power of every bin but DC, the tone
# and its harmonics, scaled to the whole band (a block that distorts past those harmonics reads it as
# noise, as an FFT of its samples would). The noise source is sized to kT/C of the capacitance on VOUT
# that the run's own netlist holds, at the run's temperature (bench::ktc); the noise alone (held
# samples minus the noiseless twin's) must sit within the block's window about that kT/C
# (benches/noise_tol.tsv) in every run, so a source sized wrong (2x in power, or a tenth) fails by name,
# naming the dB it reads and the window. The .noise integral at VOUT is read and kept beside kT/C
# (noise.tsv, the note), for the report.

proc deck {ctx} {
    lassign [bench::noise_record $ctx] map meta
    set c [bench::ktc $ctx]
    set scale [bench::knob snr.noise_scale 1]
    # The Monte Carlo form (benches/snr.mc.cir) has no twin: its hold of XDUT's gate alone.
    lappend map @HOLD1@ [bench::hold_lines $ctx] @NA@ [format %.6g [expr {$scale * [dict get $c ktc]}]] @NSCALE@ $scale \
        @CVOUT@ [format %.6g [dict get $c c]] @TEMPK@ [dict get $c temp_k]
    list $map [dict merge $meta [bench::ktc_meta $c]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set vn [bench::noise_total $meas vn $log]
    # The noise alone: XDUT's held samples minus its noiseless twin's (benches/snr.cir); in the Monte Carlo
    # form, which has no twin (benches/snr.mc.cir: no q samples), the FFT's own noise bins.
    if {[dict exists $meas q0]} {
        lassign [bench::held_noise $meas $N $log] x q got
        set a [fft::noise $x [dict get $meta k] [bench::setting snr_harmonics]]
        set cols [dict create vout $x voutq $q]
        set what "held noise"
    } else {
        set x [bench::samples $meas s $N $log]
        set a [fft::noise $x [dict get $meta k] [bench::setting snr_harmonics]]
        set got [dict get $a noise_rms]
        set cols [dict create vout $x]
        set what "FFT noise"
    }
    # The samples first: a run refused below still leaves them to look at.
    bench::write_samples $dir $cols
    set ktc [dict get $meta ktc]
    set off [expr {20 * log10($got / $ktc)}]
    lassign [bench::noise_window snr [dict get $meta block] [dict get $meta view]] lo hi row
    set window [format "window %+.2f..%+.2f dB" $lo $hi]
    if {$off < $lo || $off > $hi} {
        kit::die "snr: noise source sized wrong against kT/C: the held samples carry [kit::eng $got]V rms of noise,\
            kT/C of [kit::eng [dict get $meta c_vout] 4]F on VOUT at [dict get $meta temp_k] K is [kit::eng $ktc]V rms\
            ([format %+.2f $off] dB, $window, benches/noise_tol.tsv `$row`) in $dir"
    }
    kit::write_tsv [file join $dir noise.tsv] {name value unit} [lmap {n v u} [list \
        c_vout [dict get $meta c_vout] F temp_k [dict get $meta temp_k] K ktc $ktc V vn $vn V held $got V] {
        dict create name $n value $v unit $u }]
    list [list snr [dict get $a snr] dB [format "$what %sV rms against kT/C %sV rms (%+.2f dB, %s; %s, %s K); .noise %sV rms (%+.2f dB against kT/C)" \
        [kit::eng $got] [kit::eng $ktc] $off $window [dict get $meta c_how] [dict get $meta temp_k] [kit::eng $vn] [expr {20 * log10($vn / $ktc)}]]]
}

# hd: the model bench of HD2 and HD3 as VLSI Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1
# predicts them (slide 13:07; benches/hd.cir says what one run does). Its figures, each
# from the coherent FFT of N samples at the tone k/N fs: hd2, hd3 of the tracking record (dBc) and the
# signed r1, r2 they imply by the lecture's own algebra (VOUT = VIN - i R(v), i = C dVIN/dt: VOUT carries
# -C A^2 w r1 / 2 sin 2wt and +C A^3 w r2 / 4 cos 3wt); hd2_held, hd3_held of the held samples, and of the
# hold phase's own part (held sample minus the track value at the falling clock edge: charge injection and
# the signal-dependent turn-off); snr_noise = A^2/2 over .noise's integral at VOUT; with the noise source on,
# snr (the FFT of XDUT's held samples, harmonics 2..H left out) and the held noise against kT/C. The
# predictions beside them are kit/model.tcl's: they need the fit of the rfit bench. floor_track and
# floor_held: the largest bin that is neither DC, the tone nor a harmonic 2..H, against the tone (dBc).
# reltol 1e-6, not the rows' 1e-4: at 1e-4 the tracking record of th_boot at A = 0.125 V carries a slow drift
# of the drop that reads -117 dBc in the lowest bins (1.3x the time, -150 dBc at 1e-6; measured on th_boot sch
# tt), above HD3's -138.5 dBc prediction.
variable reltol 1e-6

proc deck {ctx} {
    set tm [bench::timing]
    set T [dict get $tm T]
    set N [dict get $tm N]
    set S [dict get $tm S]
    lassign [bench::tone $N] k fin
    # A study point may move the tone to bin K of the N-sample record (prime to N, its harmonics clear).
    if {[dict exists $ctx k] && [dict get $ctx k] ne "-"} {
        set k [dict get $ctx k]
        if {![string is integer -strict $k] || $k < 1 || $k >= $N / 2 || [fft::gcd $k $N] != 1} { kit::die "hd: tone bin `$k` is not a whole number under N/2 = [expr {$N / 2}] and prime to N = $N" }
        set fin [expr {double($k) * [spec::cond fs] / $N}]
        fft::check_overlap $fin [spec::cond fs] [bench::setting harmonics]
    }
    set amp [dict get $ctx amp]
    set vdd [dict get $ctx vdd]
    set e [bench::setting clk_edge]
    # S + N clocked periods (CLK high, tracking, in the first half of each, as the pulse of the other benches),
    # then CLK rises and stays high. The first point is {clk_lo}, so .noise sees CLK high at DC.
    set pwl [list 0 "{clk_lo}"]
    for {set p 0} {$p < $S + $N} {incr p} {
        if {$p > 0} { lappend pwl [expr {$p * $T}] 0 }
        lappend pwl [expr {$p * $T + $e}] $vdd [expr {($p + 0.5) * $T}] $vdd [expr {($p + 0.5) * $T + $e}] 0
    }
    lappend pwl [expr {($S + $N) * $T}] 0 [expr {($S + $N) * $T + $e}] $vdd
    set pwl [join [lmap {a b} $pwl { format "%.12g %s" $a $b }] " "]
    set noise [dict get $ctx noise]
    set c [bench::ktc $ctx]
    set cout [expr {$noise ? "voutq" : "vout"}]
    set lines {}
    set held {}; set edge {}; set trk {}
    for {set n 0} {$n < $N} {incr n} {
        lappend held [expr {($S + $n + 0.75) * $T}]
        lappend edge [expr {($S + $n + 0.5) * $T}]
        lappend trk [expr {($S + $N + 1 + $n + 0.25) * $T}]
    }
    set i 0
    foreach th $held te $edge t $trk {
        lappend lines "meas tran h$i find g at=$th" "meas tran e$i find d at=$te" "meas tran d$i find d at=$t"
        if {$noise} { lappend lines "meas tran s$i find sq at=$th" }
        incr i
    }
    # The gate of the device whose records are read, against its input, at the tracking record's first and last
    # sample: how far the bootstrapped gate droops while CLK stays high.
    set gate [dict get $ctx gate]
    if {$gate ne "-"} {
        set vgr [expr {$noise ? "let vgr = v(xq.$gate) - v(vsig)" : "let vgr = v(xdut.$gate) - v(vin)"}]
        lappend lines "meas tran vgr_first find vgr at=[lindex $trk 0]" "meas tran vgr_last find vgr at=[lindex $trk end]"
    } else {
        set vgr "* no gate: no droop to read"
    }
    if {$noise} {
        set draws [bench::gauss_draws [bench::setting noise_seed] [expr {2 * ($S + $N) + 2}]]
        set pw {}
        set i 0
        foreach g $draws { lappend pw [format "%.9g %.6f" [expr {$i * $T / 2.0}] $g]; incr i }
        set draws [join $pw "\n+ "]
        set twin "XQ vdd vss clk vsig voutq [dict get $ctx subckt]"
        set hold [bench::hold_lines $ctx {xdut vin xq vsig}]
        set na [format %.6g [dict get $c ktc]]
    } else {
        set draws "0 0"
        set twin "* no noiseless twin: the noise source is off and XDUT gives the records"
        set hold [bench::hold_lines $ctx]
        set na 0
    }
    set save [expr {$noise ? "v(voutq)" : ""}]
    if {$gate ne "-"} { append save " v(xdut.$gate)[expr {$noise ? " v(xq.$gate)" : ""}]" }
    set map [list @CLKPWL@ $pwl @AMP@ $amp @FIN@ $fin @DRAWS@ $draws @TWIN@ $twin @HOLD@ $hold @NA@ $na \
        @CVOUT@ [format %.6g [dict get $c c]] @TEMPK@ [dict get $c temp_k] @COUT@ $cout \
        @NPPD@ [bench::setting noise_ppd] @FSTART@ [bench::setting ac_fstart] @NSTOP@ [bench::setting noise_fstop] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {($S + 2 * $N + 1) * $T}] @MAXSTEP@ [bench::setting maxstep] \
        @SAMPLES@ [join $lines \n] @SAVE@ [string trim $save] @RELTOL@ $::benches::hd::reltol \
        @SQ@ [expr {$noise ? "let sq = v(vout) - v($cout)" : "* no twin"}] @VGR@ $vgr]
    list $map [dict create N $N S $S k $k fin $fin amp $amp noise $noise c_vout [dict get $c c] c_how [dict get $c how] \
        temp_k [dict get $c temp_k] ktc [dict get $c ktc] t_track [lindex $trk 0] t_edge [lindex $edge 0]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set k [dict get $meta k]
    set H [bench::setting harmonics]
    set amp [dict get $meta amp]
    set vcm [dict get $meta vcm]
    set T [expr {1.0 / [spec::cond fs]}]
    set w [expr {2 * acos(-1) * [dict get $meta fin]}]
    set c [dict get $meta c_vout]
    set vn [bench::noise_total $meas vn $log]
    # The tracking record: VIN at each instant (the source's own sine) plus the drop read there.
    set d [bench::samples $meas d $N $log]
    set t0 [dict get $meta t_track]
    set x {}; set tt {}
    foreach v $d {
        set t [expr {$t0 + [llength $x] * $T}]
        lappend tt $t
        lappend x [expr {$vcm + $amp * sin($w * $t) + $v}]
    }
    # The held samples (Vcm plus g) and the track values at the falling edges (VIN there plus the drop).
    set te [dict get $meta t_edge]
    set gh [bench::samples $meas h $N $log]
    set de [bench::samples $meas e $N $log]
    set h {}; set e {}; set ped {}
    set i 0
    foreach a $gh b $de {
        set v [expr {$vcm + $amp * sin($w * ($te + $i * $T))}]
        lappend h [expr {$vcm + $a}]
        lappend e [expr {$v + $b}]
        lappend ped [expr {$vcm + $a - $v - $b}]
        incr i
    }
    set tr [fft::analyse $x $k $H]
    set he [fft::analyse $h $k $H]
    set ee [fft::analyse $e $k $H]
    # The hold phase's own part, against the held tone.
    set pm [fft::mags $ped]
    set hm [fft::mags $h]
    set res {}
    lappend res [list hd2 [dict get $tr hd2] dBc "tracking record (CLK held high), N=$N, k=$k"] [list hd3 [dict get $tr hd3] dBc]
    lassign [model::signed $x $tt $w $amp $c] r1e r2e
    lappend res [list r1_eff $r1e ohm/V "signed r1 the tracking record implies: -2 a2s / (C A^2 w)"] \
        [list r2_eff $r2e ohm/V2 "signed r2 the tracking record implies: 4 a3c / (C A^3 w)"]
    lappend res [list hd2_held [dict get $he hd2] dBc "held samples, mid-hold"] [list hd3_held [dict get $he hd3] dBc] \
        [list sfdr_held [dict get $he sfdr] dB] [list floor_track [floor $x $k $H] dBc "largest bin of the tracking record that is not DC, the tone or a harmonic 2..$H"] \
        [list floor_held [floor $h $k $H] dBc]
    set tl [lmap i [model::range $N] { expr {$te + $i * $T} }]
    lassign [model::signed $h $tl $w $amp $c] r1h r2h
    lappend res [list r1_held $r1h ohm/V "signed r1 the held samples imply (instants: the falling clock edges)"] [list r2_held $r2h ohm/V2]
    # The edge record: the track value at each falling clock edge, clocked as the block runs (the gate refreshed
    # every period), before the hold phase's own part.
    lassign [model::signed $e $tl $w $amp $c] r1g r2g
    lappend res [list hd2_edge [dict get $ee hd2] dBc "the track value at each falling clock edge (clocked)"] [list hd3_edge [dict get $ee hd3] dBc] \
        [list floor_edge [floor $e $k $H] dBc] [list r1_edge $r1g ohm/V "signed r1 the edge record implies"] [list r2_edge $r2g ohm/V2]
    if {[dict get $meta gate] ne "-"} {
        foreach m {vgr_first vgr_last} { if {![dict exists $meas $m]} { kit::die "hd: $m missing from $log" } }
        lappend res [list droop [expr {[dict get $meas vgr_first] - [dict get $meas vgr_last]}] V \
            [format "the gate's fall against its input over the tracking record (CLK held high): %.6f V at its first sample, %.6f V at its last" [dict get $meas vgr_first] [dict get $meas vgr_last]]]
    }
    foreach hh {2 3} {
        set b [expr {($hh * $k) % $N}]
        if {$b > $N / 2} { set b [expr {$N - $b}] }
        lappend res [list hd${hh}_ped [expr {20 * log10(max([lindex $pm $b], 1e-300) / [lindex $hm $k])}] dBc \
            [expr {$hh == 2 ? "the hold phase's own part: held sample minus the track value at the falling edge" : "-"}]]
    }
    lappend res [list ped_mean [expr {[tcl::mathop::+ {*}$ped] / double($N)}] V "mean pedestal (held minus edge)"]
    lappend res [list vn $vn V ".noise at VOUT in track at Vcm"] [list snr_noise [expr {10 * log10($amp ** 2 / 2.0 / $vn ** 2)}] dB "A^2/2 over .noise at VOUT"] \
        [list c_vout $c F [dict get $meta c_how]] [list ktc [dict get $meta ktc] V]
    set cols [dict create track $x held $h edge $e]
    if {[dict get $meta noise]} {
        set sq [bench::samples $meas s $N $log]
        set s [lmap a $h b $sq { expr {$a + $b} }]
        set m [expr {[tcl::mathop::+ {*}$sq] / double($N)}]
        set got [expr {sqrt([tcl::mathop::+ {*}[lmap b $sq { expr {($b - $m) ** 2} }]] / ($N - 1.0))}]
        set a [fft::noise $s $k $H]
        lappend res [list snr [dict get $a snr] dB "FFT of XDUT's held samples with a kT/C-sized source, harmonics 2..$H left out"] \
            [list held_noise $got V "held samples minus the noiseless twin's, rms"]
        dict set cols noisy $s
    }
    bench::write_samples $dir $cols
    return $res
}

# The largest bin of X that is not DC, the tone k or a harmonic 2..H (folded), against the tone (dBc).
proc floor {x k H} {
    set N [llength $x]
    set m [fft::mags $x]
    set skip [fft::signal_bins $N $k $H]
    set top 1e-300
    for {set b 1} {$b <= $N / 2} {incr b} { if {$b ni $skip} { set top [expr {max($top, [lindex $m $b])}] } }
    expr {20 * log10($top / [lindex $m $k])}
}

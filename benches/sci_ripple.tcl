# sci_ripple: row int_ripple of an SC integrator: a square of ripple_vpp about VDD at ripple_frac x fs (its phase
# against the clock walks through the record), edges ripple_edge, as th_boot's ripple bench. The ideal reference
# has no path from VDD: its reading is the solver's floor. numpy reads out.raw again.

proc deck {ctx} {
    set b [dict get $ctx block]
    set N [bench::setting fft_points]
    set tm [bench::two_phase $b $N]
    set T [dict get $tm T]
    lassign [bench::tone_of $b $N] k fin
    set amp [expr {[spec::cond tone_vpp $b] / [spec::cond ratio $b] / 2.0}]
    set vdd [dict get $ctx vdd]
    set vpp [spec::cond ripple_vpp $b]
    set fr [expr {[bench::setting ripple_frac] / $T}]
    set edge [bench::setting ripple_edge]
    list [list @CLK@ [dict get $tm clk] @AMP@ $amp @FIN@ $fin @VRLO@ [expr {$vdd - $vpp / 2.0}] @VRHI@ [expr {$vdd + $vpp / 2.0}] \
        @REDGE@ $edge @RHIGH@ [expr {0.5 / $fr - $edge}] @RPERIOD@ [expr {1.0 / $fr}] @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {[dict get $tm t1] + $T / 4.0}] \
        @SAMPLES@ [bench::sample_lines [dict get $tm out] vout s] @RSAMPLES@ [bench::sample_lines [dict get $tm out] voutr r]] \
        [dict create N $N ripple_vpp $vpp ripple_f $fr k $k fin $fin]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set s [bench::samples $meas s $N $log]
    set r [bench::samples $meas r $N $log]
    set d [lmap a $s b $r { expr {$b - $a} }]
    set pp [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}]
    set rej [expr {20 * log10([dict get $meta ripple_vpp] / max($pp, 1e-12))}]
    bench::write_samples $dir [dict create vout $s voutr $r]
    list [list int_ripple $rej dB "held deviation [kit::eng $pp]V p-p"]
}

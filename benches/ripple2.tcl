# ripple2: no row of its own; the raw waveform numpy reads for the second route to ripple (spec/rows.tsv
# `route2`). tran2's deck with the square of ripple_vpp on VDD (ripple_frac x fs, edges ripple_edge, delayed
# half its period); numpy's clean record is tran2's run of the same block, view and corner.

proc deck {ctx} {
    bench::load tran2
    lassign [::benches::tran2::deck $ctx] map meta
    set T [expr {1.0 / [spec::cond fs]}]
    set vdd [dict get $ctx vdd]
    set vpp [spec::cond ripple_vpp]
    set P [expr {$T / [bench::setting ripple_frac]}]
    set edge [bench::setting ripple_edge]
    lappend map @VRLO@ [expr {$vdd - $vpp / 2.0}] @VRHI@ [expr {$vdd + $vpp / 2.0}] @RDELAY@ [expr {$P / 2.0}] \
        @REDGE@ $edge @RHIGH@ [expr {$P / 2.0 - $edge}] @RPERIOD@ $P
    list $map [dict merge $meta [dict create ripple_vpp $vpp ripple_f [expr {1.0 / $P}]]]
}

proc parse {meas meta dir} { return {} }

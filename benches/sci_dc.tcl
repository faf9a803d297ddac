# sci_dc: the second route of gain_err and int_offset (a staircase of DC inputs); the kit's own reading of the line
# is kept under the rows' names in result.tsv (the rows' figures are sci_tran's), numpy reads out.raw again.

proc deck {ctx} {
    set b [dict get $ctx block]
    set L [bench::setting sci_dc_levels]
    set P [bench::setting sci_dc_periods]
    set edge [bench::setting ripple_edge]
    set amp [expr {[spec::cond tone_vpp $b] / [spec::cond ratio $b] / 2.0}]
    set vcm [dict get $ctx vcm]
    set tm [bench::two_phase $b [expr {$L * $P}] 1]
    set T [dict get $tm T]
    set pwl {}
    set levels {}
    for {set i 0} {$i < $L} {incr i} {
        set v [expr {$vcm - $amp + 2.0 * $amp * $i / ($L - 1)}]
        lappend levels $v
        set t [expr {(1 + $i * $P) * $T}]
        if {$i == 0} { lappend pwl "0 $v" } else { lappend pwl "$t [lindex $levels end-1]" "[expr {$t + $edge}] $v" }
    }
    set out {}
    set in {}
    for {set i 0} {$i < $L} {incr i} {
        lappend out [lindex [dict get $tm out] [expr {($i + 1) * $P - 1}]]
        lappend in [lindex [dict get $tm in] [expr {($i + 1) * $P - 1}]]
    }
    list [list @CLK@ [dict get $tm clk] @PWL@ [join $pwl " "] @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {[dict get $tm t1] + $T / 4.0}] \
        @SAMPLES@ [bench::sample_lines $out vout d] @INSAMPLES@ [bench::sample_lines $in vin e]] \
        [dict create N $L periods $P levels $levels ratio [spec::cond ratio $b] cload [spec::cond cload $b]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set d [bench::samples $meas d $N $log]
    set e [bench::samples $meas e $N $log]
    lassign [bench::line_fit $e $d [dict get $meta vcm]] g c
    bench::write_samples $dir [dict create vin $e vout $d]
    list [list gain_err [expr {100.0 * abs($g / [dict get $meta ratio] - 1.0)}] % [format "staircase slope %.6f" $g]] \
        [list int_offset [expr {abs($c - [dict get $meta vcm])}] V [format "staircase held output at VCM: %.6f V" $c]]
}

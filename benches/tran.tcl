# tran: rows sfdr (coherent FFT of the held samples), idd (supply current over whole periods),
# vgs (peak-to-peak gate minus VIN over the settled part of each track phase) and stress (largest
# |Vgs|, |Vgd|, |Vds| of any device over the record, the device named).

proc deck {ctx} {
    set tm [bench::timing]
    set T [dict get $tm T]
    set N [dict get $tm N]
    lassign [bench::tone $N] k fin amp
    set save {}
    if {[dict get $ctx gate] ne "-"} { lappend save v(xdut.[dict get $ctx gate]) }
    set stress "* no stress row for this block"
    set nodes {}
    if {"stress" in [split [dict get $ctx rows] ,]} { lassign [stress::lines $ctx [dict get $tm t0] [dict get $tm t1]] stress nodes }
    # The nodes the stress lines read inside the block (the bench's nets are written anyway); on an
    # extracted netlist they are kit/pex.tcl's names, each readable in an expression.
    foreach n $nodes { if {"v($n)" ni $save && $n ni [concat $::stress::bench_nets 0]} { lappend save v($n) } }
    # Half a period past the record, so the last hold phase ends inside the waveform.
    set map [list @AMP@ $amp @FIN@ $fin @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [expr {[dict get $tm t1] + $T / 2.0}] \
        @T0@ [dict get $tm t0] @T1@ [dict get $tm t1] @SAMPLES@ [bench::sample_lines [dict get $tm samples] vout s] \
        @VGS@ [bench::vgs_lines $ctx [dict get $tm S] $N] @STRESS@ $stress @SAVE@ [join $save]]
    list $map [dict create fs [spec::cond fs] N $N k $k fin $fin t0 [dict get $tm t0] t1 [dict get $tm t1] \
        track_when [spec::cond track_when]]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    set N [dict get $meta N]
    set x [bench::samples $meas s $N $log]
    if {![dict exists $meas idd]} { kit::die "bench: idd missing from $log" }
    set a [fft::analyse $x [dict get $meta k] [bench::setting harmonics]]
    # Reported as measured; past the solver's floor (benches/settings.tsv) the report flags it.
    lappend res [list sfdr [dict get $a sfdr] dB]
    # The source's current flows into its + node: a supply delivering current reads negative.
    lappend res [list idd [expr {0.0 - [dict get $meas idd]}] A]
    set rows [split [dict get $meta rows] ,]
    if {"vgs" in $rows} { lappend res [list vgs [bench::vgs_pp $meas $N $log] V] }
    if {"stress" in $rows} {
        lassign [stress::worst $meas $meta $dir] v who
        lappend res [list stress $v V $who]
    }
    bench::write_samples $dir [dict create vout $x]
    return $res
}

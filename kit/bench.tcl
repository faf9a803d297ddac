# bench.tcl: writes the ngspice decks of a block's benches from the templates in benches/ and the
# numbers in spec/, and reads their results back. One run = one folder:
#   build/runs/<block>/<view>/<corner>/<bench>/  deck.cir .spiceinit meta.tsv ngspice.log out.raw result.tsv
# The view `ideal` is the ideal reference (benches/th_ideal.spice) at the nominal corner `nom`.

namespace eval bench {
    variable form short
    # Which bench measures which row.
    variable row_bench {sfdr tran idd tran bw ac}
    # Benches that only check another bench's figure by a second route.
    variable check_benches {ac step}
    # Settings that are counts: whole numbers.
    variable counts {fft_points settle_periods harmonics ac_ppd}
}

# Bench settings (benches/settings.tsv), read and checked once: every value a positive number, and
# the counts whole numbers. A refusal names file, line and field, as the spec's do.
proc bench::setting {name} {
    variable settings
    variable form
    if {![info exists settings]} {
        set f [expr {[info exists ::bench::settings_file] ? $::bench::settings_file : [kit::path benches settings.tsv]}]
        set settings {}
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set k [dict get $x name]
            if {[dict exists $settings $k]} { spec::refuse $f $n name "setting `$k` given twice" }
            foreach fm {short long} {
                set v [dict get $x $fm]
                if {![string is double -strict $v] || $v <= 0} { spec::refuse $f $n $fm "$k `$v` is not a positive number" }
                if {$k in $::bench::counts && ![string is integer -strict $v]} {
                    spec::refuse $f $n $fm "$k `$v` is not a whole number[expr {$k eq {fft_points} ? { (non-integer FFT size)} : {}}]"
                }
            }
            dict set settings $k $x
        }
    }
    if {$form ni {short long}} { kit::die "bench: FORM `$form` is neither short nor long" }
    if {![dict exists $settings $name]} { kit::die "bench: no setting `$name` in benches/settings.tsv" }
    dict get $settings $name $form
}

# The benches a block needs for its rows (a check bench follows the bench it checks).
proc bench::for_rows {rows} {
    variable row_bench
    set out {}
    foreach r $rows {
        if {![dict exists $row_bench $r]} continue
        set b [dict get $row_bench $r]
        if {$b ni $out} { lappend out $b }
        if {$b eq "ac" && "step" ni $out} { lappend out step }
    }
    return $out
}

# Every run of a block: each view of spec/views.tsv at each corner, plus the ideal reference once.
proc bench::plan {block} {
    set b [spec::built $block]
    set benches [bench::for_rows [dict get $b rows]]
    set runs {}
    foreach view [spec::view_names] {
        foreach corner [spec::corner_names] {
            foreach be $benches { lappend runs [list $block $view $corner $be] }
        }
    }
    foreach be $benches { lappend runs [list $block ideal nom $be] }
    return $runs
}

proc bench::dir {block view corner be} { kit::bpath runs $block $view $corner $be }

# Timing of the transient record: settle, then N whole periods; sample n at mid-hold of period n.
proc bench::timing {} {
    set fs [spec::cond fs]
    set T [expr {1.0 / $fs}]
    set N [bench::setting fft_points]
    set S [bench::setting settle_periods]
    set t0 [expr {$S * $T}]
    set t1 [expr {($S + $N) * $T}]
    # Track while CLK is high: CLK high in the first half of the period, hold in the second.
    if {[spec::cond track_when] ne "high"} { kit::die "bench: only track_when=high is drawn" }
    set samples {}
    for {set n 0} {$n < $N} {incr n} { lappend samples [expr {($S + $n + 0.75) * $T}] }
    return [dict create T $T N $N t0 $t0 t1 $t1 samples $samples]
}

proc bench::ideal_netlist {block} {
    set b [spec::block $block]
    set text [string map [list @CS@ [dict get $b ideal_c] @RON@ [dict get $b ideal_ron] \
        @VT@ [expr {[spec::cond vdd] / 2.0}]] [kit::slurp [kit::path benches th_ideal.spice]]]
    set f [kit::bpath runs $block ideal th_ideal.spice]
    kit::spit $f $text
    return $f
}

# Write the deck of one run; return its folder.
proc bench::write {block view corner be} {
    set dir [bench::dir $block $view $corner $be]
    file delete -force $dir
    file mkdir $dir
    if {$view eq "ideal"} {
        set netlist [bench::ideal_netlist $block]
        set subckt th_ideal
        set libline "* ideal reference: no device models"
        set temp 27
        set vdd [spec::cond vdd]
    } else {
        set netlist [spec::netlist $block $view]
        if {![file readable $netlist]} { kit::die "bench: no $view netlist of $block at $netlist (run make [expr {$view eq {pex} ? {pex} : {gds}}])" }
        set subckt $block
        set c [spec::corner $corner]
        set libline ".lib \"[pdk::models]\" [dict get $c lib]"
        set temp [dict get $c temp_c]
        set vdd [dict get $c vdd_v]
    }
    set vcm [spec::cond vcm]
    set map [list @LIBLINE@ $libline @NETLIST@ $netlist @SUBCKT@ $subckt @TEMP@ $temp @VDD@ $vdd @VCM@ $vcm \
        @RELTOL@ [bench::setting reltol]]
    set meta [dict create block $block view $view corner $corner bench $be vdd $vdd vcm $vcm temp $temp]
    switch -- $be {
        tran {
            set tm [bench::timing]
            set T [dict get $tm T]
            # Half a period past the record, so the last hold phase ends inside the waveform.
            dict set tm tstop [expr {[dict get $tm t1] + $T / 2.0}]
            set N [dict get $tm N]
            lassign [fft::tone [spec::cond fs] $N [spec::cond tone_frac] [bench::setting harmonics]] k fin
            set edge [bench::setting clk_edge]
            set lines {}
            set i 0
            foreach t [dict get $tm samples] { lappend lines "meas tran s$i find v(vout) at=$t"; incr i }
            lappend map @EDGE@ $edge @THIGH@ [expr {$T / 2.0 - $edge}] @PERIOD@ $T \
                @AMP@ [expr {[spec::cond tone_vpp] / 2.0}] @FIN@ $fin \
                @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ [dict get $tm tstop] @MAXSTEP@ [bench::setting maxstep] \
                @T0@ [dict get $tm t0] @T1@ [dict get $tm t1] @SAMPLES@ [join $lines \n]
            dict set meta fs [spec::cond fs]
            dict set meta N $N
            dict set meta k $k
            dict set meta fin $fin
            dict set meta t0 [dict get $tm t0]
            dict set meta t1 [dict get $tm t1]
            dict set meta track_when [spec::cond track_when]
        }
        ac {
            lappend map @PPD@ [bench::setting ac_ppd] @FSTART@ [bench::setting ac_fstart] @FSTOP@ [bench::setting ac_fstop]
        }
        step {
            set tstop [bench::setting step_tstop]
            set td [expr {$tstop / 100.0}]
            set dv [bench::setting step_dv]
            lappend map @VLOW@ [expr {$vcm - $dv / 2.0}] @VHIGH@ [expr {$vcm + $dv / 2.0}] @TDELAY@ $td \
                @TSTEP@ 1e-12 @TSTOP@ $tstop @MAXSTEP@ [bench::setting step_maxstep]
            lset map [expr {[lsearch -exact $map @RELTOL@] + 1}] [bench::setting step_reltol]
            dict set meta tstep_at $td
            dict set meta dv [bench::setting step_dv]
        }
        default { kit::die "bench: unknown bench `$be`" }
    }
    set deck [string map $map [kit::slurp [kit::path benches $be.cir]]]
    if {[regexp {@[A-Z0-9]+@} $deck tok]} { kit::die "bench: $be.cir keeps an unfilled $tok" }
    kit::spit [file join $dir deck.cir] $deck
    # hsa must be set before the deck is parsed (TOOL-FACTS); one thread a run.
    kit::spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set fh [open [file join $dir meta.tsv] w]
    puts $fh "# key\tvalue"
    dict for {k v} $meta { puts $fh "$k\t$v" }
    close $fh
    return $dir
}

# Why a run failed, in one phrase: its folder and the first error line of its log.
proc bench::failure {dir} {
    set rel [string map [list [kit::bpath runs]/ ""] $dir]
    set log [file join $dir ngspice.log]
    if {![file readable $log]} { return "$rel: no log" }
    foreach line [split [kit::slurp $log] \n] {
        if {[regexp -nocase {error|fatal|could not|unknown|not found|no such} $line]} { return "$rel: [string trim $line]" }
    }
    return "$rel: ngspice exited non-zero (see [file join $rel ngspice.log])"
}

# Parse a finished run's log into result.tsv (row value unit) and, for tran, samples.tsv.
proc bench::parse {dir} {
    set log [file join $dir ngspice.log]
    if {![file readable $log]} { kit::die "bench: no log in $dir" }
    set text [kit::slurp $log]
    # ngspice -b exits 0 after an error in .control: the log tells.
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {\merror\M.*(line|unknown|singular|abort)} [string tolower $line]]} {
            kit::die "bench: ngspice reported `[string trim $line]` in $dir"
        }
    }
    set meas {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $line -> name val]} { dict set meas $name $val }
    }
    set meta {}
    foreach r [kit::read_tsv [file join $dir meta.tsv]] { dict set meta [dict get $r key] [dict get $r value] }
    set res {}
    switch -- [dict get $meta bench] {
        tran {
            set N [dict get $meta N]
            set x {}
            for {set i 0} {$i < $N} {incr i} {
                if {![dict exists $meas s$i]} { kit::die "bench: sample s$i missing from $log" }
                lappend x [dict get $meas s$i]
            }
            if {![dict exists $meas idd]} { kit::die "bench: idd missing from $log" }
            set a [fft::analyse $x [dict get $meta k] [bench::setting harmonics]]
            # Reported as measured; past the solver's floor (benches/settings.tsv) the report flags it.
            lappend res [list sfdr [dict get $a sfdr] dB]
            # The source's current flows into its + node: a supply delivering current reads negative.
            lappend res [list idd [expr {0.0 - [dict get $meas idd]}] A]
            set fh [open [file join $dir samples.tsv] w]
            puts $fh "# n\tvout"
            set i 0
            foreach v $x { puts $fh "$i\t$v"; incr i }
            close $fh
        }
        ac {
            if {![dict exists $meas bw]} { kit::die "bench: no -3 dB point in $log (bandwidth beyond the sweep?)" }
            lappend res [list bw [dict get $meas bw] Hz]
        }
        step {}
    }
    set fh [open [file join $dir result.tsv] w]
    puts $fh "# row\tvalue\tunit"
    foreach r $res { puts $fh [join $r \t] }
    close $fh
    return $res
}

# noise_fit.test: the specification's model bench "size the trnoise source from .noise and check it against a
# static .noise case" (benches/noise_fit; the source is the kit's seeded Gaussian PWL in trnoise's shape, since
# ngspice 45's trnoise does not repeat under any seed), on th_boot at tt on its schematic and its extraction
# (make pex) and on the ideal reference, each in a scratch build. It is no row of spec/rows.tsv and not in `make
# sim`'s plan. Its figures are printed: .noise at VOUT (vn), kT/C of the netlist's capacitance on VOUT,
# the held noise of the .noise-sized source, the static .noise of a resistor and that capacitance, and
# the SNR the .noise-sized source gives; numpy reads them again (checker/models.py --noise-fit), and must
# refuse a copy with a figure doubled and a run whose source was sized 2x in power. Its planted faults (the
# source sized 2x, 2x in power, just inside and just past its window, x0.7) are trnoise_* in
# tests/cases/sch_faults.tsv.

# The capacitance on VOUT of each view, measured on these netlists (tests/ktc.test holds it), and kT/C at
# 27 C computed here, not by the kit.
set fit_c {sch 1.83618e-12 pex 1.85546e-12 ideal 1.836e-12}
proc ktc_of {c} { expr {sqrt(1.380649e-23 * 300.15 / $c)} }

set root [scratch noise_fit]
set keep $::kit::build
set ::kit::build [file join $root build]
file mkdir [kit::bpath pex]
set fit_dirs {}
foreach {view corner} {sch tt pex tt ideal nom} {
    if {$view eq "pex"} {
        set f [file join $keep pex th_boot.spice]
        if {![file readable $f]} { set ::kit::build $keep; error "noise_fit.test: no $f (make pex)" }
        file copy $f [kit::bpath pex]
    }
    dict set fit_dirs $view [shared_write th_boot $view $corner noise_fit]
}
# The source sized 2x in power (x1.414 in amplitude) on th_boot sch tt: the kit refuses it (sch_faults.tsv
# fit_sqrt2); numpy must refuse it by its own reading.
set ::kit::build [file join $root sqrt2]
set ::bench::knobs {noise_fit.noise_scale 1.4142}
try { set fit_sqrt2 [shared_write th_boot sch tt noise_fit] } finally { set ::bench::knobs {} }
set ::kit::build $keep
# Runs of the same inputs as sch_faults.tsv's trnoise_1x and trnoise_sqrt2: whichever test comes first runs them.
set fit_failed [shared_run [concat [dict values $fit_dirs] [list $fit_sqrt2]]]

# The figures of a run, parsed by the kit (its checks raise an error): {name value} of each result row.
proc fit_figures {view} {
    set d [dict get $::fit_dirs $view]
    if {$d in $::fit_failed} { error "ngspice failed: [bench::failure $d]" }
    set out {}
    foreach r [bench::parse $d] { dict set out [lindex $r 0] [lindex $r 1] }
    return $out
}

test noise-fit-figures {noise_fit passes its own checks on th_boot sch tt, pex tt and the ideal; its figures are printed} {
    set p {}
    foreach view {ideal sch pex} {
        if {[catch {fit_figures $view} f]} { lappend p "$view: $f"; continue }
        puts [format "   th_boot %-5s vn %.2f uV, kT/C %.2f uV (%+.2f dB), held noise %.2f uV (%+.2f dB against vn), static RC %.2f uV (%+.3f%%), SNR sized from .noise %.2f dB" \
            $view [expr {[dict get $f vn] * 1e6}] [expr {[dict get $f ktc] * 1e6}] [expr {20 * log10([dict get $f vn] / [dict get $f ktc])}] \
            [expr {[dict get $f held] * 1e6}] [expr {20 * log10([dict get $f held] / [dict get $f vn])}] \
            [expr {[dict get $f vn_rc] * 1e6}] [expr {100 * ([dict get $f vn_rc] / [dict get $f ktc] - 1)}] [dict get $f snr]]
    }
    set p
} {}

test noise-fit-rc {the static .noise of 1 kOhm and the view's capacitance on VOUT integrates kT/C within 1% (kT/C computed here from the literal C), on each view} {
    set p {}
    foreach view {ideal sch pex} {
        if {[catch {fit_figures $view} f]} { lappend p "$view: $f"; continue }
        set c [dict get $fit_c $view]
        if {abs([dict get $f c_vout] / $c - 1) > 1e-3} { lappend p "$view: C [dict get $f c_vout], want $c" }
        set off [expr {[dict get $f vn_rc] / [ktc_of $c] - 1}]
        if {abs($off) > 0.01} { lappend p "$view: static .noise [dict get $f vn_rc] V against kT/C [ktc_of $c] V ([format %+.2f [expr {100 * $off}]]%)" }
        if {![regexp -line {^RFIT nrcin nrc 1e3$} [kit::slurp [file join [dict get $fit_dirs $view] deck.cir]]]} { lappend p "$view: the static case's resistor is not 1 kOhm" }
    }
    set p
} {}

test noise-fit-held {the source sized from .noise: the held samples (against the noiseless twin, read here from samples.tsv) carry the .noise total within the window of benches/noise_tol.tsv, on each view} {
    set p {}
    foreach view {ideal sch pex} {
        if {[catch {fit_figures $view} f]} { lappend p "$view: $f"; continue }
        set d [dict get $fit_dirs $view]
        set x [lmap r [kit::read_tsv [file join $d samples.tsv]] { expr {[dict get $r vout] - [dict get $r voutq]} }]
        set m [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
        set held [expr {sqrt([tcl::mathop::+ {*}[lmap v $x { expr {($v - $m) ** 2} }]] / ([llength $x] - 1.0))}]
        regexp -line {^vn\s+=\s+(\S+)} [kit::slurp [file join $d ngspice.log]] -> vn
        set off [expr {20 * log10($held / $vn)}]
        lassign [bench::noise_window noise_fit th_boot $view] lo hi
        if {$off < $lo || $off > $hi} { lappend p "$view: held $held V against .noise $vn V ($off dB, window $lo..$hi dB)" }
    }
    set p
} {}

test noise-fit-tnoimod {.noise on the ideal's resistor is kT/C within 1%; on th_boot's switch (tnoimod=1) it is under kT/C on both views, the trap that keeps the SNR row off .noise} {
    set p {}
    foreach view {ideal sch pex} {
        if {[catch {fit_figures $view} f]} { lappend p "$view: $f"; continue }
        set r [expr {[dict get $f vn] / [ktc_of [dict get $fit_c $view]]}]
        if {$view eq "ideal" ? abs($r - 1) > 0.01 : $r >= 0.99} { lappend p "$view: .noise / kT/C = $r" }
    }
    set p
} {}

# numpy's second reading of the runs (checker/models.py --noise-fit): {exit-code output}.
proc fit_numpy {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py [kit::path checker models.py] --noise-fit {*}$args
}
# A copy of the schematic's run under scratch NAME (block/view/corner/bench kept in its path, which numpy reads).
proc fit_copy {name} {
    set d [file join [scratch noise_fit-$name] th_boot sch tt noise_fit]
    file mkdir [file dirname $d]
    file copy [dict get $::fit_dirs sch] $d
    return $d
}

test noise-fit-numpy {numpy reads every figure of noise_fit again from each view's raw waveform, log and deck, and agrees: held noise, .noise totals, C on VOUT, kT/C, SNR, the held noise in its window, the static case} {
    foreach view {ideal sch pex} { catch {fit_figures $view} }
    lassign [fit_numpy {*}[lmap v {ideal sch pex} { dict get $fit_dirs $v }]] rc out
    foreach l [split $out \n] { if {[string match "* held/vn:*" $l] || [string match "* static:*" $l] || [string match DISAGREE* $l]} { puts "   $l" } }
    list $rc [regexp -line {^noise_fit recheck: 27 agree, 0 disagree$} $out]
} {0 1}

test noise-fit-numpy-doubled {numpy refuses a copy of the schematic's run with a figure doubled: the kit's held noise in result.tsv, or .noise's vn in the log} {
    set a [fit_copy held2x]
    set f [file join $a result.tsv]
    regexp -line {^held\t(\S+)\t} [kit::slurp $f] -> held
    kit::spit $f [regsub -line {^held\t\S+\t} [kit::slurp $f] "held\t[expr {2 * $held}]\t"]
    lassign [fit_numpy $a] rc1 out1
    set b [fit_copy vn2x]
    set f [file join $b ngspice.log]
    regexp -line {^vn = (\S+)$} [kit::slurp $f] line vn
    kit::spit $f [string map [list $line "vn = [expr {2 * $vn}]"] [kit::slurp $f]]
    lassign [fit_numpy $b] rc2 out2
    list $rc1 [regexp -line {^DISAGREE noise_fit th_boot sch tt held: kit \S+, numpy \S+ \(tol 0\.005 relative\)$} $out1] \
        $rc2 [regexp -line {^DISAGREE noise_fit th_boot sch tt vn: } $out2] \
        [regexp -line {^DISAGREE noise_fit th_boot sch tt held/vn: .*: -6\.2\d dB, window .*: noise source sized wrong against \.noise$} $out2]
} {1 1 1 1 1}

test noise-fit-numpy-sqrt2 {a run whose source was sized 2x in power (x1.414): the kit refuses it, naming its dB and window, and numpy refuses it by its own reading} {
    set d $fit_sqrt2
    if {$d in $fit_failed} { return "ngspice failed: [bench::failure $d]" }
    set rc0 [catch {kit::raising { bench::parse $d }} why]
    lassign [fit_numpy $d] rc out
    puts "   kit: $why"
    puts "   numpy: [lsearch -inline -glob [split $out \n] {* held/vn:*}]"
    list $rc0 [string match "noise_fit: noise source sized wrong against .noise: * (+2.7? dB, window *" $why] $rc \
        [regexp -line {^DISAGREE noise_fit th_boot sch tt held/vn: .*: \+2\.7\d dB, window .*; source vn x 1\.4142: noise source sized wrong against \.noise$} $out]
} {1 1 1 1}

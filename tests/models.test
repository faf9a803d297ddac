# models.test: the model benches (spec/models.tsv, kit/model.tcl): the lectures' switch model against the
# simulator, run here on th_plain and th_boot's schematics (16 ngspice runs, about a minute on 2 workers), then
# read again by numpy (checker/models.py). The figures are printed; what the lectures claim is held here: R(vin)
# = R0 + r1 v + r2 v^2 with r1 > 0 (VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch,
# slide 42:36), fitted and agreeing with a second route (.ac); HD2 = C A w r1 / 2, HD3 = C A^2 w r2 / 4 (VLSI
# Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1, slide 13:07) against the coherent FFT, holding
# within 3 dB where the polynomial holds and stopping, for a named reason, where it does not; the trade-off
# (A/2, 4C: HD2 +6 dB, HD3 and SNR put within 1 dB; slide 24:55); the aliasing example (the tone command; slide
# 13:07). A fit that swaps r1 and r2, a prediction off by 2x and a flipped sign of r1 must each fail, against
# the FFT and against numpy.

model::load
set mlines [model::run]
set mtsv [kit::bpath report models.tsv]
proc mfig {m b v c case fig} { model::find $::mlines $m $b $v $c $case $fig }
proc mnote {m b v c case fig} { model::note $::mlines $m $b $v $c $case $fig }
set A0 [expr {[spec::cond tone_vpp] / 2.0}]
set A1 [expr {$A0 * $::model::trade_a}]

# ---- the sampling-switch lecture: R(vin) -------------------------------------------------------------
test model-fit-known {the kit's least-squares fit returns R0, r1, r2 in that order, of their signs, from a known polynomial} {
    set xs {}; set ys {}
    for {set i -10} {$i <= 10} {incr i} { set v [expr {$i * 0.05}]; lappend xs $v; lappend ys [expr {190.0 + 18.0 * $v - 6.0 * $v * $v}] }
    lassign [model::fit $xs $ys] c res
    lmap x [concat $c $res] { format %.6f $x }
} {190.000000 18.000000 -6.000000 0.000000 0.000000}

test model-rfit-figures {R0, r1, r2 of both blocks at tt/ss/ff, about Vcm over the stated range: r1 > 0 (the sampling-switch lecture: R rises with the input), R0 ordered ss > tt > ff, the residual small where the range is the switch's} {
    set p {}
    foreach b {th_boot th_plain} {
        foreach c {tt ss ff} {
            set f [lmap x {r0 r1 r2 fit_lo fit_hi resid_rms resid_max r0_ac r1_ac r2_ac route_dev} { mfig rfit $b sch $c dc $x }]
            lassign $f r0 r1 r2 lo hi rms worst a0 a1 a2 dev
            puts [format "   %-8s %s: R0 %8.2f ohm, r1 %10.4g ohm/V, r2 %10.4g ohm/V2 over %s..%s V, residual rms %.3f%% max %.3f%%; .ac: %.2f, %.4g, %.4g, apart %.3f%%" \
                $b $c $r0 $r1 $r2 $lo $hi $rms $worst $a0 $a1 $a2 $dev]
            if {!($r1 > 0)} { lappend p "$b $c: r1 $r1 is not positive" }
            if {$rms > ($b eq "th_boot" ? 0.1 : 5.0)} { lappend p "$b $c: residual rms $rms%" }
        }
        if {!([mfig rfit $b sch ss dc r0] > [mfig rfit $b sch tt dc r0] && [mfig rfit $b sch tt dc r0] > [mfig rfit $b sch ff dc r0])} { lappend p "$b: R0 not ordered ss > tt > ff" }
    }
    set p
} {}

test model-rfit-route2 {the second route (.ac small-signal R at 11 points) agrees with the .dc route: within 0.5% point by point, R0 within 0.1%, r1 within 2%, r2 within 5%} {
    set p {}
    foreach b {th_boot th_plain} {
        foreach c {tt ss ff} {
            if {[mfig rfit $b sch $c dc route_dev] > 0.5} { lappend p "$b $c: routes apart [mfig rfit $b sch $c dc route_dev]%" }
            foreach {x tol} {r0 0.001 r1 0.02 r2 0.05} {
                set d [mfig rfit $b sch $c dc $x]; set a [mfig rfit $b sch $c dc ${x}_ac]
                if {abs($a / $d - 1) > $tol} { lappend p "$b $c: $x .dc $d, .ac $a" }
            }
        }
    }
    set p
} {}

test model-rfit-boost {the gate-boosting lecture's point: the bootstrapped switch's r1/R0 is under a hundredth of the plain switch's at each corner} {
    set p {}
    foreach c {tt ss ff} {
        set boot [expr {[mfig rfit th_boot sch $c dc r1] / [mfig rfit th_boot sch $c dc r0]}]
        set plain [expr {[mfig rfit th_plain sch $c dc r1] / [mfig rfit th_plain sch $c dc r0]}]
        puts [format "   %s: r1/R0 th_boot %.4f /V, th_plain %.3f /V" $c $boot $plain]
        if {!($boot < $plain / 100.0)} { lappend p "$c: $boot against $plain" }
    }
    set p
} {}

# ---- the gate-boosting lecture: HD2 and HD3 against the FFT ------------------------------------------
proc hd_table {m b v case} {
    set c tt
    foreach fig {hd2 hd3} {
        puts [format "   %-8s %-5s %-9s %s: predicted %7.1f dBc, tracking %7.1f, held %7.1f (hold part %7.1f) -- tracking %s, held %s" $b $v $case $fig \
            [mfig $m $b $v $c $case ${fig}_pred] [mfig $m $b $v $c $case $fig] [mfig $m $b $v $c $case ${fig}_held] [mfig $m $b $v $c $case ${fig}_ped] \
            [mfig $m $b $v $c $case holds_$fig] [mfig $m $b $v $c $case holds_${fig}_held]]
    }
}
# A verdict in one word: holds, or the reason it stops (the record's floor, cut-off, the hold phase).
proc why_class {verdict why} {
    if {$verdict eq "holds"} { return holds }
    foreach {pat word} {"*record's floor*" floor "*cut-off*" cut-off "*the hold phase*" hold-phase} { if {[string match $pat $why]} { return $word } }
    return other
}
test model-hd-verdicts {where the prediction holds within 3 dB, and where and why it stops: th_boot's tracking record holds (but HD3 at 0.125 V, under the record's floor), its held samples stop at the hold phase; th_plain holds while it conducts and stops at cut-off} {
    set got {}
    foreach {b amps} {th_boot {0.5 0.25 0.125} th_plain {0.05 0.02 0.5}} {
        foreach a $amps {
            hd_table hd $b sch a$a
            set v {}
            foreach fig {hd2 hd3 hd2_held hd3_held} { lappend v [why_class [mfig hd $b sch tt a$a holds_$fig] [mnote hd $b sch tt a$a holds_$fig]] }
            lappend got "$b $a: $v"
        }
    }
    join $got \n
} [join {
    {th_boot 0.5: holds holds hold-phase hold-phase}
    {th_boot 0.25: holds holds hold-phase hold-phase}
    {th_boot 0.125: holds floor hold-phase floor}
    {th_plain 0.05: holds holds holds holds}
    {th_plain 0.02: holds holds holds holds}
    {th_plain 0.5: cut-off cut-off cut-off cut-off}
} \n]

test model-hd-signed {the record's own r1 and r2 (its projections on sin 2wt and cos 3wt) carry the fit's signs and sizes where the prediction holds: th_boot within 5% (r1) and 20% (r2, A >= 0.25 V), th_plain within 15%} {
    set p {}
    foreach {b amps tol1 tol2} {th_boot {0.5 0.25} 0.05 0.2 th_plain {0.05 0.02} 0.15 0.15} {
        foreach a $amps {
            foreach {x eff tol} [list r1 r1_eff $tol1 r2 r2_eff $tol2] {
                set f [mfig rfit $b sch tt dc $x]; set e [mfig hd $b sch tt a$a $eff]
                if {abs($e / $f - 1) > $tol} { lappend p "$b $a: $x fit $f, record $e" }
            }
        }
    }
    set p
} {}

# A fit that swaps r1 and r2, doubles r1 (a prediction off by 2x: 6 dB) or flips r1's sign: the verdict on
# th_boot's tracking HD2 (A = 0.5 V), which holds with the true fit, must stop.
proc doctored {how} {
    set d $::mlines_fitdir
    set fit {}
    foreach x {r0 r1 r2} { dict set fit $x [mfig rfit th_boot sch tt dc $x] }
    switch -- $how {
        swap { set r1 [dict get $fit r1]; dict set fit r1 [dict get $fit r2]; dict set fit r2 $r1 }
        twice { dict set fit r1 [expr {2 * [dict get $fit r1]}] }
        sign { dict set fit r1 [expr {-[dict get $fit r1]}] }
        none {}
    }
    set f {}
    foreach x {hd2 r1_eff floor_track} { dict set f $x [mfig hd th_boot sch tt a$::A0 $x] }
    set amp $::A0
    set w [expr {2 * acos(-1) * [model::meta $d fin]}]
    lassign [model::predict [mfig hd th_boot sch tt a$::A0 c_vout] $amp $w [dict get $fit r1] [dict get $fit r2]] p2
    lindex [model::verdict hd2 [dict get $f hd2] $p2 [dict get $f r1_eff] [dict get $fit r1] $amp $fit \
        [model::dir rfit th_boot sch tt dc] $f sch] 0
}
set mlines_fitdir [model::dir hd th_boot sch tt a$A0]
test model-hd-faults {th_boot's tracking HD2 holds with the true fit and stops with r1 and r2 swapped, with r1 doubled (the prediction off by 2x) and with r1's sign flipped} {
    lmap how {none swap twice sign} { doctored $how }
} {holds stops stops stops}

# ---- the gate-boosting lecture: the trade-off ---------------------------------------------------------
proc trade_line {v} {
    set f [lmap x {d_hd2 d_hd3 d_snr d_snr_noise d_hd2_held d_hd3_held} { mfig tradeoff th_boot $v tt delta $x }]
    puts [format "   th_boot %-5s A/2, 4C against A, C: HD2 %+.2f dB, HD3 %+.2f dB, SNR %+.2f dB (FFT) %+.2f dB (.noise); held HD2 %+.2f, HD3 %+.2f -- %s" \
        $v {*}$f [mfig tradeoff th_boot $v tt delta claim]]
    return $f
}
test model-tradeoff-model {on the ideal-resistor model of th_boot's fitted switch the lecture's trade-off is exact: HD2 +6.02 dB, HD3 and SNR (FFT and .noise) put, each within 0.1 dB} {
    lassign [trade_line model] d2 d3 ds dn
    list [expr {abs($d2 - 20 * log10(2)) < 0.1}] [expr {abs($d3) < 0.1}] [expr {abs($ds) < 0.1}] [expr {abs($dn) < 0.1}] [mfig tradeoff th_boot model tt delta claim]
} {1 1 1 1 holds}

test model-tradeoff-boot {on th_boot's schematic (4C: a bench-side copy with 16 active MiM units, 7.345 pF): HD2 rises 6 dB and SNR stays put within 1 dB; HD3 is measured against the 1 dB claim and the line model.tradeoff holds the verdict} {
    lassign [trade_line sch] d2 d3 ds dn
    set c1 [mfig tradeoff th_boot sch tt a${A1}_c$::model::trade_c c_vout]
    set c0 [mfig tradeoff th_boot sch tt a${A0}_c1 c_vout]
    set claim [mfig tradeoff th_boot sch tt delta claim]
    ledger::observe model.tradeoff [expr {$claim eq "holds" ? "met" : "not met"}] [format "th_boot sch tt: HD2 %+.2f, HD3 %+.2f, SNR %+.2f / %+.2f dB" $d2 $d3 $ds $dn]
    list [format %.4f [expr {$c1 / $c0}]] [expr {abs($d2 - 20 * log10(2)) <= 1}] [expr {abs($ds) <= 1}] [expr {abs($dn) <= 1}]
} {4.0000 1 1 1}

# ---- numpy's reading -----------------------------------------------------------------------------------
proc mrecheck {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py [kit::path checker models.py] --runs [kit::bpath models runs] {*}$args
}
test model-recheck {numpy reads every model figure again from the raw waveforms and agrees} {
    lassign [mrecheck --models $mtsv] rc out
    kit::spit [kit::bpath report models-recheck.txt] $out
    puts "   [lindex [split [string trim $out] \n] end]"
    list $rc [regexp {models-recheck: \d+ agree, 0 disagree} $out]
} {0 1}

# A copy of the kit's models.tsv with figures changed: PAIRS of {model block view corner case figure} and a
# script of `v`, the kit's value, that gives the planted one.
proc planted_tsv {name pairs} {
    set d [scratch models-$name]
    set out {}
    foreach l [split [kit::slurp $::mtsv] \n] {
        set f [split $l \t]
        foreach {key script} $pairs {
            if {[join [lrange $f 0 5] " "] eq $key} { lset f 6 [apply [list v $script] [lindex $f 6]] }
        }
        lappend out [join $f \t]
    }
    kit::spit [file join $d models.tsv] [join $out \n]
    file join $d models.tsv
}
test model-recheck-faults {numpy catches a kit whose fit swaps r1 and r2, whose prediction is off by 2x (+6.02 dB) and whose r1 has its sign flipped} {
    set r1 [mfig rfit th_boot sch tt dc r1]
    set r2 [mfig rfit th_boot sch tt dc r2]
    set res {}
    foreach {name pairs} [list \
        swap [list "rfit th_boot sch tt dc r1" "return $r2" "rfit th_boot sch tt dc r2" "return $r1"] \
        twice [list "hd th_boot sch tt a$A0 hd2_pred" {expr {$v + 20 * log10(2)}}] \
        sign [list "rfit th_boot sch tt dc r1" {expr {-$v}}]] {
        lassign [mrecheck --models [planted_tsv $name $pairs]] rc out
        set bad [lmap l [split $out \n] { expr {[regexp {^DISAGREE (.*): } $l -> what] ? [lindex $what end] : [continue]} }]
        lappend res $name $rc [lsort -unique $bad]
    }
    set res
} {swap 1 {r1 r2} twice 1 hd2_pred sign 1 r1}

# ---- the report and the tables ---------------------------------------------------------------------
test model-report {BUILD/report/models.tsv and models.md hold every model's figures: the fit table, both HD tables with their verdicts, the trade-off's deltas} {
    set md [kit::slurp [kit::bpath report models.md]]
    list [file exists $mtsv] [regexp {## R\(vin\) = R0 \+ r1 v \+ r2 v\^2} $md] [regexp {\(hd\)} $md] [regexp {\(tradeoff\)} $md] \
        [regexp {## The trade-off} $md] [regexp -line {^- th_plain sch tt a0.5 hd2: stops, .*cut-off} $md]
} {1 1 1 1 1 1}

test model-spec-refuse {spec/models.tsv and model_blocks.tsv are refused line by line, naming file, line and field} {
    set r {}
    foreach {file map want} {
        model_blocks.tsv {"th_plain\t0.85\t0.95" "th_plain\t0.95\t1.05"} {*model_blocks.tsv:*: field fit_lo: the fit range 0.95..1.05 V does not hold Vcm 0.9 V}
        model_blocks.tsv {"th_plain\t0.85" "th_nope\t0.85"} {*model_blocks.tsv:*: field block: unknown block `th_nope`*}
        models.tsv {"tradeoff\thd\tth_boot\tmodel sch" "tradeoff\thd\tth_boot\tmodel lay"} {*models.tsv:*: field views: `lay` is none of sch model}
        models.tsv {"rfit\trfit" "rfit\tnobench"} {*models.tsv:*: field bench: no benches/nobench.cir}
    } {
        set d [spec_with models-[llength $r] $file $map]
        lappend r [string match $want [failure { model::load $d }]]
    }
    model::load
    set r
} {1 1 1 1}

test model-cli-unknown {`scbench model NAME` refuses an unknown model in one line} {
    lassign [scbench model nosuch] rc out
    list $rc [string match "model: unknown model `nosuch` (spec/models.tsv has rfit hd tradeoff)" [string trim $out]]
} {1 1}

# ---- the gate-boosting lecture's aliasing example: the tone command ------------------------------------
test tone-400k {`scbench tone 400e3`: the lecture's fin = 400 kHz at fs = 1 MHz is refused by name, after its fold map (HD2 and HD3 both at 200 kHz, bin 12.8 of 64)} {
    lassign [scbench tone 400e3] rc out
    puts [join [lmap l [split $out \n] { string cat "   " $l }] \n]
    set lines [split [string trim $out] \n]
    list $rc [regexp -line {^  2 +800 kHz +200 kHz +12\.80 +-$} $out] [regexp -line {^  3 +1\.2 MHz +200 kHz +12\.80 +onto HD2$} $out] \
        [lindex $lines end]
} {1 1 1 {overlapping harmonic bins: HD3 of fin=400e3 Hz at fs=1e6 Hz folds to 200000 Hz, onto HD2}}

test tone-make {`make tone FIN=400e3` refuses it too, with a non-zero exit} {
    lassign [run_child make -s -C $::kit::root tone FIN=400e3] rc out
    list [expr {$rc != 0}] [regexp -line {^overlapping harmonic bins: HD3 of fin=400e3 Hz at fs=1e6 Hz folds to 200000 Hz, onto HD2$} $out]
} {1 1}

test tone-short-form {the short form's tone (k = 29 of N = 64) is clear of every overlap up to the harmonic order SFDR reads (harmonics), and the long form's (N = 256) up to its own} {
    set r {}
    foreach {form} {short long} {
        set keep $::bench::form
        set ::bench::form $form
        set N [bench::setting fft_points]
        set H [bench::setting harmonics]
        lassign [bench::tone $N] k fin
        set ::bench::form $keep
        lassign [scbench tone $fin $N $H] rc out
        lappend r $form $N $H $rc [regexp -line "^tone: clear: no harmonic to the ${H}th folds onto DC, the tone or another$" $out] \
            [llength [lsort -unique [lmap l [split $out \n] { expr {[regexp {^  (\d+) +\S+ \S+ +\S+ \S+ +(\S+)} $l -> h b] ? $b : [continue]} }]]]
    }
    set r
} {short 64 5 0 1 5 long 256 7 0 1 7}

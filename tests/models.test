# models.test: the model benches (spec/models.tsv, kit/model.tcl): the lectures' switch model against the
# simulator, run here on th_plain and th_boot's schematics (16 ngspice runs, about a minute on 2 workers), then
# read again by numpy (checker/models.py). The figures are printed; what the lectures claim is held here: R(vin)
# = R0 + r1 v + r2 v^2 with r1 > 0 (VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch,
# slide 42:36), fitted and agreeing with a second route (.ac); HD2 = C A w r1 / 2, HD3 = C A^2 w r2 / 4 (VLSI
# Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1, slide 13:07) against the coherent FFT, holding
# within 3 dB where the polynomial holds and stopping, for a named reason, where it does not; the trade-off
# (A/2, 4C: HD2 +6 dB, HD3 and SNR put within 1 dB; slide 24:55); the aliasing example (the tone command; slide
# 13:07). A fit that swaps r1 and r2, a prediction off by 2x and a flipped sign of r1 must each fail, against
# the FFT and against numpy. The extended model (R as a function of the input and of the current, the rfit
# bench's two-dimensional route) predicts the trade-off's HD3 on th_boot at tt, ss and ff; the study point
# that reproduces the claim (spec/tradeoff_attempts.tsv) runs here, the other attempts by `make models`.

model::load
set mnames [model::test_names]
set mlines [model::run $mnames]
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
proc trade_line {v {c tt}} {
    set f [lmap x {d_hd2 d_hd3 d_snr d_snr_noise d_hd2_held d_hd3_held d_hd2_edge d_hd3_edge} { mfig tradeoff th_boot $v $c delta $x }]
    puts [format "   th_boot %-5s %s A/2, 4C against A, C: HD2 %+.2f dB, HD3 %+.2f dB, SNR %+.2f dB (FFT) %+.2f dB (.noise); held HD2 %+.2f, HD3 %+.2f; edge HD2 %+.2f, HD3 %+.2f -- %s" \
        $v $c {*}$f [mfig tradeoff th_boot $v $c delta claim]]
    return $f
}
test model-tradeoff-model {on the ideal-resistor model of th_boot's fitted switch (at tt, ss and ff, each corner's fit) the lecture's trade-off is exact: HD2 +6.02 dB, HD3 and SNR (FFT and .noise) put, each within 0.1 dB on the tracking and the edge records} {
    set r {}
    foreach c {tt ss ff} {
        lassign [trade_line model $c] d2 d3 ds dn - - e2 e3
        lappend r $c [expr {abs($d2 - 20 * log10(2)) < 0.1 && abs($e2 - 20 * log10(2)) < 0.1}] [expr {abs($d3) < 0.1 && abs($e3) < 0.1}] [expr {abs($ds) < 0.1}] [expr {abs($dn) < 0.1}] [mfig tradeoff th_boot model $c delta claim]
    }
    set r
} {tt 1 1 1 1 holds ss 1 1 1 1 holds ff 1 1 1 1 holds}

test model-tradeoff-boot {on th_boot's schematic at the specification's tone (4C: a bench-side copy with 16 active MiM units, 7.345 pF), at tt, ss and ff: HD2 rises 6 dB and SNR stays put within 1 dB on both records; HD3 rises past the claim's 1 dB (the current's term: model-extended-corners), so the claim stops there} {
    set r {}
    foreach c {tt ss ff} {
        lassign [trade_line sch $c] d2 d3 ds dn
        set c1 [mfig tradeoff th_boot sch $c a${A1}_c$::model::trade_c c_vout]
        set c0 [mfig tradeoff th_boot sch $c a${A0}_c1 c_vout]
        lappend r $c [format %.4f [expr {$c1 / $c0}]] [expr {abs($d2 - 20 * log10(2)) <= 1 && abs([mfig tradeoff th_boot sch $c delta d_hd2_edge] - 20 * log10(2)) <= 1}] \
            [expr {abs($ds) <= 1}] [expr {abs($dn) <= 1}] [mfig tradeoff th_boot sch $c delta claim]
    }
    set r
} {tt 4.0000 1 1 1 stops ss 4.0000 1 1 1 stops ff 4.0000 1 1 1 stops}

# ---- the extended model: R(v, i) and the current's term ------------------------------------------------
test model-rfit-2d {the two-dimensional route (R against the input and the current, the drop swept +-5 mV at 11 inputs): th_boot's R0, r1, r2 agree with the one-dimensional fit (0.1%, 1%, 2%), R rises with |i| (rho_abs > 0, ordered ss > tt > ff as R0^2 is), the residual under 0.05% of R0} {
    set p {}
    foreach c {tt ss ff} {
        set g [lmap x {r0_2d r1_2d r2_2d rho_i rho_abs rho_vi rho_vabs resid_2d} { mfig rfit th_boot sch $c dc $x }]
        lassign $g r0 r1 r2 ri ra rvi rva res
        puts [format "   th_boot %s: R0 %.2f ohm, r1 %.4g ohm/V, r2 %.4g ohm/V2; rho_i %.4g, rho_abs %.4g ohm/A (R %+.4f ohm at 2.6 uA), rho_vi %.4g, rho_vabs %.4g ohm/VA; residual %.4f%%" \
            $c $r0 $r1 $r2 $ri $ra [expr {$ra * 2.6e-6}] $rvi $rva $res]
        foreach {x y tol} [list $r0 [mfig rfit th_boot sch $c dc r0] 0.001 $r1 [mfig rfit th_boot sch $c dc r1] 0.01 $r2 [mfig rfit th_boot sch $c dc r2] 0.02] {
            if {abs($x / $y - 1) > $tol} { lappend p "$c: two-dimensional $x against $y" }
        }
        if {!($ra > 0)} { lappend p "$c: rho_abs $ra is not positive" }
        if {$res > 0.05} { lappend p "$c: residual $res%" }
    }
    if {!([mfig rfit th_boot sch ss dc rho_abs] > [mfig rfit th_boot sch tt dc rho_abs] && [mfig rfit th_boot sch tt dc rho_abs] > [mfig rfit th_boot sch ff dc rho_abs])} { lappend p "rho_abs not ordered ss > tt > ff" }
    set p
} {}

# A copy of th_boot's tt rfit run with its two-dimensional sweeps edited by SCRIPT (on the text of ids.txt),
# parsed again: the parse must refuse it.
proc rfit_garbled {name script} {
    set d [scratch rfit-$name]
    set src [model::dir rfit th_boot sch tt dc]
    foreach f [glob -directory $src *] { file copy $f $d }
    foreach f [glob -nocomplain -directory $src .spiceinit] { file copy $f $d }
    set f [file join $d ids.txt]
    apply [list {f} $script] $f
    failure { bench::parse $d }
}
test model-rfit-2d-garbled {the two-dimensional route refuses its input removed, a line garbled, a sweep cut short, a sweep on another input and a drop carrying a current against it, each in one line naming the file} {
    set r {}
    lappend r [string match "rfit: no *ids.txt (the two-dimensional route's sweeps)" [rfit_garbled gone { file delete $f }]]
    lappend r [string match "rfit: *ids.txt: line `* x.x *` is not VDS, VIN and I(VDS)" [rfit_garbled garbled {
        set l [split [kit::slurp $f] \n]; set i 5; set w [regexp -all -inline {\S+} [lindex $l $i]]; lset w 1 x.x; lset l $i [join $w]; kit::spit $f [join $l \n] }]]
    lappend r [string match "rfit: *ids.txt: the sweep at VIN 0.4 holds 40 points, not 41" [rfit_garbled short {
        set l [split [kit::slurp $f] \n]; kit::spit $f [join [lreplace $l 3 3] \n] }]]
    lappend r [string match "rfit: *ids.txt: a point of the sweep at VIN 0.4 reads VIN 0.41" [rfit_garbled moved {
        set l [split [kit::slurp $f] \n]; set w [regexp -all -inline {\S+} [lindex $l 4]]; lset w 1 4.1e-01; lset l 4 [join $w]; kit::spit $f [join $l \n] }]]
    lappend r [string match "rfit: *ids.txt: VIN 0.4 V, drop * V carries a current against it (-* A)" [rfit_garbled against {
        set l [split [kit::slurp $f] \n]; set w [regexp -all -inline {\S+} [lindex $l 4]]; lset w 2 [expr {-[lindex $w 2]}]; lset l 4 [join $w]; kit::spit $f [join $l \n] }]]
    set r
} {1 1 1 1 1}

# A copy of th_boot's tt trade-off run at (A, C) with measure NAME taken out of its log, parsed again.
proc hd_without {name} {
    set d [scratch hd-no-$name]
    set src [model::dir tradeoff th_boot sch tt a${::A0}_c1]
    foreach f [glob -directory $src *] { file copy $f $d }
    set log [file join $d ngspice.log]
    kit::spit $log [join [lmap l [split [kit::slurp $log] \n] { expr {[regexp "^\\s*$name\\s+=" $l] ? [continue] : $l} }] \n]
    failure { bench::parse $d }
}
test model-hd-inputs-removed {the hd bench refuses a run whose log lost the gate's reading at the tracking record's end (the droop) or one sample of the edge record, naming what is missing} {
    list [string match "hd: vgr_last missing from *ngspice.log" [hd_without vgr_last]] [string match "bench: sample e5 missing from *ngspice.log" [hd_without e5]]
} {1 1}

test model-extended-known {the extended model on known figures: with no term in the current it is the lecture's prediction; a current's term equal to r2 doubles HD3 (+6.02 dB) whichever sense r2 has; a term in i alone moves HD2 in quadrature} {
    set c 1e-12; set a 0.5; set w 1e6
    set base [dict create r1_2d 18.0 r2_2d -6.0 rho_i 0.0 rho_abs 0.0 rho_vi 0.0]
    lassign [model::predict $c $a $w 18.0 -6.0] p2 p3
    set e0 [model::extended $c $a $w $base]
    # 32 / (15 pi) rho_abs C w / A = 6 ohm/V2
    set ra [expr {6.0 * $a * 15 * acos(-1) / (32.0 * $c * $w)}]
    set e1 [model::extended $c $a $w [dict merge $base [dict create rho_abs $ra]]]
    set e2 [model::extended $c $a $w [dict merge $base [dict create r2_2d 6.0 rho_abs [expr {-$ra}]]]]
    set e3 [model::extended $c $a $w [dict merge $base [dict create rho_i [expr {18.0 / ($c * $w)}]]]]
    list [format %.4f [expr {[dict get $e0 hd2] - $p2}]] [format %.4f [expr {[dict get $e0 hd3] - $p3}]] \
        [format %.4f [dict get $e1 r2]] [format %.4f [expr {[dict get $e1 hd3] - $p3}]] [format %.4f [expr {[dict get $e2 hd3] - $p3}]] \
        [format %.4f [expr {[dict get $e3 hd2] - $p2}]] [format %.4f [expr {[dict get $e3 hd3] - $p3}]]
} {0.0000 0.0000 -12.0000 6.0206 6.0206 3.0103 0.0000}

test model-extended-corners {th_boot at tt, ss and ff: the extended model predicts the trade-off's HD3 on the edge record (the track value at each sampling edge, clocked) within 0.2 dB and each point's HD3 within 0.5 dB, where the lecture's prediction (HD3 put) misses by more than 1 dB; the tracking record reads at least the edge record's rise (the gate's droop while CLK stays high, printed, leaks the drop's fundamental into it)} {
    set p {}
    lassign [model::trade_runs [dict get [model::get tradeoff] point]] r0 r1
    set c0 [lindex $r0 0]; set c1 [lindex $r1 0]
    foreach c {tt ss ff} {
        set g [list mfig tradeoff th_boot sch $c]
        puts [format "   th_boot sch %s: HD3 at %s lecture %.2f, extended %.2f, edge %.2f, track %.2f dBc; at %s lecture %.2f, extended %.2f, edge %.2f, track %.2f dBc" $c \
            $c0 [{*}$g $c0 hd3_pred] [{*}$g $c0 hd3_ext] [{*}$g $c0 hd3_edge] [{*}$g $c0 hd3] $c1 [{*}$g $c1 hd3_pred] [{*}$g $c1 hd3_ext] [{*}$g $c1 hd3_edge] [{*}$g $c1 hd3]]
        puts [format "   th_boot sch %s: dHD3 lecture %+.2f, extended %+.2f, edge %+.2f, track %+.2f dB; dHD2 extended %+.2f, edge %+.2f; droop %.2f / %.2f mV" $c \
            [{*}$g delta d_hd3_pred] [{*}$g delta d_hd3_ext] [{*}$g delta d_hd3_edge] [{*}$g delta d_hd3] [{*}$g delta d_hd2_ext] [{*}$g delta d_hd2_edge] \
            [expr {1e3 * [{*}$g $c0 droop]}] [expr {1e3 * [{*}$g $c1 droop]}]]
        if {abs([{*}$g delta d_hd3_ext] - [{*}$g delta d_hd3_edge]) > 0.2} { lappend p "$c: dHD3 extended [{*}$g delta d_hd3_ext], edge [{*}$g delta d_hd3_edge]" }
        foreach case [list $c0 $c1] { if {abs([{*}$g $case hd3_ext] - [{*}$g $case hd3_edge]) > 0.5} { lappend p "$c $case: HD3 extended [{*}$g $case hd3_ext], edge [{*}$g $case hd3_edge]" } }
        if {!(abs([{*}$g delta d_hd3_pred] - [{*}$g delta d_hd3_edge]) > 1.0)} { lappend p "$c: the lecture's dHD3 [{*}$g delta d_hd3_pred] is within 1 dB of the edge record's" }
        if {!([{*}$g delta d_hd3] >= [{*}$g delta d_hd3_edge])} { lappend p "$c: the tracking record rises less than the edge record" }
    }
    set p
} {}

# ---- the trade-off's settings, against the lecture's and the specification's values written here -------
# VLSI Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1, slide 24:55: A halved, C quadrupled, HD2
# up 2x (20 log10 2 dB), HD3 and SNR put; the mission: within 1 dB is the kit's reading of "put", and a
# prediction holds within 3 dB. The specification's tone: 1 Vpp (A = 0.5 V) about Vcm 0.9 V near 0.45 fs at fs
# 1 MHz: bin 29 of the 64-sample short form, 453.125 kHz. The trade-off runs at the mission's minimum, tt, ss
# and ff; the study point of the ledger moves the tone to bin 7 (109.375 kHz) and nothing else.
set trade_table {a_factor 0.5 c_factor 4 trade_db 1.0 hold_db 3.0 hd2_rise 6.0206 amp 0.5 vcm 0.9 fin 453125 corners {tt ss ff} study_fin 109375}
test model-settings {the trade-off's settings and its decks against the table written here: A x0.5 and C x4, the claim's terms (HD2 +6.02 dB, HD3, SNR 0) within 1 dB, a prediction within 3 dB; each trade-off deck's tone and C at tt, ss and ff, and the study point's tone} {
    set t $::trade_table
    set p {}
    foreach {k v} [list a_factor $::model::trade_a c_factor $::model::trade_c trade_db $::model::trade_db hold_db $::model::hold_db] {
        if {$v != [dict get $t $k]} { lappend p "$k is $v, not [dict get $t $k]" }
    }
    dict for {fig want} $::model::claim_terms {
        set w [expr {[string match hd2* $fig] ? [dict get $t hd2_rise] : 0.0}]
        if {abs($want - $w) > 1e-4} { lappend p "claim term $fig is $want, not $w" }
    }
    if {[lsort [dict keys $::model::claim_terms]] ne [lsort {hd2 hd3 hd2_edge hd3_edge snr snr_noise}]} { lappend p "claim terms [dict keys $::model::claim_terms]" }
    if {[dict get [model::get tradeoff] corners] ne [dict get $t corners]} { lappend p "tradeoff corners [dict get [model::get tradeoff] corners]" }
    set c0 [mfig tradeoff th_boot sch tt a${::A0}_c1 c_vout]
    foreach {m fin} [list tradeoff [dict get $t fin] tradeoff_slow_tone [dict get $t study_fin]] {
        foreach c [dict get [model::get $m] corners] {
            foreach {case amp cf} [list a[dict get $t amp]_c1 [dict get $t amp] 1 a[expr {[dict get $t amp] * [dict get $t a_factor]}]_c[dict get $t c_factor] [expr {[dict get $t amp] * [dict get $t a_factor]}] [dict get $t c_factor]] {
                set deck [kit::slurp [file join [model::dir $m th_boot sch $c $case] deck.cir]]
                if {![regexp -line {^VSIG vsig 0 dc (\S+) ac 1 sin\((\S+) (\S+) (\S+)\)$} $deck -> dc off a f] || $dc != [dict get $t vcm] || $off != [dict get $t vcm] || $a != $amp || $f != $fin} {
                    lappend p "$m $c $case: the tone is not [dict get $t vcm] + $amp sin at $fin Hz"
                }
                if {abs([mfig $m th_boot sch $c $case c_vout] / ($cf * $c0) - 1) > 1e-9} { lappend p "$m $c $case: C on VOUT [mfig $m th_boot sch $c $case c_vout], not $cf x $c0" }
                if {![regexp -line {^\.lib "[^"]+" (\S+)$} $deck -> lib] || $lib ne [dict get [spec::corner $c] lib]} { lappend p "$m $c $case: library section not $c's" }
            }
        }
    }
    set p
} {}

# ---- the trade-off's gate: each term of the claim just inside and just past its 1 dB, on each side -------
test model-tradeoff-claim-edges {the claim holds with every term at its value, 0.99 dB above or below one term; it stops naming that term alone at 1.01 dB above or below, the rest holding; a term missing or not a number is refused} {
    set ok {}
    dict for {fig want} $::model::claim_terms { dict set ok d_$fig $want }
    set r [list [lindex [model::claim $ok] 0]]
    dict for {fig want} $::model::claim_terms {
        foreach {off expect} {0.99 holds -0.99 holds 1.01 stops -1.01 stops} {
            lassign [model::claim [dict replace $ok d_$fig [expr {$want + $off}]]] verdict why
            set named [regexp -all {d_\w+ [-+]\d} $why]
            if {$verdict ne $expect || ($expect eq "stops" && ($named != 1 || ![string match "d_$fig *" $why]))} { lappend r "$fig $off: $verdict ($why)" }
        }
    }
    lappend r [string match "model: the trade-off has no number for d_hd3_edge" [failure { model::claim [dict remove $ok d_hd3_edge] }]]
    lappend r [string match "model: the trade-off has no number for d_snr" [failure { model::claim [dict replace $ok d_snr x] }]]
    set r
} {holds 1 1}

# ---- the three attempts and the study point ------------------------------------------------------------
# spec/tradeoff_attempts.tsv: what each attempt tried (a line of spec/models.tsv), what it read, and why.
proc attempts {} { kit::read_tsv [kit::path spec tradeoff_attempts.tsv] }
test model-tradeoff-attempts {spec/tradeoff_attempts.tsv records three attempts or more, each a trade-off line of spec/models.tsv with a study point, its recorded verdict the claim's on its recorded deltas; the attempts this run holds (in_test yes) read what the record says, within 0.02 dB} {
    set p {}
    set n 0
    foreach a [attempts] {
        set m [dict get $a model]
        if {![dict exists $::model::models $m]} { lappend p "[dict get $a attempt]: no model `$m`"; continue }
        set x [model::get $m]
        if {[dict get $x cases] ne "tradeoff" || [dict get $x point] eq [dict create k - cbase 1 wscale 1]} { lappend p "$m is no study point of the trade-off" }
        incr n
        set dd {}
        foreach fig [dict keys $::model::claim_terms] { dict set dd d_$fig [dict get $a d_$fig] }
        if {[lindex [model::claim $dd] 0] ne [dict get $a claim]} { lappend p "[dict get $a attempt]: recorded [dict get $a claim], its deltas say [lindex [model::claim $dd] 0]" }
        if {$m in $::mnames} {
            foreach fig [concat [dict keys $::model::claim_terms] hd3_ext] {
                set got [mfig $m th_boot sch tt delta d_$fig]
                if {abs($got - [dict get $a d_$fig]) > 0.02} { lappend p "[dict get $a attempt]: d_$fig recorded [dict get $a d_$fig], this run [format %.3f $got]" }
            }
            if {[mfig $m th_boot sch tt delta claim] ne [dict get $a claim]} { lappend p "[dict get $a attempt]: claim recorded [dict get $a claim], this run [mfig $m th_boot sch tt delta claim]" }
            puts [format "   %s (%s): dHD2 %+.2f / %+.2f, dHD3 %+.2f / %+.2f (extended %+.2f), dSNR %+.2f / %+.2f dB: %s" [dict get $a attempt] $m \
                {*}[lmap f {d_hd2 d_hd2_edge d_hd3 d_hd3_edge d_hd3_ext d_snr d_snr_noise claim} { mfig $m th_boot sch tt delta $f }]]
        }
    }
    if {$n < 3} { lappend p "$n attempts recorded, not three" }
    set p
} {}

test model-tradeoff-study {the study point the ledger's model.tradeoff names reproduces the gate-boosting lecture's claim on th_boot's schematic in this run: HD2 +6 dB, HD3 and SNR put within 1 dB on both records} {
    set best [dict get [ledger::line model.tradeoff] best]
    if {![regexp {^(\S+):} $best -> m]} { return "model.tradeoff's best names no study point: $best" }
    if {$m ni $::mnames} { return "$m does not run in make test" }
    set claim [mfig $m th_boot sch tt delta claim]
    set f [lmap x {d_hd2 d_hd3 d_hd2_edge d_hd3_edge d_snr d_snr_noise} { mfig $m th_boot sch tt delta $x }]
    ledger::observe model.tradeoff [expr {$claim eq "holds" ? "met" : "not met"}] [format "%s th_boot sch tt: HD2 %+.2f, HD3 %+.2f (edge %+.2f, %+.2f), SNR %+.2f / %+.2f dB" $m [lindex $f 0] [lindex $f 1] [lindex $f 2] [lindex $f 3] [lindex $f 4] [lindex $f 5]]
    set claim
} holds

# ---- numpy's reading -----------------------------------------------------------------------------------
proc mrecheck {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py [kit::path checker models.py] --runs [kit::bpath models runs] --only $::mnames {*}$args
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
    set out [list "# deliberate test bug: $name, planted on a copy of the kit's models.tsv by tests/models.test (numpy must catch it)"]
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
test model-recheck-faults {numpy catches a kit whose fit swaps r1 and r2, whose prediction is off by 2x (+6.02 dB) and whose r1 has its sign flipped; whose current's term is doubled, whose extended HD3 takes the current's term in the wrong sense, whose extended delta is doubled, whose droop is doubled and whose claim is turned} {
    set r1 [mfig rfit th_boot sch tt dc r1]
    set r2 [mfig rfit th_boot sch tt dc r2]
    # The extended HD3 of (A/2, 4C) at tt with the current's term added to r2 instead of taken from it.
    set fit {}
    foreach k {r1_2d r2_2d rho_i rho_abs rho_vi} { dict set fit $k [mfig rfit th_boot sch tt dc $k] }
    set case a${A1}_c$::model::trade_c
    set d [model::dir tradeoff th_boot sch tt $case]
    set cv [mfig tradeoff th_boot sch tt $case c_vout]
    set term [dict get [model::extended $cv $A1 [expr {2 * acos(-1) * [model::meta $d fin]}] $fit] term]
    set flipped [dict get [model::extended $cv $A1 [expr {2 * acos(-1) * [model::meta $d fin]}] [dict replace $fit r2_2d [expr {[dict get $fit r2_2d] + 2 * $term}]]] hd3]
    set study [lindex [split [dict get [ledger::line model.tradeoff] best] :] 0]
    set res {}
    foreach {name pairs} [list \
        swap [list "rfit th_boot sch tt dc r1" "return $r2" "rfit th_boot sch tt dc r2" "return $r1"] \
        twice [list "hd th_boot sch tt a$A0 hd2_pred" {expr {$v + 20 * log10(2)}}] \
        sign [list "rfit th_boot sch tt dc r1" {expr {-$v}}] \
        rho2x [list "rfit th_boot sch tt dc rho_abs" {expr {2 * $v}}] \
        sense [list "tradeoff th_boot sch tt $case hd3_ext" "return $flipped"] \
        delta2x [list "tradeoff th_boot sch tt delta d_hd3_ext" {expr {2 * $v}}] \
        droop2x [list "tradeoff th_boot sch tt a${A0}_c1 droop" {expr {2 * $v}}] \
        claim [list "$study th_boot sch tt delta claim" {expr {$v eq "holds" ? "stops" : "holds"}}]] {
        lassign [mrecheck --models [planted_tsv $name $pairs]] rc out
        set bad [lmap l [split $out \n] { expr {[regexp {^DISAGREE (.*): } $l -> what] ? [lindex $what end] : [continue]} }]
        lappend res $name $rc [lsort -unique $bad]
    }
    set res
} {swap 1 {r1 r2} twice 1 hd2_pred sign 1 r1 rho2x 1 rho_abs sense 1 hd3_ext delta2x 1 d_hd3_ext droop2x 1 droop claim 1 claim}

# ---- the report and the tables ---------------------------------------------------------------------
test model-report {BUILD/report/models.tsv and models.md hold every model's figures: the fit table, both HD tables with their verdicts, the trade-off's deltas} {
    set md [kit::slurp [kit::bpath report models.md]]
    list [file exists $mtsv] [regexp {## R\(vin\) = R0 \+ r1 v \+ r2 v\^2} $md] [regexp {\(hd\)} $md] [regexp {\(tradeoff\)} $md] \
        [regexp {## The trade-off} $md] [regexp -line {^- th_plain sch tt a0.5 hd2: stops, .*cut-off} $md]
} {1 1 1 1 1 1}

test model-datasheet {the committed datasheet's switch-model section (datasheets/th_boot.md) states the figures this run read, each within numpy's tolerance of the kit's (checker/models.py), its claims the same and its tables the ones its figures give (ds::model_compare)} {
    ds::model_compare $::ds::committed th_boot [ds::model_tol]
} {}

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
    list $rc [string equal "model: unknown model `nosuch` (spec/models.tsv has [dict keys $::model::models])" [string trim $out]]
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

# model.tcl: the model benches (spec/models.tsv): the lectures' switch model against the simulator.
# VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch (slide 42:36) models the switch's
# resistance as R(vin) = R0 + r1 vin + r2 vin^2 and finds the drop across it from i = C dVIN/dt. Lecture 7 of
# the same course, Gate Boosted Switches - 1, turns that drop into HD2 = C A w r1 / 2 and HD3 = C A^2 w r2 / 4
# (slide 13:07), halves A while quadrupling C (HD2 up 6 dB, HD3 and SNR put; slide 24:55), and folds the
# harmonics of fin = 400 kHz at fs = 1 MHz onto 200 kHz (slide 13:07). Each model here is a bench run on
# the blocks' schematics (and on a behavioural model of the fitted switch) that says where the model holds
# and where it stops. No row of spec/rows.tsv: nothing here gates; `scbench model ?NAME?` (make models)
# runs them and writes BUILD/report/models.tsv and models.md; tests/models.test runs them in `make test`;
# checker/models.py reads every figure again from the raw waveforms.
# Runs: BUILD/models/runs/<model>/<block>/<view>/<corner>/<case>/, one folder and one thread a run (kit/pool).

namespace eval model {
    variable models {}    ;# model -> dict (spec/models.tsv)
    variable blocks {}    ;# block -> dict (spec/model_blocks.tsv)
    # The specification's figures: a prediction holds within 3 dB of the FFT; the trade-off's HD3 and SNR
    # stay put within 1 dB, and HD2 rises 20 log10(2) = 6.02 dB within the same 1 dB; A halves, C x4.
    variable hold_db 3.0
    variable trade_db 1.0
    variable trade_a 0.5
    variable trade_c 4
    # The rfit bench: VDS steps +-1 mV about VIN (the central difference's error is (1 mV)^2 R''' / 6, far under
    # the fit's residual), VIN swept in 5 mV steps, 11 .ac points across the fit range at 1 kHz (where the
    # sampling capacitor's current, imaginary, is 1e-5 of the switch's).
    variable dv 1e-3
    variable sweep_step 5e-3
    variable ac_points 11
    variable fac 1e3
    # The two-dimensional route of rfit: the drop across the switch swept over +-5 mV in 0.25 mV steps at each
    # .ac point's VIN. The trade-off's drop peaks near 1 mV (A/2, 4C at tt); the |i| term read over +-2, +-5,
    # +-10 and +-20 mV moves 1.5%, 2.0% and 3.2% from +-2 mV's (th_boot sch tt), R's higher terms in the drop.
    variable ids_dmax 5e-3
    variable ids_step 2.5e-4
    # The switch counts as cut off inside a swing where its resistance rises past 10 x R0.
    variable cutoff_ratio 10.0
    # A polynomial term that moves R by more than 10% of R0 over the swing is no longer a small correction
    # (the sampling-switch lecture, slide 48:11: "R1 V in and R2 V in square ... much smaller than ... R on").
    variable small 0.1
    # The trade-off's claim, term by term (dB): HD2 up 20 log10(2) and HD3 put on the tracking record and on the
    # edge record (the track value at each sampling edge, clocked), SNR put by FFT and by .noise.
    variable claim_terms [dict create hd2 [expr {20 * log10(2)}] hd3 0.0 hd2_edge [expr {20 * log10(2)}] hd3_edge 0.0 snr 0.0 snr_noise 0.0]
    # Every delta a trade-off prints: the claim's, the lecture's and the extended model's predictions, the held
    # samples and the hold phase's own part.
    variable trade_figs {hd2 hd3 hd2_edge hd3_edge snr snr_noise hd2_pred hd3_pred hd2_ext hd3_ext hd2_held hd3_held hd2_ped hd3_ped}
    variable views {sch model}
    variable cases {dc amps tradeoff}
}

# ---- the tables ---------------------------------------------------------------------------------------

proc model::load {{dir {}}} {
    if {$dir eq ""} { set dir $::kit::spec }
    variable models {}
    variable blocks {}
    set f [file join $dir model_blocks.tsv]
    set vcm [spec::cond vcm]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set b [dict get $x block]
        if {![dict exists $::spec::blocks $b]} { spec::refuse $f $n block "unknown block `$b` (spec/blocks.tsv has [dict keys $::spec::blocks])" }
        if {[dict exists $blocks $b]} { spec::refuse $f $n block "`$b` given twice" }
        foreach k {fit_lo fit_hi} { spec::number $f $n $k $x 1 }
        if {!([dict get $x fit_lo] < $vcm && $vcm < [dict get $x fit_hi])} {
            spec::refuse $f $n fit_lo "the fit range [dict get $x fit_lo]..[dict get $x fit_hi] V does not hold Vcm $vcm V"
        }
        foreach a [dict get $x amps] {
            if {![string is double -strict $a] || $a <= 0 || $a >= $vcm} { spec::refuse $f $n amps "`$a` is not an amplitude between 0 and Vcm" }
        }
        if {![llength [dict get $x amps]]} { spec::refuse $f $n amps "no amplitude" }
        foreach k {cs_cell sw_cell} { if {![file readable [kit::path cells [dict get $x $k].spice]]} { spec::refuse $f $n $k "no cells/[dict get $x $k].spice" } }
        dict set blocks $b $x
    }
    set f [file join $dir models.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set m [dict get $x model]
        if {[dict exists $models $m]} { spec::refuse $f $n model "`$m` given twice" }
        set be [dict get $x bench]
        foreach ext {cir tcl} { if {![file readable [kit::path benches $be.$ext]]} { spec::refuse $f $n bench "no benches/$be.$ext" } }
        foreach b [dict get $x blocks] { if {![dict exists $blocks $b]} { spec::refuse $f $n blocks "`$b` has no line in model_blocks.tsv" } }
        foreach v [dict get $x views] { if {$v ni $::model::views} { spec::refuse $f $n views "`$v` is none of $::model::views" } }
        foreach c [dict get $x corners] { if {$c ni [spec::corner_names]} { spec::refuse $f $n corners "unknown corner `$c` (spec/corners.tsv has [spec::corner_names])" } }
        if {[dict get $x cases] ni $::model::cases} { spec::refuse $f $n cases "`[dict get $x cases]` is none of $::model::cases" }
        dict set x point [model::point_parse $f $n [dict get $x point] [dict get $x cases]]
        if {[dict get $x in_test] ni {yes no}} { spec::refuse $f $n in_test "`[dict get $x in_test]` is neither yes nor no" }
        dict set models $m $x
    }
    foreach m {rfit hd tradeoff} { if {![dict exists $models $m]} { spec::refuse $f - model "no model `$m`" } }
}

# A model line's study point (spec/models.tsv, column `point`): `-`, or KEY=VALUE words: k (the tone's bin of the
# N-sample record, prime to N), cbase (the (A, C) point's capacitance as a factor of the block's: a quarter, a
# half, 1, 2 ...; the (A/2, 4C) point takes trade_c times it), wscale (the sampling switch's active fets
# widened by this factor in a bench-side copy). Returns a dict with every key, defaults filled in.
proc model::point_parse {f n text cases} {
    set out [dict create k - cbase 1 wscale 1]
    if {$text eq "-"} { return $out }
    foreach w $text {
        if {![regexp {^([a-z]+)=(\S+)$} $w -> k v] || $k ni {k cbase wscale}} { spec::refuse $f $n point "`$w` is not k=BIN, cbase=FACTOR or wscale=FACTOR" }
        if {$k eq "k"} {
            if {![string is integer -strict $v] || $v < 1} { spec::refuse $f $n point "k `$v` is not a whole tone bin" }
        } elseif {![string is double -strict $v] || $v <= 0} { spec::refuse $f $n point "$k `$v` is not a positive factor" }
        dict set out $k $v
    }
    if {$cases ne "tradeoff" && ([dict get $out k] ne "-" || [dict get $out cbase] != 1)} { spec::refuse $f $n point "k and cbase move the trade-off's points: cases `$cases` runs none" }
    return $out
}

# The fit a model's runs use on BLOCK: the rfit case of its switch (dc, or dc_wF for a widened copy).
proc model::fit_case {wscale} { expr {$wscale == 1 ? "dc" : "dc_w[format %g $wscale]"} }

# The trade-off's two runs of a model line's point: {case params} of (A, C) and of (A/2, 4C).
proc model::trade_runs {point} {
    set a [expr {[spec::cond tone_vpp] / 2.0}]
    set a2 [expr {$a * $::model::trade_a}]
    set cb [dict get $point cbase]
    set c2 [expr {$cb * $::model::trade_c}]
    set extra [dict create wscale [dict get $point wscale]]
    if {[dict get $point k] ne "-"} { dict set extra k [dict get $point k] }
    list [list [format "a%g_c%g" $a $cb] [dict merge $extra [dict create amp $a cfactor $cb noise 1]]] \
        [list [format "a%g_c%g" $a2 $c2] [dict merge $extra [dict create amp $a2 cfactor $c2 noise 1]]]
}

proc model::get {m} {
    if {![dict exists $::model::models $m]} { kit::die "model: unknown model `$m` (spec/models.tsv has [dict keys $::model::models])" }
    dict get $::model::models $m
}
proc model::block {b} { dict get $::model::blocks $b }
# The models `make test` runs (spec/models.tsv, in_test yes); `make models` runs every line.
proc model::test_names {} { lmap m [dict keys $::model::models] { expr {[dict get $::model::models $m in_test] eq "yes" ? $m : [continue]} } }
proc model::range {n} { set out {}; for {set i 0} {$i < $n} {incr i} { lappend out $i }; return $out }

# ---- arithmetic ---------------------------------------------------------------------------------------

# Least squares of Y = c0 + c1 X + c2 X^2: {{c0 c1 c2} {rms worst}} (residuals in Y's unit). Normal
# equations in X scaled to its largest magnitude, solved by Gaussian elimination with pivoting.
proc model::fit {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} { kit::die "model: a quadratic fit needs three points or more" }
    set s [tcl::mathfunc::max {*}[lmap x $xs { expr {abs($x)} }]]
    if {$s <= 0} { kit::die "model: the fit's points all sit at Vcm" }
    set A {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}}
    foreach x $xs y $ys {
        set u [expr {$x / $s}]
        set p [list 1.0 $u [expr {$u * $u}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} { lset A $i $j [expr {[lindex $A $i $j] + [lindex $p $i] * [lindex $p $j]}] }
            lset A $i 3 [expr {[lindex $A $i 3] + [lindex $p $i] * $y}]
        }
    }
    for {set c 0} {$c < 3} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} { if {abs([lindex $A $r $c]) > abs([lindex $A $piv $c])} { set piv $r } }
        set tmp [lindex $A $c]; lset A $c [lindex $A $piv]; lset A $piv $tmp
        set d [lindex $A $c $c]
        if {$d == 0} { kit::die "model: the fit is singular" }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / $d}]
            for {set j $c} {$j < 4} {incr j} { lset A $r $j [expr {[lindex $A $r $j] - $f * [lindex $A $c $j]}] }
        }
    }
    set c0 [expr {[lindex $A 0 3] / [lindex $A 0 0]}]
    set c1 [expr {[lindex $A 1 3] / [lindex $A 1 1] / $s}]
    set c2 [expr {[lindex $A 2 3] / [lindex $A 2 2] / $s / $s}]
    set sq 0.0; set worst 0.0
    foreach x $xs y $ys {
        set e [expr {$y - ($c0 + $c1 * $x + $c2 * $x * $x)}]
        set sq [expr {$sq + $e * $e}]
        set worst [expr {max($worst, abs($e))}]
    }
    list [list $c0 $c1 $c2] [list [expr {sqrt($sq / [llength $xs])}] $worst]
}

# Y at X on a table {{x y} ...} sorted by x, linear between points (the ends held).
proc model::interp {rows x} {
    set prev {}
    foreach r $rows {
        lassign $r a b
        if {$x <= $a} {
            if {$prev eq ""} { return $b }
            lassign $prev a0 b0
            return [expr {$b0 + ($b - $b0) * ($x - $a0) / ($a - $a0)}]
        }
        set prev $r
    }
    lindex $rows end 1
}

# Least squares of Y on the columns COLS (a list of equally long lists): {{c0 c1 ...} rms}. Each column is
# scaled to its largest magnitude, then the normal equations are solved by Gaussian elimination with pivoting.
proc model::lstsq {cols ys} {
    set m [llength $cols]
    set n [llength $ys]
    if {$n < $m} { kit::die "model: a least-squares fit of $m terms needs $m points or more, not $n" }
    set sc {}
    foreach c $cols {
        if {[llength $c] != $n} { kit::die "model: a fit's column holds [llength $c] points, not $n" }
        set s [tcl::mathfunc::max {*}[lmap x $c { expr {abs($x)} }]]
        if {$s <= 0} { kit::die "model: a term of the fit is 0 at every point" }
        lappend sc $s
    }
    set A {}
    for {set i 0} {$i < $m} {incr i} { lappend A [lrepeat [expr {$m + 1}] 0.0] }
    for {set p 0} {$p < $n} {incr p} {
        set row [lmap c $cols s $sc { expr {[lindex $c $p] / $s} }]
        set y [lindex $ys $p]
        for {set i 0} {$i < $m} {incr i} {
            set ri [lindex $row $i]
            for {set j $i} {$j < $m} {incr j} { lset A $i $j [expr {[lindex $A $i $j] + $ri * [lindex $row $j]}] }
            lset A $i $m [expr {[lindex $A $i $m] + $ri * $y}]
        }
    }
    for {set i 0} {$i < $m} {incr i} { for {set j 0} {$j < $i} {incr j} { lset A $i $j [lindex $A $j $i] } }
    for {set c 0} {$c < $m} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} { if {abs([lindex $A $r $c]) > abs([lindex $A $piv $c])} { set piv $r } }
        set tmp [lindex $A $c]; lset A $c [lindex $A $piv]; lset A $piv $tmp
        set d [lindex $A $c $c]
        if {$d == 0} { kit::die "model: the fit is singular" }
        for {set r 0} {$r < $m} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / $d}]
            if {$f == 0} continue
            for {set j $c} {$j <= $m} {incr j} { lset A $r $j [expr {[lindex $A $r $j] - $f * [lindex $A $c $j]}] }
        }
    }
    set coef {}
    for {set i 0} {$i < $m} {incr i} { lappend coef [expr {[lindex $A $i $m] / [lindex $A $i $i] / [lindex $sc $i]}] }
    set sq 0.0
    for {set p 0} {$p < $n} {incr p} {
        set e [lindex $ys $p]
        foreach c $cols k $coef { set e [expr {$e - $k * [lindex $c $p]}] }
        set sq [expr {$sq + $e * $e}]
    }
    list $coef [expr {sqrt($sq / $n)}]
}

# A `wrdata` file (wr_singlescale, wr_vecnames): {{x y} ...}.
proc model::wrdata {f} {
    if {![file readable $f]} { kit::die "model: no $f" }
    set out {}
    foreach l [lrange [split [string trim [kit::slurp $f]] \n] 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 2} continue
        lappend out [lrange $w 0 1]
    }
    return $out
}

# The signed r1, r2 a record X at instants T implies for a tone of amplitude AMP at W on C: the
# sampling-switch lecture's drop C A w cos(wt) (R0 + r1 A sin + r2 A^2 sin^2) leaves VOUT with
# -C A^2 w r1/2 sin(2wt) + C A^3 w r2/4 cos(3wt).
# The record is coherent, so its projections on sin(2wt) and cos(3wt) at the instants are those amplitudes.
proc model::signed {x ts w amp c} {
    set N [llength $x]
    set a2 0.0; set a3 0.0
    foreach v $x t $ts {
        set a2 [expr {$a2 + $v * sin(2 * $w * $t)}]
        set a3 [expr {$a3 + $v * cos(3 * $w * $t)}]
    }
    set a2 [expr {2.0 * $a2 / $N}]
    set a3 [expr {2.0 * $a3 / $N}]
    list [expr {-2.0 * $a2 / ($c * $amp ** 2 * $w)}] [expr {4.0 * $a3 / ($c * $amp ** 3 * $w)}]
}

# The gate-boosting lecture's predictions, dBc: HD2 = C A w |r1| / 2, HD3 = C A^2 w |r2| / 4.
proc model::predict {c amp w r1 r2} {
    list [expr {20 * log10(max($c * $amp * $w * abs($r1) / 2.0, 1e-300))}] [expr {20 * log10(max($c * $amp ** 2 * $w * abs($r2) / 4.0, 1e-300))}]
}

# ---- netlists the benches run -------------------------------------------------------------------------

# The block's schematic with FACTOR times the sampling capacitor and its switch's active fets WSCALE times as
# wide: a copy of cells/*.spice under BUILD/models/netlists/<block>_c<FACTOR>_w<WSCALE>/. In the block's cs_cell
# the MiM units whose plates differ (a dummy has both on one net) become FACTOR times as many (repeated, or the
# first ones kept: FACTOR times their count must be whole); in its sw_cell every fet whose drain and source
# differ (a dummy has both on one net) takes WSCALE times its w. Refused unless the copy holds FACTOR x the
# capacitance on VOUT of the original (kit/netlist.tcl reads both) and WSCALE x its switch's active width.
proc model::scaled_netlist {block factor {wscale 1}} {
    set orig [spec::netlist $block sch]
    if {$factor == 1 && $wscale == 1} { return $orig }
    set dir [kit::bpath models netlists [format "%s_c%g_w%g" $block $factor $wscale]]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory [file dirname $orig] *.spice] { file copy $f $dir }
    set x [model::block $block]
    if {$factor != 1} {
        set f [file join $dir [dict get $x cs_cell].spice]
        set lines [split [kit::slurp $f] \n]
        set active {}
        foreach l $lines {
            set w [regexp -all -inline {\S+} $l]
            if {[string match -nocase x* [lindex $w 0]] && [string equal -nocase [lindex $w 3] $::netlist::mim_model] && ![string equal -nocase [lindex $w 1] [lindex $w 2]]} { lappend active $l }
        }
        set n [expr {$factor * [llength $active]}]
        if {![llength $active] || abs($n - round($n)) > 1e-9 || round($n) < 1} { kit::die "model: [dict get $x cs_cell] holds [llength $active] active MiM units: $factor times as many is not a whole number of units" }
        set n [expr {int(round($n))}]
        set units {}
        for {set i 0} {$i < $n} {incr i} {
            set w [regexp -all -inline {\S+} [lindex $active [expr {$i % [llength $active]}]]]
            set rep [expr {$i / [llength $active]}]
            lappend units [join [lreplace $w 0 0 [expr {$rep ? "[lindex $w 0]_[expr {$rep + 1}]" : [lindex $w 0]}]]]
        }
        set out {}
        set placed 0
        foreach l $lines {
            if {$l in $active} {
                if {!$placed} { lappend out {*}$units; set placed 1 }
                continue
            }
            lappend out $l
        }
        kit::spit $f "* bench-side copy: the active MiM units made $n from [llength $active] (kit/model.tcl)\n[join $out \n]"
    }
    if {$wscale != 1} {
        set f [file join $dir [dict get $x sw_cell].spice]
        set out {}
        set wide 0
        foreach l [split [kit::slurp $f] \n] {
            set w [regexp -all -inline {\S+} $l]
            if {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6 && ![string equal -nocase [lindex $w 1] [lindex $w 3]] && [regexp -nocase {^sky130_fd_pr__[np]fet} [lindex $w 5]]} {
                set i [lsearch -nocase -regexp $w {^w=}]
                if {$i < 0} { kit::die "model: [dict get $x sw_cell]: `$l` has no w=" }
                lset w $i "w=[format %.6g [expr {[netlist::value [string range [lindex $w $i] 2 end]] * $wscale}]]"
                set l [join $w]
                incr wide
            }
            lappend out $l
        }
        if {!$wide} { kit::die "model: [dict get $x sw_cell] holds no active fet to widen" }
        kit::spit $f "* bench-side copy: the $wide active fets $wscale times as wide (kit/model.tcl)\n[join $out \n]"
    }
    set nets $::stress::bench_nets
    set c0 [dict get [netlist::cap_on $orig $block $nets vout] c]
    set c1 [dict get [netlist::cap_on [file join $dir [file tail $orig]] $block $nets vout] c]
    if {abs($c1 / ($factor * $c0) - 1) > 1e-9} { kit::die "model: the copy of $block with $factor x its sampling capacitor holds [kit::eng $c1 4]F on VOUT, not $factor x [kit::eng $c0 4]F" }
    file join $dir [file tail $orig]
}

# The lecture's model of BLOCK's switch at CORNER as a block of its own (pins VDD VSS CLK VIN VOUT), from the
# rfit figures FIT: R0 as a resistor (its thermal noise makes .noise read kT/C), in series with a noiseless
# behavioural drop i (r1 v + r2 v^2), v = V(VIN) - Vcm; an ideal switch clocked as the blocks (1000/R0 siemens
# while CLK is above VDD/2, as benches/th_ideal.spice); an ideal capacitor of FACTOR x the block's C on VOUT.
proc model::model_netlist {block corner factor fit} {
    set c [expr {$factor * [dict get [netlist::cap_on [spec::netlist $block sch] $block $::stress::bench_nets vout] c]}]
    set vdd [dict get [spec::corner $corner] vdd_v]
    lassign [lmap k {r0 r1 r2} { dict get $fit $k }] r0 r1 r2
    set vcm [spec::cond vcm]
    set f [kit::bpath models netlists [format "model_%s_%s_c%g_r%.6g.spice" $block $corner $factor $r0]]
    kit::spit $f [join [list \
        "* th_model: the sampling-switch lecture's model of $block at $corner (kit/model.tcl, from the rfit bench), bench-side only:" \
        "* R(v) = [format %.6g $r0] + [format %.6g $r1] v + [format %.6g $r2] v^2 ohm, v = V(VIN) - [format %g $vcm] V; an ideal clocked switch;" \
        "* an ideal capacitor of $factor x $block's capacitance on VOUT." \
        ".subckt th_model VDD VSS CLK VIN VOUT" \
        "RM VIN N1 [format %.9g $r0]" \
        "VSEN N1 N2 0" \
        "BNL N2 N3 V = i(VSEN) * ([format %.9g $r1] * (V(VIN,VSS) - $vcm) + [format %.9g $r2] * (V(VIN,VSS) - $vcm)^2)" \
        "BSW N3 VOUT I = V(N3,VOUT) * (1e-15 + ([format %.9g [expr {1e3 / $r0}]]) * 0.5 * (1 + tanh((V(CLK,VSS) - [expr {$vdd / 2.0}]) / 0.005)))" \
        "C1 VOUT VSS [format %.9g $c]" \
        ".ends th_model" ""] \n]
    return $f
}

# ---- runs ---------------------------------------------------------------------------------------------

proc model::dir {m block view corner case} { kit::bpath models runs $m $block $view $corner $case }

# Write the deck of one run (as bench::write does for a row's bench, on the model's own netlist and fields).
# PARAMS: the case's fields (amp, cfactor, noise) that the bench's `deck` reads from its context.
proc model::write {m block view corner case params {fit {}}} {
    set be [dict get [model::get $m] bench]
    bench::load $be
    set dir [model::dir $m $block $view $corner $case]
    file delete -force $dir
    file mkdir $dir
    set b [spec::block $block]
    set co [spec::corner $corner]
    set cf [expr {[dict exists $params cfactor] ? [dict get $params cfactor] : 1}]
    set ws [expr {[dict exists $params wscale] ? [dict get $params wscale] : 1}]
    if {$view eq "model"} {
        set netlist [model::model_netlist $block $corner $cf $fit]
        set subckt th_model
        set libline "* the lecture's switch model: no device models"
        set gate -
        set hold no
    } else {
        set netlist [model::scaled_netlist $block $cf $ws]
        set subckt $block
        # Filled in once the deck is written (pdk::models_for: the mirror of the fets it names).
        set libline @MODELS@
        set gate [dict get $b gate]
        set hold [dict get $b hold]
    }
    set temp [dict get $co temp_c]
    set vdd [dict get $co vdd_v]
    set vcm [spec::cond vcm]
    set ctx [dict merge [dict create block $block view $view corner $corner bench $be dir $dir netlist $netlist subckt $subckt \
        vdd $vdd vcm $vcm temp $temp gate $gate hold $hold rows {} model $m case $case noise 0] $params]
    set map [list @LIBLINE@ $libline @NETLIST@ $netlist @SUBCKT@ $subckt @TEMP@ $temp @VDD@ $vdd @VCM@ $vcm \
        @RELTOL@ [bench::setting reltol] @MAXSTEP@ [bench::setting maxstep] {*}[bench::clock_map $vdd] \
        @HOLD@ [bench::hold_lines $ctx] @TRACK@ [bench::track_lines $ctx]]
    lassign [::benches::${be}::deck $ctx] more moremeta
    foreach {k v} $more { set i [lsearch -exact $map $k]; if {$i >= 0 && $i % 2 == 0} { lset map [expr {$i + 1}] $v } else { lappend map $k $v } }
    set meta [dict merge [dict create model $m block $block view $view corner $corner case $case bench $be netlist $netlist \
        vdd $vdd vcm $vcm temp $temp gate $gate hold $hold cfactor $cf wscale $ws] $moremeta]
    set deck [string map $map [kit::slurp [kit::path benches $be.cir]]]
    if {$libline eq "@MODELS@"} {
        lassign [pdk::lib_of [dict get $co lib] [pdk::models_for [list $netlist] [list [string map {@MODELS@ {}} $deck]] $dir]] libfile section
        set deck [string map [list @MODELS@ ".lib \"$libfile\" $section"] $deck]
    }
    if {[regexp {@[A-Z0-9_]+@} $deck tok]} { kit::die "model: $be.cir keeps an unfilled $tok" }
    kit::spit [file join $dir deck.cir] $deck
    kit::spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set fh [open [file join $dir meta.tsv] w]
    puts $fh "# key\tvalue"
    dict for {k v} $meta { puts $fh "$k\t$v" }
    close $fh
    return $dir
}

# The runs of the models NAMES (default all), in two stages: the fits first (rfit at every block, corner and
# switch width a model needs), then the runs that use them. Each run {model block view corner case params}.
proc model::plan {{names {}}} {
    if {![llength $names]} { set names [dict keys $::model::models] }
    set fits {}; set rest {}
    foreach m $names {
        set x [model::get $m]
        set pt [dict get $x point]
        set ws [dict get $pt wscale]
        foreach b [dict get $x blocks] {
            foreach c [dict get $x corners] {
                if {[list $b $c $ws] ni $fits} { lappend fits [list $b $c $ws] }
                foreach v [dict get $x views] {
                    switch -- [dict get $x cases] {
                        dc {}
                        amps { foreach a [dict get [model::block $b] amps] { lappend rest [list $m $b $v $c a$a [dict create amp $a wscale $ws]] } }
                        tradeoff { foreach r [model::trade_runs $pt] { lappend rest [list $m $b $v $c {*}$r] } }
                    }
                }
            }
        }
    }
    list [lmap f $fits { lassign $f b c ws; list rfit $b sch $c [model::fit_case $ws] [dict merge [model::rfit_params $b] [dict create wscale $ws]] }] $rest
}

# The rfit bench's fields for BLOCK: its fit range, and a sweep across the widest swing its benches run.
proc model::rfit_params {block} {
    set x [model::block $block]
    set span [tcl::mathfunc::max [expr {[spec::cond tone_vpp] / 2.0}] {*}[dict get $x amps]]
    dict create fit_lo [dict get $x fit_lo] fit_hi [dict get $x fit_hi] sweep_span $span sweep_step $::model::sweep_step \
        dv $::model::dv ac_points $::model::ac_points fac $::model::fac ids_dmax $::model::ids_dmax ids_step $::model::ids_step
}

# The key of a run's fit: block, corner and the rfit case of its switch width.
proc model::fit_key {b c params} { return "$b,$c,[model::fit_case [expr {[dict exists $params wscale] ? [dict get $params wscale] : 1}]]" }

# Write, run and parse a list of runs; FITS: fit key -> figures of its rfit run (for the model view).
proc model::run_stage {runs fits} {
    set dirs {}
    foreach r $runs {
        lassign $r m b v c case params
        set k [model::fit_key $b $c $params]
        set fit [expr {[dict exists $fits $k] ? [dict get $fits $k] : {}}]
        if {$v eq "model" && $fit eq ""} { kit::die "model: no fit of $b at $c for its model view" }
        lappend dirs [model::write $m $b $v $c $case $params $fit]
    }
    set failed [pool::run $dirs]
    if {[llength $failed]} { kit::die "model: [llength $failed] of [llength $dirs] ngspice runs failed: [join [lmap d $failed { bench::failure $d }] {; }]" }
    set out {}
    foreach r $runs d $dirs {
        set f {}
        foreach x [bench::parse $d] { dict set f [lindex $x 0] [lindex $x 1] }
        lappend out [list {*}[lrange $r 0 4] $d $f [lindex $r 5]]
    }
    return $out
}

# Run the models NAMES (default all): returns the figures, {{model block view corner case figure value unit
# note} ...}, and writes BUILD/report/models.tsv and models.md.
proc model::run {{names {}}} {
    lassign [model::plan $names] stage1 stage2
    # The gate the model benches probe is the switch's gate in each view's circuit (bench::gate_check), as for sim.
    set seen {}
    foreach r [concat $stage1 $stage2] {
        lassign $r - b v
        if {$v ni [spec::view_names] || [list $b $v] in $seen} continue
        lappend seen [list $b $v]
        bench::gate_check $b [list $v]
    }
    set t [clock milliseconds]
    set done1 [model::run_stage $stage1 {}]
    set fits {}
    foreach r $done1 {
        lassign $r m b v c case d f params
        set k [model::fit_key $b $c $params]
        dict set fits $k $f; dict set fits $k,dir $d
    }
    set done2 [model::run_stage $stage2 $fits]
    set n [expr {[llength $stage1] + [llength $stage2]}]
    set lines [model::figures [concat $done1 $done2] $fits $names]
    model::report $lines
    puts [format "models: %d ngspice runs on %d workers in %.1f s" $n [pool::workers] [expr {([clock milliseconds] - $t) / 1000.0}]]
    return $lines
}

# Every figure of the runs, with the predictions, verdicts and the trade-off's deltas the kit derives.
proc model::figures {done fits names} {
    if {![llength $names]} { set names [dict keys $::model::models] }
    set lines {}
    set byrun {}
    foreach r $done {
        lassign $r m b v c case d f params
        set res [kit::read_tsv [file join $d result.tsv]]
        foreach x $res { lappend lines [list $m $b $v $c $case [dict get $x row] [dict get $x value] [dict get $x unit] [dict get $x note]] }
        if {$m eq "rfit"} continue
        dict set byrun $m,$b,$v,$c,$case $f
        # The prediction, with the fit of the block's switch at this corner and the run's own C on VOUT.
        set k [model::fit_key $b $c $params]
        set fit [dict get $fits $k]
        set amp [model::meta $d amp]
        set w [expr {2 * acos(-1) * [model::meta $d fin]}]
        set cv [dict get $f c_vout]
        lassign [model::predict $cv $amp $w [dict get $fit r1] [dict get $fit r2]] p2 p3
        set src "rfit, $b sch $c[expr {[lindex [split $k ,] 2] ne "dc" ? ", switch [lindex [split $k ,] 2]" : ""}]"
        lappend lines [list $m $b $v $c $case hd2_pred $p2 dBc "C A w |r1| / 2: C [kit::eng $cv 4]F, A $amp V, w [format %.6g $w] rad/s, r1 [format %.4g [dict get $fit r1]] ohm/V ($src)"] \
            [list $m $b $v $c $case hd3_pred $p3 dBc "C A^2 w |r2| / 4: r2 [format %.4g [dict get $fit r2]] ohm/V2"]
        # The model view's switch is the lecture's R(v) itself: no term in the current.
        set e [model::extended $cv $amp $w [expr {$v eq "model" ? [dict merge $fit [dict create r1_2d [dict get $fit r1] r2_2d [dict get $fit r2] rho_i 0.0 rho_abs 0.0 rho_vi 0.0]] : $fit}]]
        set src [expr {$v eq "model" ? "the model view's R(v): no term in the current" : "the two-dimensional fit ($src)"}]
        lappend lines [list $m $b $v $c $case hd2_ext [dict get $e hd2] dBc "C A w / 2 |r1 + j rho_i C w|, $src"] \
            [list $m $b $v $c $case hd3_ext [dict get $e hd3] dBc [format "C A^2 w / 4 |r2_ext + j rho_vi C w|: the current's term %.4g ohm/V2 on r2 %.4g" [dict get $e term] [dict get $fit r2_2d]]] \
            [list $m $b $v $c $case r2_ext [dict get $e r2] ohm/V2 "r2 - 32 / (15 pi) rho_abs C w / A: the record's r2 as the extended model predicts it"]
        foreach {fig pred eff coef route} [list hd2 $p2 r1_eff r1 track hd3 $p3 r2_eff r2 track hd2_held $p2 r1_held r1 held hd3_held $p3 r2_held r2 held] {
            lassign [model::verdict $fig [dict get $f $fig] $pred [dict get $f $eff] [dict get $fit $coef] $amp $fit [dict get $fits $k,dir] $f $v] verdict why
            lappend lines [list $m $b $v $c $case holds_$fig $verdict - $why]
        }
    }
    # The trade-off: (A/2, 4C) against (A, C), per block, view and corner of each trade-off line.
    foreach m $names {
        set x [model::get $m]
        if {[dict get $x cases] ne "tradeoff"} continue
        lassign [model::trade_runs [dict get $x point]] r0 r1
        foreach b [dict get $x blocks] { foreach v [dict get $x views] { foreach c [dict get $x corners] {
            set f0 [dict get $byrun $m,$b,$v,$c,[lindex $r0 0]]; set f1 [dict get $byrun $m,$b,$v,$c,[lindex $r1 0]]
            set l0 [lmap l $lines { expr {[lrange $l 0 4] eq [list $m $b $v $c [lindex $r0 0]] ? $l : [continue]} }]
            set l1 [lmap l $lines { expr {[lrange $l 0 4] eq [list $m $b $v $c [lindex $r1 0]] ? $l : [continue]} }]
            # The predictions are the kit's lines of each run, not the bench's figures.
            foreach l $l0 { if {[lindex $l 5] in {hd2_pred hd3_pred hd2_ext hd3_ext}} { dict set f0 [lindex $l 5] [lindex $l 6] } }
            foreach l $l1 { if {[lindex $l 5] in {hd2_pred hd3_pred hd2_ext hd3_ext}} { dict set f1 [lindex $l 5] [lindex $l 6] } }
            set dd {}
            foreach fig $::model::trade_figs {
                dict set dd d_$fig [expr {[dict get $f1 $fig] - [dict get $f0 $fig]}]
                lappend lines [list $m $b $v $c delta d_$fig [dict get $dd d_$fig] dB [model::delta_note $fig]]
            }
            lassign [model::claim $dd] verdict why
            set fk [model::fit_key $b $c [lindex $r0 1]]
            set eff [format "the tracking records imply r2 %.4g -> %.4g ohm/V2, the edge records %.4g -> %.4g, the extended model %.4g -> %.4g (the fit: %.4g)" \
                [dict get $f0 r2_eff] [dict get $f1 r2_eff] [dict get $f0 r2_edge] [dict get $f1 r2_edge] \
                [model::find $l0 $m $b $v $c [lindex $r0 0] r2_ext] [model::find $l1 $m $b $v $c [lindex $r1 0] r2_ext] [dict get $fits $fk r2]]
            if {[dict exists $f0 droop]} { append eff [format "; the gate droops %.2f and %.2f mV over the tracking records" [expr {1e3 * [dict get $f0 droop]}] [expr {1e3 * [dict get $f1 droop]}]] }
            lappend lines [list $m $b $v $c delta claim $verdict - "$why; $eff"]
        } } }
    }
    return $lines
}

# The extended model of the switch: the sampling-switch lecture's R(v) with the terms the current adds, from the
# two-dimensional fit FIT (rfit: R(v, i) = R0 + r1 v + r2 v^2 + rho_i i + rho_abs |i| + rho_vi v i + rho_vabs
# v |i|), for a tone of amplitude A at W on C. With v = A sin wt and i = C A w cos wt the drop i R(v, i) carries
#   at 2w: (C A w / 2) r1 in sin 2wt (the lecture's) and (C A w / 2) rho_i C w in cos 2wt (i^2 rho_i);
#   at 3w: -(C A^2 w / 4) r2 in cos 3wt (the lecture's), +(8 / (15 pi)) rho_abs (C A w)^2 in cos 3wt (i |i|
#          rho_abs: cos x |cos x| = (8 / (3 pi)) cos x + (8 / (15 pi)) cos 3x - ...), and (C A^2 w / 4) rho_vi C w
#          in sin 3wt (v i^2 rho_vi);
# rho_vabs's v i |i| is even (2w, 4w, ...) and under a thousandth of r1's part. Against A:
#   HD2 = (C A w / 2) |r1 + j rho_i C w|,  HD3 = (C A^2 w / 4) |r2_ext + j rho_vi C w|,
#   r2_ext = r2 - (32 / (15 pi)) rho_abs C w / A.
# The lecture's trade-off keeps C A^2 and scales C A by 2, so it moves HD2 by 6 dB and HD3 not at all; the
# current's term C w / A grows 8 times from (A, C) to (A/2, 4C). Returns hd2, hd3 (dBc), r2 (r2_ext), term.
proc model::extended {c amp w fit} {
    foreach k {r1_2d r2_2d rho_i rho_abs rho_vi} { if {![dict exists $fit $k]} { kit::die "model: the fit has no $k (the two-dimensional route of rfit)" } }
    set cw [expr {$c * $w}]
    set term [expr {32.0 / (15 * acos(-1)) * [dict get $fit rho_abs] * $cw / $amp}]
    set r2 [expr {[dict get $fit r2_2d] - $term}]
    set h2 [expr {$c * $amp * $w / 2.0 * hypot([dict get $fit r1_2d], [dict get $fit rho_i] * $cw)}]
    set h3 [expr {$c * $amp ** 2 * $w / 4.0 * hypot($r2, [dict get $fit rho_vi] * $cw)}]
    dict create hd2 [expr {20 * log10(max($h2, 1e-300))}] hd3 [expr {20 * log10(max($h3, 1e-300))}] r2 $r2 term $term
}

# What a trade-off delta of FIG says.
proc model::delta_note {fig} {
    if {[dict exists $::model::claim_terms $fig]} { return [format "the gate-boosting lecture: %+.2f dB, within %g dB" [dict get $::model::claim_terms $fig] $::model::trade_db] }
    switch -glob -- $fig {
        *_pred { return "the lecture's prediction moves so (C A w |r1| / 2, C A^2 w |r2| / 4)" }
        *_ext { return "the extended model (the two-dimensional fit) predicts it so" }
        *_ped { return "printed: what the hold phase's own part does" }
        *_held { return "printed: what the held samples do" }
    }
    return printed
}

# The trade-off's claim on the deltas DD (a dict d_FIG -> dB): each term of claim_terms within trade_db of its
# value. Returns {holds why} or {stops why}, why naming every term past it.
proc model::claim {dd} {
    set p {}
    dict for {fig want} $::model::claim_terms {
        if {![dict exists $dd d_$fig] || ![string is double -strict [dict get $dd d_$fig]]} { kit::die "model: the trade-off has no number for d_$fig" }
        set x [dict get $dd d_$fig]
        if {abs($x - $want) > $::model::trade_db} { lappend p [format "d_%s %+.2f dB, not %+.2f" $fig $x $want] }
    }
    if {[llength $p]} { return [list stops [join $p {; }]] }
    list holds "HD2 up 6 dB, HD3 and SNR put within $::model::trade_db dB (the tracking and the edge records, SNR by FFT and by .noise)"
}

proc model::meta {dir key} {
    foreach r [kit::read_tsv [file join $dir meta.tsv]] { if {[dict get $r key] eq $key} { return [dict get $r value] } }
    kit::die "model: no `$key` in [file join $dir meta.tsv]"
}

# Whether a measured harmonic FIG (dBc) holds the prediction PRED (dBc): within hold_db, and the signed
# coefficient the record implies (EFF) of the fit's sign (COEF). When it does not, why: the switch cut off
# inside the swing (the rfit sweep in FITDIR), a polynomial term no longer small against R0, or, for the held
# samples, the hold phase when its own part (held minus the track value at the falling edge, read by the hd
# bench) comes within hold_db of the prediction or above it.
proc model::verdict {fig meas pred eff coef amp fit fitdir f view} {
    set err [expr {$meas - $pred}]
    set sign [expr {$eff * $coef > 0}]
    if {abs($err) <= $::model::hold_db && $sign} { return [list holds [format "%+.2f dB from the prediction" $err]] }
    set what [format "%+.2f dB from the prediction%s" $err [expr {$sign ? "" : ", the sign of [expr {[string match hd2* $fig] ? {r1} : {r2}}] opposite the fit's"}]]
    set vcm [spec::cond vcm]
    set rows [lmap r [kit::read_tsv [file join $fitdir rdc.tsv]] { list [dict get $r vin] [dict get $r r] }]
    set rmax 0.0
    foreach r $rows { lassign $r v rr; if {abs($v - $vcm) <= $amp + 1e-9} { set rmax [expr {max($rmax, $rr)}] } }
    set r0 [dict get $fit r0]
    if {$rmax > $::model::cutoff_ratio * $r0} {
        return [list stops "$what: cut-off, R reaches [kit::eng $rmax]ohm ([format %.3g [expr {$rmax / $r0}]] x R0) inside the swing, where no polynomial holds"]
    }
    set t1 [expr {abs([dict get $fit r1]) * $amp / $r0}]
    set t2 [expr {abs([dict get $fit r2]) * $amp ** 2 / $r0}]
    if {$t1 > $::model::small || $t2 > $::model::small} {
        return [list stops [format "%s: r1 A and r2 A^2 are %.0f%% and %.0f%% of R0, no longer small (higher-order terms)" $what [expr {100 * $t1}] [expr {100 * $t2}]]]
    }
    set floor [dict get $f [expr {[string match *_held $fig] ? "floor_held" : "floor_track"}]]
    if {$pred <= $floor + $::model::hold_db} {
        return [list stops [format "%s: the prediction sits within %g dB of the record's floor (its largest other bin, %.1f dBc): the record cannot tell it" $what $::model::hold_db $floor]]
    }
    if {[string match *_held $fig]} {
        set ped [dict get $f [string range $fig 0 2]_ped]
        if {$ped > $pred - $::model::hold_db} {
            return [list stops [format "%s: the hold phase: held minus the track value at the falling edge (charge injection, the signal-dependent turn-off) reads %.1f dBc, the tracking record %.1f dBc" $what $ped [dict get $f [string range $fig 0 2]]]]
        }
    }
    return [list stops "$what: not explained by cut-off, higher-order terms or the hold phase"]
}

# ---- the report ---------------------------------------------------------------------------------------

proc model::report {lines} {
    set rows [lmap l $lines { dict create model [lindex $l 0] block [lindex $l 1] view [lindex $l 2] corner [lindex $l 3] case [lindex $l 4] \
        figure [lindex $l 5] value [lindex $l 6] unit [lindex $l 7] note [lindex $l 8] }]
    kit::write_tsv [kit::bpath report models.tsv] {model block view corner case figure value unit note} $rows
    kit::spit [kit::bpath report models.md] [model::markdown $lines]
}

proc model::find {lines m b v c case fig} {
    foreach l $lines { if {[lrange $l 0 5] eq [list $m $b $v $c $case $fig]} { return [lindex $l 6] } }
    return -
}
proc model::note {lines m b v c case fig} {
    foreach l $lines { if {[lrange $l 0 5] eq [list $m $b $v $c $case $fig]} { return [lindex $l 8] } }
    return -
}
proc model::f {x fmt} {
    # (not through expr, which would read a formatted 2.635e+04 back as a number)
    if {[string is double -strict $x]} { return [format $fmt $x] }
    return $x
}

proc model::markdown {lines} {
    set md {}
    lappend md "# Model benches" "" "The switch model of VLSI Data Conversion Circuits (Lecture 6, Distortion in a Sampling Switch; Lecture 7, Gate Boosted Switches - 1) against the simulator (spec/models.tsv; kit/model.tcl). Nothing here gates: each table says where the model holds and where it stops." ""
    set keys {}
    foreach l $lines { set k [lrange $l 0 4]; if {$k ni $keys} { lappend keys $k } }
    if {[llength [lsearch -all -inline -index 0 $lines rfit]]} {
        lappend md "## R(vin) = R0 + r1 v + r2 v^2, v = vin - Vcm (rfit)" "" \
            "| block | corner | fit range (V) | R0 (ohm) | r1 (ohm/V) | r2 (ohm/V2) | residual rms / max | .ac route R0, r1, r2 | routes apart | R at Vcm -+ swing |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        foreach k $keys {
            lassign $k m b v c case
            if {$m ne "rfit"} continue
            set g [list model::find $lines {*}$k]
            lappend md [format "| %s | %s | %s..%s | %s | %s | %s | %s%% / %s%% | %s, %s, %s | %s%% | %s / %s |" $b $c \
                [{*}$g fit_lo] [{*}$g fit_hi] [model::f [{*}$g r0] %.2f] [model::f [{*}$g r1] %.4g] [model::f [{*}$g r2] %.4g] \
                [model::f [{*}$g resid_rms] %.3f] [model::f [{*}$g resid_max] %.3f] [model::f [{*}$g r0_ac] %.2f] [model::f [{*}$g r1_ac] %.4g] \
                [model::f [{*}$g r2_ac] %.4g] [model::f [{*}$g route_dev] %.3f] "[kit::eng [{*}$g r_lo] 4]ohm" "[kit::eng [{*}$g r_hi] 4]ohm"]
        }
        lappend md ""
    }
    if {[llength [lsearch -all -inline -index 0 $lines rfit]]} {
        lappend md "## R(v, i): the two-dimensional route (rfit), R0 + r1 v + r2 v^2 + rho_i i + rho_abs |i| + rho_vi v i + rho_vabs v |i|" "" \
            "| block | corner | switch | R0 (ohm) | r1 (ohm/V) | r2 (ohm/V2) | rho_i (ohm/A) | rho_abs (ohm/A) | rho_vi (ohm/VA) | rho_vabs (ohm/VA) | residual rms | drop swept |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach k $keys {
            lassign $k m b v c case
            if {$m ne "rfit"} continue
            set g [list model::find $lines {*}$k]
            lappend md [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s%% | +-%s mV |" $b $c $case \
                [model::f [{*}$g r0_2d] %.2f] [model::f [{*}$g r1_2d] %.4g] [model::f [{*}$g r2_2d] %.4g] [model::f [{*}$g rho_i] %.4g] \
                [model::f [{*}$g rho_abs] %.4g] [model::f [{*}$g rho_vi] %.4g] [model::f [{*}$g rho_vabs] %.4g] [model::f [{*}$g resid_2d] %.3f] \
                [model::f [expr {1e3 * [{*}$g ids_dmax]}] %g]]
        }
        lappend md ""
    }
    foreach m [dict keys $::model::models] {
        if {[dict get [model::get $m] cases] ni {amps tradeoff}} continue
        set these [lmap k $keys { expr {[lindex $k 0] eq $m && [lindex $k 4] ne "delta" ? $k : [continue]} }]
        if {![llength $these]} continue
        lappend md "## HD2 = C A w r1 / 2 and HD3 = C A^2 w r2 / 4 against the FFT ($m)" "" \
            "| block | view | corner | case | HD2 pred / ext | HD2 track | HD2 edge | HD2 held | HD3 pred / ext | HD3 track | HD3 edge | HD3 held | hold part HD2 / HD3 | r1 fit / track | r2 fit / ext / track / edge | SNR FFT / .noise | droop |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach k $these {
            lassign $k m b v c case
            set g [list model::find $lines {*}$k]
            set fc [model::fit_case [dict get [model::get $m] point wscale]]
            set fitr1 [model::find $lines rfit $b sch $c $fc r1]
            set fitr2 [model::find $lines rfit $b sch $c $fc r2]
            lappend md [format "| %s | %s | %s | %s | %s / %s | %s | %s | %s | %s / %s | %s | %s | %s | %s / %s | %s / %s | %s / %s / %s / %s | %s / %s | %s |" $b $v $c $case \
                [model::f [{*}$g hd2_pred] %.1f] [model::f [{*}$g hd2_ext] %.1f] [model::f [{*}$g hd2] %.1f] [model::f [{*}$g hd2_edge] %.1f] [model::f [{*}$g hd2_held] %.1f] \
                [model::f [{*}$g hd3_pred] %.1f] [model::f [{*}$g hd3_ext] %.1f] [model::f [{*}$g hd3] %.1f] [model::f [{*}$g hd3_edge] %.1f] [model::f [{*}$g hd3_held] %.1f] \
                [model::f [{*}$g hd2_ped] %.1f] [model::f [{*}$g hd3_ped] %.1f] \
                [model::f $fitr1 %.4g] [model::f [{*}$g r1_eff] %.4g] [model::f $fitr2 %.4g] [model::f [{*}$g r2_ext] %.4g] [model::f [{*}$g r2_eff] %.4g] [model::f [{*}$g r2_edge] %.4g] \
                [model::f [{*}$g snr] %.2f] [model::f [{*}$g snr_noise] %.2f] [expr {[{*}$g droop] eq "-" ? "-" : [format "%.2f mV" [expr {1e3 * [{*}$g droop]}]]}]]
        }
        lappend md "" "Where the prediction holds (within $::model::hold_db dB, and the record's r1, r2 of the fit's sign):" ""
        foreach k $these {
            lassign $k m b v c case
            foreach fig {hd2 hd3 hd2_held hd3_held} {
                lappend md "- $b $v $c $case $fig: [model::find $lines $m $b $v $c $case holds_$fig], [model::note $lines $m $b $v $c $case holds_$fig]"
            }
        }
        lappend md ""
    }
    set deltas [lmap k $keys { expr {[lindex $k 4] eq "delta" ? $k : [continue]} }]
    if {[llength $deltas]} {
        lappend md "## The trade-off: A/2 and 4C against A and C (the gate-boosting lecture: HD2 +6.02 dB, HD3 and SNR put)" "" \
            "| model | point | block | view | corner | dHD2 lecture / ext / track / edge | dHD3 lecture / ext / track / edge | dSNR FFT / .noise | dHD2 / dHD3 held | dHD2 / dHD3 hold part | claim |" "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach k $deltas {
            lassign $k m b v c case
            set g [list model::find $lines {*}$k]
            set pt [dict get [model::get $m] point]
            set pt [join [lmap {a z} $pt { expr {$a eq "k" && $z eq "-" || $a ne "k" && $z == 1 ? [continue] : "$a=$z"} }]]
            lappend md [format "| %s | %s | %s | %s | %s | %s / %s / %s / %s | %s / %s / %s / %s | %s / %s | %s / %s | %s / %s | %s |" $m [expr {$pt eq "" ? "-" : $pt}] $b $v $c \
                [model::f [{*}$g d_hd2_pred] %+.2f] [model::f [{*}$g d_hd2_ext] %+.2f] [model::f [{*}$g d_hd2] %+.2f] [model::f [{*}$g d_hd2_edge] %+.2f] \
                [model::f [{*}$g d_hd3_pred] %+.2f] [model::f [{*}$g d_hd3_ext] %+.2f] [model::f [{*}$g d_hd3] %+.2f] [model::f [{*}$g d_hd3_edge] %+.2f] \
                [model::f [{*}$g d_snr] %+.2f] [model::f [{*}$g d_snr_noise] %+.2f] \
                [model::f [{*}$g d_hd2_held] %+.2f] [model::f [{*}$g d_hd3_held] %+.2f] [model::f [{*}$g d_hd2_ped] %+.2f] [model::f [{*}$g d_hd3_ped] %+.2f] \
                "[{*}$g claim]: [model::note $lines $m $b $v $c $case claim]"]
        }
        lappend md ""
    }
    join $md \n
}

# ---- the aliasing example: the tone command ----------------------------------------------------------

# Where each harmonic 1..H of FIN lands after sampling at fs, folded into 0..fs/2, and its bin in a record of
# N samples; an overlap (onto DC, the tone or a lower harmonic) is refused with fft::check_overlap's one
# line and a non-zero exit, after the map.
proc model::tone {fin {N {}} {H {}}} {
    if {![string is double -strict $fin] || $fin <= 0} { kit::die "tone: `$fin` is not a frequency in Hz" }
    set fs [spec::cond fs]
    if {$N eq ""} { set N [bench::setting fft_points] }
    if {$H eq ""} { set H [bench::setting harmonics] }
    foreach {v what} [list $N N $H H] { if {![string is integer -strict $v] || $v < 2} { kit::die "tone: $what `$v` is not a whole number of at least 2" } }
    if {$fin >= $fs / 2.0} { kit::die "tone: fin [kit::eng $fin]Hz is not below fs/2 = [kit::eng [expr {$fs / 2.0}]]Hz" }
    set kf [expr {$fin * $N / $fs}]
    set coh [expr {abs($kf - round($kf)) < 1e-6 && [fft::gcd [expr {round($kf)}] $N] == 1 ? "coherent: k = [expr {round($kf)}], prime to N" : [format "not coherent: %.6g cycles in %d samples (the benches take the nearest cycle count prime to N)" $kf $N]}]
    puts "tone: fin [kit::eng $fin 6]Hz at fs [kit::eng $fs 6]Hz, N = $N samples ($coh); harmonics to the [model::nth $H]"
    puts [format "  %-3s %-14s %-14s %-9s %s" h frequency "folds to" bin "overlaps"]
    set tol [expr {1e-9 * $fs}]
    set seen [list 0 DC]
    for {set h 1} {$h <= $H} {incr h} {
        set f [fft::alias $fin $fs $h]
        set on {}
        foreach {g name} $seen { if {abs($f - $g) <= $tol} { lappend on $name } }
        puts [format "  %-3d %-14s %-14s %-9s %s" $h "[kit::eng [expr {$h * $fin}] 6]Hz" "[kit::eng $f 6]Hz" [format %.2f [expr {$f * $N / $fs}]] \
            [expr {[llength $on] ? "onto [join $on {, }]" : "-"}]]
        lappend seen $f [expr {$h == 1 ? "the tone" : "HD$h"}]
    }
    flush stdout
    fft::check_overlap $fin $fs $H
    puts "tone: clear: no harmonic to the [model::nth $H] folds onto DC, the tone or another"
}
proc model::nth {n} { string cat $n [expr {$n % 100 in {11 12 13} ? "th" : [lindex {th st nd rd th th th th th th} [expr {$n % 10}]]}] }

# ---- commands (kit/scbench.tcl dispatches cmd_NAME) ---------------------------------------------------

# scbench model ?NAME ...?: run the model benches (all, or the named ones and the fits they need).
proc cmd_model {args} {
    pdk::check
    spec::check_corners
    model::load
    foreach m $args { model::get $m }
    model::run $args
    puts "models: [kit::bpath report models.tsv], [kit::bpath report models.md]"
}

# scbench tone FIN ?N? ?H?: the fold map of FIN's harmonics at fs; refuses an overlap.
proc cmd_tone {fin args} { model::tone $fin {*}$args }

# mc_die.test: a Monte Carlo draw is a die, in the form the kit draws it: the mismatch drawn at a process corner
# (the library's section C_mm: MC_MM_SWITCH=1, MC_PR_SWITCH=0). Every instance's process part is the corner's, the
# same for all; each instance draws its own mismatch. Run on the study's deck (studies/mc_vary.tcl: two nfet
# twins 2.5/0.15 um, two pfet twins 1/0.15 um, MiM units of 15 x 15 and 5 x 5 um, C1 of four 10 x 10 um units and
# C2 of one), the kit's draw (setseed 1000 + i, mc_source, op), 200 draws of tt_mm, ss_mm and, planted, of the
# library's `mc` section, with the plain sections tt and ss for the nominal. Every figure the checks hold the
# draws to is written here from the model's own terms (continuous/models_fet.spice, models_capacitors.spice,
# models_global.spice):
#   nfet_01v8 Vth:  3.356 mV um / sqrt(W L) times the subcircuit's geometry factors, 9.49 mV at 2.5/0.15 um
#   pfet_01v8 Vth:  5.856 mV um / sqrt(W L), 15.12 mV at 1/0.15 um
#   cap_mim_m3_1:   0.47% um / sqrt(wc lc), wc = W + 0.15 um: 0.0310% at 15 x 15, 0.0913% at 5 x 5, 0.0463% at 10 x 10
#   C1/C2 (4 units : 1 unit, each array the sum of its own independent units): the unit's term x sqrt(1/4 + 1/1)
# A sigma of 200 draws is known to about 5% of itself: the windows are 20%, a mean 4 standard errors. Each check is
# a small proc; the planted cases (the `mc` section, a doubled spread, a shared per-draw shift, a twin at the
# other corner) go through the very same procs and must fail them.

set ::mcvary_no_main 1
source [kit::path studies mc_vary.tcl]
set die_n 200

namespace eval die {}
proc die::mean {xs} { expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]} }
proc die::sd {xs} {
    set m [die::mean $xs]
    expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap x $xs { expr {($x - $m) ** 2} }]] / ([llength $xs] - 1))}
}
proc die::corr {a b} {
    set ma [die::mean $a]
    set mb [die::mean $b]
    expr {[tcl::mathop::+ 0.0 {*}[lmap x $a y $b { expr {($x - $ma) * ($y - $mb)} }]] / ([llength $a] - 1) / [die::sd $a] / [die::sd $b]}
}
proc die::diff {a b} { lmap x $a y $b { expr {$x - $y} } }

# A twin's mean over the draws is its corner's nominal: within 4 standard errors (sigma / sqrt N).
proc die::at_nominal {label xs nom} {
    set m [die::mean $xs]
    set se [expr {[die::sd $xs] / sqrt([llength $xs])}]
    if {abs($m - $nom) > 4 * $se} { return [list [format "%s: mean %.6g, nominal %.6g: %.1f standard errors off" $label $m $nom [expr {$se > 0 ? ($m - $nom) / $se : "inf"}]]] }
    return {}
}

# The corner moves both twins alike: the same shift of the mean, tt to ss, each the nominal's shift, all within 4
# standard errors of the four means (the tolerance), and that shift itself beyond 3 tolerances (the corner moves the
# die: an unmoved corner would pass the rest by default).
proc die::alike {label tt1 tt2 ss1 ss2 nomtt nomss} {
    set n [llength $tt1]
    set tol [expr {4 * sqrt(([die::sd $tt1] ** 2 + [die::sd $tt2] ** 2 + [die::sd $ss1] ** 2 + [die::sd $ss2] ** 2) / $n)}]
    set d1 [expr {[die::mean $ss1] - [die::mean $tt1]}]
    set d2 [expr {[die::mean $ss2] - [die::mean $tt2]}]
    set dn [expr {$nomss - $nomtt}]
    set p {}
    if {abs($d1 - $d2) > $tol} { lappend p [format "%s: the corner shifts the twins by %.4g and %.4g (tolerance %.2g)" $label $d1 $d2 $tol] }
    foreach d [list $d1 $d2] { if {abs($d - $dn) > $tol} { lappend p [format "%s: a twin shifts %.4g, the nominal %.4g" $label $d $dn] } }
    if {abs($dn) < 3 * $tol} { lappend p [format "%s: the corner's shift %.4g is within 3 tolerances (%.2g): no process point to share" $label $dn $tol] }
    return $p
}

# The twins differ by their mismatch alone: correlation under 0.3 in size, and their difference's sigma sqrt 2
# times a twin's (the rms of the two) within 20%.
proc die::independent {label a b} {
    set r [die::corr $a $b]
    set q [expr {[die::sd [die::diff $a $b]] / sqrt([die::sd $a] ** 2 + [die::sd $b] ** 2)}]
    set p {}
    if {abs($r) >= 0.3} { lappend p [format "%s: the twins correlate %.3f" $label $r] }
    if {abs($q - 1) > 0.2} { lappend p [format "%s: sigma of the difference %.3f x sqrt 2 a twin's" $label $q] }
    return $p
}

# A spread is the model's mismatch term within 20%: relative (sigma over mean) for a capacitance or ratio, in
# volts for a Vth (kind abs).
proc die::sigma_near {label xs pred {kind rel}} {
    set s [die::sd $xs]
    if {$kind eq "rel"} { set s [expr {$s / abs([die::mean $xs])}] }
    if {abs($s / $pred - 1) > 0.2} { return [list [format "%s: sigma %.4g, the model's term %.4g: x%.3f" $label $s $pred [expr {$s / $pred}]]] }
    return {}
}

# The model's terms, written here.
proc die::mim {w l} { expr {0.0047 / sqrt(($w + 0.15) * ($l + 0.15))} }
set die_vth [dict create \
    n [expr {3.356e-3 / sqrt(2.5 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 2.5 + 0.965) * (0.001 * 56 / (2.5 * 0.15) + 0.999)}] \
    p [expr {5.856e-3 / sqrt(1 * 0.15)}]]
set die_ratio [expr {[die::mim 10 10] * sqrt(1.0 / 4 + 1.0 / 1)}]

# A series of a run: a printed figure, an array's sum (c1: xa1..xa4, c2: xb1) or the ratio C1/C2.
proc die::series {run fig} {
    set draws [dict get $run draws]
    switch -- $fig {
        c1 { return [lmap d $draws { expr {[dict get [lindex $d 1] xa1_c] + [dict get [lindex $d 1] xa2_c] + [dict get [lindex $d 1] xa3_c] + [dict get [lindex $d 1] xa4_c]} }] }
        c2 { return [lmap d $draws { dict get [lindex $d 1] xb1_c }] }
        c1_c2 { return [lmap a [die::series $run c1] b [die::series $run c2] { expr {$a / $b} }] }
    }
    lmap d $draws { dict get [lindex $d 1] $fig }
}
proc die::nominal {run fig} { lindex [die::series $run $fig] 0 }
# A series with its offsets from the mean doubled (a planted spread).
proc die::doubled {xs} { set m [die::mean $xs]; lmap x $xs { expr {$m + 2 * ($x - $m)} } }

# Every check of the draw of a die at one drawn section against its plain one: {problems}.
proc die::process {run nom} {
    set p {}
    foreach f {xn1_vth xn2_vth xp1_vth xp2_vth xn1_id xn2_id xp1_id xp2_id xc15a_c xc15b_c xc5_c xb1_c c1_c2} {
        lappend p {*}[die::at_nominal "[dict get $run section] $f" [die::series $run $f] [die::nominal $nom $f]]
    }
    return $p
}
proc die::mismatch {run} {
    set s [dict get $run section]
    set p {}
    foreach {a b} {xn1_vth xn2_vth xp1_vth xp2_vth xn1_id xn2_id xp1_id xp2_id xc15a_c xc15b_c} {
        lappend p {*}[die::independent "$s $a/$b" [die::series $run $a] [die::series $run $b]]
    }
    foreach f {xn1_vth xn2_vth} { lappend p {*}[die::sigma_near "$s $f" [die::series $run $f] [dict get $::die_vth n] abs] }
    foreach f {xp1_vth xp2_vth} { lappend p {*}[die::sigma_near "$s $f" [die::series $run $f] [dict get $::die_vth p] abs] }
    return $p
}
proc die::mims {run} {
    set s [dict get $run section]
    set p {}
    foreach {f w} {xc15a_c 15 xc15b_c 15 xc5_c 5 xa1_c 10 xa2_c 10 xa3_c 10 xa4_c 10 xb1_c 10} {
        lappend p {*}[die::sigma_near "$s $f" [die::series $run $f] [die::mim $w $w]]
    }
    return $p
}
proc die::ratio {run} {
    set s [dict get $run section]
    concat [die::sigma_near "$s C1" [die::series $run c1] [expr {[die::mim 10 10] / 2}]] \
        [die::sigma_near "$s C1/C2" [die::series $run c1_c2] $::die_ratio]
}
proc die::line {run} {
    set s [dict get $run section]
    set r {}
    foreach {a b} {xn1_vth xn2_vth xp1_vth xp2_vth xc15a_c xc15b_c} { lappend r [format "r %s %.3f" [lindex [split $a _] 0] [die::corr [die::series $run $a] [die::series $run $b]]] }
    set u [lmap {f w} {xc15a_c 15 xc5_c 5 xb1_c 10} {
        set xs [die::series $run $f]
        format "%dx%d %.4f%% (model %.4f%%)" $w $w [expr {100 * [die::sd $xs] / [die::mean $xs]}] [expr {100 * [die::mim $w $w]}]
    }]
    set q [die::series $run c1_c2]
    format "   %-6s twins %s; Vth sigma nfet %.2f mV pfet %.2f mV (model %.2f, %.2f); MiM %s; C1/C2 %.4f%% (model %.4f%%)" $s [join $r {, }] \
        [expr {1e3 * [die::sd [die::series $run xn1_vth]]}] [expr {1e3 * [die::sd [die::series $run xp1_vth]]}] \
        [expr {1e3 * [dict get $::die_vth n]}] [expr {1e3 * [dict get $::die_vth p]}] [join $u {, }] \
        [expr {100 * [die::sd $q] / [die::mean $q]}] [expr {100 * $::die_ratio}]
}

# ---- The runs: 5 ngspice processes, about 30 s on 2 workers ----------------------------------------------------
set die_t0 [clock milliseconds]
# A run that fails leaves every test below failing on its own (the first names why), not the whole suite.
set die_err {}
if {[catch {mcvary::run [kit::bpath tests mc_die] [list tt tt 2 ss ss 2 tt_mm tt_mm $die_n ss_mm ss_mm $die_n mc mc $die_n]} die]} {
    set die_err $die
    set die {}
} else {
    puts "   (5 sections, $die_n draws of tt_mm, ss_mm and mc: [format %.1f [expr {([clock milliseconds] - $die_t0) / 1000.0}]] s wall on [pool::workers] workers)"
    foreach s {tt_mm ss_mm mc} { puts [die::line [dict get $die $s]] }
}

test mc-die-runs {each drawn section printed its 200 draws of seeds 1000..1199 and two again; the plain sections tt and ss do not move from seed to seed} {
    if {$die_err ne ""} { return $die_err }
    set r {}
    foreach s {tt_mm ss_mm mc} {
        set seeds [lmap d [dict get $die $s draws] { lindex $d 0 }]
        lappend r [llength $seeds] [lindex $seeds 0] [lindex $seeds end]
    }
    foreach s {tt ss} { lappend r [expr {[lindex [dict get $die $s draws] 0 1] eq [lindex [dict get $die $s draws] 1 1]}] }
    set r
} {200 1000 1199 200 1000 1199 200 1000 1199 1 1}

test mc-die-study-reads {the study reads the model's mismatch terms from the library as this test writes them: MiM 0.47% um / sqrt(wc lc), nfet and pfet Vth} {
    set same [lmap {a b} [list [mcvary::mim_model tt_mm 15 15] [die::mim 15 15] [mcvary::mim_model ss_mm 5 5] [die::mim 5 5] \
        [mcvary::fet_model tt_mm nfet_01v8 2.5 0.15] [dict get $die_vth n] [mcvary::fet_model ss_mm pfet_01v8 1 0.15] [dict get $die_vth p]] { expr {abs($a / $b - 1) < 1e-9} }]
    list $same [format "%.2f %.2f %.4f %.4f %.4f %.4f" [expr {1e3 * [dict get $die_vth n]}] [expr {1e3 * [dict get $die_vth p]}] \
        [expr {100 * [die::mim 15 15]}] [expr {100 * [die::mim 5 5]}] [expr {100 * [die::mim 10 10]}] [expr {100 * $die_ratio}]]
} {{1 1 1 1} {9.49 15.12 0.0310 0.0913 0.0463 0.0518}}

test mc-die-process {a draw's process part is its corner's: at tt_mm and at ss_mm every twin's mean (Vth, Id; each MiM unit, C1/C2) is the plain section's nominal within 4 standard errors, and ss moves both twins of each pair alike, by the nominal's shift} {
    set p [concat [die::process [dict get $die tt_mm] [dict get $die tt]] [die::process [dict get $die ss_mm] [dict get $die ss]]]
    foreach {a b} {xn1_vth xn2_vth xp1_vth xp2_vth xn1_id xn2_id xp1_id xp2_id} {
        lappend p {*}[die::alike "$a/$b tt to ss" [die::series [dict get $die tt_mm] $a] [die::series [dict get $die tt_mm] $b] \
            [die::series [dict get $die ss_mm] $a] [die::series [dict get $die ss_mm] $b] [die::nominal [dict get $die tt] $a] [die::nominal [dict get $die ss] $a]]
        if {[die::nominal [dict get $die tt] $a] ne [die::nominal [dict get $die tt] $b]} { lappend p "$a and $b differ at tt" }
    }
    foreach f {xn1_vth xp1_vth xn1_id xp1_id} {
        set t [dict get $die tt_mm]
        set s [dict get $die ss_mm]
        set f2 [string map {1_ 2_} $f]
        set sh [lmap x [list $t $t $s $s] y [list $f $f2 $f $f2] { die::mean [die::series $x $y] }]
        puts [format "   %-7s tt %.6g, twins' means over tt_mm %.6g %.6g; ss %.6g, over ss_mm %.6g %.6g; shift ss - tt %+.4g, twins %+.4g %+.4g" \
            $f [die::nominal [dict get $die tt] $f] {*}[lrange $sh 0 1] [die::nominal [dict get $die ss] $f] {*}[lrange $sh 2 3] \
            [expr {[die::nominal [dict get $die ss] $f] - [die::nominal [dict get $die tt] $f]}] [expr {[lindex $sh 2] - [lindex $sh 0]}] [expr {[lindex $sh 3] - [lindex $sh 1]}]]
    }
    set p
} {}

test mc-die-mismatch {the twins differ by their mismatch alone: at tt_mm and ss_mm |r| < 0.3 and the difference's sigma sqrt 2 a twin's within 20% (nfet, pfet: Vth and Id; the 15 um MiM units), each fet's Vth sigma the model's term within 20%} {
    concat [die::mismatch [dict get $die tt_mm]] [die::mismatch [dict get $die ss_mm]]
} {}

test mc-die-mim {each MiM unit's relative sigma is 0.47% um / sqrt(wc lc) within 20% at 15 x 15, 5 x 5 and 10 x 10 um, at tt_mm and ss_mm} {
    concat [die::mims [dict get $die tt_mm]] [die::mims [dict get $die ss_mm]]
} {}

test mc-die-ratio {C1 (four 10 x 10 um units) spreads half the unit's term, and C1/C2 (one unit) the unit's term x sqrt(1/4 + 1) = 0.0518%, each within 20%} {
    concat [die::ratio [dict get $die tt_mm]] [die::ratio [dict get $die ss_mm]]
} {}

test mc-die-same-die {a seed draws the same mismatch at every corner: tt_mm and ss_mm print every MiM unit the same to the last digit, and each fet's offset from its nominal correlates above 0.999 between them} {
    set t [dict get $die tt_mm]
    set s [dict get $die ss_mm]
    set r [lmap f {xc15a_c xc15b_c xc5_c xa1_c xb1_c} { expr {[die::series $t $f] eq [die::series $s $f]} }]
    foreach f {xn1_vth xn2_vth xp1_vth xp2_vth xn1_id xp1_id} {
        set a [lmap x [die::series $t $f] { expr {$x - [die::nominal [dict get $die tt] $f]} }]
        set b [lmap x [die::series $s $f] { expr {$x - [die::nominal [dict get $die ss] $f]} }]
        lappend r [expr {[die::corr $a $b] > 0.999}]
    }
    set r
} {1 1 1 1 1 1 1 1 1 1 1}

test mc-die-seeds {a seed repeats to the last digit (1001 and 1000 drawn again after the 200, every figure at 12 digits) and two seeds differ in every figure, at tt_mm, ss_mm and mc} {
    set r {}
    foreach s {tt_mm ss_mm mc} {
        set run [dict get $die $s]
        set d [dict get $run draws]
        set a [dict get $run again]
        lappend r [expr {[lindex $a 0] eq [lindex $d 1] && [lindex $a 1] eq [lindex $d 0]}]
        set same [lmap {k v} [lindex $d 0 1] { expr {$v == [dict get [lindex $d 1 1] $k] ? $k : [continue]} }]
        lappend r $same
    }
    set r
} {1 {} 1 {} 1 {}}

test mc-die-study-figures {the study's own figures of the same draws (vary.tsv's line a section) agree with this test's: the twins' correlation, each sigma and the model's term, repeats and differs} {
    set p {}
    foreach s {tt_mm mc} {
        set run [dict get $die $s]
        set v [lindex [mcvary::summary [mcvary::figures $s $run [dict get $die tt]]] 0]
        set q [die::series $run c1_c2]
        set want [dict create \
            nfet_corr [format %.3f [die::corr [die::series $run xn1_id] [die::series $run xn2_id]]] \
            nfet_vth_mv [format %.2f [expr {1e3 * [die::sd [die::series $run xn1_vth]]}]] nfet_vth_model_mv [format %.2f [expr {1e3 * [dict get $die_vth n]}]] \
            pfet_vth_mv [format %.2f [expr {1e3 * [die::sd [die::series $run xp1_vth]]}]] pfet_vth_model_mv [format %.2f [expr {1e3 * [dict get $die_vth p]}]] \
            mim15_sigma [format %.4f [expr {100 * [die::sd [die::series $run xc15a_c]] / [die::mean [die::series $run xc15a_c]]}]] mim15_model [format %.4f [expr {100 * [die::mim 15 15]}]] \
            mim_small_sigma [format %.4f [expr {100 * [die::sd [die::series $run xc5_c]] / [die::mean [die::series $run xc5_c]]}]] mim_small_model [format %.4f [expr {100 * [die::mim 5 5]}]] \
            ratio_sigma [format %.4f [expr {100 * [die::sd $q] / [die::mean $q]}]] ratio_model [format %.4f [expr {100 * $die_ratio}]] \
            repeats 1 differs 1]
        dict for {k x} $want { if {[dict get $v $k] ne $x} { lappend p "$s $k: the study reads [dict get $v $k], this test $x" } }
    }
    set p
} {}

# ---- Planted: each must fail the same check ------------------------------------------------------------------
test mc-die-mc-caught {the library's mc section (its process terms drawn again at every reference, no die) fails the same checks: each MiM unit about 7.5x the model's term at both sizes, C1/C2 too, and the fets' Vth spread is not the mismatch term (nfet's barely moves, pfet's 1.7x)} {
    set run [dict get $die mc]
    set r {}
    foreach {f w} {xc15a_c 15 xc5_c 5} {
        set p [die::sigma_near "mc $f" [die::series $run $f] [die::mim $w $w]]
        puts "   caught: [join $p]"
        lappend r [llength $p]
    }
    set p [die::sigma_near "mc C1/C2" [die::series $run c1_c2] $die_ratio]
    puts "   caught: [join $p]"
    lappend r [llength $p]
    foreach {f k} {xn1_vth n xp1_vth p} {
        set p [die::sigma_near "mc $f" [die::series $run $f] [dict get $die_vth $k] abs]
        puts "   caught: [join $p]"
        lappend r [llength $p]
    }
    # what else mc reads, for the record: its twins uncorrelated, its means at tt's nominal
    puts "   mc, the other checks: [llength [die::independent {mc nfet} [die::series $run xn1_vth] [die::series $run xn2_vth]]] twin problems of nfet Vth, [llength [die::process $run [dict get $die tt]]] figures off tt's nominal"
    list $r [llength [die::mims $run]] [llength [die::ratio $run]]
} {{1 1 1 1 1} 8 2}

test mc-die-doubled-caught {a spread twice the model's term fails the 20% window: each MiM unit, C1/C2 and each Vth of tt_mm with its offsets from the mean doubled} {
    set run [dict get $die tt_mm]
    set r {}
    foreach {f pred kind} [list xc15a_c [die::mim 15 15] rel xc5_c [die::mim 5 5] rel xb1_c [die::mim 10 10] rel \
            xn1_vth [dict get $die_vth n] abs xp1_vth [dict get $die_vth p] abs] {
        set p [die::sigma_near "doubled $f" [die::doubled [die::series $run $f]] $pred $kind]
        lappend r [llength $p]
    }
    set p [die::sigma_near "doubled C1/C2" [die::doubled [die::series $run c1_c2]] $die_ratio]
    puts "   caught: [join $p]"
    lappend r [llength $p]
} {1 1 1 1 1 1}

test mc-die-shared-caught {twins that share a per-draw shift (a process part drawn with each draw, as large as a twin's mismatch sigma, and twice it) fail the mismatch check; a twin left at the other corner fails the process check} {
    set run [dict get $die tt_mm]
    set a [die::series $run xn1_vth]
    set b [die::series $run xn2_vth]
    # the common shift: the pfet's own mismatch draws, scaled to the nfet's sigma times k
    set z [die::series $run xp1_vth]
    set mz [die::mean $z]
    set sz [die::sd $z]
    set sa [die::sd $a]
    set r {}
    foreach k {1 2} {
        set sh [lmap x $z { expr {$k * $sa * ($x - $mz) / $sz} }]
        set p [die::independent "shared x$k" [lmap x $a s $sh { expr {$x + $s} }] [lmap x $b s $sh { expr {$x + $s} }]]
        puts "   caught: [join $p {; }]"
        lappend r [expr {[llength $p] > 0}]
    }
    # twin 2 read at ss_mm: its mean sits at ss, not at tt's nominal
    set p [die::at_nominal "xn2_vth of ss_mm against tt" [die::series [dict get $die ss_mm] xn2_vth] [die::nominal [dict get $die tt] xn2_vth]]
    puts "   caught: [join $p]"
    lappend r [llength $p]
} {1 1 1}

#!/usr/bin/env tclsh
# mc_vary.tcl -- what a Monte Carlo draw varies, measured on the model library's sections (README, Monte Carlo,
# "What a draw varies"). Gates nothing; tests/mc_die.test runs its procs on a trimmed set.
#
#   tclsh studies/mc_vary.tcl ?-draws N? ?-corners "tt ss ff hh ll"?     (make mcvary; MCVARY='-draws 500')
#
# A draw is a die: at a process corner C the library's section C_mm (MC_MM_SWITCH=1, MC_PR_SWITCH=0) holds every
# device's process part at the corner's value, the same for every instance, and draws each instance's mismatch of
# its own. This study measures that on one small deck a section, drawn as the kit draws (setseed seed_base + i,
# mc_source, op; spec/mc.tsv's seed_base):
#   XN1 XN2   two identical nfet_01v8 2.5/0.15 um (th_boot's switch finger), Vgs = Vds = 1.8 V: Id and Vth
#   XP1 XP2   two identical pfet_01v8 1/0.15 um, |Vgs| = |Vds| = 1.8 V: Id and Vth
#   XC15A XC15B  two cap_mim_m3_1 units of 15 x 15 um (Cs's unit); XC5 one of 5 x 5 um
#   XA1..XA4  C1, four 10 x 10 um units side by side; XB1 C2, one such unit (an SC integrator's C1/C2 = 4)
# For each drawn section it runs the plain section of the same corner (tt for tt_mm and mc, ss for ss_mm, ...)
# for the nominal, then reports per device: mean and sigma over the draws, the mean's distance from the nominal in
# standard errors (sigma/sqrt N), the twins' correlation over the draws and the sigma of their difference over
# sqrt 2 times a twin's; each MiM unit's relative sigma against the model's mismatch term sw_mm_cmim/sqrt(wc lc)
# (wc = W + sw_cap_mim_dw, both read from the section's library files), the ratio C1/C2's against
# sqrt(1/4 + 1/1) times the 10 um unit's term (each array the sum of its own independent units), each fet's Vth
# sigma against its model's mismatch term (the delvto expression of its subcircuit, evaluated); whether a seed
# drawn again after all the others repeats to the last printed digit (12), whether two seeds differ, and whether
# a seed draws the same mismatch at every corner (each figure's offset from its nominal against tt_mm's).
# The library's `mc` section (MC_PR_SWITCH=1) runs beside them: the measured reason the kit does not use it.
# Default corners tt ss ff hh ll (the *_mm sections of each, their plain sections, and mc), 200 draws: a sigma of
# N draws is known to about 1/sqrt(2N) of itself (5% at 200). About 65 s on 2 workers.
# Outputs in BUILD/studies/mc_vary/: one folder a section (deck.cir, ngspice.log), vary.tsv (a line a drawn
# section: sigmas in %, Vth's in mV, each beside the model's term; kit/mc.tcl quotes tt_mm's) and figures.tsv
# (a line a section and figure).

if {[info commands ::kit::bpath] eq ""} {
    set ::scbench_no_main 1
    source [file join [file dirname [file dirname [file normalize [info script]]]] kit scbench.tcl]
    spec::load
}

namespace eval mcvary {
    # name model w l: the fet twins (at |Vgs| = |Vds| = 1.8 V).
    variable fets {xn1 nfet_01v8 2.5 0.15 xn2 nfet_01v8 2.5 0.15 xp1 pfet_01v8 1 0.15 xp2 pfet_01v8 1 0.15}
    # name w l: every MiM unit, each its own instance.
    variable mims {xc15a 15 15 xc15b 15 15 xc5 5 5 xa1 10 10 xa2 10 10 xa3 10 10 xa4 10 10 xb1 10 10}
    # The arrays: C1 of four units, C2 of one.
    variable arrays {c1 {xa1 xa2 xa3 xa4} c2 {xb1}}
    # Twin pairs, and the figures of each fet.
    variable twins {xn1 xn2 xp1 xp2 xc15a xc15b}
    # figures.tsv: one line a section and figure; vary.tsv: one line a section (sigmas in %, Vth's in mV).
    variable tsvheader {config section nominal_section draws figure unit nominal mean mean_se_off sigma sigma_rel_pct model_rel_pct sigma_over_model twin twin_r diff_over_sqrt2 same_die_r repeats differs}
    variable varyheader {config section nominal_section draws nfet_sigma nfet_vth_mv nfet_vth_model_mv nfet_corr nfet_diff nfet_mean_se pfet_sigma pfet_vth_mv pfet_vth_model_mv pfet_corr pfet_diff pfet_mean_se mim15_sigma mim15_model mim15_corr mim_small_sigma mim_small_model mim10_sigma mim10_model c1_sigma c1_model ratio_sigma ratio_model mim_mean_se same_die repeats differs}
}

# The plain section that holds a drawn section's nominal (its process part): tt_mm -> tt, mc -> tt.
proc mcvary::nominal_of {section} {
    if {$section eq "mc"} { return tt }
    regsub {_mm$} $section {}
}

# One deck of a section: every device above, a `foreach` over the seeds as the kit draws, every figure printed
# with 12 digits after an `echo draw SEED` line.
proc mcvary::deck {section seeds} {
    variable fets
    variable mims
    set l [list "* mc_vary: section $section, seeds [tcl::mathfunc::min {*}$seeds]..[tcl::mathfunc::max {*}$seeds] ([llength $seeds] draws, the last ones repeated)" \
        ".lib \"[pdk::models]\" $section" "VDD vd 0 1.8"]
    set lets {}
    foreach {x model w h} $fets {
        set v [string map {x v} $x]
        if {[string match n* $model]} {
            # drain held at 1.8 V by its own source, gate on vd, source and body on ground
            lappend l "[string toupper $v] d$x 0 1.8" "[string toupper $x] d$x vd 0 0 sky130_fd_pr__$model w=$w l=$h"
        } else {
            # drain held at 0 V, gate on ground, source and body on vd
            lappend l "[string toupper $v] d$x 0 0" "[string toupper $x] d$x 0 vd vd sky130_fd_pr__$model w=$w l=$h"
        }
        lappend lets "let ${x}_id = abs(i($v))" "let ${x}_vth = @m.$x.msky130_fd_pr__$model\[vth\]"
    }
    lappend l "VC vc 0 1.8"
    foreach {x w h} $mims {
        lappend l "[string toupper $x] vc 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$h"
        lappend lets "let ${x}_c = @c.$x.c1\[capacitance\]"
    }
    set names [lmap t $lets { lindex $t 1 }]
    lappend l ".control" "set numdgt=12" "foreach s [join $seeds]" "setseed \$s" "mc_source" "op" "echo draw \$s" \
        {*}$lets "print [join $names]" "destroy all" "end" ".endc" ".end"
    join $l \n
}

# The seeds of a run of N draws: seed_base .. seed_base + N - 1, then the first two again in reverse order
# (the repeat check: each drawn again after all the others).
proc mcvary::seeds {n} {
    set b [mc::setting seed_base]
    set s {}
    for {set i 0} {$i < $n} {incr i} { lappend s [expr {$b + $i}] }
    lappend s [expr {$b + min(1, $n - 1)}] $b
}

# Run every configuration (a list of name section draws) in its own folder under OUT through the kit's pool
# (JOBS workers, one thread each); return a dict name -> {section S draws {{seed values} ...} again {...}}.
proc mcvary::run {out configs} {
    file delete -force $out
    set dirs {}
    foreach {name section n} $configs {
        set d [file join $out $name]
        file mkdir $d
        kit::spit [file join $d .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
        kit::spit [file join $d deck.cir] [mcvary::deck $section [mcvary::seeds $n]]
        # the pool starts the longest first: the library's load (about 5 s) and about 0.05 s a draw
        kit::spit [file join $d meta.tsv] "# key\tvalue\nest_s\t[expr {5 + 0.05 * $n}]\n"
        lappend dirs $d
    }
    set failed [pool::run $dirs]
    if {[llength $failed]} { kit::die "mc_vary: [join [lmap d $failed { bench::failure $d }] {; }]" }
    set res {}
    foreach {name section n} $configs {
        set log [file join $out $name ngspice.log]
        set draws [mcvary::read_log $log]
        set want [mcvary::seeds $n]
        if {[lmap x $draws { lindex $x 0 }] ne $want} { kit::die "mc_vary: $log holds [llength $draws] draws of [llength $want] (or not in order)" }
        dict set res $name [dict create section $section draws [lrange $draws 0 end-2] again [lrange $draws end-1 end]]
    }
    return $res
}

# A log's draws: {seed {name value ...}} each, values as printed (12 digits), names as the deck's lets.
proc mcvary::read_log {log} {
    set out {}
    set cur {}
    set seed {}
    foreach line [split [kit::slurp $log] \n] {
        if {[regexp {^draw (\d+)\s*$} $line -> s]} {
            if {$seed ne ""} { lappend out [list $seed $cur] }
            set seed $s
            set cur {}
        } elseif {$seed ne "" && [regexp {^(\w+) = (\S+)\s*$} $line -> k v]} {
            dict set cur $k $v
        }
    }
    if {$seed ne ""} { lappend out [list $seed $cur] }
    foreach d $out {
        foreach k [mcvary::names] {
            if {![dict exists [lindex $d 1] $k] || ![string is double -strict [dict get [lindex $d 1] $k]]} {
                kit::die "mc_vary: $log: draw [lindex $d 0] has no figure $k"
            }
        }
    }
    return $out
}

proc mcvary::names {} {
    variable fets
    variable mims
    concat [join [lmap {x m w l} $fets { list ${x}_id ${x}_vth }]] [lmap {x w l} $mims { list ${x}_c }]
}

# One figure over the draws of a run (a list of numbers); arrays (c1, c2) and the ratio (c1_c2) are summed here.
proc mcvary::series {run fig} {
    variable arrays
    set draws [dict get $run draws]
    if {$fig eq "c1_c2"} {
        return [lmap a [mcvary::series $run c1] b [mcvary::series $run c2] { expr {$a / $b} }]
    }
    if {[dict exists $arrays $fig]} {
        return [lmap d $draws { tcl::mathop::+ 0.0 {*}[lmap u [dict get $arrays $fig] { dict get [lindex $d 1] ${u}_c }] }]
    }
    lmap d $draws { dict get [lindex $d 1] $fig }
}

proc mcvary::stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ 0.0 {*}$xs] / $n}]
    set s [expr {$n > 1 ? sqrt([tcl::mathop::+ 0.0 {*}[lmap x $xs { expr {($x - $m) ** 2} }]] / ($n - 1)) : 0.0}]
    list $m $s
}

# Pearson's correlation over the draws; - where a series does not move (a plain section).
proc mcvary::corr {a b} {
    lassign [mcvary::stats $a] ma sa
    lassign [mcvary::stats $b] mb sb
    if {$sa <= 1e-9 * abs($ma) || $sb <= 1e-9 * abs($mb)} { return - }
    set c [tcl::mathop::+ 0.0 {*}[lmap x $a y $b { expr {($x - $ma) * ($y - $mb)} }]]
    expr {$c / ([llength $a] - 1) / $sa / $sb}
}

# ---- The model's own mismatch terms, read from the library's files ------------------------------------------

# The files a section of the combined library includes, in order.
proc mcvary::section_files {section} {
    variable cache
    if {[info exists cache(f,$section)]} { return $cache(f,$section) }
    set lib [pdk::models]
    set in 0
    set files {}
    foreach line [split [kit::slurp $lib] \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> s]} { set in [string equal -nocase $s $section]; continue }
        if {[regexp -nocase {^\.endl} $line]} { if {$in} break; continue }
        if {$in && [regexp {^\.include\s+(\S+)} $line -> f]} { lappend files [file join [file dirname $lib] $f] }
    }
    if {![llength $files]} { kit::die "mc_vary: no section `$section` in $lib" }
    set cache(f,$section) $files
}

# A parameter's value in a section: its last definition in the section's files; a plain number, or the corner
# form {A+corner_factor*B} (corner_factor = 1, the process and mismatch terms after it switched off as in the
# *_mm sections).
proc mcvary::lib_param {section name} {
    variable cache
    if {[info exists cache(p,$section,$name)]} { return $cache(p,$section,$name) }
    set v {}
    foreach f [mcvary::section_files $section] {
        if {![info exists cache(v,$f,$name)]} {
            set cache(v,$f,$name) {}
            foreach line [mcvary::file_lines $f] {
                if {[regexp {^\s*\*} $line]} continue
                if {[regexp -nocase "(?:^\\.param|^\\+)\\s+$name\\s*=\\s*(\\S+)" $line -> x]} { set cache(v,$f,$name) $x }
            }
        }
        if {$cache(v,$f,$name) ne ""} { set v $cache(v,$f,$name) }
    }
    if {[string is double -strict $v]} {
        set x $v
    } elseif {[regexp {^\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}$} $v -> a b]} {
        set x [expr {$a + $b}]
    } else {
        kit::die "mc_vary: `$name` of section $section reads `$v`: not a number the study can read"
    }
    set cache(p,$section,$name) $x
}

# A library file's text, continuation lines joined, read once.
proc mcvary::file_text {f} {
    variable cache
    if {![info exists cache(t,$f)]} { set cache(t,$f) [regsub -all {\n\+} [kit::slurp $f] " "] }
    return $cache(t,$f)
}
proc mcvary::file_lines {f} {
    variable cache
    if {![info exists cache(l,$f)]} { set cache(l,$f) [split [kit::slurp $f] \n] }
    return $cache(l,$f)
}

# A subcircuit's text from models_*.spice of the section, continuation lines joined.
proc mcvary::subckt {section name} {
    variable cache
    foreach f [mcvary::section_files $section] {
        if {![info exists cache(s,$f,$name)]} {
            set t [mcvary::file_text $f]
            set cache(s,$f,$name) {}
            if {[regexp -nocase -indices "(?:^|\n)\\.subckt\\s+$name\\s" $t at]} {
                set cache(s,$f,$name) [string range $t [lindex $at 0] [string first "\n.ends" $t [lindex $at 0]]]
            }
        }
        if {$cache(s,$f,$name) ne ""} { return $cache(s,$f,$name) }
    }
    kit::die "mc_vary: no subcircuit $name in section $section"
}

# The MiM unit's relative mismatch sigma: sw_mm_cmim / sqrt(wc lc mult), wc = w + sw_cap_mim_dw (um), as the
# subcircuit reads it (checked: the study refuses a subcircuit written otherwise).
proc mcvary::mim_model {section w l {mult 1}} {
    set s [mcvary::subckt $section sky130_fd_pr__cap_mim_m3_1]
    foreach want {{wc = {w+sw_cap_mim_dw*1e6}} {lc = {l+sw_cap_mim_dw*1e6}} {AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)}} {
        if {[string first $want $s] < 0} { kit::die "mc_vary: cap_mim_m3_1 of section $section has no `$want`: its mismatch term is not the one this study reads" }
    }
    set dw [expr {[mcvary::lib_param $section sw_cap_mim_dw] * 1e6}]
    expr {[mcvary::lib_param $section sw_mm_cmim] / sqrt(($w + $dw) * ($l + $dw) * $mult)}
}

# A fet's Vth mismatch sigma (V): its subcircuit's delvto (with swx_vth where it has one) evaluated at the draw
# AGAUSS = 1 and at 0, every process term 0 (the *_mm sections' MC_PR_SWITCH=0; delvto is linear in the draw).
proc mcvary::fet_model {section model w l {mult 1}} {
    set s [mcvary::subckt $section sky130_fd_pr__$model]
    if {![regexp {delvto\s*=\s*\{([^\}]*)\}} $s -> e]} { kit::die "mc_vary: $model has no delvto" }
    if {[regexp {swx_vth\s*=\s*\{([^\}]*)\}} $s -> sv]} { set e [string map [list swx_vth "($sv)"] $e] }
    if {[string first {AGAUSS(0,1.0,1)} $e] < 0} { kit::die "mc_vary: $model's delvto draws no AGAUSS(0,1.0,1)" }
    set v {}
    foreach z {1.0 0.0} {
        set x [string map [list {AGAUSS(0,1.0,1)} $z] $e]
        set x [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M(?!\()} $x {[mcvary::fet_term $section \1 $w $l $mult]}]
        lappend v [expr [subst $x]]
    }
    expr {abs([lindex $v 0] - [lindex $v 1])}
}

proc mcvary::fet_term {section name w l mult} {
    switch -- $name {
        l { return $l }
        w { return $w }
        mult - nf - mismatch_factor - MC_MM_SWITCH { return 1 }
    }
    if {[string match sw_mm_* $name]} { return [mcvary::lib_param $section $name] }
    if {[string match sw_* $name]} { return 0 }
    kit::die "mc_vary: a fet's delvto reads `$name`, which this study cannot evaluate"
}

# ---- Figures of one drawn section against its nominal ------------------------------------------------------

# Rows (dicts of tsvheader) of a drawn run against its nominal run.
proc mcvary::figures {name run nomrun} {
    variable fets
    variable mims
    variable arrays
    variable twins
    set section [dict get $run section]
    set nomsec [dict get $nomrun section]
    set draws [dict get $run draws]
    set n [llength $draws]
    # repeats: each seed drawn again after the others prints every figure to the last digit
    set first [dict create {*}[join [lrange $draws 0 1]]]
    set rep [expr {[llength $draws] >= 2 && [dict get $first [lindex $draws 1 0]] eq [lindex [dict get $run again] 0 1] && [dict get $first [lindex $draws 0 0]] eq [lindex [dict get $run again] 1 1]}]
    # differs: every figure of the first two seeds differs
    set dif 1
    foreach k [mcvary::names] { if {[dict get [lindex $draws 0 1] $k] == [dict get [lindex $draws 1 1] $k]} { set dif 0 } }
    set figs {}
    foreach {x model w l} $fets {
        lappend figs ${x}_id A [list] ${x}_vth V [list vth [mcvary::fet_model $section $model $w $l]]
    }
    foreach {x w l} $mims { lappend figs ${x}_c F [list rel [mcvary::mim_model $section $w $l]] }
    set unit [mcvary::mim_model $section 10 10]
    set n1 [llength [dict get $arrays c1]]
    set n2 [llength [dict get $arrays c2]]
    lappend figs c1 F [list rel [expr {$unit / sqrt($n1)}]] c2 F [list rel [expr {$unit / sqrt($n2)}]] \
        c1_c2 - [list rel [expr {$unit * sqrt(1.0 / $n1 + 1.0 / $n2)}]]
    set rows {}
    foreach {fig u model} $figs {
        set xs [mcvary::series $run $fig]
        lassign [mcvary::stats $xs] m s
        set nom [lindex [mcvary::series $nomrun $fig] 0]
        set rel [expr {100.0 * $s / abs($m)}]
        set r [dict create config $name section $section nominal_section $nomsec draws $n figure $fig unit $u \
            nominal [format %.10g $nom] mean [format %.10g $m] \
            mean_se_off [if {$s > 0} { format %.2f [expr {($m - $nom) / ($s / sqrt($n))}] } elseif {$m == $nom} { list 0 } else { list inf }] \
            sigma [format %.4g $s] sigma_rel_pct [format %.4f $rel] model_rel_pct - sigma_over_model - twin - twin_r - diff_over_sqrt2 - \
            same_die_r - repeats $rep differs $dif]
        if {[llength $model]} {
            lassign $model kind p
            # the model's sigma: relative for the capacitors, in volts for Vth (taken relative to |mean| here)
            set prel [expr {$kind eq "rel" ? 100.0 * $p : 100.0 * $p / abs($m)}]
            dict set r model_rel_pct [format %.4f $prel]
            dict set r sigma_over_model [format %.3f [expr {$rel / $prel}]]
        }
        set base [lindex [split $fig _] 0]
        set i [lsearch -exact $twins $base]
        if {$i >= 0} {
            set tw [lindex $twins [expr {$i % 2 ? $i - 1 : $i + 1}]]
            set suffix [string range $fig [string length $base] end]
            set ys [mcvary::series $run $tw$suffix]
            lassign [mcvary::stats $ys] my sy
            set c [mcvary::corr $xs $ys]
            dict set r twin $tw$suffix
            dict set r twin_r [if {$c eq "-"} { list - } else { format %.3f $c }]
            lassign [mcvary::stats [lmap a $xs b $ys { expr {$a - $b} }]] md sd
            dict set r diff_over_sqrt2 [if {$s > 0 && $sy > 0} { format %.3f [expr {$sd / sqrt($s * $s + $sy * $sy)}] } else { list - }]
        }
        lappend rows $r
    }
    return $rows
}

# A seed at two sections: the correlation over the draws of a figure's offsets from each section's nominal (1 when
# the seed draws the same mismatch at both corners), or `same` when every draw prints the same figure to the last
# digit.
proc mcvary::same_die {fig run nomrun ref refnom} {
    set a [mcvary::series $run $fig]
    set b [mcvary::series $ref $fig]
    if {$a eq $b} { return same }
    set na [lindex [mcvary::series $nomrun $fig] 0]
    set nb [lindex [mcvary::series $refnom $fig] 0]
    set c [mcvary::corr [lmap x $a { expr {$x - $na} }] [lmap x $b { expr {$x - $nb} }]]
    if {$c eq "-"} { return - }
    format %.6f $c
}

# One line a section (vary.tsv) from its figures: each twin pair's first twin's Id sigma (%), Vth sigma and the
# model's (mV), the twins' correlation (Id) and difference's sigma over sqrt 2 a twin's, and the largest distance
# of a twin's mean (Id or Vth) from the nominal in standard errors; each MiM unit's sigma and the model's (%), the
# arrays'; the largest distance of a MiM mean from its nominal; the same seed at tt_mm (the lowest of the
# figures' correlations, or `same`).
proc mcvary::summary {rows} {
    set by {}
    foreach r $rows { dict set by [dict get $r config] [dict get $r figure] $r }
    set out {}
    dict for {cfg f} $by {
        set a [dict get $f xn1_id]
        set v [dict create config $cfg section [dict get $a section] nominal_section [dict get $a nominal_section] draws [dict get $a draws] \
            repeats [dict get $a repeats] differs [dict get $a differs]]
        foreach {k x y} {nfet xn1 xn2 pfet xp1 xp2} {
            set id [dict get $f ${x}_id]
            set vt [dict get $f ${x}_vth]
            dict set v ${k}_sigma [format %.3f [dict get $id sigma_rel_pct]]
            dict set v ${k}_vth_mv [format %.2f [expr {1e3 * [dict get $vt sigma]}]]
            dict set v ${k}_vth_model_mv [format %.2f [expr {10 * [dict get $vt model_rel_pct] * [dict get $vt mean]}]]
            dict set v ${k}_corr [dict get $id twin_r]
            dict set v ${k}_diff [dict get $id diff_over_sqrt2]
            dict set v ${k}_mean_se [mcvary::worst_se [lmap g [list ${x}_id ${y}_id ${x}_vth ${y}_vth] { dict get $f $g mean_se_off }]]
        }
        foreach {k g} {mim15 xc15a_c mim_small xc5_c mim10 xb1_c c1 c1 ratio c1_c2} {
            dict set v ${k}_sigma [format %.4f [dict get $f $g sigma_rel_pct]]
            dict set v ${k}_model [dict get $f $g model_rel_pct]
        }
        dict set v mim15_corr [dict get $f xc15a_c twin_r]
        dict set v mim_mean_se [mcvary::worst_se [lmap g {xc15a_c xc15b_c xc5_c xa1_c xa2_c xa3_c xa4_c xb1_c c1_c2} { dict get $f $g mean_se_off }]]
        set sd [lmap g [dict keys $f] { dict get $f $g same_die_r }]
        if {"-" in $sd} {
            dict set v same_die -
        } elseif {[lsort -unique $sd] eq "same"} {
            dict set v same_die same
        } else {
            dict set v same_die [format %.6f [tcl::mathfunc::min {*}[lmap x $sd { expr {$x eq "same" ? 1 : $x} }]]]
        }
        lappend out $v
    }
    return $out
}

# The largest distance in a list of standard-error distances, with its sign.
proc mcvary::worst_se {xs} {
    set w 0
    foreach x $xs { if {$x eq "inf" || ($w ne "inf" && abs($x) > abs($w))} { set w $x } }
    return $w
}

# The configurations of a study: each corner's drawn section with its plain one, and mc with tt.
proc mcvary::configs {corners n} {
    set c {}
    foreach k $corners { lappend c $k $k 2 ${k}_mm ${k}_mm $n }
    if {"tt" ni $corners} { lappend c tt tt 2 }
    lappend c mc mc $n
}

proc mcvary::table {rows} {
    set by {}
    foreach r $rows { dict set by [dict get $r config] [dict get $r figure] $r }
    puts "Fets (a twin pair each; mean - nominal in standard errors sigma/sqrt N of each twin; r the twins' correlation):"
    puts [format "%-6s %-9s %-6s %-9s %-24s %-13s %-13s %-13s %-6s %s" section nominal draws device "Vth sigma (model term)" "Id sigma" "Vth mean-nom" "Id mean-nom" r "sd(diff)/(sqrt2 sd)"]
    dict for {cfg f} $by {
        foreach {a b what} {xn1 xn2 "nfet 2.5" xp1 xp2 "pfet 1"} {
            set va [dict get $f ${a}_vth]
            set vb [dict get $f ${b}_vth]
            set ia [dict get $f ${a}_id]
            set ib [dict get $f ${b}_id]
            puts [format "%-6s %-9s %-6s %-9s %-24s %-13s %-13s %-13s %-6s %s" $cfg [dict get $va nominal_section] [dict get $va draws] $what \
                [format "%.2f/%.2f mV (%.2f)" [expr {1e3 * [dict get $va sigma]}] [expr {1e3 * [dict get $vb sigma]}] [expr {1e3 * [dict get $va model_rel_pct] / 100 * [dict get $va mean]}]] \
                [format "%.2f/%.2f%%" [dict get $ia sigma_rel_pct] [dict get $ib sigma_rel_pct]] \
                "[dict get $va mean_se_off]/[dict get $vb mean_se_off]" "[dict get $ia mean_se_off]/[dict get $ib mean_se_off]" \
                [dict get $va twin_r] [dict get $va diff_over_sqrt2]]
        }
    }
    puts "MiM units and arrays (relative sigma over the draws, and over the model's mismatch term sw_mm_cmim/sqrt(wc lc); C1/C2: sqrt(1/4 + 1) times the 10 um unit's):"
    puts [format "%-6s %-6s %-26s %-6s %-16s %-16s %-16s %-16s %-16s %s" section draws "15x15 a/b: sigma, /model" r "5x5" "10x10 (C2)" "C1 (4 x 10x10)" "C1/C2" "C mean-nom (se)" "repeats / differs"]
    dict for {cfg f} $by {
        set ca [dict get $f xc15a_c]
        set cb [dict get $f xc15b_c]
        set line [format "%-6s %-6s %-26s %-6s" $cfg [dict get $ca draws] \
            [format "%.4f/%.4f%% %.2f/%.2f" [dict get $ca sigma_rel_pct] [dict get $cb sigma_rel_pct] [dict get $ca sigma_over_model] [dict get $cb sigma_over_model]] [dict get $ca twin_r]]
        foreach fig {xc5_c xb1_c c1 c1_c2} {
            set r [dict get $f $fig]
            append line [format " %-16s" [format "%.4f%% %.2f" [dict get $r sigma_rel_pct] [dict get $r sigma_over_model]]]
        }
        append line [format " %-16s" [join [lmap fig {xc15a_c xc5_c c1_c2} { dict get $f $fig mean_se_off }] /]]
        append line " [expr {[dict get $ca repeats] ? "repeats" : "DOES NOT REPEAT"}] / [expr {[dict get $ca differs] ? "differ" : "same every seed"}]"
        puts $line
    }
}

# ---- The study --------------------------------------------------------------------------------------------------
if {![info exists ::mcvary_no_main]} {
    set n 200
    set corners {tt ss ff hh ll}
    foreach {k v} $argv {
        switch -- $k {
            -draws { if {![regexp {^[1-9][0-9]*$} $v] || $v < 3} { kit::die "mc_vary: -draws `$v` is not a count of 3 or more" }; set n $v }
            -corners { set corners $v }
            default { kit::die "mc_vary: unknown option `$k` (options: -draws N -corners \"tt ss ...\")" }
        }
    }
    pdk::check
    set out [kit::bpath studies mc_vary]
    set t0 [clock milliseconds]
    set cfg [mcvary::configs $corners $n]
    set res [mcvary::run $out $cfg]
    set rows {}
    foreach {name section k} $cfg {
        if {$section eq [mcvary::nominal_of $section]} continue
        set nom [dict get $res [mcvary::nominal_of $section]]
        foreach r [mcvary::figures $name [dict get $res $name] $nom] {
            # the same seed at tt_mm: the same die's mismatch?
            if {$name ne "tt_mm" && [dict exists $res tt_mm]} {
                dict set r same_die_r [mcvary::same_die [dict get $r figure] [dict get $res $name] $nom [dict get $res tt_mm] [dict get $res tt]]
            }
            lappend rows $r
        }
    }
    puts "mc_vary: [llength [dict keys $res]] sections, $n draws each drawn one, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s on [pool::workers] workers"
    mcvary::table $rows
    puts "The same seed at tt_mm and at each other section (offsets from each one's nominal; `same`: every draw to the last digit):"
    foreach {name section k} $cfg {
        if {$section eq [mcvary::nominal_of $section] || $name eq "tt_mm"} continue
        set l [lmap r $rows { expr {[dict get $r config] eq $name && [dict get $r figure] in {xn1_vth xn1_id xp1_vth xp1_id xc15a_c c1_c2} ? "[dict get $r figure] [dict get $r same_die_r]" : [continue]} }]
        puts [format "  %-6s %s" $name [join $l {, }]]
    }
    kit::write_tsv [file join $out vary.tsv] $::mcvary::varyheader [mcvary::summary $rows]
    kit::write_tsv [file join $out figures.tsv] $::mcvary::tsvheader $rows
    puts "mc_vary: a line a section in [file join $out vary.tsv], every figure in [file join $out figures.tsv]"
}

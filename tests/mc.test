# mc.test: the Monte Carlo (spec/mc.tsv, kit/mc.tcl, checker/mc.py). CI's short fixed-seed Monte Carlo runs
# here: draws_ci draws (30) of every row of th_boot, a die a draw (the corner's process point, each device's
# mismatch drawn), on its extraction at tt and at the extreme corner ci_corner (ss) (the schematic by make mc
# MC_VIEWS="pex sch"), every waveform kept, then numpy reads every draw again and counts the yields itself. What must
# fail, fails: rows whose draws do not move, a seed read with two figures, a limit tightened on a copy of spec/
# (some draws miss it, and the yield and the failing seeds say so), the yield gate just past its limit on each
# side for every binding row and view, numpy against a draw's figure doubled or negated and against a summary
# whose sense is swapped or whose worst draw is the best. The make target runs the mission's 500 at tt and at
# each row's worst corner (`make mc`; a count of 2 here, in a scratch build).

set MCN [mc::setting draws_ci]
set mcyield [kit::bpath report mc-yield.tsv]
set mctsv [kit::bpath report mc.tsv]

# ---- Yield's lower bound (Clopper-Pearson), in Tcl ----------------------------------------------------------
test mc-lower-bound {the one-sided Clopper-Pearson lower bound: alpha^(1/n) at n of n, 0 at none, the table's 9 of 10, and the beta quantile of tcllib at each} {
    package require math::statistics
    set r {}
    foreach {n k} {30 30 500 500 10 9 30 27 500 493 1 1} {
        set lo [mc::lower $n $k 0.95]
        # I_lo(k, n - k + 1) = 1 - conf is the same bound read as a beta quantile (an independent route).
        set beta [math::statistics::cdf-beta $k [expr {$n - $k + 1}] $lo]
        lappend r [format "%d/%d %.4f %.6f" $k $n $lo $beta]
    }
    lappend r [format %.6f [expr {[mc::lower 30 30 0.95] - pow(0.05, 1.0 / 30)}]] [mc::lower 30 0 0.95]
} {{30/30 0.9050 0.050000} {500/500 0.9940 0.050000} {9/10 0.6058 0.050000} {27/30 0.7614 0.050000} {493/500 0.9739 0.050000} {1/1 0.0500 0.050000} 0.000000 0.0}

# ---- The Monte Carlo form of a deck -------------------------------------------------------------------------
# The deck's .lib line as the kit writes it: the section of the PDK's library written beside the mirror that keeps
# th_boot's fets (pdk::models_for, pdk::lib_of); a draw loads the Monte Carlo section the same way, beside the same
# mirror, whose sky130.lib.spice is the PDK's own.
set mc_mirror [pdk::models_for [list [spec::netlist th_boot sch]]]
proc mc_libline {sec} { lassign [pdk::lib_of $sec $::mc_mirror] path s; return ".lib \"$path\" $s" }
proc mc_vdeck {sec} {
    join [list "* a bench" [mc_libline $sec] ".param hold_r=1e15 clk_lo=0" "XDUT a b c d e th_boot" ".control" \
        "tran 1n 1u" "meas tran x find v(a) at=1n" "alterparam hold_r = 1e-3" "alterparam clk_lo = 1.8" "reset" "ac dec 5 1 1e9" \
        "write out.raw v(a)" ".endc" ".end"] \n
}
set vdeck [mc_vdeck tt]
test mc-variant {the MC form at tt: the corner's Monte Carlo section tt_mm (its own parameters, mismatch on) in place of tt, written beside the same mirror of the PDK's library (its sky130.lib.spice the PDK's own), no process section, a loop over the seeds that first sets back each altered parameter, setseed before mc_source and before each reset, each waveform into the draw's folder} {
    set d [mc::variant $vdeck {1000 1001 1002} 1]
    set ctl [lrange [split $d \n] [lsearch [split $d \n] .control] end]
    list [regexp -line "^[regsub -all {[][\\.$^*+?(){}|]} [mc_libline tt_mm] {\\&}]$" $d] [string match */fets-nfet_01v8-pfet_01v8/tt_mm.lib [lindex [mc_libline tt_mm] 1]] \
        [expr {[file readlink $mc_mirror] eq [pdk::models]}] [pdk::library_of [lindex [mc_libline tt_mm] 1] tt_mm] [regexp -line {^\.param MC_} $d] [regexp -line {^\.lib .* (tt|mc)$} $d] \
        [lrange $ctl 2 8] [lrange $ctl 10 15] [lindex $ctl 16] [lrange $ctl end-2 end]
} [list 1 1 1 $mc_mirror 0 0 {{foreach mc_seed 1000 1001 1002} {alterparam hold_r = 1e15} {alterparam clk_lo = 0} {setseed $mc_seed} mc_source {echo mc_draw $mc_seed} {tran 1n 1u}} {{alterparam hold_r = 1e-3} {alterparam clk_lo = 1.8} {setseed $mc_seed} reset {ac dec 5 1 1e9} {write d$mc_seed/out.raw v(a)}} {destroy all} {end .endc .end}]

test mc-variant-corner {the MC form at another corner: a deck written at ss loads ss_mm, at ll ll_mm (the library's sections, each the corner's own parameters with MC_MM_SWITCH=1 and MC_PR_SWITCH=0), beside the same mirror} {
    set p {}
    foreach {c sec} {ss ss_mm ll ll_mm hh hh_mm ff ff_mm} {
        set d [mc::variant [mc_vdeck $c] {1000} 0 $c]
        if {[lsearch -exact [split $d \n] [mc_libline $sec]] < 0} { lappend p "$c: [regexp -all -inline -line {^\.lib .*$} $d]" }
        set body [join [pdk::section $sec] \n]
        if {![regexp -line {^\.param MC_MM_SWITCH=1$} $body] || ![regexp -line {^\.param MC_PR_SWITCH=0$} $body]} { lappend p "$sec does not switch mismatch on and process off" }
    }
    set p
} {}

test mc-variant-nokeep {without --keep a draw writes no waveform} {
    regexp -all -line {^write } [mc::variant $vdeck {1000} 0]
} 0

# Planted on copies: the section library copied out of the build's models folder, and one edited in place of
# the kit's (a line of its section changed).
set mc_copy [file join [scratch mc-lib-copy] tt.lib]
file copy [lindex [mc_libline tt] 1] $mc_copy
set mc_keep $::kit::build
set ::kit::build [scratch mc-lib-edit]
set mc_edit [lindex [pdk::lib_of tt [pdk::models_for [list [spec::netlist th_boot sch]]]] 0]
set ::kit::build $mc_keep
kit::spit $mc_edit [string map {"corner_factor=1" "corner_factor=2"} [kit::slurp $mc_edit]]
test mc-variant-refuse {a deck that loops already, alters a parameter it never sets, loads another corner, the PDK's section copied to another folder, or a section library whose text is not the PDK's section is refused, named} {
    set r [list [failure { mc::variant [string map {"tran 1n 1u" "dowhile 1\ntran 1n 1u"} $vdeck] {1} 0 }] \
        [failure { mc::variant [string map {".param hold_r=1e15 clk_lo=0" ".param hold_r=1e15"} $vdeck] {1} 0 }] \
        [failure { mc::variant [string map [list [mc_libline tt] [mc_libline ss]] $vdeck] {1} 0 }] \
        [failure { mc::variant [string map [list [mc_libline tt] ".lib \"$mc_copy\" tt"] $vdeck] {1} 0 }] \
        ]
    # The edited one in its own scratch build, where it stands in the kit's place.
    set ::kit::build [file dirname [file dirname [file dirname $mc_edit]]]
    lappend r [failure { mc::variant [string map [list [mc_libline tt] ".lib \"$mc_edit\" tt"] $vdeck] {1} 0 }]
    set ::kit::build $mc_keep
    set r
} [list "mc: the deck's .control already draws or loops (`dowhile 1`): its Monte Carlo form cannot wrap it" \
    "mc: the deck alters the parameter `clk_lo`, which no .param of it sets: a draw could not start from it" \
    "mc: the deck loads `[mc_libline ss]`, not the corner tt of sky130.lib.spice" \
    "mc: the deck loads `.lib \"$mc_copy\" tt`, not the corner tt of sky130.lib.spice" \
    "mc: the deck loads `.lib \"$mc_edit\" tt`, not the corner tt of sky130.lib.spice"]

# ---- CI's Monte Carlo: 30 draws of every row, extraction and schematic at tt, extraction at ss ----------------
set mc_t0 [clock milliseconds]
set mcx [mc::setting ci_corner]
lassign [scbench mc th_boot pex pex@$mcx --draws ci --keep] mc_rc mc_out
set mc_wall [expr {([clock milliseconds] - $mc_t0) / 1000.0}]
puts [join [lmap l [split $mc_out \n] { expr {[string match "mc *" $l] || [string match "stage *" $l] ? "   $l" : [continue]} }] \n]
puts "   (CI's Monte Carlo: $mc_wall s wall on [pool::workers] workers)"
set mclines [mc::read_lines]

test mc-ci-run {CI runs draws_ci fixed-seed draws of every Monte Carlo row of th_boot on its extraction at tt and at ss: draw i at seed_base + i, one line a draw, row, view and corner in mc.tsv, each chunk's deck loading its corner's Monte Carlo section} {
    set rows [lsort [lmap r [mc::setting rows] { expr {$r in [dict get [spec::block th_boot] rows] ? $r : [continue]} }]]
    set p {}
    if {$mc_rc} { lappend p "exit $mc_rc: [lindex [split $mc_out \n] end]" }
    foreach {view corner sec} [list pex tt tt_mm pex $mcx ${mcx}_mm] {
        foreach row $rows {
            set ls [lmap l $mclines { expr {[dict get $l view] eq $view && [dict get $l corner] eq $corner && [dict get $l row] eq $row ? $l : [continue]} }]
            set draws [lmap l $ls { dict get $l draw }]
            set want {}
            for {set i 0} {$i < $MCN} {incr i} { lappend want $i }
            if {$draws ne $want} { lappend p "$view $corner $row: draws $draws" }
            foreach l $ls {
                if {[dict get $l seed] != [mc::setting seed_base] + [dict get $l draw]} { lappend p "$view $row draw [dict get $l draw] at seed [dict get $l seed]" }
                if {![regexp -line "^\\.lib \"\[^\"\]+\" $sec$" [kit::slurp [file join [kit::bpath] [dict get $l run] deck.cir]]]} { lappend p "$view $corner $row: [dict get $l run] does not load $sec" }
            }
        }
    }
    list [llength $mclines] $p
} [list [expr {$MCN * 7 * 2}] {}]

test mc-ci-recheck {numpy reads every CI draw again from its own waveforms (checker/mc.py): every figure agrees, the second routes on the first draws too} {
    lassign [run_child [inputs::python] [kit::path checker mc.py] --build $::kit::build] rc out
    set last [lindex [split [string trim $out] \n] end]
    puts "   $last"
    foreach l [split $out \n] { if {[string match DISAGREE* $l]} { puts "   $l" } }
    list $rc [regexp {^mc recheck: \d+ agree, 0 disagree$} $last]
} {0 1}

test mc-redraw {every row of each view moves from draw to draw, and no seed reads two figures (the kit's own check)} {
    mc::problems $mclines
} {}

test mc-redraw-caught {draws that did not redraw fail: a copy of the CI's lines with one row's figures all alike; and a seed read with two figures} {
    set same [lmap l $mclines { if {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex" && [dict get $l corner] eq "tt"} { dict set l value 0.0242 }; set l }]
    set two [concat $mclines [list [dict replace [lindex $mclines 0] value 1.5]]]
    set l0 [lindex $mclines 0]
    list [mc::problems $same] [mc::problems $two]
} [list [list "th_boot pex tt vgs: all $MCN draws read 0.0242: the draws did not redraw"] \
    [list "th_boot [dict get [lindex $mclines 0] view] [dict get [lindex $mclines 0] corner] [dict get [lindex $mclines 0] row]: seed 1000 (draw 0) gives two figures, [dict get [lindex $mclines 0] value] and 1.5: the draw does not repeat"]]

# ---- Yield per row and view, and the gate ------------------------------------------------------------------
set mcsum [mc::summary $mclines]
test mc-yield-report {mc-yield.tsv and report.md hold, per row, view and corner, the yield, its lower bound, mean, sigma, min, max, the margin in sigmas and the worst draw with the command that reruns it by its seed} {
    set y [kit::read_tsv $mcyield]
    set md [kit::slurp [kit::bpath report report.md]]
    set p {}
    foreach s $y {
        foreach k $::mc::yheader { if {[dict get $s $k] eq ""} { lappend p "[dict get $s row] [dict get $s view]: no $k" } }
        set at [expr {[dict get $s corner] eq [mc::setting corner] ? "" : " --corner [dict get $s corner]"}]
        if {[dict get $s rerun] ne "tclsh kit/scbench.tcl mc th_boot [dict get $s view] --seed [dict get $s worst_seed]$at --rows [dict get $s row] --keep"} { lappend p "rerun: [dict get $s rerun]" }
        if {![regexp "\\| [dict get $s row] \\| [dict get $s view] \\| [dict get $s corner] \\| $MCN \\| " $md]} { lappend p "report.md: no line of [dict get $s row] [dict get $s view] [dict get $s corner]" }
        puts [format "   %-6s %s %s: %s/%s, lower %.3f, mean %.6g, sigma %.3g, %.6g..%.6g, margin %s sigma, worst draw %s" [dict get $s row] [dict get $s view] [dict get $s corner] \
            [dict get $s pass] [dict get $s draws] [expr {[string is double -strict [dict get $s lower]] ? [dict get $s lower] : 0}] [dict get $s mean] [dict get $s sigma] \
            [dict get $s min] [dict get $s max] [expr {[string is double -strict [dict get $s margin_sigma]] ? [format %.1f [dict get $s margin_sigma]] : [dict get $s margin_sigma]}] [dict get $s worst_draw]]
    }
    list [llength $y] [regexp {## Monte Carlo} $md] [expr {[string first "## Monte Carlo" $md] < [string first "## The one list" $md]}] $p
} {14 1 1 {}}

test mc-gate-ci {the yield gate at the CI's 30 draws: the binding rows' yields and the one list agree (a row under 100% stands in it with its yield)} {
    set g [mc::gate $mcsum]
    set low [lmap s $mcsum { expr {[dict get $s kind] eq "binding" && [dict get $s pass] < [dict get $s draws] ? "[dict get $s row] [dict get $s view] [dict get $s pass]/[dict get $s draws]" : [continue]} }]
    ledger::observe mc.yield [expr {[llength $low] ? "not met" : "met"}] [expr {[llength $low] ? [join $low {, }] : "every binding row 30/30"}]
    set g
} {}

# A spec/ copy with the vgs limit set between the CI draws' extremes (in the copy only: spec/rows.tsv stays):
# some draws miss it, and the yield and the failing seeds say so.
test mc-planted-limit {a vgs limit tightened on a copy of spec/ (planted): the yield falls under 100% and each failing draw is named with its seed and the command that reruns that seed} {
    set v [lsort -real [lmap l $mclines { expr {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex" && [dict get $l corner] eq "tt" ? [dict get $l value] : [continue]} }]]
    set lim [format %.6f [lindex $v [expr {[llength $v] / 2}]]]
    set want [lsort -integer [lmap l $mclines { expr {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex" && [dict get $l corner] eq "tt" && [dict get $l value] > $lim ? [dict get $l seed] : [continue]} }]]
    set d [spec_with mc-vgs-tight rows.tsv [list "vgs\tmax\t0.05\t0.05\t" "vgs\tmax\t0.05\t$lim\t"]]
    set ::kit::planted "vgs limit $lim V in a copy of spec/"
    try {
        lassign [scbench_spec $d mcyield] rc out
    } finally { set ::kit::planted "" }
    set named [lsort -integer [lmap {all s} [regexp -all -inline -line {^mc th_boot pex tt vgs: draw \d+ \(seed (\d+)\) .* misses max .*: rerun it alone: tclsh kit/scbench.tcl mc th_boot pex --seed \1 --rows vgs --keep$} $out] { set s }]]
    regexp -line {^mc th_boot pex tt vgs +binding: yield (\d+)/(\d+)} $out -> k n
    puts "   (planted: vgs limit $lim V in a copy) yield $k/$n, failing seeds $named"
    list $rc [expr {$k < $n && $k == $n - [llength $want]}] [expr {$named eq $want && [llength $want] > 0}] [file exists [kit::path spec rows.tsv]] \
        [string match "*vgs\tmax\t0.05\t0.05\t*" [kit::slurp [kit::path spec rows.tsv]]]
} {0 1 1 1 1}

# The yield gate just past its limit, each side: a min row's draw at its limit passes and just under it fails; a
# max row's draw at its limit passes and just over it fails. The gate: a row under 100% at a corner must stand in
# the one list (a line mc.yield.ROW.VIEW.CORNER not met), and a row at 100% must not.
proc mc_synth {row good edge {view pex} {corner tt}} {
    set out {}
    for {set i 0} {$i < 30} {incr i} {
        lappend out [dict create block th_boot view $view corner $corner draw $i seed [expr {1000 + $i}] row $row value [expr {$i == 7 ? $edge : $good + $i * 1e-4 * abs($good)}] \
            unit [dict get [spec::row $row] unit] limit [dict get [spec::row $row] limit] verdict - note - run -]
    }
    return $out
}
proc mc_ledger_with {name line} {
    set d [spec_with $name requirements.tsv [list "mc.yield\tmc\t" "$line\nmc.yield\tmc\t"]]
    file join $d requirements.tsv
}
test mc-gate-min {yield gate on a min row (sfdr): a draw at 66 dB passes (30/30, the gate holds); at 65.99 dB it fails (29/30, not listed: the gate fails; listed not met with its yield: it holds)} {
    set at [mc::summary [mc_synth sfdr 76 66]]
    set past [mc::summary [mc_synth sfdr 76 65.99]]
    set listed [mc_ledger_with yield-sfdr "mc.yield.sfdr.pex.tt\tmc\tnot met\tmc-gate-min\t29/30 (96.7%)\tplanted: sfdr yield under 100%"]
    list [dict get [lindex $at 0] pass] [mc::gate $at] [dict get [lindex $past 0] pass] [mc::gate $past] [mc::gate $past $listed] [mc::gate $at $listed]
} {30 {} 29 {{th_boot sfdr pex tt: yield 29/30 (96.7%) under 100%, but the one list holds no line mc.yield.sfdr.pex.tt not met (spec/requirements.tsv)}} {} {{th_boot sfdr pex tt: yield 30/30 (100.0%) now; mc.yield.sfdr.pex.tt says not met: mark it met}}}

test mc-gate-max {yield gate on a max row (vgs): a draw at 50 mV passes (30/30); at 50.01 mV it fails (29/30) and names its draw and seed} {
    set at [mc::summary [mc_synth vgs 0.024 0.05]]
    set past [mc::summary [mc_synth vgs 0.024 0.05001]]
    set f [lindex [dict get [lindex $past 0] failing] 0]
    list [dict get [lindex $at 0] pass] [mc::gate $at] [dict get [lindex $past 0] pass] [mc::gate $past] [dict get $f draw] [dict get $f seed] \
        [dict get [lindex $past 0] worst_draw] [format %.4f [dict get [lindex $past 0] lower]]
} {30 {} 29 {{th_boot vgs pex tt: yield 29/30 (96.7%) under 100%, but the one list holds no line mc.yield.vgs.pex.tt not met (spec/requirements.tsv)}} 7 1007 7 0.8514}

# Every binding row on every view, at the typical and the extreme corner: one draw at the limit passes and is the
# worst draw (the lowest of a min row, the highest of a max row), one draw a ten-thousandth past it fails the
# yield gate for that row, view and corner alone, while the other rows' draws pass.
foreach row [lmap r [dict keys $::spec::rows] { expr {[dict get [spec::row $r] kind] eq "binding" && $r in [mc::setting rows] ? $r : [continue]} }] {
    foreach view {pex sch} {
        foreach corner [list [mc::setting corner] [mc::setting ci_corner]] {
            test mc-gate-edge-$row-$view-$corner "yield gate, $row on $view at $corner: a draw at the limit passes and is the worst; a ten-thousandth past it fails this row, view and corner alone" {
                set r [spec::row $row]
                set lim [dict get $r limit]
                set min [expr {[dict get $r sense] eq "min"}]
                set good [expr {$min ? 1.2 * $lim : 0.5 * $lim}]
                set past [expr {$min ? $lim - 1e-4 * abs($lim) : $lim + 1e-4 * abs($lim)}]
                # The other rows pass on the same draws.
                set others {}
                foreach o [mc::setting rows] {
                    if {$o eq $row || [dict get [spec::row $o] limit] eq "-"} continue
                    set ol [dict get [spec::row $o] limit]
                    set og [expr {[dict get [spec::row $o] sense] eq "min" ? 1.2 * $ol : 0.5 * $ol}]
                    lappend others {*}[mc_synth $o $og $og $view $corner]
                }
                set at [mc::summary [concat [mc_synth $row $good $lim $view $corner] $others]]
                set bad [mc::summary [concat [mc_synth $row $good $past $view $corner] $others]]
                set mine [lmap x $at { expr {[dict get $x row] eq $row ? $x : [continue]} }]
                list [dict get [lindex $mine 0] pass] [dict get [lindex $mine 0] worst_draw] [mc::gate $at] [mc::gate $bad]
            } [list 30 7 {} [list "th_boot $row $view $corner: yield 29/30 (96.7%) under 100%, but the one list holds no line mc.yield.$row.$view.$corner not met (spec/requirements.tsv)"]]
        }
    }
}

test mc-gate-stretch {the stress row (stretch) is measured and its yield printed, but the yield gate holds it to nothing} {
    set past [mc::summary [mc_synth stress 1.88 1.99]]
    list [dict get [lindex $past 0] pass] [mc::gate $past]
} {29 {}}

proc mc_sum_of {row view {corner tt}} {
    foreach x $::mcsum { if {[dict get $x row] eq $row && [dict get $x view] eq $view && [dict get $x corner] eq $corner} { return $x } }
    error "no summary of $row $view $corner"
}
# ---- One draw alone, again ------------------------------------------------------------------------------------
# The worst vgs draw's named command, run as printed (RERUN: really simulated again, in one process of its own):
# the same figures to the last digit as its chunk of the CI's run; and every row of the worst sfdr draw at the
# extreme corner.
test mc-repeat {the command that reruns a named draw alone gives its figures bit for bit, with its waveform kept, at the typical and at the extreme corner} {
    set p {}
    set sv [mc_sum_of vgs pex]
    set cmd [dict get $sv rerun]
    set sf [mc_sum_of sfdr pex $mcx]
    set ::env(RERUN) 1
    try {
        lassign [scbench {*}[lrange $cmd 2 end]] rc1 out1
        lassign [scbench {*}[lrange [dict get $sf rerun] 2 end-3] --keep] rc2 out2
    } finally { unset ::env(RERUN) }
    foreach rc [list $rc1 $rc2] out [list $out1 $out2] {
        if {$rc} { lappend p "exit $rc: $out" }
        foreach l [regexp -all -inline -line {^mc th_boot pex \S+ draw .*$} $out] {
            puts "   $l"
            if {![string match "*the same in mc.tsv)" $l]} { lappend p $l }
        }
    }
    set w [dict get $sv worst_draw]
    lappend p {*}[lmap f {deck.cir out.raw ngspice.log} { expr {[file exists [kit::bpath mc th_boot pex tt tran rerun$w d[mc::seed $w] $f]] ? [continue] : "no $f"} }]
    list [regexp -all -line {^mc th_boot pex tt draw .* the same in mc.tsv\)$} $out1] [regexp -all -line "^mc th_boot pex $mcx draw .* the same in mc.tsv\\)$" $out2] \
        [string match "*--corner $mcx*" [dict get $sf rerun]] $p
} {1 7 1 {}}

# A draw that does not repeat is caught: the schematic's draw 0 rerun in a scratch build whose mc.tsv says
# otherwise (planted) fails, naming the draw and both figures.
test mc-nonrepeat-caught {a draw whose rerun differs from mc.tsv fails, naming its draw, seed and both figures (planted: a doctored mc.tsv in a scratch build)} {
    set b [scratch mc-nonrepeat]
    set l0 [lmap l $mclines { expr {[dict get $l view] eq "pex" && [dict get $l corner] eq "tt" && [dict get $l draw] == 0 && [dict get $l row] eq "vgs" ? [dict replace $l view sch] : [continue]} }]
    file mkdir [file join $b report]
    kit::write_tsv [file join $b report mc.tsv] $::mc::header [list [dict replace [lindex $l0 0] value 0.0123]]
    set ::kit::planted "mc.tsv doctored"
    try {
        with_build $b { lassign [scbench mc th_boot sch --draw 0 --rows vgs] rc out }
    } finally { set ::kit::planted "" }
    list $rc [regexp -line "^mc: draw 0 \\(seed 1000\\) gives two figures: vgs sch tt: \[0-9.e+-\]+ here, 0.0123 in mc.tsv$" $out]
} {1 1}

# ---- A seed base other than the specification's ------------------------------------------------------------------
# A copy of spec/ whose seed_base is 7000 (planted, in the case's own scratch build, its mc.tsv saying so on its first
# line), handed to the kit through SPEC= as a user would: one draw of idd on th_boot's schematic at tt. The worst
# draw's command, as printed, then runs without the copy (the specification's seed_base 1000 in force): it must draw
# the same seed, 7000 + its draw, and find mc.tsv's line by that seed; against a doctored line of that seed it must
# fail, naming the seed.
set mcs_dir [scratch mc-seed-base]
set mcs_spec [spec_seed_base [file join $mcs_dir spec] 7000 "tests/mc.test (mc-seed-base-*)"]
set mcs_build [file join $mcs_dir build]
with_build $mcs_build { lassign [scbench_spec $mcs_spec mc th_boot sch --draws 1 --rows idd] mcs_rc mcs_out }
set mcs_cmd {}
regexp -line {^mc th_boot sch tt idd +binding: .*; worst draw 0 \(seed 7000\): (tclsh kit/scbench.tcl mc .*)$} $mcs_out -> mcs_cmd
test mc-seed-base-rerun {with seed_base 7000 in a copy of spec/ (planted), the worst draw's rerun command names its seed; run as printed without the copy it draws seed 7000 + its draw, keeps its waveform, and agrees with mc.tsv's line of that seed} {
    if {$mcs_rc || $mcs_cmd eq ""} { return "mc exited $mcs_rc: [lrange [split $mcs_out \n] end-2 end]" }
    lassign [run_printed $mcs_build $mcs_cmd] rc out
    foreach l [regexp -all -inline -line {^mc th_boot sch tt draw .*$} $out] { puts "   $l" }
    set l [lindex [mc::read_lines [file join $mcs_build report mc.tsv]] 0]
    list $mcs_cmd [dict get $l draw] [dict get $l seed] $rc \
        [regexp -all -line "^mc th_boot sch tt draw 6000 \\(seed 7000\\) idd: [regsub -all {[.+]} [dict get $l value] {\\&}] A \\(pass; the same in mc.tsv, its draw 0\\)$" $out] \
        [file isfile [file join $mcs_build mc th_boot sch tt tran rerun6000 d7000 deck.cir]]
} {{tclsh kit/scbench.tcl mc th_boot sch --seed 7000 --rows idd --keep} 0 7000 0 1 1}

test mc-seed-base-doctored {the same command against mc.tsv whose line of that seed was doctored (planted: a copy opening with a line that says so) fails, naming the seed and both figures} {
    set f [file join $mcs_build report mc.tsv]
    file copy -force $f $f.kept
    set lines [lmap l [mc::read_lines $f] { if {[dict get $l seed] == 7000 && [dict get $l row] eq "idd"} { dict set l value 1.5e-6 }; set l }]
    kit::write_tsv $f $::mc::header $lines
    kit::spit $f "# planted: a deliberate test case of tests/mc.test (mc-seed-base-doctored), seed 7000's idd doctored\n[kit::slurp $f]"
    set ::kit::planted "mc.tsv's line of seed 7000 doctored"
    try {
        lassign [run_printed $mcs_build $mcs_cmd] rc out
    } finally {
        file rename -force $f.kept $f
        set ::kit::planted ""
    }
    list $rc [regexp -all -line {^mc th_boot sch tt draw 6000 \(seed 7000\) idd: \S+ A \(pass; mc.tsv says 1.5e-6, its draw 0\)$} $out] \
        [regexp -all -line {^mc: draw 6000 \(seed 7000\) gives two figures: idd sch tt: \S+ here, 1.5e-6 in mc.tsv$} $out]
} {1 1 1}

test mc-seed-bad {a seed that is not a whole number, one under the seed base in force (1008 under the copy's 7000), --seed and --draw together, a seed past ngspice's largest, --seed with nothing after it: one line each and exit 1, before anything runs (the build stays empty)} {
    set b [scratch mc-seed-bad]
    set r {}
    with_build $b {
        foreach a {{--seed 7008.5} {--seed x7008} {--seed 1008} {--seed 7008 --draw 8} {--seed 2147483648} --seed} {
            lassign [scbench_spec $mcs_spec mc th_boot sch --rows idd {*}$a] rc out
            lappend r $rc $out
        }
    }
    lappend r [glob -nocomplain -directory $b *]
} [list 1 "mc: --seed `7008.5` is not a seed (a whole number above 0)" 1 "mc: --seed `x7008` is not a seed (a whole number above 0)" \
    1 "mc: --seed 1008 is under seed_base 7000 ([kit::rel [file join $mcs_spec mc.tsv]]): no draw runs at it" \
    1 "mc: --seed and --draw both name the draw: give one (--seed S is the draw of seed S)" \
    1 "mc: seed 2147483648 is above 2147483647, the largest ngspice's setseed takes" 1 "mc: --seed names no seed (a whole number after it)" {}]

# ---- make mc ------------------------------------------------------------------------------------------------
test mc-make-target {`make mc` runs the mission's 500 draws (spec/mc.tsv draws_make) on the extraction at the typical corner and each row's worst (after sim and results); MC_DRAWS=N, MC_VIEWS and MC_CORNERS override (2 draws on the schematic at ll, in a scratch build); mc.md quotes what a draw varies as measured (make mcvary, run first); a reference block says it has none} {
    set b [scratch mc-make]
    # As a user types it: without the BLOCKS that make test's own make exports.
    lassign [run_child env -u BLOCKS make -C $::kit::root -n mc] rc0 dry
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b mc MC_DRAWS=2 MC_VIEWS=sch MC_CORNERS=ll "MCVARY=-draws 10"] rc out
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b BLOCK=th_plain mc MC_DRAWS=2 MC_VIEWS=sch MC_CORNERS=tt] rc2 out2
    set l [mc::read_lines [file join $b report mc.tsv]]
    list [mc::setting draws_make] $rc0 [regexp {kit/scbench.tcl results} $dry] [regexp {kit/scbench.tcl mc \$b last --corners make --draws make} $dry] $rc \
        [llength $l] [lsort -unique [lmap x $l { dict get $x draw }]] [lsort -unique [lmap x $l { dict get $x view }]] [lsort -unique [lmap x $l { dict get $x corner }]] \
        [file exists [file join $b report mc-yield.tsv]] [regexp {measured at tt over 10 draws \(make mcvary\): a 2\.5/0\.15 um nfet's Vth} [kit::slurp [file join $b report mc.md]]] \
        $rc2 [regexp -line {^mc th_plain: a reference block, gated on nothing: no Monte Carlo} $out2]
} {500 0 1 1 0 14 {0 1} sch ll 1 1 0 1}

# Each row's worst corner, as make mc takes it (mc::worst, from this run's results.tsv), against the corner of the
# lowest figure of each min row and the highest of each max row, found here from results.tsv.
test mc-worst-corners {make mc's worst corners: each row's corner of least margin on the extraction, read from this run's results} {
    set want {}
    foreach r [kit::read_tsv [kit::bpath report results.tsv]] {
        if {[dict get $r block] ne "th_boot" || [dict get $r view] ne "pex" || [dict get $r row] ni [mc::setting rows]} continue
        set row [dict get $r row]
        set v [dict get $r value]
        set min [expr {[dict get [spec::row $row] sense] eq "min"}]
        if {![dict exists $want $row] || ($min ? $v < [lindex [dict get $want $row] 1] : $v > [lindex [dict get $want $row] 1])} { dict set want $row [list [dict get $r corner] $v] }
    }
    set got {}
    dict for {c rows} [mc::worst th_boot pex [mc::setting rows]] { foreach row $rows { dict set got $row $c } }
    puts "   worst corners on the extraction: [join [lmap row [lsort [dict keys $got]] { format %s:%s $row [dict get $got $row] }] {, }]"
    lmap row [lsort [dict keys $want]] { expr {[dict get $got $row] eq [lindex [dict get $want $row] 0] ? [continue] : "$row: [dict get $got $row], want [dict get $want $row]"} }
} {}

# numpy (checker/mc.py) against planted faults in a copy of the CI's mc.tsv and mc-yield.tsv: a draw's figure
# doubled, a draw's figure negated (a dB figure of the wrong sense), a summary whose pass count takes the other
# sense, a summary whose worst draw of a min row is its highest (min for max). Each must disagree, naming it.
proc mc_checker_with {name lines summary} {
    set d [scratch mc-checker-$name]
    kit::write_tsv [file join $d mc.tsv] $::mc::header $lines
    kit::write_tsv [file join $d mc-yield.tsv] $::mc::yheader $summary
    set ::kit::planted "checker/mc.py against $name"
    try {
        lassign [run_child [inputs::python] [kit::path checker mc.py] --build $::kit::build --mc [file join $d mc.tsv] --yield [file join $d mc-yield.tsv]] rc out
    } finally { set ::kit::planted "" }
    list $rc [lmap l [split $out \n] { expr {[string match DISAGREE* $l] ? $l : [continue]} }]
}
test mc-checker-planted {numpy catches a draw's figure doubled or negated, a yield counted with the sense swapped and a worst draw taken from the wrong end; the unplanted copy agrees} {
    set pick [lmap l $mclines { expr {[dict get $l view] eq "pex" && [dict get $l corner] eq "tt" && [dict get $l draw] == 5 && [dict get $l row] in {vgs sfdr bw ripple} ? $l : [continue]} }]
    set keys [lmap l $pick { list [dict get $l row] [dict get $l draw] }]
    set sub [lmap l $mclines { expr {[dict get $l view] eq "pex" && [dict get $l corner] eq "tt" && [dict get $l draw] < 8 && [dict get $l row] in {vgs sfdr bw ripple} ? $l : [continue]} }]
    set sum [mc::summary $sub]
    set p {}
    lassign [mc_checker_with clean $sub $sum] rc bad
    if {$rc || [llength $bad]} { lappend p "clean copy: exit $rc $bad" }
    foreach {name row how} {double vgs x2 negated ripple neg double_bw bw x2} {
        set lines [lmap l $sub { if {[dict get $l row] eq $row && [dict get $l draw] == 5} { dict set l value [expr {$how eq "x2" ? 2 * [dict get $l value] : -[dict get $l value]}] }; set l }]
        lassign [mc_checker_with $name $lines [mc::summary $lines]] rc bad
        if {!$rc || ![llength [lsearch -all -glob $bad "*draw 5 (seed 1005) $row:*"]]} { lappend p "$name: exit $rc, $bad" }
    }
    # A summary counted with the other sense: sfdr read as a max row (every draw then misses 66 dB).
    set swapped [lmap x $sum { if {[dict get $x row] eq "sfdr"} { dict set x sense max; dict set x pass 0 }; set x }]
    lassign [mc_checker_with sense $sub $swapped] rc bad
    if {!$rc || ![llength [lsearch -all -glob $bad "*yield th_boot pex tt sfdr: sense max*"]]} { lappend p "sense: exit $rc, $bad" }
    # min for max: the worst draw of sfdr (a min row) taken as its highest.
    set hi [lindex [lsort -command {apply {{a b} { expr {[dict get $a value] < [dict get $b value] ? -1 : 1} }}} [lmap l $sub { expr {[dict get $l row] eq "sfdr" ? $l : [continue]} }]] end]
    set minmax [lmap x $sum { if {[dict get $x row] eq "sfdr"} { dict set x worst_draw [dict get $hi draw]; dict set x worst_value [dict get $hi value] }; set x }]
    lassign [mc_checker_with minmax $sub $minmax] rc bad
    if {!$rc || ![llength [lsearch -all -glob $bad "*yield th_boot pex tt sfdr: worst draw*"]]} { lappend p "min for max: exit $rc, $bad" }
    set p
} {}

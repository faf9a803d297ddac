# mc.test: the Monte Carlo (spec/mc.tsv, kit/mc.tcl, checker/mc.py). CI's short fixed-seed Monte Carlo runs
# here: draws_ci draws (30) of every row of th_boot on its extraction and its schematic at tt, process and
# mismatch together, every waveform kept, then numpy reads every draw again. What must fail, fails: rows whose
# draws do not move, a seed read with two figures, a limit tightened on a copy of spec/ (some draws miss it, and
# the yield and the failing seeds say so), the yield gate just past its limit on each side. The make target runs
# the mission's 500 (`make mc`; a count of 2 here, in a scratch build).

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
set vdeck [join [list "* a bench" ".lib \"[pdk::models]\" tt" ".param hold_r=1e15 clk_lo=0" "XDUT a b c d e th_boot" ".control" \
    "tran 1n 1u" "meas tran x find v(a) at=1n" "alterparam hold_r = 1e-3" "alterparam clk_lo = 1.8" "reset" "ac dec 5 1 1e9" \
    "write out.raw v(a)" ".endc" ".end"] \n]
test mc-variant {the MC form: the section of spec/mc.tsv with MC_MM_SWITCH after it, a loop over the seeds that first sets back each altered parameter, setseed before mc_source and before each reset, each waveform into the draw's folder} {
    set d [mc::variant $vdeck {1000 1001 1002} 1]
    set ctl [lrange [split $d \n] [lsearch [split $d \n] .control] end]
    list [regexp -line "^\\.lib \"[pdk::models]\" mc$" $d] [regexp -line {^\.param MC_MM_SWITCH=1$} $d] [regexp -line {^\.lib .* tt$} $d] \
        [lrange $ctl 2 8] [lrange $ctl 10 15] [lindex $ctl 16] [lrange $ctl end-2 end]
} {1 1 0 {{foreach mc_seed 1000 1001 1002} {alterparam hold_r = 1e15} {alterparam clk_lo = 0} {setseed $mc_seed} mc_source {echo mc_draw $mc_seed} {tran 1n 1u}} {{alterparam hold_r = 1e-3} {alterparam clk_lo = 1.8} {setseed $mc_seed} reset {ac dec 5 1 1e9} {write d$mc_seed/out.raw v(a)}} {destroy all} {end .endc .end}}

test mc-variant-nokeep {without --keep a draw writes no waveform} {
    regexp -all -line {^write } [mc::variant $vdeck {1000} 0]
} 0

test mc-variant-refuse {a deck that loops already, alters a parameter it never sets, or loads another corner is refused, named} {
    list [failure { mc::variant [string map {"tran 1n 1u" "dowhile 1\ntran 1n 1u"} $vdeck] {1} 0 }] \
        [failure { mc::variant [string map {".param hold_r=1e15 clk_lo=0" ".param hold_r=1e15"} $vdeck] {1} 0 }] \
        [failure { mc::variant [string map {"\" tt" "\" ss"} $vdeck] {1} 0 }]
} [list "mc: the deck's .control already draws or loops (`dowhile 1`): its Monte Carlo form cannot wrap it" \
    "mc: the deck alters the parameter `clk_lo`, which no .param of it sets: a draw could not start from it" \
    "mc: the deck loads `.lib \"[pdk::models]\" ss`, not the corner tt of sky130.lib.spice"]

# ---- CI's Monte Carlo: 30 draws of every row, extraction and schematic --------------------------------------
set mc_t0 [clock milliseconds]
lassign [scbench mc th_boot pex sch --draws ci --keep] mc_rc mc_out
set mc_wall [expr {([clock milliseconds] - $mc_t0) / 1000.0}]
puts [join [lmap l [split $mc_out \n] { expr {[string match "mc *" $l] || [string match "stage *" $l] ? "   $l" : [continue]} }] \n]
puts "   (CI's Monte Carlo: $mc_wall s wall on [pool::workers] workers)"
set mclines [mc::read_lines]

test mc-ci-run {CI runs draws_ci fixed-seed draws of every Monte Carlo row of th_boot on its extraction and schematic: draw i at seed_base + i, one line a draw, row and view in mc.tsv} {
    set rows [lsort [lmap r [mc::setting rows] { expr {$r in [dict get [spec::block th_boot] rows] ? $r : [continue]} }]]
    set p {}
    if {$mc_rc} { lappend p "exit $mc_rc: [lindex [split $mc_out \n] end]" }
    foreach view {pex sch} {
        foreach row $rows {
            set ls [lmap l $mclines { expr {[dict get $l view] eq $view && [dict get $l row] eq $row ? $l : [continue]} }]
            set draws [lmap l $ls { dict get $l draw }]
            set want {}
            for {set i 0} {$i < $MCN} {incr i} { lappend want $i }
            if {$draws ne $want} { lappend p "$view $row: draws $draws" }
            foreach l $ls {
                if {[dict get $l seed] != [mc::setting seed_base] + [dict get $l draw]} { lappend p "$view $row draw [dict get $l draw] at seed [dict get $l seed]" }
                if {[dict get $l corner] ne [mc::setting corner]} { lappend p "$view $row at [dict get $l corner]" }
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
    set same [lmap l $mclines { if {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex"} { dict set l value 0.0242 }; set l }]
    set two [concat $mclines [list [dict replace [lindex $mclines 0] value 1.5]]]
    set l0 [lindex $mclines 0]
    list [mc::problems $same] [mc::problems $two]
} [list [list "th_boot pex vgs: all $MCN draws read 0.0242: the draws did not redraw"] \
    [list "th_boot [dict get [lindex $mclines 0] view] [dict get [lindex $mclines 0] row]: seed 1000 (draw 0) gives two figures, [dict get [lindex $mclines 0] value] and 1.5: the draw does not repeat"]]

# ---- Yield per row and view, and the gate ------------------------------------------------------------------
set mcsum [mc::summary $mclines]
test mc-yield-report {mc-yield.tsv and report.md hold, per row and view, the yield, its lower bound, mean, sigma, min, max, the margin in sigmas and the worst draw with the command that reruns it} {
    set y [kit::read_tsv $mcyield]
    set md [kit::slurp [kit::bpath report report.md]]
    set p {}
    foreach s $y {
        foreach k $::mc::yheader { if {[dict get $s $k] eq ""} { lappend p "[dict get $s row] [dict get $s view]: no $k" } }
        if {[dict get $s rerun] ne "tclsh kit/scbench.tcl mc th_boot [dict get $s view] --draw [dict get $s worst_draw] --rows [dict get $s row] --keep"} { lappend p "rerun: [dict get $s rerun]" }
        if {![regexp "\\| [dict get $s row] \\| [dict get $s view] \\| $MCN \\| " $md]} { lappend p "report.md: no line of [dict get $s row] [dict get $s view]" }
        puts [format "   %-6s %s: %s/%s, lower %.3f, mean %.6g, sigma %.3g, %.6g..%.6g, margin %s sigma, worst draw %s" [dict get $s row] [dict get $s view] \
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
test mc-planted-limit {a vgs limit tightened on a copy of spec/ (planted): the yield falls under 100% and each failing draw is named with its seed and the command that reruns it} {
    set v [lsort -real [lmap l $mclines { expr {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex" ? [dict get $l value] : [continue]} }]]
    set lim [format %.6f [lindex $v [expr {[llength $v] / 2}]]]
    set want [lsort -integer [lmap l $mclines { expr {[dict get $l row] eq "vgs" && [dict get $l view] eq "pex" && [dict get $l value] > $lim ? [dict get $l seed] : [continue]} }]]
    set d [spec_with mc-vgs-tight rows.tsv [list "vgs\tmax\t0.05\t0.05\t" "vgs\tmax\t0.05\t$lim\t"]]
    set ::kit::planted "vgs limit $lim V in a copy of spec/"
    try {
        lassign [scbench_spec $d mcyield] rc out
    } finally { set ::kit::planted "" }
    set named [lsort -integer [lmap {all s} [regexp -all -inline -line {^mc th_boot pex vgs: draw \d+ \(seed (\d+)\) .* misses max .*: rerun it alone: tclsh kit/scbench.tcl mc th_boot pex --draw \d+ --rows vgs --keep$} $out] { set s }]]
    regexp -line {^mc th_boot pex vgs +binding: yield (\d+)/(\d+)} $out -> k n
    puts "   (planted: vgs limit $lim V in a copy) yield $k/$n, failing seeds $named"
    list $rc [expr {$k < $n && $k == $n - [llength $want]}] [expr {$named eq $want && [llength $want] > 0}] [file exists [kit::path spec rows.tsv]] \
        [string match "*vgs\tmax\t0.05\t0.05\t*" [kit::slurp [kit::path spec rows.tsv]]]
} {0 1 1 1 1}

# The yield gate just past its limit, each side: a min row's draw at its limit passes and 0.01 under it fails; a
# max row's draw at its limit passes and 0.0001 over it fails. The gate: a row under 100% must stand in the one
# list (a line mc.yield.ROW.VIEW not met), and a row at 100% must not.
proc mc_synth {row good edge} {
    set out {}
    for {set i 0} {$i < 30} {incr i} {
        lappend out [dict create block th_boot view pex corner tt draw $i seed [expr {1000 + $i}] row $row value [expr {$i == 7 ? $edge : $good + $i * 1e-4}] \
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
    set listed [mc_ledger_with yield-sfdr "mc.yield.sfdr.pex\tmc\tnot met\tmc-gate-min\t29/30 (96.7%)\tplanted: sfdr yield under 100%"]
    list [dict get [lindex $at 0] pass] [mc::gate $at] [dict get [lindex $past 0] pass] [mc::gate $past] [mc::gate $past $listed] [mc::gate $at $listed]
} {30 {} 29 {{th_boot sfdr pex: yield 29/30 (96.7%) under 100%, but the one list holds no line mc.yield.sfdr.pex not met (spec/requirements.tsv)}} {} {{th_boot sfdr pex: yield 30/30 (100.0%) now; mc.yield.sfdr.pex says not met: mark it met}}}

test mc-gate-max {yield gate on a max row (vgs): a draw at 50 mV passes (30/30); at 50.01 mV it fails (29/30) and names its draw and seed} {
    set at [mc::summary [mc_synth vgs 0.024 0.05]]
    set past [mc::summary [mc_synth vgs 0.024 0.05001]]
    set f [lindex [dict get [lindex $past 0] failing] 0]
    list [dict get [lindex $at 0] pass] [mc::gate $at] [dict get [lindex $past 0] pass] [mc::gate $past] [dict get $f draw] [dict get $f seed] \
        [dict get [lindex $past 0] worst_draw] [format %.4f [dict get [lindex $past 0] lower]]
} {30 {} 29 {{th_boot vgs pex: yield 29/30 (96.7%) under 100%, but the one list holds no line mc.yield.vgs.pex not met (spec/requirements.tsv)}} 7 1007 7 0.8514}

test mc-gate-stretch {the stress row (stretch) is measured and its yield printed, but the yield gate holds it to nothing} {
    set past [mc::summary [mc_synth stress 1.88 1.99]]
    list [dict get [lindex $past 0] pass] [mc::gate $past]
} {29 {}}

proc mc_sum_of {row view} {
    foreach x $::mcsum { if {[dict get $x row] eq $row && [dict get $x view] eq $view} { return $x } }
    error "no summary of $row $view"
}
# ---- One draw alone, again ------------------------------------------------------------------------------------
# The worst vgs draw's named command, run as printed (RERUN: really simulated again, in one process of its own):
# the same figures to the last digit as its chunk of the CI's run; and every row of the worst sfdr draw.
test mc-repeat {the command that reruns a named draw alone gives its figures bit for bit, with its waveform kept} {
    set p {}
    set sv [mc_sum_of vgs pex]
    set cmd [dict get $sv rerun]
    set sf [mc_sum_of sfdr pex]
    set ::env(RERUN) 1
    try {
        lassign [scbench {*}[lrange $cmd 2 end]] rc1 out1
        lassign [scbench mc th_boot pex --draw [dict get $sf worst_draw]] rc2 out2
    } finally { unset ::env(RERUN) }
    foreach rc [list $rc1 $rc2] out [list $out1 $out2] {
        if {$rc} { lappend p "exit $rc: $out" }
        foreach l [regexp -all -inline -line {^mc th_boot pex draw .*$} $out] {
            puts "   $l"
            if {![string match "*the same in mc.tsv)" $l]} { lappend p $l }
        }
    }
    set w [dict get $sv worst_draw]
    lappend p {*}[lmap f {deck.cir out.raw ngspice.log} { expr {[file exists [kit::bpath mc th_boot pex tran rerun$w d[mc::seed $w] $f]] ? [continue] : "no $f"} }]
    list [regexp -all -line {^mc th_boot pex draw .* the same in mc.tsv\)$} "$out1\n$out2"] $p
} {8 {}}

# A draw that does not repeat is caught: the schematic's draw 0 rerun in a scratch build whose mc.tsv says
# otherwise (planted) fails, naming the draw and both figures.
test mc-nonrepeat-caught {a draw whose rerun differs from mc.tsv fails, naming its draw, seed and both figures (planted: a doctored mc.tsv in a scratch build)} {
    set b [scratch mc-nonrepeat]
    set l0 [lmap l $mclines { expr {[dict get $l view] eq "sch" && [dict get $l draw] == 0 && [dict get $l row] eq "vgs" ? $l : [continue]} }]
    file mkdir [file join $b report]
    kit::write_tsv [file join $b report mc.tsv] $::mc::header [list [dict replace [lindex $l0 0] value 0.0123]]
    set ::kit::planted "mc.tsv doctored"
    try {
        with_build $b { lassign [scbench mc th_boot sch --draw 0 --rows vgs] rc out }
    } finally { set ::kit::planted "" }
    list $rc [regexp -line "^mc: draw 0 \\(seed 1000\\) gives two figures: vgs sch: \[0-9.e+-\]+ here, 0.0123 in mc.tsv$" $out]
} {1 1}

# ---- make mc ------------------------------------------------------------------------------------------------
test mc-make-target {`make mc` runs the mission's 500 draws (spec/mc.tsv draws_make) on the extraction; MC_DRAWS=N and MC_VIEWS override (2 draws on the schematic, in a scratch build); a reference block says it has none} {
    set b [scratch mc-make]
    # As a user types it: without the BLOCKS that make test's own make exports.
    lassign [run_child env -u BLOCKS make -C $::kit::root -n mc] rc0 dry
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b mc MC_DRAWS=2 MC_VIEWS=sch] rc out
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b BLOCK=th_plain mc MC_DRAWS=2 MC_VIEWS=sch] rc2 out2
    set l [mc::read_lines [file join $b report mc.tsv]]
    list [mc::setting draws_make] $rc0 [regexp {kit/scbench.tcl mc \$b pex --draws make} $dry] $rc \
        [llength $l] [lsort -unique [lmap x $l { dict get $x draw }]] [lsort -unique [lmap x $l { dict get $x view }]] \
        [file exists [file join $b report mc-yield.tsv]] [file exists [file join $b report mc.md]] \
        $rc2 [regexp -line {^mc th_plain: a reference block, gated on nothing: no Monte Carlo} $out2]
} {500 0 1 0 14 {0 1} sch 1 1 0 1}

# amp_mc.test: numpy's reading (checker/mc.py) of the amplifier family's Monte Carlo (spec/amp/mc.tsv: offset, gain,
# ugf and pm of ota at tt, a die a draw). One run of 30 draws of ota's schematic, every waveform kept, in a build
# folder of its own under BUILD/tests; every case reads that one run. numpy recomputes each draw's figure from the
# draw's own raw files by checker/amp.py's routes (loopgain's out.raw; dc's dc.raw for the signed offset; openloop and
# slew on the first route2_draws draws), the offset's figure over mismatch (|mean| + 3 sigma of the signed offsets)
# and the summary mc-yield.tsv against spec/amp/rows.tsv. What must fail, fails: each planted copy below is a
# deliberate test bug (a copy of mc.tsv or mc-yield.tsv, or a raw file set aside and put back), and numpy must
# refuse it, naming block, view, corner, draw and row.

set amc_build [scratch amp-mc]
set amc_draws 30
set amc_t0 [clock milliseconds]
with_build $amc_build { lassign [scbench mc ota sch --draws $amc_draws --keep] amc_rc amc_out }
set amc_wall [expr {([clock milliseconds] - $amc_t0) / 1000.0}]
puts [join [lmap l [split $amc_out \n] { expr {[string match "mc ota*" $l] || [string match "stage *" $l] ? "   $l" : [continue]} }] \n]
puts "   (ota's Monte Carlo, $amc_draws draws kept: $amc_wall s wall on [pool::workers] workers)"
set amc_mctsv [file join $amc_build report mc.tsv]
set amc_yield [file join $amc_build report mc-yield.tsv]
set amc_lines [expr {[file readable $amc_mctsv] ? [mc::read_lines $amc_mctsv] : {}}]
set amc_sum [expr {[file readable $amc_yield] ? [kit::read_tsv $amc_yield] : {}}]

# numpy over the run, or over copies of its mc.tsv and mc-yield.tsv: {exit-code DISAGREE-lines last-line}.
proc amc_numpy {{mc {}} {yld {}}} {
    set args [list --build $::amc_build]
    if {$mc ne ""} { lappend args --mc $mc }
    if {$yld ne ""} { lappend args --yield $yld }
    lassign [run_child [inputs::python] [kit::path checker mc.py] {*}$args] rc out
    list $rc [lmap l [split $out \n] { expr {[string match DISAGREE* $l] ? $l : [continue]} }] [lindex [split [string trim $out] \n] end]
}

# A planted copy (a deliberate test bug) in a scratch folder: mc.tsv's LINES and mc-yield.tsv's SUMMARY, each file
# saying so on its first line; numpy reads them against the run's waveforms.
proc amc_planted {name lines summary} {
    set d [scratch amp-mc-planted-$name]
    foreach {f header rows} [list mc.tsv $::mc::header $lines mc-yield.tsv $::mc::yheader $summary] {
        kit::write_tsv [file join $d $f] $header $rows
        set t [kit::slurp [file join $d $f]]
        kit::spit [file join $d $f] "# planted: a deliberate test bug of tests/amp_mc.test ($name), not a run of the kit\n$t"
    }
    set ::kit::planted "checker/mc.py against amp-mc $name"
    try { return [amc_numpy [file join $d mc.tsv] [file join $d mc-yield.tsv]] } finally { set ::kit::planted "" }
}

# The kit's summary of some lines, with the amplifier family's Monte Carlo settings (spec/amp/mc.tsv); the family
# in force before is put back, so that the files after this one read their own.
proc amc_summary {lines} {
    set keep $::mc::fam
    mc::for_block ota
    try { return [mc::summary $lines] } finally { set ::mc::fam $keep; unset -nocomplain ::mc::settings }
}

proc amc_pick {row draw} {
    lmap l $::amc_lines { expr {[dict get $l row] eq $row && [dict get $l draw] == $draw ? $l : [continue]} }
}

test amp-mc-run {ota's Monte Carlo: 30 draws of offset, gain, ugf and pm on the schematic at tt, draw i at seed 1000 + i, one line a draw and row in mc.tsv, one summary line a row in mc-yield.tsv, each draw's waveforms kept} {
    set p {}
    if {$amc_rc} { lappend p "exit $amc_rc: [lindex [split $amc_out \n] end]" }
    foreach row {gain offset pm ugf} {
        set ls [lmap l $amc_lines { expr {[dict get $l block] eq "ota" && [dict get $l row] eq $row ? $l : [continue]} }]
        set draws [lmap l $ls { dict get $l draw }]
        set want {}
        for {set i 0} {$i < $amc_draws} {incr i} { lappend want $i }
        if {$draws ne $want} { lappend p "$row: draws $draws" }
        foreach l $ls {
            if {[dict get $l seed] != 1000 + [dict get $l draw] || [dict get $l view] ne "sch" || [dict get $l corner] ne "tt"} { lappend p "$row: [dict get $l view] [dict get $l corner] draw [dict get $l draw] seed [dict get $l seed]" }
            if {![file isfile [file join $amc_build [dict get $l run] d[dict get $l seed] deck.cir]]} { lappend p "$row draw [dict get $l draw]: no kept deck" }
        }
    }
    list [llength $amc_lines] [lsort [lmap s $amc_sum { dict get $s row }]] $p
} [list 120 {gain offset pm ugf} {}]

test amp-mc-numpy-agree {numpy reads every draw of ota again from its own raw files by checker/amp.py's routes (the second routes on draws 0..2), the offset's |mean| + 3 sigma from its own signed offsets and the summary against spec/amp/rows.tsv: every figure agrees} {
    lassign [amc_numpy] rc bad last
    puts "   $last"
    foreach l $bad { puts "   $l" }
    # 129 figures: each row's draws moving from draw to draw (4), the draws (120), the offset's spread (1), the summary (4).
    list $rc $bad [regexp {^mc recheck: 129 agree, 0 disagree$} $last]
} {0 {} 1}

test amp-mc-numpy-double {numpy refuses a copy of mc.tsv with draw 5's gain doubled (planted: a deliberate test bug; the copy's summary is the kit's own of the copy), naming block, view, corner, draw and row} {
    set lines [lmap l $amc_lines { if {[dict get $l row] eq "gain" && [dict get $l draw] == 5} { dict set l value [expr {2 * [dict get $l value]}] }; set l }]
    lassign [amc_planted double $lines [amc_summary $lines]] rc bad
    list $rc [llength [lsearch -all -glob $bad "DISAGREE ota sch tt draw 5 (seed 1005) gain: *"]] [llength $bad]
} {1 1 1}

test amp-mc-numpy-sign {numpy refuses a copy of mc.tsv whose largest offset draw's signed note is flipped while its figure stays (planted: a deliberate test bug): that draw disagrees with dc.raw's sign, and the |mean| + 3 sigma figure moves} {
    set big [lindex [lsort -real -decreasing -index 1 [lmap l $amc_lines { expr {[dict get $l row] eq "offset" ? [list [dict get $l draw] [dict get $l value]] : [continue]} }]] 0 0]
    set lines [lmap l $amc_lines {
        if {[dict get $l row] eq "offset" && [dict get $l draw] == $big} {
            regexp {^OUT - INP = (\S+)$} [dict get $l note] -> x
            dict set l note "OUT - INP = [expr {[string index $x 0] eq "-" ? [string range $x 1 end] : "-$x"}]"
        }
        set l
    }]
    lassign [amc_planted sign $lines $amc_sum] rc bad
    set seed [expr {1000 + $big}]
    list $rc [llength [lsearch -all -glob $bad "DISAGREE ota sch tt draw $big (seed $seed) offset: *the note's signed offset*"]] \
        [llength [lsearch -all -glob $bad "DISAGREE spread ota sch tt offset: *"]] [llength $bad]
} {1 1 1 2}

test amp-mc-numpy-worst {numpy refuses a copy of mc-yield.tsv whose worst gain draw (a min row: the lowest) is swapped for the best, the highest (planted: a deliberate test bug)} {
    set best [lindex [lsort -real -decreasing -index 1 [lmap l $amc_lines { expr {[dict get $l row] eq "gain" ? [list [dict get $l draw] [dict get $l value] [dict get $l seed]] : [continue]} }]] 0]
    set sum [lmap s $amc_sum { if {[dict get $s row] eq "gain"} { dict set s worst_draw [lindex $best 0]; dict set s worst_value [lindex $best 1]; dict set s worst_seed [lindex $best 2] }; set s }]
    lassign [amc_planted worst $amc_lines $sum] rc bad
    list $rc [llength [lsearch -all -glob $bad "DISAGREE yield ota sch tt gain: *worst draw [lindex $best 0] *"]] [llength $bad]
} {1 1 1}

test amp-mc-numpy-raw-removed {numpy refuses a run whose draw 7 lost its loopgain raw file (planted: a deliberate test bug; out.raw set aside, then put back): gain, ugf and pm of that draw each fail, none is skipped} {
    set run [file join $amc_build [dict get [lindex [amc_pick gain 7] 0] run] d1007]
    set raw [file join $run out.raw]
    file rename $raw $raw.aside
    set ::kit::planted "checker/mc.py against amp-mc raw-removed"
    try {
        lassign [amc_numpy] rc bad last
    } finally {
        file rename $raw.aside $raw
        set ::kit::planted ""
    }
    list $rc [lsort [lmap l $bad { expr {[regexp {^DISAGREE ota sch tt draw 7 \(seed 1007\) (\w+): no raw file } $l -> r] ? $r : "other: $l"} }]] \
        [regexp {^mc recheck: 126 agree, 3 disagree$} $last] [lindex [amc_numpy] 0]
} {1 {gain pm ugf} 1 0}

# ---- The offset over mismatch against its limit (the ledger's amp.offset_mc) -------------------------------------
test amp-mc-ci {CI's Monte Carlo of the block: 30 draws of offset, gain, ugf and pm at tt, every row moved by the draws; the offset's figure over mismatch, |mean| + 3 sigma of the signed draws read from mc.tsv, against its limit as the ledger's amp.offset_mc says} {
    set p {}
    if {$amc_rc} { return "mc exited $amc_rc: [lrange [split $amc_out \n] end-3 end]" }
    set lines [lmap l $amc_lines { expr {[dict get $l block] eq "ota" ? $l : [continue]} }]
    # The specification's: the Monte Carlo rows, CI's count of draws, the offset's limit (max 5 mV over mismatch).
    set amc_spec {rows {offset gain ugf pm} draws_ci 30 offset_limit 5e-3}
    foreach row [dict get $amc_spec rows] {
        set v [lmap l $lines { expr {[dict get $l row] eq $row ? [dict get $l value] : [continue]} }]
        if {[llength $v] != [dict get $amc_spec draws_ci]} { lappend p "$row: [llength $v] draws" }
        if {[llength [lsort -unique $v]] < 2} { lappend p "$row: the draws do not move" }
    }
    set s [lmap l $lines { expr {[dict get $l row] eq "offset" && [regexp {OUT - INP = (\S+)} [dict get $l note] -> x] ? $x : [continue]} }]
    if {[llength $s] != [dict get $amc_spec draws_ci]} { lappend p "[llength $s] signed offsets" } else {
        set n [llength $s]
        set m [expr {[tcl::mathop::+ {*}$s] / $n}]
        set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $s { expr {($x - $m) ** 2} }]] / ($n - 1))}]
        set fig [expr {abs($m) + 3 * $sd}]
        set lim [dict get $amc_spec offset_limit]
        set st [dict get [ledger::line amp.offset_mc] status]
        puts [format "   amp-mc-ci: offset mean %.3g mV, sigma %.3g mV, |mean| + 3 sigma %.3g mV (limit %g mV); the ledger's amp.offset_mc says %s" [expr {$m * 1e3}] [expr {$sd * 1e3}] [expr {$fig * 1e3}] [expr {$lim * 1e3}] $st]
        if {![string is double -strict $sd] || $sd <= 0} { lappend p "offset sigma $sd" }
        ledger::observe amp.offset_mc [expr {$fig <= $lim ? "met" : "not met"}] [format "|mean| + 3 sigma %.3g mV over %d draws" [expr {$fig * 1e3}] $n]
        if {($fig <= $lim) != ($st eq "met")} { lappend p [format "|mean| + 3 sigma %.3g mV against %g mV, but the ledger's amp.offset_mc says %s" [expr {$fig * 1e3}] [expr {$lim * 1e3}] $st] }
    }
    set p
} {}

# ---- A seed base other than the specification's ------------------------------------------------------------------
# As tests/mc.test's mc-seed-base cases, on the amplifiers' family: a copy of spec/ whose spec/amp/mc.tsv draws from
# seed_base 7000 (planted, in the case's own scratch build, saying so on its first line), one draw of ota's offset on
# its schematic at tt through SPEC=; the worst draw's command, as printed, run without the copy, then against a
# doctored line of its seed in mc.tsv.
set amcs_dir [scratch amp-mc-seed-base]
set amcs_spec [spec_seed_base [file join $amcs_dir spec] 7000 "tests/amp_mc.test (amp-mc-seed-base-*)"]
set amcs_build [file join $amcs_dir build]
with_build $amcs_build { lassign [scbench_spec $amcs_spec mc ota sch --draws 1 --rows offset] amcs_rc amcs_out }
set amcs_cmd {}
regexp -line {^mc ota sch tt offset +stretch: .*; worst draw 0 \(seed 7000\): (tclsh kit/scbench.tcl mc .*)$} $amcs_out -> amcs_cmd

test amp-mc-seed-base-rerun {with the amplifiers' seed_base 7000 in a copy of spec/ (planted), ota's worst offset draw's rerun command names its seed; run as printed without the copy it draws seed 7000 + its draw, keeps its waveform, and agrees with mc.tsv's line of that seed} {
    if {$amcs_rc || $amcs_cmd eq ""} { return "mc exited $amcs_rc: [lrange [split $amcs_out \n] end-2 end]" }
    lassign [run_printed $amcs_build $amcs_cmd] rc out
    foreach l [regexp -all -inline -line {^mc ota sch tt draw .*$} $out] { puts "   $l" }
    set l [lindex [mc::read_lines [file join $amcs_build report mc.tsv]] 0]
    list $amcs_cmd [dict get $l draw] [dict get $l seed] $rc \
        [regexp -all -line "^mc ota sch tt draw 6000 \\(seed 7000\\) offset: [regsub -all {[.+]} [dict get $l value] {\\&}] V \\(pass; the same in mc.tsv, its draw 0\\)$" $out] \
        [file isfile [file join $amcs_build mc ota sch tt dc rerun6000 d7000 deck.cir]]
} {{tclsh kit/scbench.tcl mc ota sch --seed 7000 --rows offset --keep} 0 7000 0 1 1}

test amp-mc-seed-base-doctored {the same command against mc.tsv whose offset line of that seed was doctored (planted: a copy opening with a line that says so) fails, naming the seed and both figures; a seed under the copy's seed base is refused in one line before anything runs} {
    set f [file join $amcs_build report mc.tsv]
    file copy -force $f $f.kept
    set lines [lmap l [mc::read_lines $f] { if {[dict get $l seed] == 7000 && [dict get $l row] eq "offset"} { dict set l value 4.5e-3 }; set l }]
    kit::write_tsv $f $::mc::header $lines
    kit::spit $f "# planted: a deliberate test case of tests/amp_mc.test (amp-mc-seed-base-doctored), seed 7000's offset doctored\n[kit::slurp $f]"
    set ::kit::planted "mc.tsv's offset line of seed 7000 doctored"
    try {
        lassign [run_printed $amcs_build $amcs_cmd] rc out
    } finally {
        file rename -force $f.kept $f
        set ::kit::planted ""
    }
    set b [scratch amp-mc-seed-bad]
    with_build $b { lassign [scbench_spec $amcs_spec mc ota sch --rows offset --seed 1008] rc2 out2 }
    list $rc [regexp -all -line {^mc ota sch tt draw 6000 \(seed 7000\) offset: \S+ V \(pass; mc.tsv says 4.5e-3, its draw 0\)$} $out] \
        [regexp -all -line {^mc: draw 6000 \(seed 7000\) gives two figures: offset sch tt: \S+ here, 4.5e-3 in mc.tsv$} $out] \
        $rc2 $out2 [glob -nocomplain -directory $b *]
} [list 1 1 1 1 "mc: --seed 1008 is under seed_base 7000 ([kit::rel [file join $amcs_spec amp mc.tsv]]): no draw runs at it" {}]

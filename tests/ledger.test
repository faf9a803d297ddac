# ledger.test: the ledger of requirements (spec/requirements.tsv) and the one list. The specification's items
# are written below from ../shared/mission.md and what the kit adds to it, not read from the ledger: an item
# with no line, or a line for no item, fails. The ledger's form is refused line by line; what each line claims
# is held against this run (ledger-proofs in tests/all.tcl, and the gate for the binding figures). `make
# release` refuses while the list holds a line.

# ---- The specification's items, from the mission -----------------------------------------------------
set REQUIRED {
    cell.sw_nmos cell.mim_unit cell.clk_inv cell.dnw_ring cell.cs_array
    cell.boot_net cell.cb_array cell.mim_cb_unit cell.th_boot block.th_plain milestone
    snr.ktc stretch.area stretch.stress
    model.rfit model.hd model.tradeoff model.noise_fit model.alias
    mc.ci mc.die mc.make mc.yield datasheet
    block.sc_integrator stretch.sc_integrator
    sci.family sci.rows sci.elements sci.routes sci.mc sci.datasheet layout.sc_integrator mc.rerun_seed
    fault.sci_c2_open fault.sci_cc_tenth fault.sci_bias_tenth fault.sci_overlap
    block.ota amp.family amp.rows amp.edges amp.pvt amp.mc amp.routes amp.datasheet amp.offset_mc layout.ota
    fault.ota_cc_tenth fault.ota_bias_tenth fault.ota_input_missized fault.ota_output_halved
    acc.recheck acc.drc acc.lvs
    fault.cb_tenth fault.gate_vdd fault.mim_open_half fault.mim_spacing fault.ring_removed fault.dnwell_removed fault.trnoise_2x
    ci.fault_missized ci.fault_short ci.fault_open ci.fault_spacing
    ci.short_form ci.one_list ci.release ci.stretch ci.edges ci.settings ci.independent ci.nokit
    purpose.ideal_gap ci.time ci.release_miss ci.test_inputs ci.garbled_layout ci.rule_inputs ci.switch_gate
    fault.ring_walls fault.ring_open fault.body_strap fault.subtap_contact fault.boot_cb_cuts_half fault.labels_g_x_swapped
    byob next.gmc_biquad next.ptat_bias next.diff_sampler
}
# The six binding rows of the mission at tt, ss and ff, and at the passives' corners hh and ll, before and
# after extraction, for the central block.
foreach row {sfdr snr bw vgs ripple idd} { foreach corner {tt ss ff hh ll} { foreach view {sch pex} { lappend REQUIRED th_boot.$row.$corner.$view } } }

test ledger-items {every item of the specification has one line in spec/requirements.tsv, and every line is an item of the specification} {
    set have [lmap l [ledger::load] { dict get $l item }]
    list [lmap i $REQUIRED { expr {$i in $have ? [continue] : "no line: $i"} }] [lmap i $have { expr {$i in $REQUIRED ? [continue] : "not an item of the specification: $i"} }]
} {{} {}}

test ledger-rows-gate {the binding figures' lines agree with this run's results (the gate over results.tsv)} {
    gate::check [kit::read_tsv [kit::bpath report results.tsv]]
} {}

# The one list printed: its count and each line not met, and nothing that is met.
test ledger-list-print {`scbench unmet` prints every line not met, and no line that is met} {
    lassign [scbench unmet] rc out
    set lines [ledger::load]
    set open [ledger::open $lines]
    set p {}
    if {$rc} { lappend p "exit $rc" }
    if {![string match "The one list (spec/requirements.tsv, every line not met): [llength $open] item*" [lindex [split $out \n] 0]]} { lappend p "head: [lindex [split $out \n] 0]" }
    foreach l $lines {
        set shown [regexp -line "^  [dict get $l item] " $out]
        if {$shown != ([dict get $l status] ne "met")} { lappend p "[dict get $l item] ([dict get $l status]) shown $shown" }
    }
    set p
} {}

# ---- The form, refused line by line -----------------------------------------------------------------
proc ledger_case {name map} {
    set d [spec_with $name requirements.tsv $map]
    return [file join $d requirements.tsv]
}
set L [kit::slurp [kit::path spec requirements.tsv]]
foreach {name map want} {
    met-no-proof        {"cell.clk_inv\tcell\tmet\tsignoff-cell-clk_inv" "cell.clk_inv\tcell\tmet\t-"}   {field proof: the line says `met`: it names the tests that prove it}
    notbuilt-proof      {"next.gmc_biquad\tblock\tnot built\t-" "next.gmc_biquad\tblock\tnot built\tfft-tone-1"} {field proof: `fft-tone-1`, but the line is not built: a line not built names no proof}
    notmet-no-best      {"th_boot.idd.ff.sch\trow\tmet\tgate\t-" "th_boot.idd.ff.sch\trow\tnot met\tgate\t-"} {field best: the line says `not met`: give its best measured figure}
    bad-status          {"cell.clk_inv\tcell\tmet" "cell.clk_inv\tcell\tdone"}                            {field status: `done` is none of met, not met, not built, out of reach}
    twice               {"cell.dnw_ring\tcell" "cell.clk_inv\tcell"}                                      {field item: `cell.clk_inv` given twice (first on line *)}
    row-stretch         {"th_boot.idd.ff.sch\trow" "th_boot.stress.ff.sch\trow"}                          {field item: row stress is stretch, not binding}
    row-corner          {"th_boot.idd.ff.sch\trow" "th_boot.idd.sf.sch\trow"}                             {field item: unknown corner `sf` (spec/corners.tsv has tt ss ff hh ll)}
    row-reference       {"th_boot.idd.ff.sch\trow" "th_plain.idd.ff.sch\trow"}                            {field item: th_plain is a reference block: it gates nothing}
    row-proof           {"th_boot.idd.ff.sch\trow\tmet\tgate" "th_boot.idd.ff.sch\trow\tmet\tgate-min-1"}  {field proof: a binding figure is proved by the gate: `gate`}
} {
    test ledger-refuse-$name "a ledger with $name is refused in one line naming file, line and field" -body {
        set f [ledger_case $name $map]
        set msg [failure { ledger::load $f }]
        list [string match "spec: *requirements.tsv:*: $want" $msg] $msg
    } -result {1 *} -match glob
}

# ---- What a line claims, against what its tests did (ledger::proofs) ----------------------------------
proc proof_lines {args} {
    lmap {item status proof} $args { dict create item $item kind cell status $status proof $proof best 1 requirement x line 1 }
}
test ledger-proofs-met {a met line needs each of its tests run and passed} {
    set l [proof_lines a met t1,t2 b met t3 c met t4]
    ledger::proofs $l {t1 passed t2 passed t3 failed} {}
} {{b says met, but its test t3 failed} {c says met, but its test t4 does not exist or did not run}}
test ledger-proofs-met-pass {a met line whose tests passed holds} {
    ledger::proofs [proof_lines a met t1,t2] {t1 passed t2 passed} {}
} {}
test ledger-proofs-notmet {a line not met must be measured not met: measured met, it must leave the list; unmeasured, it fails} {
    set l [proof_lines a {not met} t1 b {not met} t1 c {not met} t1 d met t1]
    ledger::proofs $l {t1 passed} {a {met {SFDR 60 dB}} c {{not met} {SFDR 70 dB}} d {{not met} {SFDR 70 dB}}}
} {{a is now met (SFDR 60 dB): mark it met in spec/requirements.tsv} {b says not met, but no test measured it} {d says met, but a test measured it not met: SFDR 70 dB}}
test ledger-proofs-notbuilt {a line not built claims nothing} {
    ledger::proofs [proof_lines a {not built} -] {} {}
} {}

# ---- The stretch rows: measured and printed, gating nothing -----------------------------------------
proc results_of {block row} {
    lmap r [kit::read_tsv [kit::bpath report results.tsv]] { expr {[dict get $r block] eq $block && [dict get $r row] eq $row ? $r : [continue]} }
}
test ledger-stretch-area {th_boot's area is measured from its layout and printed in the report} {
    set r [results_of th_boot area]
    list [llength $r] [expr {[string is double -strict [dict get [lindex $r 0] value]] && [dict get [lindex $r 0] value] > 0}] \
        [regexp {\| area \| layout \| - \| \d+ um2 } [kit::slurp [kit::bpath report report.md]]]
} {1 1 1}
test ledger-stretch-stress {th_boot's stress is measured at every corner the run covers and on both views, and printed in the report} {
    set r [results_of th_boot stress]
    list [lsort [lmap x $r { expr {[dict get $x view] eq "ideal" ? [continue] : "[dict get $x view].[dict get $x corner]"} }]] \
        [regexp {\| stress \| tt \| } [kit::slurp [kit::bpath report report.md]]]
} [list [lsort [concat {*}[lmap c [spec::corner_names] { list pex.$c sch.$c }]]] 1]

# ---- The release gate -----------------------------------------------------------------------------
test release-refuse {make release refuses while the one list holds a line: it prints the list and one refusal line} {
    set d [spec_with release-refuse requirements.tsv {"cell.clk_inv\tcell\tmet\tsignoff-cell-clk_inv\t-" "cell.clk_inv\tcell\tnot met\tsignoff-cell-clk_inv\t3 fingers"}]
    with_build [scratch release-refuse-build] {
        lassign [scbench_spec $d release] rc out
    }
    set lines [split [string trim $out] \n]
    list $rc [string match "The one list (*): * items" [lindex $lines 0]] [regexp -line {^  cell\.clk_inv +not met .* -- best: 3 fingers$} $out] \
        [string match "release: refused: the one list holds * lines; no release is cut while it holds one" [lindex $lines end]] \
        [file exists [file join [kit::bpath tests release-refuse-build] release]]
} {1 1 1 1 0}

# A ledger of met lines only, a report of HEAD and results that pass: the release is cut, and only then.
proc release_case {name commit} {
    set d [scratch spec-$name]
    foreach f [glob [kit::path spec *.tsv]] { file copy $f $d }
    foreach f [glob -nocomplain -type d [kit::path spec *]] { file copy $f $d }
    kit::spit [file join $d requirements.tsv] [join [lmap l [split [kit::slurp [kit::path spec requirements.tsv]] \n] {
        expr {[string match "#*" $l] || [lindex [split $l \t] 2] eq "met" ? $l : [continue]}
    }] \n]
    set b [scratch $name-build]
    file mkdir [file join $b report]
    kit::spit [file join $b report report.md] "# Results\n\n- Commit: $commit.\n"
    set rows {}
    dict for {row r} $::spec::rows {
        if {[dict get $r kind] ne "binding"} continue
        foreach c [spec::corner_names] { foreach v [spec::view_names] { lappend rows [report::line th_boot $v $c $row [dict get $r limit] [dict get $r unit]] } }
    }
    kit::write_tsv [file join $b report results.tsv] $::report::header $rows
    list $d $b
}
test release-cut {with the list empty, a report of HEAD and the gate holding, the report is copied into release/<commit>/} {
    set head [exec git -C $::kit::root rev-parse --short HEAD]
    lassign [release_case release-cut $head] d b
    with_build $b {
        lassign [scbench_spec $d release] rc out
    }
    set rec [ledger::releases [file join $d releases.tsv]]
    list $rc [string match "release $head: the one list is empty; report.md copied into */release/$head; recorded in *releases.tsv (commit it: from now on a miss fails CI)" $out] \
        [file exists [file join $b release $head report.md]] [lmap r $rec { dict get $r commit }]
} [list 0 1 1 [list [exec git -C $::kit::root rev-parse --short HEAD]]]

# ---- From the first release on, a miss fails CI ------------------------------------------------------
# The real tables: before the first release the one list is printed and gates nothing but the release; once
# spec/releases.tsv holds a line, every line of the list fails this test and so CI.
test ledger-released {from the first release on (spec/releases.tsv), the one list is empty: a miss fails CI} {
    ledger::after_release [ledger::load] [ledger::releases]
} {}
proc released_case {name releases lines} {
    set d [scratch spec-$name]
    set t [kit::slurp [kit::path spec releases.tsv]]
    kit::spit [file join $d releases.tsv] "$t[join $releases \n][expr {[llength $releases] ? "\n" : ""}]"
    ledger::after_release $lines [ledger::releases [file join $d releases.tsv]]
}
# Just past: a release cut, and one line not met (a binding row) while every other is met: it fails, by name.
test ledger-released-one-miss {with a release cut, a single line not met fails CI, naming the line and the release} {
    set lines [lmap l [ledger::load] { expr {[dict get $l item] eq "th_boot.sfdr.ss.pex" ? [dict set l status {not met}] : [dict set l status met]} }]
    set r [released_case released-one-miss [list "abc1234\t2026-12-01\treport.md"] $lines]
    list [llength $r] [string match "th_boot.sfdr.ss.pex is not met, but a release was cut (abc1234, 2026-12-01): from the first release on, a miss fails CI" [lindex $r 0]]
} {1 1}
# Just inside: a release cut and every line met: nothing fails.
test ledger-released-all-met {with a release cut and every line met, nothing fails} {
    released_case released-all-met [list "abc1234\t2026-12-01\treport.md"] [lmap l [ledger::load] { dict set l status met }]
} {}
# Before the first release, the list gates nothing here (the release itself refuses: release-refuse).
test ledger-unreleased-miss {before the first release, lines not met fail nothing here (CI prints the list)} {
    set lines [lmap l [ledger::load] { dict set l status {not built} }]
    list [llength $lines] [ledger::after_release $lines {}]
} [list [llength [ledger::load]] {}]
# The record removed or garbled: refused by name, never read as "no release".
test ledger-releases-garbled {spec/releases.tsv missing, with a bad commit, a bad day or a field missing: refused by name} {
    set d [scratch spec-releases-garbled]
    set r {}
    lappend r [catch {ledger::releases [file join $d releases.tsv]} e] [string match "*no file*releases.tsv*" $e]
    set head "# commit\tdate\twhat\n"
    foreach {body want} [list "zzz\t2026-12-01\tx\n" "*commit*`zzz` is not a commit*" "abc1234\t1 Dec\tx\n" "*date*`1 Dec` is not a day*" "abc1234\t2026-12-01\n" "*2 fields where the header*"] {
        kit::spit [file join $d releases.tsv] "$head$body"
        lappend r [catch {ledger::releases [file join $d releases.tsv]} e] [string match $want $e]
    }
    set r
} {1 1 1 1 1 1 1 1}
test release-stale {with the list empty, a report of another commit or of uncommitted changes is refused} {
    set head [exec git -C $::kit::root rev-parse --short HEAD]
    set r {}
    foreach c [list 0000000 "$head (with uncommitted changes)"] {
        lassign [release_case release-stale $c] d b
        with_build $b {
            lassign [scbench_spec $d release] rc out
        }
        lappend r [list $rc [string match "release: *report.md is of commit `$c`, not of HEAD $head*" $out] [file exists [file join $b release]]]
    }
    set r
} {{1 1 0} {1 1 0}}

# ---- CI within 60 minutes on 2 cores: the committed record of a benchmark run (studies/ci_time.tsv) ---------
test ledger-ci-time {the newest run of studies/ci_time.tsv: .ci/run on 2 cores under 60 minutes, green, of a commit in HEAD's history} {
    ledger::ci_time_check [ledger::ci_times] ledger::in_history
} {}
proc ci_time_case {name line} {
    set d [scratch ci-time-$name]
    set f [file join $d ci_time.tsv]
    kit::spit $f "[kit::slurp [kit::path studies ci_time.tsv]]$line\n"
    ledger::ci_time_check [ledger::ci_times $f] ledger::in_history
}
# The newest line decides; each term past its edge fails alone, named, and just inside passes.
set ci_head [exec git -C $::kit::root rev-parse --short HEAD]
foreach {name line want} [list \
    inside    "$ci_head\t2026-12-18\t2\t3599\t3596\t700\t0\t0" {} \
    past      "$ci_head\t2026-12-18\t2\t3600\t3597\t700\t0\t0" [list "$ci_head: CI took 3600 s, past its bound of 3600 s (60 minutes)"] \
    cores3    "$ci_head\t2026-12-18\t3\t1000\t997\t700\t0\t0" [list "$ci_head: measured on 3 cores, not on 2"] \
    one-fail  "$ci_head\t2026-12-18\t2\t1000\t997\t699\t1\t0" [list "$ci_head: the run was not green (699 passed, 1 failed, exit 0)"] \
    exit1     "$ci_head\t2026-12-18\t2\t1000\t997\t700\t0\t1" [list "$ci_head: the run was not green (700 passed, 0 failed, exit 1)"] \
    no-tests  "$ci_head\t2026-12-18\t2\t1000\t997\t0\t0\t0" [list "$ci_head: the run was not green (0 passed, 0 failed, exit 0)"] \
    stranger  "0123abc\t2026-12-18\t2\t1000\t997\t700\t0\t0" [list "0123abc: not a commit of HEAD's history"] \
] {
    test ledger-ci-time-$name "studies/ci_time.tsv's newest line: $name" [list ci_time_case $name $line] $want
}
# An older line past the bound does not decide; the newest does (both orders).
test ledger-ci-time-newest {the newest line decides: a slow old run then a fast new one passes, a fast old one then a slow new one fails} {
    set d [scratch ci-time-newest]
    set f [file join $d ci_time.tsv]
    set hdr "# commit\tdate\tcores\twall_s\tmake_s\tpassed\tfailed\trc\n"
    kit::spit $f "$hdr$ci_head\t2026-12-18\t2\t4000\t3997\t700\t0\t0\n$ci_head\t2026-12-18\t2\t2000\t1997\t700\t0\t0\n"
    set a [ledger::ci_time_check [ledger::ci_times $f] ledger::in_history]
    kit::spit $f "$hdr$ci_head\t2026-12-18\t2\t2000\t1997\t700\t0\t0\n$ci_head\t2026-12-18\t2\t4000\t3997\t700\t0\t0\n"
    set b [ledger::ci_time_check [ledger::ci_times $f] ledger::in_history]
    list $a [llength $b]
} {{} 1}
test ledger-ci-time-garbled {the record missing, empty, or with a field that is not a number: refused by name} {
    set d [scratch ci-time-garbled]
    set f [file join $d ci_time.tsv]
    set r [list [catch {ledger::ci_times $f} e] [string match "*no file*ci_time.tsv*" $e]]
    set hdr "# commit\tdate\tcores\twall_s\tmake_s\tpassed\tfailed\trc\n"
    kit::spit $f $hdr
    lappend r [catch {ledger::ci_times $f} e] [string match "*holds no run*" $e]
    kit::spit $f "$hdr$ci_head\t2026-12-18\t2\t20 min\t1997\t700\t0\t0\n"
    lappend r [catch {ledger::ci_times $f} e] [string match "*wall_s*`20 min` is not a whole number*" $e]
    set r
} {1 1 1 1 1 1}

# ---- Test inputs the project writes go in tests/cases, files taken from elsewhere in tests/fixtures -------------
# FILES: the committed paths under tests/; FIXTURES: the files of tests/fixtures/; README: its text; TEXTS: each test
# file's name and text. Returns the problems.
proc tests_home_problems {files fixtures readme texts} {
    set p {}
    foreach f $files {
        set parts [file split $f]
        if {[lindex $parts 0] ne "tests"} { lappend p "$f: not under tests/"; continue }
        if {[lindex $parts 1] in {cases fixtures} && [llength $parts] > 2} continue
        if {[llength $parts] == 2 && [file extension $f] in {.test .tcl .py}} continue
        lappend p "$f: a test input outside tests/cases (the project's own) and tests/fixtures (taken from elsewhere)"
    }
    foreach f $fixtures {
        if {$f eq "README"} continue
        if {![regexp -line "(^|\\s)[string map {. \\.} $f](\\s|:|$)" $readme]} { lappend p "tests/fixtures/$f: not named in tests/fixtures/README with where it was taken from" }
    }
    # The test code beside the tests (tests/*.tcl, tests/*.py: run, not read as an input).
    set code {}
    foreach f $files { if {[llength [file split $f]] == 2 && [file extension $f] in {.tcl .py}} { lappend code [file tail $f] [file rootname [file tail $f]] } }
    foreach {name text} $texts {
        foreach {- sub} [regexp -all -inline {kit::path tests ([A-Za-z0-9_.]+)} $text] {
            if {$sub ni [concat cases fixtures $code]} { lappend p "$name: reads tests/$sub, outside tests/cases and tests/fixtures" }
        }
    }
    return $p
}
proc tests_home_real {} {
    set texts {}
    foreach t [lsort [glob [kit::path tests *.test]]] { lappend texts [file tail $t] [kit::slurp $t] }
    list [split [exec git -C $::kit::root ls-files tests] \n] \
        [lmap f [glob -nocomplain -tails -directory [kit::path tests fixtures] *] { set f }] \
        [kit::slurp [kit::path tests fixtures README]] $texts
}
test tests-cases-home {every committed file under tests/ is test code, or an input under tests/cases (written by the project) or tests/fixtures (taken from elsewhere, named in its README); no test reads an input elsewhere under tests/} {
    tests_home_problems {*}[tests_home_real]
} {}
# Planted, one at a time on the real lists: an input beside the tests, a fixture its README does not name, a test
# reading tests/inputs/. Each fails alone, by name.
test tests-cases-home-planted {an input at tests/ itself, an unnamed fixture, and a test reading outside tests/cases each fail alone} {
    lassign [tests_home_real] files fixtures readme texts
    list [tests_home_problems [concat $files tests/ring.tsv] $fixtures $readme $texts] \
        [tests_home_problems $files [concat $fixtures odd.spice] $readme $texts] \
        [tests_home_problems $files $fixtures $readme [concat $texts [list x.test [format {file join [kit::path tests %s] a.tsv} inputs]]]]
} [list {{tests/ring.tsv: a test input outside tests/cases (the project's own) and tests/fixtures (taken from elsewhere)}} \
    {{tests/fixtures/odd.spice: not named in tests/fixtures/README with where it was taken from}} \
    {{x.test: reads tests/inputs, outside tests/cases and tests/fixtures}}]

#!/usr/bin/env tclsh
# scbench: the kit's one command. Usage: tclsh kit/scbench.tcl COMMAND ?ARGS?
#   preflight ?NAME=VALUE ...? -- ?GOAL ...?
#                          make's check of a run before any stage (kit/inputs.tcl): JOBS, BUILD, spec/, the
#                          blocks, the process kit and the tools the goals need; prints the blocks it covers
#   check BLOCK            stop with one line unless BLOCK is known and built
#   blocks                 the blocks a run covers: BLOCKS if set, else every block with a schematic
#   main                   the block `make` runs by default: the central block (spec/blocks.tsv)
#   layout BLOCK           `yes` when BLOCK is drawn in full (make runs the layout steps on it), else `no`
#   sim BLOCK ?VIEW ...?   write and run the benches of BLOCK (the views it has, and the ideal); a run whose
#                          inputs are unchanged since it ended well is reused (RERUN=1 reruns every one)
#   results                gather the current plan's figures into build/report/results.tsv
#   recheck                numpy's second reading (checker/recheck.py) into build/report/recheck.txt
#   report                 build/report/report.md: conditions, sign-off status, each row beside the ideal
#   gate                   hold the figures against spec/ and the ledger (spec/requirements.tsv); print the one list
#   unmet                  print the one list: every line of spec/requirements.tsv not met
#   release                refuse, printing the list, while the one list holds a line; else copy the report of
#                          this commit into BUILD/release/<commit>/
#   pdk                    check the process kit (nokit when unknown or missing)
#   gds                    build every cell from cells/*.tcl into build/mag and build/gds
#   drc ?CELL ...?         Magic drc(full) and the KLayout deck on the cells (default all), side by side; any error fails
#   rule BLOCK             the layout rule: each switch inside its deep n-well and guard ring
#   lvs BLOCK              Magic extraction against the schematic in netgen, the block and its cells
#   pex BLOCK              extraction with parasitic capacitance into build/pex/BLOCK.spice
#   model ?NAME ...?       the model benches (spec/models.tsv, kit/model.tcl) into build/report/models.tsv, models.md
#   tone FIN ?N? ?H?       where FIN's harmonics fold at fs, and their bins; refuses an overlap (exit 1)
#   user STEP BLOCK        a layout step (gds drc rule lvs pex) of a user's block (spec/user_blocks.tsv) on its
#                          own GDS (kit/user.tcl); `nolayout` says why a block has none
#   datasheet              BUILD/datasheet/<block>.md and its plots for each block of the run (kit/datasheet.tcl)
#   datasheet-commit       copy BUILD/datasheet's signed-off datasheets into datasheets/, and the central
#                          block's first table into README.md
#   mc BLOCK ?VIEW|VIEW@CORNER|last ...? ?--corners C,...|worst? ?--draws N|ci|make? ?--seed S|--draw K ?--corner C?? ?--rows ROW,...? ?--keep?
#                          Monte Carlo (kit/mc.tcl), a die a draw: N draws (default ci, spec/mc.tsv's draws_ci) of
#                          every row on each view (default all) at each corner of --corners (default spec/mc.tsv's
#                          typical; worst: each row's worst corner in this run's results; make: both) and on each VIEW@CORNER,
#                          into build/report/mc.tsv, mc-yield.tsv, mc.md and report.md; --seed S reruns the draw of seed S
#                          alone (--draw K: the draw of seed seed_base + K), at --corner C, and holds it against mc.tsv's
#                          line of that seed
#   pvt BLOCK              the block's schematic over its family's grid (spec/<family>/grid.tsv) into
#                          build/report/pvt-BLOCK.tsv and .md; fails when a row's worst point is not in its corners table
#   mcyield ?FILE?         the yield of mc.tsv's draws against the current spec/, printed; writes nothing

set kitdir [file dirname [file normalize [info script]]]
foreach f {util pdk spec ledger fft netlist bench pool gate report layout drc rule lvs pex release inputs model gds user datasheet mc pvt} { source [file join $kitdir $f.tcl] }
if {[info exists ::env(FORM)] && $::env(FORM) ne ""} { set bench::form $::env(FORM) }

proc cmd_sim {block args} {
    set b [spec::built $block]
    pdk::check
    spec::check_corners
    set views $args
    foreach v $views {
        if {$v ni [concat [spec::view_names] ideal]} { kit::die "sim: unknown view `$v` (spec/views.tsv has [spec::view_names], and ideal)" }
        if {$v ni [concat [spec::block_views $block] ideal]} { kit::die "sim: $block has no view `$v` yet (it is [dict get $b status] only)" }
    }
    inputs::sim $block $views
    if {[dict get $b status] ne "built"} {
        puts "sim $block: schematic only, no layout yet: runs on [join [spec::block_views $block] {, }] and the ideal"
    }
    set runs {}
    foreach r [bench::plan $block] {
        lassign $r b view corner be
        if {[llength $views] && $view ni $views} continue
        lappend runs $r
    }
    bench::sim $block $runs
}

# The stages a block must pass first: known and built (one line and exit 1 otherwise).
proc cmd_check {block} {
    set b [spec::built $block]
    puts "block $block: [dict get $b role], [dict get $b status], pins [dict get $b pins], views [join [spec::block_views $block] {, }]"
}

proc cmd_blocks {} { puts [join [spec::scope]] }
proc cmd_main {} {
    set c [lmap b [dict keys $::spec::blocks] { expr {[dict get $::spec::blocks $b role] eq "central" ? $b : [continue]} }]
    if {[llength $c] != 1} { kit::die "main: spec/blocks.tsv must name one central block, not [llength $c]" }
    spec::built [lindex $c 0]
    puts [lindex $c 0]
}
proc cmd_layout {block} { puts [expr {[dict get [spec::built $block] status] eq "built" ? "yes" : "no"}] }

proc cmd_results {} { report::results }

# numpy's second reading of results.tsv from the raw waveforms, into recheck.txt (printed), with recheck.stamp
# beside it: the results and the plan it was made for, so that a report never shows a verdict on others.
proc cmd_recheck {} {
    set res [kit::bpath report results.tsv]
    if {![file readable $res]} { kit::die "recheck: no results to recheck: [kit::rel $res] is missing (run make results)" }
    set py [inputs::python]
    set out [kit::bpath report recheck.txt]
    file delete -force $out [kit::bpath report recheck.stamp]
    set rc [catch {exec $py [kit::path checker recheck.py] --results $res --runs [kit::bpath runs] --gds [kit::bpath gds] \
        --spec $::kit::spec --blocks [join [spec::scope]] >$out 2>@stderr} msg opts]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { kit::die "recheck: $py did not run: $msg" }
    inputs::recheck_stamp
    puts -nonewline [kit::slurp $out]
    flush stdout
    if {$rc} { exit [lindex [dict get $opts -errorcode] 2] }
}

proc cmd_report {} {
    set lines [report::write]
    puts "report: [llength $lines] figures in [kit::bpath report report.md]"
}

proc cmd_gate {} {
    set f [kit::bpath report results.tsv]
    if {![file readable $f]} { kit::die "gate: no results to gate: [kit::rel $f] is missing (run make, or make results after make sim)" }
    set results [kit::read_tsv $f]
    gate::print_unmet
    set p [gate::check $results]
    foreach m [report::missing $results] { lappend p "missing figure: [join $m { }] (planned, not measured)" }
    # A user's block of the run that cannot be signed off (kit/user.tcl): one line each.
    lappend p {*}[user::gate]
    foreach x $p { puts "gate: $x" }
    if {[llength $p]} { kit::die "gate: [llength $p] problems" }
    puts "gate: the measured figures and the ledger (spec/requirements.tsv) agree"
}

proc cmd_unmet {} { gate::print_unmet }
proc cmd_release {} { release::cut }

# Layout steps: a tool failure is an error; a check that fails is one line and exit 1.
proc cmd_gds {} {
    pdk::check
    inputs::tools magic
    # A cell script's error is one line naming its file and line; the whole trace stays in build.log.
    if {[catch {layout::build $::kit::build} msg]} { kit::die $msg }
}

# DRC of the named cells (default: every cell of the build), both decks, the cells' runs side by side
# over JOBS (else nproc) workers. A dirty cell: one line naming cell, counts and rules, exit 1.
# A tool that fails, or a count that does not read as one, is a tool error: one line, exit 1, never 0.
proc cmd_drc {args} {
    pdk::check
    inputs::tools magic klayout
    if {[catch {layout::cells $::kit::build} all]} { kit::die "drc: $all" }
    set cells {}
    foreach c [expr {[llength $args] ? $args : $all}] {
        if {$c ni $all} { kit::die "drc: no cell `$c` in $::kit::build (built: $all)" }
        if {$c ni $cells} { lappend cells $c }
    }
    if {[catch {drc::run $cells $::kit::build} res]} { kit::die "drc: tool error: [string map {\n { | }} $res]" }
    set rows {}
    set dirty {}
    foreach cell $cells {
        set r [dict get $res $cell]
        puts "drc $cell: [drc::line $r]"
        lappend rows [dict create cell $cell magic [dict get $r magic] klayout [dict get $r klayout]]
        if {[dict get $r magic] || [dict get $r klayout]} { lappend dirty "$cell [drc::line $r]" }
    }
    # drc/summary.tsv is the whole build's record (signoff, report): a run of some cells leaves it alone.
    if {[lsort $cells] eq [lsort $all]} { kit::write_tsv [kit::bpath drc summary.tsv] {cell magic klayout} $rows }
    flush stdout  ;# the cell lines before the failure line, also when both go to one pipe
    if {[llength $dirty]} { kit::die "drc: not clean: [join $dirty {; }]" }
    puts "drc: [llength $rows] cells clean in both decks"
}

proc cmd_rule {block} {
    spec::laid_out $block
    pdk::check
    inputs::tools magic
    lassign [rule::check $block $::kit::build] v why
    if {$v ne "pass"} { kit::die "rule $block: $why" }
}

# LVS of the block and of every cell of its layout that has a schematic of its own.
proc cmd_lvs {block} {
    spec::laid_out $block
    pdk::check
    inputs::tools magic netgen
    set bad {}
    set rows {}
    foreach cell [layout::cells $::kit::build] {
        if {$cell ne $block && ![file exists [kit::path cells $cell.spice]]} continue
        lassign [lvs::run $cell $::kit::build] v why
        lappend rows [dict create cell $cell verdict $v reason $why]
        if {$v ne "pass"} { lappend bad "$cell: $why" }
    }
    # The sign-off record the report reads.
    kit::write_tsv [kit::bpath lvs summary.tsv] {cell verdict reason} $rows
    if {[llength $bad]} { kit::die "lvs: [join $bad {; }]" }
}

proc cmd_pex {block} { spec::laid_out $block; pdk::check; inputs::tools magic; pex::run $block $::kit::build }
proc cmd_pdk {} { puts "kit: [pdk::check]" }

# A layout step of a block not drawn here (make's targets): a user's block on its own GDS (kit/user.tcl).
proc cmd_user {step block} { user::step $step $block }
proc cmd_datasheet {} { ds::run }
# A block over its family's whole grid (kit/pvt.tcl): make pvt.
proc cmd_pvt {block} { pvt::run $block }
proc cmd_datasheet-commit {} { ds::commit }

proc cmd_preflight {args} { inputs::preflight {*}$args }

# Monte Carlo (kit/mc.tcl). A failure to run or to read a draw, rows whose draws do not redraw or a seed read with
# two figures stop it (exit 1) after mc.tsv is written; at the CI's count of draws (draws_ci) the yield gate
# holds the ledger too. Where: each VIEW at each corner of --corners (a comma list of corners of spec/corners.tsv
# and `worst`, each row's worst corner in this run's results; default spec/mc.tsv's typical corner), and each
# VIEW@CORNER on its own (CI: pex sch pex@ss).
proc cmd_mc {block args} {
    spec::built $block
    # The Monte Carlo holds the central block's rows; a reference block gates nothing (and th_plain's distortion
    # past the 7th harmonic would read as noise in the SNR's twin-less Monte Carlo form).
    if {[dict get [spec::block $block] role] eq "reference"} {
        puts "mc $block: a [dict get [spec::block $block] role] block, gated on nothing: no Monte Carlo (it runs on the central block, spec/blocks.tsv)"
        return
    }
    # The Monte Carlo of the block's family (its spec/<family>/mc.tsv and corners).
    mc::for_block $block
    set views {}
    set pairs {}
    set draws ci
    set single {}
    set seed {}
    set corner {}
    set corners {}
    set rowsel {}
    set keep 0
    set opts "--draws N|ci|make, --corners C,...|worst, --seed S, --draw K, --corner C, --rows ROW,..., --keep"
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        if {$a in {--seed --draw} && $i + 1 >= [llength $args]} { kit::die "mc: $a names no [expr {$a eq "--seed" ? "seed" : "draw"}] (a whole number after it)" }
        switch -- $a {
            --draws { set draws [lindex $args [incr i]] }
            --draw { set single [lindex $args [incr i]] }
            --seed { set seed [lindex $args [incr i]] }
            --corner { set corner [lindex $args [incr i]] }
            --corners { set corners [split [lindex $args [incr i]] ,] }
            --rows { set rowsel [split [lindex $args [incr i]] ,] }
            --keep { set keep 1 }
            default {
                if {[string match -* $a]} { kit::die "mc: unknown option `$a` (options: $opts)" }
                set c {}
                if {[regexp {^([^@]+)@(.+)$} $a -> a c] && $c ni [spec::all_corner_names $block]} { kit::die "mc: unknown corner `$c` in `$a@$c` (spec/corners.tsv has [spec::all_corner_names $block])" }
                # `last`: the block's last view (its extraction when it is laid out, else its schematic).
                if {$a eq "last"} { set a [lindex [spec::block_views $block] end] }
                if {$a ni [spec::view_names]} { kit::die "mc: unknown view `$a` (spec/views.tsv has [spec::view_names], or last)" }
                if {$a ni [spec::block_views $block]} { kit::die "mc: $block has no view `$a` yet" }
                if {$c eq ""} { lappend views $a } else { lappend pairs [list $a $c] }
            }
        }
    }
    if {$draws in {ci make}} { set draws [mc::setting draws_$draws] }
    if {![regexp {^[1-9][0-9]*$} $draws]} { kit::die "mc: --draws `$draws` is not a whole number above 0 (or ci, make)" }
    if {$single ne "" && ![regexp {^(0|[1-9][0-9]*)$} $single]} { kit::die "mc: --draw `$single` is not a draw number (0 up)" }
    # One draw alone is named by its seed: --seed S, or --draw K for the seed seed_base + K of the spec/ in force.
    # A seed under seed_base is no draw of this spec/. setseed of ngspice 45 takes up to 2^31 - 1 (measured: 2^31 is
    # ignored with the warning `Cannot use ... as seed!`, the draw then run on the generator as it stood; 2^32 + 2
    # draws seed 2's die).
    if {$seed ne ""} {
        if {$single ne ""} { kit::die "mc: --seed and --draw both name the draw: give one (--seed S is the draw of seed S)" }
        if {![regexp {^[1-9][0-9]*$} $seed]} { kit::die "mc: --seed `$seed` is not a seed (a whole number above 0)" }
        if {$seed < [mc::setting seed_base]} { kit::die "mc: --seed $seed is under seed_base [mc::setting seed_base] ([kit::rel [mc::table_file]]): no draw runs at it" }
        set single [expr {$seed - [mc::setting seed_base]}]
    } elseif {$single ne ""} {
        set seed [mc::seed $single]
    }
    if {$seed ne "" && $seed > 2147483647} { kit::die "mc: seed $seed[expr {[regexp -- --draw $args] ? " (--draw $single)" : ""}] is above 2147483647, the largest ngspice's setseed takes" }
    if {$corner ne "" && $single eq ""} { kit::die "mc: --corner goes with --seed or --draw (a run names its corners with --corners or VIEW@CORNER)" }
    if {$single ne "" && ([llength $corners] || [llength $pairs])} { kit::die "mc: --seed or --draw reruns one draw at one corner: name it with --corner" }
    if {$corner eq ""} { set corner [mc::setting corner] }
    # make mc's plan: the typical corner and each row's worst.
    if {$corners eq "make"} { set corners [list [mc::setting corner] worst] }
    foreach c [concat $corner $corners] {
        if {$c ne "worst" && $c ni [spec::all_corner_names $block]} { kit::die "mc: unknown corner `$c` ([expr {[spec::family_of $block] eq [spec::first_family] ? "spec/corners.tsv" : "spec/[spec::family_of $block]/corners.tsv"}] has [spec::all_corner_names $block], or worst)" }
    }
    foreach row $rowsel { if {$row ni [mc::setting rows]} { kit::die "mc: row `$row` is not a Monte Carlo row (spec/mc.tsv: [mc::setting rows])" } }
    if {![llength $views] && ![llength $pairs]} { set views [spec::block_views $block] }
    pdk::check
    mc::check_section
    inputs::sim $block [lsort -unique [concat $views [lmap p $pairs { lindex $p 0 }]]]
    if {$single ne ""} {
        set lines [mc::run $block [lmap v $views { list $v $corner $rowsel }] 1 1 $single]
        # mc.tsv's line of the same die: block, view, corner, row and seed (a draw's number depends on the seed base
        # of the spec/ it ran under; its seed does not).
        set old {}
        foreach l [mc::read_lines] { dict set old [list [dict get $l block] [dict get $l view] [dict get $l corner] [dict get $l seed] [dict get $l row]] [list [dict get $l value] [dict get $l draw]] }
        set bad {}
        foreach l $lines {
            set k [list $block [dict get $l view] [dict get $l corner] [dict get $l seed] [dict get $l row]]
            # (not through expr, which would give a number back in its own form)
            lassign [if {[dict exists $old $k]} { dict get $old $k } else { list }] was wasdraw
            # mc.tsv's draw of that seed, when its seed base was another.
            set as [expr {$was ne "" && $wasdraw ne [dict get $l draw] ? ", its draw $wasdraw" : ""}]
            set same [expr {$was eq "" ? "not in mc.tsv" : ($was eq [dict get $l value] ? "the same in mc.tsv$as" : "mc.tsv says $was$as")}]
            puts [format "mc %s %s %s draw %d (seed %d) %s: %s %s (%s; %s)" $block [dict get $l view] [dict get $l corner] [dict get $l draw] [dict get $l seed] \
                [dict get $l row] [dict get $l value] [dict get $l unit] [dict get $l verdict] $same]
            if {$was ne "" && $was ne [dict get $l value]} { lappend bad "[dict get $l row] [dict get $l view] [dict get $l corner]: [dict get $l value] here, $was in mc.tsv" }
        }
        puts "mc: the waveforms are in [kit::rel [kit::bpath mc $block]]/<view>/$corner/<bench>/rerun$single/d$seed/"
        if {[llength $bad]} { kit::die "mc: draw $single (seed $seed) gives two figures: [join $bad {; }]" }
        return
    }
    # The targets {view corner rows}: each view at each corner named (worst: each row at its worst corner on that
    # view, from this run's results), then each VIEW@CORNER; one target a view and corner.
    if {![llength $corners]} { set corners [list [mc::setting corner]] }
    set rows [lindex [mc::benches $block $rowsel] 0]
    set want {}
    foreach view $views {
        foreach c $corners {
            if {$c eq "worst"} {
                dict for {wc wrows} [mc::worst $block [list $view] $rows] { foreach r $wrows { dict set want [list $view $wc] $r 1 } }
            } else {
                foreach r $rows { dict set want [list $view $c] $r 1 }
            }
        }
    }
    foreach p $pairs { foreach r $rows { dict set want $p $r 1 } }
    set targets {}
    dict for {vc rs} $want {
        lassign $vc v c
        # All of the rows: no selection (mc::benches takes an empty one as every row).
        lappend targets [list $v $c [expr {[llength [dict keys $rs]] == [llength $rows] && ![llength $rowsel] ? {} : [dict keys $rs]}]]
    }
    set lines [mc::run $block $targets $draws $keep]
    set summary [mc::write $lines]
    if {[file readable [kit::bpath report results.tsv]]} { report::write }
    mc::print $summary
    puts "mc: every draw in [kit::rel [kit::bpath report mc.tsv]], the summary in [kit::rel [kit::bpath report mc-yield.tsv]] and mc.md"
    set p [mc::problems $lines]
    if {$draws == [mc::setting draws_ci] && ![llength $rowsel]} {
        set g [mc::gate $summary]
        foreach x $g { puts "mc yield gate: $x" }
        if {![llength $g]} { puts "mc yield gate: the yields of the binding rows and the one list (spec/requirements.tsv) agree" }
        lappend p {*}$g
    } else {
        puts "mc yield gate: held at the CI's [mc::setting draws_ci] draws of every row (spec/mc.tsv draws_ci); these $draws draws are reported"
    }
    if {[llength $p]} { kit::die "mc $block: [llength $p] problems: [join $p {; }]" }
}

# The yield of an mc.tsv (default BUILD/report/mc.tsv) against the current spec/ (SPEC): printed, nothing written.
proc cmd_mcyield {{file {}}} {
    set lines [mc::read_lines $file]
    if {![llength $lines]} { kit::die "mcyield: no draws to read: [kit::rel [expr {$file eq "" ? [kit::bpath report mc.tsv] : $file}]] is missing or empty (run make mc)" }
    mc::print [mc::summary $lines]
}

if {[info exists ::scbench_no_main]} return
set cmd [lindex $argv 0]
# make's preflight reads make's variables first, then the environment and spec/ as they are.
if {$cmd ne "preflight"} {
    inputs::env
    spec::load
    ledger::load
}
if {$cmd eq "" || [info commands cmd_$cmd] eq ""} {
    kit::die "scbench: unknown command `$cmd` (commands: [lmap c [lsort [info commands cmd_*]] {string range $c 4 end}])"
}
set t0 [clock milliseconds]
# An error no check foresaw is still one line (SCBENCH_TRACE=1 shows Tcl's trace instead).
if {[catch {cmd_$cmd {*}[lrange $argv 1 end]} msg opts]} {
    if {[info exists ::env(SCBENCH_TRACE)] && $::env(SCBENCH_TRACE) ne ""} { return -options $opts $msg }
    kit::die "scbench $cmd: [string map {\n { | }} $msg]"
}
if {$cmd ni {unmet pdk check blocks main layout release preflight tone user mcyield}} {
    puts [format "stage %s: %.1f s wall" [join $argv] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# mc.tcl: Monte Carlo of a block (spec/mc.tsv): at the typical corner and at others, a die a draw.
#
# A draw is one die: its process point is the corner (spec/corners.tsv), and the draw its devices' mismatch,
# from the corner's Monte Carlo section (`mc_lib`: tt_mm, ss_mm, ...; MC_MM_SWITCH=1). ngspice's `setseed
# SEED` then `mc_source` re-reads the circuit, and every agauss of the model library is drawn again in the
# same order, so a seed gives the same die in every bench (XDUT is the first instance of each deck) and the
# same figures in every process and on every machine. Draw i uses seed seed_base + i. The model library is loaded once a process: the MC form of a bench's deck wraps its
# .control in `foreach mc_seed SEEDS` (kit/mc.tcl, mc::variant) and runs a chunk of draws; chunks spread
# over the pool's workers (kit/pool.tcl), one thread and one folder each, the longest first.
#
#   BUILD/mc/<block>/<view>/<corner>/<bench>/draws<first>-<last>/   deck.cir .spiceinit meta.tsv ngspice.log draws.tsv
#       d<seed>/   the draw's own slice of the log, its samples, and (with --keep) its waveforms and deck.cir
#   BUILD/mc/<block>/<view>/<corner>/<bench>/rerun<draw>/            one draw alone (--seed, --draw), its waveform kept
#   BUILD/report/mc.tsv        every draw's figure: one line a draw, row, view and corner (the datasheet's histograms)
#   BUILD/report/mc-yield.tsv  per row, view and corner: yield, its lower bound, mean, sigma, min, max, margin, worst draw
#   BUILD/report/mc.md         the summary; report.md carries it too
#
# A bench's Monte Carlo form is benches/<bench>.mc.cir when there is one (a deck whose single die must stand
# where the plain deck has two copies of the block: ripple, snr), else benches/<bench>.cir; the same `deck`
# proc fills it and the same `parse` reads each draw.

namespace eval mc {
    variable header {block view corner draw seed row value unit limit verdict note run}
    variable yheader {block view corner row kind sense limit unit draws pass yield lower mean sigma min max margin_sigma worst_draw worst_seed worst_value rerun}
    variable names {corner ci_corner seed_base draws_ci draws_make rows route2_draws confidence}
    # The family whose Monte Carlo runs (spec/families.tsv): its mc.tsv and corners; the first family's unless a run
    # of another family's block sets it (mc::for_block).
    variable fam {}
}

# The Monte Carlo of BLOCK's family from here on: its settings (spec/<family>/mc.tsv) and its corners.
proc mc::for_block {block} {
    variable fam
    set f [spec::family_of $block]
    if {$f ne $fam} { set fam $f; unset -nocomplain ::mc::settings }
}
proc mc::family {} { expr {$::mc::fam eq "" ? [spec::first_family] : $::mc::fam} }
proc mc::table_file {} { file join [dict get [spec::family [mc::family]] dir] mc.tsv }

# spec/mc.tsv, read and checked once; a refusal names file, line and field as the spec's do.
proc mc::setting {name} {
    variable settings
    if {![info exists settings] || [dict get $settings _spec] ne $::kit::spec} { mc::load }
    if {![dict exists $settings $name]} { kit::die "mc: no setting `$name` in [kit::rel [mc::table_file]]" }
    dict get $settings $name
}

proc mc::load {} {
    variable settings [dict create _spec $::kit::spec]
    set f [mc::table_file]
    set fam [mc::family]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set k [dict get $x name]
        set v [dict get $x value]
        if {$k ni $::mc::names} { spec::refuse $f $n name "`$k` is no setting of the Monte Carlo ([join $::mc::names {, }])" }
        if {[dict exists $settings $k]} { spec::refuse $f $n name "setting `$k` given twice" }
        switch -- $k {
            corner - ci_corner { if {$v ni [spec::all_corner_names $fam]} { spec::refuse $f $n value "corner `$v` is not in [kit::rel [file join [dict get [spec::family $fam] dir] corners.tsv]] ([spec::all_corner_names $fam])" } }
            seed_base - draws_ci - draws_make {
                if {![regexp {^[1-9][0-9]*$} $v]} { spec::refuse $f $n value "$k `$v` is not a whole number above 0" }
            }
            route2_draws { if {![regexp {^[0-9]+$} $v]} { spec::refuse $f $n value "route2_draws `$v` is not a whole number" } }
            confidence {
                if {![string is double -strict $v] || $v <= 0 || $v >= 1} { spec::refuse $f $n value "confidence `$v` is not between 0 and 1" }
            }
            rows {
                foreach row $v {
                    if {![dict exists $::spec::rows $row] || [dict get $::spec::rows $row family] ne $fam} { spec::refuse $f $n value "row `$row` is not in [kit::rel [file join [dict get [spec::family $fam] dir] rows.tsv]]" }
                    if {[dict get $::spec::rows $row bench] eq "layout"} { spec::refuse $f $n value "row `$row` is the layout's: no draw moves it" }
                }
            }
        }
        dict set settings $k $v
    }
    foreach k $::mc::names { if {![dict exists $settings $k]} { spec::refuse $f - name "no setting `$k`" } }
}

proc mc::seed {draw} { expr {[mc::setting seed_base] + $draw} }

# Every corner's Monte Carlo section must be in the model library and keep the corner's own parameters
# (spec::check_corners).
proc mc::check_section {} { spec::check_corners }

# The Monte Carlo section of a corner (spec/corners.tsv `mc_lib`).
proc mc::section {corner} {
    set s [dict get [spec::corner $corner [mc::family]] mc_lib]
    if {$s eq "-"} { kit::die "mc: corner $corner names no Monte Carlo section (`-` in its corners table)" }
    return $s
}

# Each row's worst corner on each of VIEWS, from this run's results (BUILD/report/results.tsv): the corner of the
# smallest margin to its limit (the lowest figure of a min row, the highest of a max row). Returns a dict
# corner -> the rows whose worst corner it is (on any of the views).
proc mc::worst {block views rows} {
    set f [kit::bpath report results.tsv]
    if {![file readable $f]} { kit::die "mc: no results of $block to find each row's worst corner in ([kit::rel $f]): run make signoff first" }
    set by {}
    foreach r [kit::read_tsv $f] {
        if {[dict get $r block] ne $block || [dict get $r view] ni $views || [dict get $r row] ni $rows} continue
        if {[dict get $r corner] ni [spec::corner_names $block] || ![string is double -strict [dict get $r value]]} continue
        dict set by [list [dict get $r view] [dict get $r row]] [dict get $r corner] [dict get $r value]
    }
    set out {}
    foreach view $views {
        foreach row $rows {
            if {![dict exists $by [list $view $row]]} { kit::die "mc: results.tsv holds no $row of $block on $view: run make signoff first" }
            set sense [dict get [spec::row $row] sense]
            set worst {}
            dict for {c v} [dict get $by [list $view $row]] {
                if {$worst eq "" || ($sense eq "min" ? $v < $wv : $v > $wv)} { set worst $c; set wv $v }
            }
            if {$worst ni [dict keys $out] || $row ni [dict get $out $worst]} { dict lappend out $worst $row }
        }
    }
    return $out
}

# What a draw of a bench costs, s on one thread, and the library's load once a process (benches/mc_costs.tsv).
proc mc::cost {be} {
    variable costs
    if {![info exists costs]} {
        set costs {}
        set f [kit::path benches mc_costs.tsv]
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set v [dict get $x draw_s]
            if {![string is double -strict $v] || $v <= 0} { spec::refuse $f $n draw_s "`$v` is not a positive number" }
            dict set costs [dict get $x bench] $v
        }
        if {![dict exists $costs load]} { spec::refuse $f - bench "no line `load`" }
    }
    if {[dict exists $costs $be]} { return [dict get $costs $be] }
    # A bench the table lacks costs its largest figure, so that it starts early.
    tcl::mathfunc::max {*}[dict values $costs]
}

# The rows a run covers (ROWSEL: some of them, else all of spec/mc.tsv's that the block measures), each with
# its bench; and the second-route benches of those rows. Returns {rows benches route2}: benches is a dict
# bench -> its rows, route2 a dict bench -> the rows it is a second route of.
proc mc::benches {block rowsel} {
    set brows [dict get [spec::block $block] rows]
    set rows {}
    foreach row [mc::setting rows] {
        if {$row ni $brows} continue
        if {[llength $rowsel] && $row ni $rowsel} continue
        lappend rows $row
    }
    foreach row $rowsel {
        if {$row ni [mc::setting rows]} { kit::die "mc: row `$row` is not a Monte Carlo row (spec/mc.tsv: [mc::setting rows])" }
        if {$row ni $brows} { kit::die "mc: $block measures no row `$row` (spec/blocks.tsv: [join $brows ,])" }
    }
    set benches {}
    set route2 {}
    foreach row $rows {
        set r [spec::row $row]
        dict lappend benches [dict get $r bench] $row
        if {[dict get $r route2] ne "-"} { dict lappend route2 [dict get $r route2] $row }
    }
    list $rows $benches $route2
}

# The chunks of a run: {view bench first count} each. Every bench runs draws 0..N-1, a second route the
# first route2_draws; SINGLE (a draw number) runs that draw alone. The load is paid once a chunk, so chunks are
# large, and the pool starts the longest first, so the last quarter of each bench's draws goes in chunks a sixth
# that size, which fill the workers' ends evenly (guided scheduling): the bulk costs about a third of a worker's
# share of the whole run a chunk (at least eight library loads), the tail a sixth of that (at least four).
# Simulated on the chunk times of a 500-draw run on 8 workers, longest first: 1.04x the summed draws over the
# workers, against 1.17x with one size of a quarter's share (README, Monte Carlo).
proc mc::plan {block views draws benches route2 {single {}} {corner {}} {raw 0}} {
    if {$corner eq ""} { set corner [mc::setting corner] }
    set jobs {}
    foreach view $views {
        foreach be [dict keys $benches] {
            if {$single ne ""} { lappend jobs [list $view $corner $be $single 1]; continue }
            lappend jobs [list $view $corner $be 0 $draws]
        }
        foreach be [dict keys $route2] {
            if {[dict exists $benches $be]} continue
            if {$single ne ""} {
                if {$single < [mc::setting route2_draws]} { lappend jobs [list $view $corner $be $single 1] }
                continue
            }
            set n [expr {min($draws, [mc::setting route2_draws])}]
            if {$n > 0} { lappend jobs [list $view $corner $be 0 $n] }
        }
    }
    if {$single ne "" || $raw} { return $jobs }
    mc::split_chunks $jobs
}

# Jobs {view corner bench first count} cut into chunks (below), over all the jobs of a run together.
proc mc::split_chunks {jobs} {
    set total 0.0
    foreach j $jobs { lassign $j view corner be first n; set total [expr {$total + $n * [mc::cost $be]}] }
    set bulk [expr {max($total / (3.0 * [pool::workers]), 8.0 * [mc::cost load])}]
    set tail [expr {max($bulk / 6.0, 4.0 * [mc::cost load])}]
    set out {}
    foreach j $jobs {
        lassign $j view corner be first n
        # A bench of less than two bulk chunks (a second route's few draws) is not worth a tail's loads.
        set nt [expr {$n * [mc::cost $be] < 2.0 * $bulk ? 0 : int(round($n / 4.0))}]
        lappend out {*}[mc::chunks $view $corner $be $first [expr {$n - $nt}] $bulk]
        lappend out {*}[mc::chunks $view $corner $be [expr {$first + $n - $nt}] $nt $tail]
    }
    return $out
}

# N draws of a bench from FIRST in chunks of about COST s each, as even as whole draws allow.
proc mc::chunks {view corner be first n cost} {
    if {$n <= 0} { return {} }
    set size [expr {max(1, int(round($cost / [mc::cost $be])))}]
    set k [expr {($n + $size - 1) / $size}]
    set out {}
    set at $first
    for {set i 0} {$i < $k} {incr i} {
        set c [expr {($n - ($at - $first)) / ($k - $i)}]
        lappend out [list $view $corner $be $at $c]
        incr at $c
    }
    return $out
}

proc mc::dir {block view corner be first count {single 0}} {
    if {$single} { return [kit::bpath mc $block $view $corner $be rerun$first] }
    kit::bpath mc $block $view $corner $be "draws$first-[expr {$first + $count - 1}]"
}

# The Monte Carlo form of a bench's deck as bench::prepare wrote it at CORNER: the corner's library section
# replaced by its Monte Carlo section (spec/corners.tsv `mc_lib`: the same parameters, mismatch on), and the
# .control wrapped in a loop over the seeds. Each
# `reset` of the bench (an alterparam taking effect) is preceded by `setseed` of the draw, so the circuit it
# re-reads is the same die; each `write FILE` goes into the draw's own folder d<seed>/ (KEEP), else is left out.
#
# ngspice keeps an `alterparam` across `mc_source`: a draw would start where the one before it ended (measured:
# the second draw of ripple.mc.cir ran both transients rippled). So each draw first sets every parameter its
# body alters back to the deck's own `.param` value, and a draw reads the same whatever ran before it.
proc mc::variant {deck seeds keep {corner {}}} {
    if {$corner eq ""} { set corner [mc::setting corner] }
    set params {}
    foreach l [split $deck \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $l -> rest]} continue
        foreach {all k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $rest] { dict set params [string tolower $k] $v }
    }
    set restore {}
    foreach {all k} [regexp -all -inline -line -nocase {^\s*alterparam\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $deck] {
        set k [string tolower $k]
        if {![dict exists $params $k]} { kit::die "mc: the deck alters the parameter `$k`, which no .param of it sets: a draw could not start from it" }
        if {"alterparam $k = [dict get $params $k]" ni $restore} { lappend restore "alterparam $k = [dict get $params $k]" }
    }
    set models [pdk::models]
    set cname $corner
    set corner [dict get [spec::corner $cname [mc::family]] lib]
    set section [mc::section $cname]
    set out {}
    set libs 0
    set inside 0
    set body {}
    set controls 0
    foreach l [split $deck \n] {
        if {!$inside && [regexp -nocase {^\s*\.lib\s+("[^"]*"|\S+)\s+(\S+)\s*$} $l -> path sec]} {
            # The model library: the PDK's own, or the section of it written beside a mirror in this build
            # (pdk::models_for, pdk::lib_of, pdk::library_of), whose Monte Carlo section the draw loads the same way;
            # any other file is refused.
            set path [string trim $path {"}]
            set from [expr {[string equal -nocase $sec $corner] ? [pdk::library_of $path $sec] : ""}]
            if {$from eq ""} {
                kit::die "mc: the deck loads `[string trim $l]`, not the corner $corner of [file tail $models]"
            }
            lassign [pdk::lib_of $section $from] mpath msec
            incr libs
            lappend out "* Monte Carlo (kit/mc.tcl, spec/corners.tsv): a die at corner $cname, its devices' mismatch drawn: the section" \
                "* $section loads $corner's parameters with MC_MM_SWITCH=1 (per-instance mismatch) and MC_PR_SWITCH=0" \
                ".lib \"$mpath\" $msec"
            continue
        }
        if {[regexp -nocase {^\s*\.control\s*$} $l]} { set inside 1; incr controls; continue }
        if {[regexp -nocase {^\s*\.endc\s*$} $l]} {
            set inside 0
            lappend out ".control" "* draws of seeds [lindex $seeds 0]..[lindex $seeds end]: each re-reads the circuit drawn from its seed" \
                "foreach mc_seed [join $seeds]" {*}$restore "setseed \$mc_seed" "mc_source" "echo mc_draw \$mc_seed" {*}$body "destroy all" "end" ".endc"
            continue
        }
        if {!$inside} { lappend out $l; continue }
        if {[regexp -nocase {^\s*(setseed|mc_source|foreach|dowhile|repeat)\M} $l]} {
            kit::die "mc: the deck's .control already draws or loops (`[string trim $l]`): its Monte Carlo form cannot wrap it"
        }
        if {[regexp -nocase {^\s*reset\s*$} $l]} { lappend body "setseed \$mc_seed" $l; continue }
        if {[regexp -nocase {^\s*write\s+(\S+)(.*)$} $l -> f rest]} {
            if {$keep} { lappend body "write d\$mc_seed/$f$rest" } else { lappend body "* (waveform kept with --keep) write $f$rest" }
            continue
        }
        lappend body $l
    }
    if {$libs != 1} { kit::die "mc: the deck loads the model library $libs times, not once" }
    if {$controls != 1} { kit::die "mc: the deck has $controls .control sections, not one" }
    join $out \n
}

# The files a chunk writes into each kept draw's folder (`write` lines of its deck).
proc mc::writes {deck} {
    lmap l [split $deck \n] { expr {[regexp {^write d\$mc_seed/(\S+)} $l -> f] ? $f : [continue]} }
}

# One chunk of draws, prepared in memory (as bench::prepare): {dir files inputs hash seeds keep writes}.
proc mc::prepare {block view be first count keep {single 0} {corner {}}} {
    if {$corner eq ""} { set corner [mc::setting corner] }
    set tpl [kit::path benches $be.mc.cir]
    if {![file readable $tpl]} { set tpl {} }
    set prep [bench::prepare $block $view $corner $be $tpl]
    set seeds {}
    for {set i 0} {$i < $count} {incr i} { lappend seeds [mc::seed [expr {$first + $i}]] }
    set files [dict get $prep files]
    set deck [mc::variant [dict get $files deck.cir] $seeds $keep $corner]
    set est [expr {[mc::cost load] + $count * [mc::cost $be]}]
    set meta [dict get $files meta.tsv]
    append meta "mc_section\t[mc::section $corner]\nmc_first\t$first\nmc_count\t$count\n"
    append meta "mc_seeds\t[join $seeds]\nmc_keep\t$keep\nest_s\t[format %.1f $est]\n"
    dict set files deck.cir $deck
    dict set files meta.tsv $meta
    set dir [mc::dir $block $view $corner $be $first $count $single]
    set inputs [bench::inputs $dir $files]
    dict create dir $dir files $files inputs $inputs hash [bench::sha256 $inputs] seeds $seeds keep $keep writes [mc::writes $deck]
}

# A chunk's finished run of the same inputs (as bench::finished): the files as written, its log, draws.tsv
# (written only by a parse that succeeded), time.tsv saying exit 0 on this hash, and each kept waveform.
proc mc::finished {prep} {
    set dir [dict get $prep dir]
    set h [dict get $prep hash]
    foreach f [list inputs.sha256 ngspice.log draws.tsv time.tsv {*}[dict keys [dict get $prep files]]] {
        if {![file isfile [file join $dir $f]]} { return 0 }
    }
    foreach s [dict get $prep seeds] { foreach f [dict get $prep writes] { if {![file isfile [file join $dir d$s $f]]} { return 0 } } }
    if {[string trim [kit::slurp [file join $dir inputs.sha256]]] ne $h} { return 0 }
    dict for {name text} [dict get $prep files] { if {[kit::slurp [file join $dir $name]] ne $text} { return 0 } }
    if {[catch {kit::read_tsv [file join $dir time.tsv]} t] || [llength $t] != 1} { return 0 }
    set t [lindex $t 0]
    expr {[dict exists $t exit] && [dict get $t exit] eq "0" && [dict exists $t inputs] && [dict get $t inputs] eq $h}
}

# Write a chunk's folder (bench::put) and its draws' folders (ngspice writes the kept waveforms there).
proc mc::put {prep} {
    set dir [bench::put [dict remove $prep seeds keep writes]]
    foreach s [dict get $prep seeds] { file mkdir [file join $dir d$s] }
    return $dir
}

# The command that reruns one draw alone, its waveform kept: named by its SEED (mc.tsv's), so that it draws the
# same die whatever the seed base of the spec/ it runs under (a draw's number is the seed less that base).
proc mc::rerun_cmd {block view seed {rows {}} {corner {}}} {
    set c "tclsh kit/scbench.tcl mc $block $view --seed $seed"
    if {$corner ne "" && $corner ne [mc::setting corner]} { append c " --corner $corner" }
    if {[llength $rows]} { append c " --rows [join $rows ,]" }
    append c " --keep"
}

# Parse a finished chunk: its log cut at each `mc_draw SEED` line, each draw's measures read by its bench's own
# `parse` with the draw's folder d<seed>/ (the slice of the log goes there as its ngspice.log). Returns
# {seed {{row value unit note} ...}} pairs in order; a draw that cannot be read stops the run, named, with
# the command that reruns it alone.
proc mc::parse {dir} {
    set log [file join $dir ngspice.log]
    if {![file readable $log]} { kit::die "mc: no log in $dir" }
    set meta {}
    foreach r [kit::read_tsv [file join $dir meta.tsv]] { dict set meta [dict get $r key] [dict get $r value] }
    set be [dict get $meta bench]
    bench::load $be
    set seeds [dict get $meta mc_seeds]
    set parts [regexp -all -inline -indices -line {^mc_draw (\d+)\s*$} [kit::slurp $log]]
    set text [kit::slurp $log]
    set segs {}
    set marks [lmap {all s} $parts { list [lindex $all 0] [string range $text {*}$s] }]
    for {set i 0} {$i < [llength $marks]} {incr i} {
        lassign [lindex $marks $i] at seed
        set end [expr {$i + 1 < [llength $marks] ? [lindex $marks $i+1 0] - 1 : [string length $text] - 1}]
        dict set segs $seed [string range $text $at $end]
    }
    set out {}
    set fh [open [file join $dir draws.tsv.part] w]
    puts $fh "# seed\trow\tvalue\tunit\tnote"
    foreach seed $seeds {
        set draw [expr {$seed - [mc::setting seed_base]}]
        set why "draw $draw (seed $seed) of $be in [kit::rel $dir]"
        if {![dict exists $segs $seed]} {
            close $fh
            kit::die "mc: $why did not run (no `mc_draw $seed` in its log); rerun it alone: [mc::rerun_cmd [dict get $meta block] [dict get $meta view] $seed {} [dict get $meta corner]]"
        }
        set seg [dict get $segs $seed]
        set ddir [file join $dir d$seed]
        file mkdir $ddir
        kit::spit [file join $ddir ngspice.log] $seg
        foreach line [split $seg \n] {
            if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {\merror\M.*(line|unknown|singular|abort)} [string tolower $line]]} {
                close $fh
                kit::die "mc: ngspice reported `[string trim $line]` in $why; rerun it alone: [mc::rerun_cmd [dict get $meta block] [dict get $meta view] $seed {} [dict get $meta corner]]"
            }
        }
        set meas {}
        foreach line [split $seg \n] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $line -> name val]} { dict set meas $name $val }
        }
        if {[catch {kit::raising { ::benches::${be}::parse $meas $meta $ddir }} res]} {
            close $fh
            kit::die "mc: $why: $res; rerun it alone: [mc::rerun_cmd [dict get $meta block] [dict get $meta view] $seed {} [dict get $meta corner]]"
        }
        foreach r $res {
            lassign $r row value unit note
            if {$note eq ""} { set note - }
            puts $fh [join [list $seed $row $value $unit $note] \t]
        }
        if {[dict get $meta mc_keep] && ![file exists [file join $ddir deck.cir]]} {
            # numpy reads the draw's folder as a run: its deck is the chunk's (the same lines for every draw).
            file link -symbolic [file join $ddir deck.cir] ../deck.cir
        }
        lappend out $seed $res
    }
    close $fh
    file rename -force [file join $dir draws.tsv.part] [file join $dir draws.tsv]
    return $out
}

# Run the Monte Carlo of BLOCK on TARGETS, each {view corner rows} (rows: the Monte Carlo rows the block
# measures, or some of them): DRAWS draws (draw 0 up), or with SINGLE one draw alone. KEEP: every draw's
# waveforms. Returns the mc.tsv lines (dicts) of the draws run.
proc mc::run {block targets draws keep {single {}}} {
    set force [expr {[info exists ::env(RERUN)] && $::env(RERUN) ni {"" 0}}]
    set jobs {}
    set want {}
    set allrows {}
    set benches_of {}
    foreach t $targets {
        lassign $t view corner rowsel
        lassign [mc::benches $block $rowsel] rows benches route2
        if {![llength $rows]} { kit::die "mc: $block measures none of the Monte Carlo rows ([mc::setting rows])" }
        foreach row $rows { dict set want [list $view $corner $row] 1; if {$row ni $allrows} { lappend allrows $row } }
        foreach be [dict keys $benches] { dict set benches_of [list $view $corner] $be 1 }
        foreach be [dict keys $route2] { dict set benches_of [list $view $corner] $be 1 }
        foreach j [mc::plan $block [list $view] $draws $benches $route2 $single $corner 1] { if {$j ni $jobs} { lappend jobs $j } }
    }
    # The chunks over all the targets' jobs together (a bench of one view and corner named twice runs once).
    if {$single eq ""} { set jobs [mc::split_chunks $jobs] }
    set todo {}
    set all {}
    set reused 0
    foreach j $jobs {
        lassign $j view corner be first count
        set prep [mc::prepare $block $view $be $first $count $keep [expr {$single ne ""}] $corner]
        lappend all [list $j [dict get $prep dir]]
        if {!$force && [mc::finished $prep]} { incr reused; continue }
        lappend todo [mc::put $prep]
    }
    # Chunks of an earlier plan (another count of draws or of workers) are not read again: their folders go.
    if {$single eq ""} {
        set keepdirs [lmap a $all { lindex $a 1 }]
        dict for {vc bes} $benches_of {
            lassign $vc view corner
            foreach be [dict keys $bes] {
                foreach d [glob -nocomplain -type d [kit::bpath mc $block $view $corner $be draws*]] {
                    if {$d ni $keepdirs} { file delete -force $d }
                }
            }
        }
    }
    set ndraws [expr {$single ne "" ? 1 : $draws}]
    puts [format "mc %s: %d draw%s (seeds %d..%d) at %s, %d chunks of ngspice to run on %d workers (%s)" $block \
        $ndraws [expr {$ndraws == 1 ? "" : "s"}] [mc::seed [expr {$single ne "" ? $single : 0}]] [mc::seed [expr {$single ne "" ? $single : $draws - 1}]] \
        [join [lmap t $targets { lassign $t v c r; format "%s %s (%s, section %s)" $v $c [join [lindex [mc::benches $block $r] 0] ,] [mc::section $c] }] "; "] \
        [llength $todo] [pool::workers] [expr {$force ? "RERUN set: every chunk forced" : "$reused of [llength $all] unchanged"}]]
    flush stdout
    set t [clock milliseconds]
    set failed [pool::run $todo]
    if {[llength $failed]} {
        kit::die "mc $block: [llength $failed] of [llength $all] chunks failed: [join [lmap d $failed { bench::failure $d }] {; }]"
    }
    set lines {}
    foreach a $all {
        lassign $a j dir
        lassign $j view corner be first count
        foreach {seed res} [mc::parse $dir] {
            foreach r $res {
                lassign $r row value unit note
                # A second route's own figures are numpy's to read; only the rows a target names give mc.tsv's lines.
                if {![dict exists $want [list $view $corner $row]] || [dict get [spec::row $row] bench] ne $be} continue
                if {$note eq ""} { set note - }
                lappend lines [dict create block $block view $view corner $corner draw [expr {$seed - [mc::setting seed_base]}] \
                    seed $seed row $row value $value unit $unit limit [dict get [spec::row $row] limit] \
                    verdict [spec::verdict $row $value] note $note run [string map [list [kit::bpath]/ ""] $dir]]
            }
        }
    }
    set wall [expr {([clock milliseconds] - $t) / 1000.0}]
    puts [format "mc %s: %d chunks run on %d workers in %.1f s (%d reused), %d figures" $block [llength $todo] [pool::workers] $wall $reused [llength $lines]]
    return [lsort -command mc::line_order $lines]
}

proc mc::line_order {a b} {
    foreach k {view corner draw row} {
        set x [dict get $a $k]; set y [dict get $b $k]
        set c [expr {$k eq "draw" ? ($x < $y ? -1 : $x > $y) : [string compare $x $y]}]
        if {$c} { return $c }
    }
    return 0
}

# ---- Yield ---------------------------------------------------------------------------------------------

# log of the binomial probability of k successes in n at p (0 < p < 1), by sums of logs (no lgamma in Tcl 8.6).
proc mc::log_binom {n k} {
    set s 0.0
    for {set i 1} {$i <= $k} {incr i} { set s [expr {$s + log($n - $k + $i) - log($i)}] }
    return $s
}

# P(X >= k) for X ~ Binomial(n, p).
proc mc::tail {n k p} {
    if {$k <= 0} { return 1.0 }
    if {$p <= 0} { return 0.0 }
    if {$p >= 1} { return 1.0 }
    set s 0.0
    for {set j $k} {$j <= $n} {incr j} {
        set s [expr {$s + exp([mc::log_binom $n $j] + $j * log($p) + ($n - $j) * log(1.0 - $p))}]
    }
    return [expr {min(1.0, $s)}]
}

# The one-sided Clopper-Pearson lower bound of a yield of K passes in N at CONF: the p at which the chance of K
# or more passes is 1 - CONF (0 for K = 0). P(X >= K) rises with p, so bisection on it; 60 halvings.
proc mc::lower {n k {conf {}}} {
    if {$conf eq ""} { set conf [mc::setting confidence] }
    if {$k <= 0} { return 0.0 }
    set alpha [expr {1.0 - $conf}]
    set lo 0.0
    set hi 1.0
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[mc::tail $n $k $mid] < $alpha} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2.0}
}

# Per row and view of LINES (mc.tsv's dicts, verdicts read again against the current spec/): the draws, the
# passes, the yield and its lower bound, mean, sigma (n - 1), min, max, the margin of the mean to the limit in
# sigmas (positive on the passing side), and the worst draw with the command that reruns it.
proc mc::summary {lines} {
    set groups {}
    foreach l $lines { dict lappend groups [list [dict get $l block] [dict get $l view] [dict get $l corner] [dict get $l row]] $l }
    set out {}
    foreach key [lsort [dict keys $groups]] {
        lassign $key block view corner row
        set ls [dict get $groups $key]
        set r [spec::row $row]
        set sense [dict get $r sense]
        set lim [dict get $r limit]
        set vals [lmap l $ls { dict get $l value }]
        set n [llength $vals]
        set pass [llength [lmap v $vals { expr {[spec::verdict $row $v] eq "pass" ? 1 : [continue]} }]]
        set mean [expr {[tcl::mathop::+ 0.0 {*}$vals] / $n}]
        set sigma [expr {$n > 1 ? sqrt([tcl::mathop::+ 0.0 {*}[lmap v $vals { expr {($v - $mean) ** 2} }]] / ($n - 1)) : 0.0}]
        set worst [lindex $ls 0]
        foreach l $ls {
            set v [dict get $l value]
            if {($sense eq "min" && $v < [dict get $worst value]) || ($sense eq "max" && $v > [dict get $worst value])} { set worst $l }
        }
        if {$lim eq "-"} {
            set margin -
        } elseif {$sigma > 0} {
            set margin [expr {($sense eq "min" ? $mean - $lim : $lim - $mean) / $sigma}]
        } else {
            set margin [expr {($sense eq "min" ? $mean >= $lim : $mean <= $lim) ? "inf" : "-inf"}]
        }
        lappend out [dict create block $block view $view corner $corner row $row kind [dict get $r kind] sense $sense limit $lim unit [dict get $r unit] \
            draws $n pass [expr {$lim eq "-" ? "-" : $pass}] yield [expr {$lim eq "-" ? "-" : double($pass) / $n}] \
            lower [expr {$lim eq "-" ? "-" : [mc::lower $n $pass]}] mean $mean sigma $sigma \
            min [tcl::mathfunc::min {*}$vals] max [tcl::mathfunc::max {*}$vals] margin_sigma $margin \
            worst_draw [dict get $worst draw] worst_seed [dict get $worst seed] worst_value [dict get $worst value] \
            rerun [mc::rerun_cmd $block $view [dict get $worst seed] $row $corner] \
            failing [lmap l $ls { expr {[spec::verdict $row [dict get $l value]] eq "miss" ? $l : [continue]} }]]
    }
    return $out
}

# What the draws must show, else the Monte Carlo did not do what it says: each row of each view moves from draw
# to draw (all its draws alike: the model library's switches, setseed or mc_source did not redraw), and one
# seed gives one figure (a seed read twice with two figures: a draw that does not repeat). Returns the problems.
proc mc::problems {lines} {
    set p {}
    set byrow {}
    set byseed {}
    foreach l $lines {
        dict lappend byrow [list [dict get $l block] [dict get $l view] [dict get $l corner] [dict get $l row]] [dict get $l value]
        set k [list [dict get $l block] [dict get $l view] [dict get $l corner] [dict get $l row] [dict get $l seed]]
        if {[dict exists $byseed $k] && [dict get $byseed $k] ne [dict get $l value]} {
            lappend p "[join [lrange $k 0 3]]: seed [dict get $l seed] (draw [dict get $l draw]) gives two figures, [dict get $byseed $k] and [dict get $l value]: the draw does not repeat"
        }
        dict set byseed $k [dict get $l value]
    }
    dict for {k vals} $byrow {
        if {[llength $vals] > 1 && [llength [lsort -unique $vals]] == 1} {
            lappend p "[join $k]: all [llength $vals] draws read [lindex $vals 0]: the draws did not redraw"
        }
    }
    return $p
}

# The yield gate, at the CI's count of draws: a binding row of the central block whose yield at a corner is under
# 100% stands in the one list as a line `mc.yield.ROW.VIEW.CORNER` (spec/requirements.tsv) that is not met, with
# its yield as its best figure; a row at 100% has no such line not met. Returns the problems (empty when the
# ledger agrees).
proc mc::gate {summary {ledgerfile {}}} {
    set lines [expr {$ledgerfile eq "" ? [ledger::load] : [ledger::load $ledgerfile]}]
    set by {}
    foreach l $lines { dict set by [dict get $l item] $l }
    set p {}
    foreach s $summary {
        set block [dict get $s block]
        if {[dict get [spec::block $block] role] ne "central" || [dict get $s kind] ne "binding"} continue
        set item "mc.yield.[dict get $s row].[dict get $s view].[dict get $s corner]"
        set fig "[dict get $s pass]/[dict get $s draws] ([format %.1f [expr {100.0 * [dict get $s yield]}]]%)"
        set listed [expr {[dict exists $by $item] && [dict get $by $item status] ne "met"}]
        if {[dict get $s pass] < [dict get $s draws] && !$listed} {
            lappend p "$block [dict get $s row] [dict get $s view] [dict get $s corner]: yield $fig under 100%, but the one list holds no line $item not met (spec/requirements.tsv)"
        }
        if {[dict get $s pass] == [dict get $s draws] && $listed} {
            lappend p "$block [dict get $s row] [dict get $s view] [dict get $s corner]: yield $fig now; $item says [dict get $by $item status]: mark it met"
        }
    }
    return $p
}

# ---- Output --------------------------------------------------------------------------------------------

proc mc::fmt {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit eq "dB"} { return [format "%.2f dB" $v] }
    if {$unit eq "%"} { return [format "%.4f %%" $v] }
    return "[kit::eng $v 4]$unit"
}

proc mc::pct {x} { expr {[string is double -strict $x] ? [format "%.1f%%" [expr {100.0 * $x}]] : $x} }

# The summary as markdown: one line a row and view; each failing draw named with its seed.
proc mc::markdown {summary {title "## Monte Carlo"}} {
    if {![llength $summary]} { return "" }
    set s0 [lindex $summary 0]
    set n [dict get $s0 draws]
    set md "$title\n\n"
    set corners [lsort -unique [lmap x $summary { dict get $x corner }]]
    append md "[dict get $s0 block]: a draw is a die, its process point the corner and its devices' mismatch drawn, each device\
        its own (the corner's Monte Carlo section: [join [lmap c $corners { format "%s at %s" [mc::section $c] $c }] {, }]; MC_MM_SWITCH=1,\
        MC_PR_SWITCH=0: [mc::varies]). $n draws a row, view and corner, draw i at seed [mc::setting seed_base] + i (spec/mc.tsv), the\
        same mismatch pattern at every corner. Yield: the draws that pass the limit in force; its lower bound is one-sided\
        Clopper-Pearson at [mc::setting confidence]. Margin: the mean's distance to the limit in sigmas, positive on the passing side.\
        Every draw's figure is in mc.tsv.\n\n"
    append md "| row | view | corner | draws | yield | lower bound | mean | sigma | min | max | limit | margin | worst draw (seed) | rerun it alone |\n"
    append md "|[string repeat ---| 14]\n"
    foreach s $summary {
        set u [dict get $s unit]
        set lim [expr {[dict get $s limit] eq "-" ? "-" : "[dict get $s sense] [mc::fmt [dict get $s limit] $u]"}]
        if {[dict get $s kind] eq "stretch"} { append lim ", stretch" }
        set m [dict get $s margin_sigma]
        set m [expr {[string is double -strict $m] ? [format "%.1f sigma" $m] : $m}]
        append md "| [dict get $s row] | [dict get $s view] | [dict get $s corner] | [dict get $s draws] | [dict get $s pass]/[dict get $s draws] ([mc::pct [dict get $s yield]])\
            | [mc::pct [dict get $s lower]] | [mc::fmt [dict get $s mean] $u] | [mc::fmt [dict get $s sigma] $u] | [mc::fmt [dict get $s min] $u]\
            | [mc::fmt [dict get $s max] $u] | $lim | $m | [dict get $s worst_draw] ([dict get $s worst_seed]): [mc::fmt [dict get $s worst_value] $u]\
            | `[dict get $s rerun]` |\n"
    }
    set fails {}
    foreach s $summary {
        foreach l [dict get $s failing] {
            lappend fails "- [dict get $s row] [dict get $s view] [dict get $s corner]: draw [dict get $l draw] (seed [dict get $l seed]) [mc::fmt [dict get $l value] [dict get $s unit]]\
                misses [dict get $s sense] [mc::fmt [dict get $s limit] [dict get $s unit]]: `[mc::rerun_cmd [dict get $s block] [dict get $s view] [dict get $l seed] [dict get $s row] [dict get $s corner]]`"
        }
    }
    if {[llength $fails]} {
        append md "\nDraws that miss their limit:\n\n[join $fails \n]\n"
    } else {
        append md "\nNo draw misses its limit.\n"
    }
    return $md
}

# What a draw varies, in words, with the spreads measured on twin devices (studies/mc_vary.tcl, make mcvary,
# tests/mc_die.test: BUILD/studies/mc_vary/vary.tsv) when this build holds them.
proc mc::varies {} {
    set t "each fet's threshold by sw_mm_vth0 / sqrt(L W), each MiM unit's capacitance by sw_mm_cmim / sqrt(wc lc), 0.47% um"
    set f [kit::bpath studies mc_vary vary.tsv]
    if {![file readable $f] || [catch {kit::read_tsv $f} rows]} { return "$t; the spreads on twin devices: make mcvary" }
    set m {}
    foreach r $rows { if {[dict exists $r config] && [dict get $r config] eq "tt_mm"} { set m $r } }
    if {![llength $m]} { return "$t; the spreads on twin devices: make mcvary" }
    set parts {}
    foreach {k model fmt} {nfet_vth_mv nfet_vth_model_mv "a 2.5/0.15 um nfet's Vth %s mV (model %s)" nfet_corr - "its twin's correlation %s" \
            pfet_vth_mv pfet_vth_model_mv "a 1/0.15 um pfet's %s mV (model %s)" mim15_sigma mim15_model "a 15 um MiM unit %s%% (model %s%%)" \
            mim_small_sigma mim_small_model "a 5 um unit %s%% (model %s%%)" ratio_sigma ratio_model "C1/C2 of four 10 um units to one %s%% (model %s%%)"} {
        if {![dict exists $m $k] || [dict get $m $k] in {- ""}} continue
        lappend parts [format $fmt [dict get $m $k] [expr {$model ne "-" && [dict exists $m $model] ? [dict get $m $model] : "-"}]]
    }
    if {![llength $parts]} { return $t }
    return "$t; measured at tt over [dict get $m draws] draws (make mcvary): [join $parts {, }]"
}

# mc.tsv's lines as the kit wrote them, or {} when there is none.
proc mc::read_lines {{f {}}} {
    if {$f eq ""} { set f [kit::bpath report mc.tsv] }
    if {![file readable $f]} { return {} }
    kit::read_tsv $f
}

# The report's section: mc.tsv's draws summed against the current spec/, or nothing when no Monte Carlo ran.
proc mc::report_section {} {
    set lines [mc::read_lines]
    if {![llength $lines]} { return "" }
    set md "\n[mc::markdown [mc::summary $lines]]"
    return $md
}

# mc.tsv holds the draws of every block that ran: a run's lines replace those of its own blocks, the others' stay.
proc mc::write {lines} {
    set blocks [lsort -unique [lmap l $lines { dict get $l block }]]
    set keep [lmap l [mc::read_lines] { expr {[dict get $l block] in $blocks ? [continue] : $l} }]
    set lines [concat $keep $lines]
    kit::write_tsv [kit::bpath report mc.tsv] $::mc::header $lines
    set summary [mc::summary $lines]
    kit::write_tsv [kit::bpath report mc-yield.tsv] $::mc::yheader $summary
    kit::spit [kit::bpath report mc.md] "# Monte Carlo\n\n[mc::markdown $summary {## Yield per row, view and corner}]"
    return $summary
}

# The summary as the command prints it: one line a row, view and corner, then each draw that misses its limit, named.
proc mc::print {summary} {
    foreach s $summary {
        set u [dict get $s unit]
        set m [dict get $s margin_sigma]
        puts [format "mc %s %s %s %-6s %s: yield %s (%s, lower bound %s), mean %s, sigma %s, min %s, max %s, limit %s, margin %s sigma; worst draw %s (seed %s): %s" \
            [dict get $s block] [dict get $s view] [dict get $s corner] [dict get $s row] [dict get $s kind] "[dict get $s pass]/[dict get $s draws]" [mc::pct [dict get $s yield]] \
            [mc::pct [dict get $s lower]] [mc::fmt [dict get $s mean] $u] [mc::fmt [dict get $s sigma] $u] [mc::fmt [dict get $s min] $u] \
            [mc::fmt [dict get $s max] $u] "[dict get $s sense] [mc::fmt [dict get $s limit] $u]" \
            [expr {[string is double -strict $m] ? [format %.1f $m] : $m}] [dict get $s worst_draw] [dict get $s worst_seed] [dict get $s rerun]]
        foreach l [dict get $s failing] {
            puts [format "mc %s %s %s %s: draw %d (seed %d) %s misses %s %s: rerun it alone: %s" [dict get $s block] [dict get $s view] [dict get $s corner] [dict get $s row] \
                [dict get $l draw] [dict get $l seed] [mc::fmt [dict get $l value] $u] [dict get $s sense] [mc::fmt [dict get $s limit] $u] \
                [mc::rerun_cmd [dict get $s block] [dict get $s view] [dict get $l seed] [dict get $s row] [dict get $s corner]]]
        }
    }
}

#!/usr/bin/env tclsh
# mc_speed.tcl -- a benchmark, not a test: Monte Carlo draws in a loop inside one ngspice process (kit/mc.tcl:
# setseed, mc_source and the bench's analyses in a `foreach` over the seeds, the model library loaded once a
# process) against one ngspice process a draw (the library loaded for every draw), on the same decks and the
# same workers. Prints draws per second of each and their ratio, and what a draw of each bench costs.
#
#   tclsh studies/mc_speed.tcl ?-block B? ?-view V? ?-draws N? ?-repeats R? ?-costs K?   (make mcspeed; MCSPEED='-draws 8')
#
# loop     the kit's own chunks of N draws of every Monte Carlo row's bench (mc::plan, JOBS workers), each
#          chunk one process;
# single   the same N draws of the same benches, one deck and one process a draw;
#          both through the kit's pool (kit/pool.tcl, longest first, one thread and one folder a run), in
#          alternating order over R repeats; every draw's figures of the two must be the same to the last digit.
# costs    each bench alone on one worker: a process of 1 draw and one of 1 + K draws; the difference over K is
#          what a draw costs (its analyses and mc_source), the rest of the first is the library's load. Their
#          sum over the benches, times the draws, over nproc is the floor of `make mc`'s wall time.
# Needs the block's extraction (make pex). Outputs in BUILD/studies/mc_speed/: the folders and speed.tsv.

set ::scbench_no_main 1
source [file join [file dirname [file dirname [file normalize [info script]]]] kit scbench.tcl]
spec::load

set block [exec tclsh [kit::path kit scbench.tcl] main]
set view pex
set draws 8
set repeats 1
set costk 4
foreach {k v} $argv {
    switch -- $k {
        -block { set block $v }
        -view { set view $v }
        -draws - -repeats - -costs {
            if {![regexp {^[1-9][0-9]*$} $v]} { kit::die "mc_speed: $k `$v` is not a count" }
            set [dict get {-draws draws -repeats repeats -costs costk} $k] $v
        }
        default { kit::die "mc_speed: unknown option `$k` (options: -block B -view V -draws N -repeats R -costs K)" }
    }
}
spec::built $block
pdk::check
mc::check_section
inputs::sim $block [list $view]
set jobs [pool::workers]
set out [kit::bpath studies mc_speed]
file delete -force $out
lassign [mc::benches $block {}] rows benches
set blist [dict keys $benches]

proc loadavg {} { lindex [split [kit::slurp /proc/loadavg]] 0 }

# A copy of a prepared chunk in the study's folder: its deck, .spiceinit and meta.tsv (the decks include their
# netlists by absolute path), and its draws' folders.
proc copy_run {prep dest} {
    file mkdir $dest
    dict for {name text} [dict get $prep files] { kit::spit [file join $dest $name] $text }
    foreach s [dict get $prep seeds] { file mkdir [file join $dest d$s] }
    return $dest
}

# The folders of a mode: loop (the kit's chunks) or single (one a draw); N draws of every bench.
proc make_runs {mode n {only {}} {workers 0}} {
    set dirs {}
    set bs [expr {[llength $only] ? $only : $::blist}]
    if {$mode eq "loop"} {
        set b {}
        foreach be $bs { dict set b $be [dict get $::benches $be] }
        set keep $::env(JOBS)
        if {$workers} { set ::env(JOBS) $workers }
        set jobs [mc::plan $::block [list $::view] $n $b {}]
        set ::env(JOBS) $keep
        foreach j $jobs {
            lassign $j v corner be first count
            lappend dirs [copy_run [mc::prepare $::block $v $be $first $count 0 0 $corner] [file join $::out $mode $be $first-$count]]
        }
    } else {
        foreach be $bs {
            for {set i 0} {$i < $n} {incr i} {
                lappend dirs [copy_run [mc::prepare $::block $::view $be $i 1 0] [file join $::out $mode $be $i]]
            }
        }
    }
    return $dirs
}

proc timed {dirs {workers 0}} {
    set t [clock milliseconds]
    set failed [pool::run $dirs $workers]
    if {[llength $failed]} { kit::die "mc_speed: [llength $failed] runs failed: [join [lmap d $failed { bench::failure $d }] {; }]" }
    expr {([clock milliseconds] - $t) / 1000.0}
}

# Every draw's figures of a mode: {bench seed row} -> value.
proc figures {dirs} {
    set f {}
    foreach d $dirs {
        set be [lindex [file split $d] end-1]
        foreach {seed res} [mc::parse $d] { foreach r $res { dict set f [list $be $seed [lindex $r 0]] [lindex $r 1] } }
    }
    return $f
}

if {![info exists ::env(JOBS)]} { set ::env(JOBS) $jobs }
puts "mc_speed $block $view: $draws draws of [join [lmap be $blist { format "%s (%s)" $be [join [dict get $benches $be] ,] }] {, }],\
    $jobs workers, $repeats repeats; [exec nproc] cores, load average [loadavg] at the start"
set rows {}
set lsum 0.0
set ssum 0.0
for {set r 1} {$r <= $repeats} {incr r} {
    file delete -force [file join $out loop] [file join $out single]
    set ld [make_runs loop $draws]
    set sd [make_runs single $draws]
    set l0 [loadavg]
    if {$r % 2} { set lw [timed $ld]; set sw [timed $sd] } else { set sw [timed $sd]; set lw [timed $ld] }
    set fl [figures $ld]
    set fs [figures $sd]
    set diff [lmap k [dict keys $fl] { expr {[dict exists $fs $k] && [dict get $fs $k] eq [dict get $fl $k] ? [continue] : $k} }]
    if {[llength $diff] || [dict size $fl] != [dict size $fs]} { kit::die "mc_speed: a draw reads otherwise alone than in its chunk: [lrange $diff 0 4]" }
    puts [format "repeat %d: loop %.1f s in %d processes (%.3f draws/s), one process a draw %.1f s in %d (%.3f draws/s): single/loop %.2f;\
        %d figures the same to the last digit (load average %s before, %s after)" $r $lw [llength $ld] [expr {$draws / $lw}] $sw [llength $sd] \
        [expr {$draws / $sw}] [expr {$sw / $lw}] [dict size $fl] $l0 [loadavg]]
    lappend rows [dict create what repeat$r loop_s $lw single_s $sw draws $draws loop_dps [format %.4f [expr {$draws / $lw}]] \
        single_dps [format %.4f [expr {$draws / $sw}]] ratio [format %.3f [expr {$sw / $lw}]]]
    set lsum [expr {$lsum + $lw}]
    set ssum [expr {$ssum + $sw}]
}
puts [format "mc_speed %s %s: loop %.3f draws/s, one process a draw %.3f draws/s, ratio %.2f (sums over %d repeats), %d workers" \
    $block $view [expr {$repeats * $draws / $lsum}] [expr {$repeats * $draws / $ssum}] [expr {$ssum / $lsum}] $repeats $jobs]

# What a draw of each bench costs, alone on one worker.
set per {}
set loadv {}
foreach be $blist {
    set d1 [copy_run [mc::prepare $block $view $be 0 1 0] [file join $out cost $be 1]]
    set dk [copy_run [mc::prepare $block $view $be 0 [expr {1 + $costk}] 0] [file join $out cost $be [expr {1 + $costk}]]]
    set t1 [timed [list $d1] 1]
    set tk [timed [list $dk] 1]
    set c [expr {($tk - $t1) / $costk}]
    dict set per $be $c
    lappend loadv [expr {$t1 - $c}]
    puts [format "cost %-6s: 1 draw %.1f s, %d draws %.1f s: %.2f s a draw, %.1f s the load" $be $t1 [expr {1 + $costk}] $tk $c [expr {$t1 - $c}]]
    lappend rows [dict create what cost-$be loop_s $tk single_s $t1 draws [expr {1 + $costk}] loop_dps - single_dps - ratio [format %.3f $c]]
}
set sum [tcl::mathop::+ 0.0 {*}[dict values $per]]
set n500 [mc::setting draws_make]
set np [exec nproc]
puts [format "mc_speed: a draw of every bench costs %.2f s (%s); %d draws on %d cores: %.0f s of draws alone, 1.2x is %.0f s (the library's load %.1f s a process)" \
    $sum [join [lmap be $blist { format "%s %.2f" $be [dict get $per $be] }] ", "] $n500 $np [expr {$n500 * $sum / $np}] [expr {1.2 * $n500 * $sum / $np}] \
    [expr {[tcl::mathop::+ {*}$loadv] / [llength $loadv]}]]
kit::write_tsv [file join $out speed.tsv] {what loop_s single_s draws loop_dps single_dps ratio} $rows

# cache.test: a run folder whose inputs are unchanged is reused, not rerun; a change to any input reruns
# exactly the runs it touches; a run that failed is never reused; the pool starts the longest runs first.
# In a scratch build, on th_plain's ideal reference (five benches, each under a second) and two benches
# of its schematic at tt (a cells/ copy, so that a cell can be edited), run through the kit's own
# bench::sim, as `make sim` runs them.

proc cache_rel {dirs} { lsort [lmap d $dirs { file join {*}[lrange [file split $d] end-3 end] }] }
# The runs of this file, and one sim of them: the folders that ran (relative, sorted).
set cache_runs [concat [lmap be {tran snr ac step ripple} { list th_plain ideal nom $be }] {{th_plain sch tt ac} {th_plain sch tt tran}}]
proc cache_sim {} { cache_rel [dict get [bench::sim cache $::cache_runs] todo] }
# Every run folder's log: {folder {mtime size}}, to show that a log was not written again.
proc cache_logs {} {
    set out {}
    foreach r $::cache_runs {
        set f [file join [bench::dir {*}$r] ngspice.log]
        lappend out [file join {*}[lrange $r 1 end]] [expr {[file exists $f] ? [list [file mtime $f] [file size $f] [kit::slurp $f]] : "none"}]
    }
    return $out
}
# Run SCRIPT with benches/settings.tsv's line of NAME set to VALUE (both forms) in a copy.
proc cache_with_setting {name value script} {
    set f [file join [kit::bpath] settings-$name.tsv]
    set t [kit::slurp [kit::path benches settings.tsv]]
    set u [regsub -line "^$name\\t\[^\\t\]+\\t\[^\\t\]+\\t" $t "$name\t$value\t$value\t"]
    if {$u eq $t} { error "cache_with_setting: no setting $name" }
    kit::spit $f $u
    set ::bench::settings_file $f
    unset -nocomplain ::bench::settings
    try { uplevel 1 $script } finally { unset ::bench::settings_file; unset -nocomplain ::bench::settings }
}

set cache_saved $::kit::build
set cache_root [scratch cache]
set cache_cells [file join $cache_root cells]
file mkdir $cache_cells
foreach f [glob [kit::path cells *]] { file copy $f $cache_cells }
set ::kit::cells_dir $cache_cells
set ::kit::build [file join $cache_root build]

test cache-second {a second sim of the same runs runs no ngspice: every run is reused, its log untouched, its result read again} {
    set first [cache_sim]
    set logs [cache_logs]
    set res [lmap r $cache_runs { kit::slurp [file join [bench::dir {*}$r] result.tsv] }]
    after 1100 ;# so that a log written again would show a later mtime
    set second [bench::sim cache $cache_runs]
    set ok {}
    foreach r $cache_runs {
        set d [bench::dir {*}$r]
        set t [lindex [kit::read_tsv [file join $d time.tsv]] 0]
        # time.tsv: the wall time, exit 0, and the hash of the inputs it ran, the folder's own
        lappend ok [expr {[dict get $t exit] == 0 && [dict get $t wall_s] > 0 && [dict get $t inputs] eq [string trim [kit::slurp [file join $d inputs.sha256]]]}]
    }
    list [llength $first] [llength [dict get $second todo]] [llength [dict get $second reused]] \
        [expr {[cache_logs] eq $logs}] [expr {[lmap r $cache_runs { kit::slurp [file join [bench::dir {*}$r] result.tsv] }] eq $res}] [lsort -unique $ok]
} {7 0 7 1 1 1}

test cache-cli {`sim` twice on the command line: the second prints 0 of N runs to do; RERUN=1 forces every run} {
    set out {}
    with_build [scratch cache-cli] {
        foreach rerun {0 0 1} {
            set ::env(RERUN) $rerun
            lassign [scbench sim th_plain ideal] rc o
            unset ::env(RERUN)
            lappend out $rc [lindex [split $o \n] 0]
        }
    }
    set out
} {0 {sim th_plain: 8 of 8 ngspice runs to do (0 unchanged)} 0 {sim th_plain: 0 of 8 ngspice runs to do (8 unchanged)} 0 {sim th_plain: 8 of 8 ngspice runs to do (RERUN set: every run forced)}}

test cache-setting {a bench's setting changed reruns exactly that bench's runs, and put back, reruns them again} {
    cache_with_setting ac_ppd 60 { set a [cache_sim] }
    list $a [cache_sim] [cache_sim]
} {{th_plain/ideal/nom/ac th_plain/sch/tt/ac} {th_plain/ideal/nom/ac th_plain/sch/tt/ac} {}}

# Run SCRIPT with the snr bench's `*` window of benches/noise_tol.tsv set to BELOW..ABOVE in a copy.
proc cache_with_window {below above script} {
    set f [file join [kit::bpath] noise_tol-window.tsv]
    set t [kit::slurp [kit::path benches noise_tol.tsv]]
    if {![regsub -line {^snr\t\*\t[^\t]+\t[^\t]+\t} $t "snr\t*\t$below\t$above\t" u]} { error "cache_with_window: no `snr *` row" }
    kit::spit $f $u
    set ::bench::noise_tol_file $f
    unset -nocomplain ::bench::noise_tol
    try { uplevel 1 $script } finally { unset ::bench::noise_tol_file; unset -nocomplain ::bench::noise_tol }
}

test cache-parse-setting {a window only the parse reads (benches/noise_tol.tsv) reruns nothing but is read afresh: a run it now refuses fails, and is rerun next time} {
    set logs [cache_logs]
    cache_with_window -0.01 0.01 { set msg [failure { bench::sim cache $cache_runs }] }
    set gone [cache_rel [lmap r $cache_runs { expr {[file exists [file join [bench::dir {*}$r] result.tsv]] ? [continue] : [bench::dir {*}$r]} }]]
    list [expr {[cache_logs] eq $logs}] [string match "sim cache: 1 of 7 runs failed: snr: noise source sized wrong against kT/C:* window -0.01..+0.01 dB, benches/noise_tol.tsv `snr \*`) in *" $msg] $gone [cache_sim]
} {1 1 th_plain/ideal/nom/snr th_plain/ideal/nom/snr}

test cache-netlist {a cell netlist edited reruns exactly the runs that include it (through th_plain.spice); a cell they do not include, or a file touched, reruns nothing} {
    set f [file join $cache_cells sw_nmos.spice]
    kit::spit $f "[kit::slurp $f]* edited by tests/cache.test\n"
    set a [cache_sim]
    set f [file join $cache_cells boot_net.spice]
    kit::spit $f "[kit::slurp $f]* edited by tests/cache.test\n"
    file mtime [file join $cache_cells th_plain.spice] [expr {[clock seconds] + 5}]
    list $a [cache_sim]
} {{th_plain/sch/tt/ac th_plain/sch/tt/tran} {}}

test cache-failed {a run that failed is never reused: a missing result.tsv, a time.tsv with a non-zero exit, a folder edited since (its raw file gone, its meta.tsv changed), a deck ngspice refuses (twice), each reruns} {
    file delete [file join [bench::dir th_plain ideal nom tran] result.tsv]
    set a [cache_sim]
    set t [file join [bench::dir th_plain ideal nom ripple] time.tsv]
    kit::spit $t [string map [list "\t0\t" "\t1\t"] [kit::slurp $t]]
    set b [cache_sim]
    # a folder edited since its run: its waveform gone, its meta.tsv changed
    file delete [file join [bench::dir th_plain ideal nom step] out.raw]
    set f [file join [bench::dir th_plain ideal nom ac] meta.tsv]
    kit::spit $f "[kit::slurp $f]edited\tby tests/cache.test\n"
    lappend b {*}[cache_sim]
    # ngspice stops on an include it cannot find (exit 1): the same inputs fail twice, then a fix reruns them
    set f [file join $cache_cells th_plain.spice]
    set keep [kit::slurp $f]
    kit::spit $f "$keep.include missing_by_tests_cache.spice\n"
    set c {}
    foreach i {1 2} {
        set msg [failure { bench::sim cache $cache_runs }]
        lappend c [regexp {^sim cache: 2 of 7 runs failed: th_plain/sch/tt/(ac|tran): .*missing_by_tests_cache.*; th_plain/sch/tt/(ac|tran): } $msg]
    }
    kit::spit $f $keep
    list $a $b $c [cache_sim] [cache_sim]
} {th_plain/ideal/nom/tran {th_plain/ideal/nom/ripple th_plain/ideal/nom/ac th_plain/ideal/nom/step} {1 1} {th_plain/sch/tt/ac th_plain/sch/tt/tran} {}}

test cache-corner {a corner changed (tt at 28 C) reruns exactly that corner's runs; the ideal reference, at its own nominal, stays} {
    set d [spec_with cache-corner corners.tsv [list "tt\ttt\ttt_mm\t27\t1.8" "tt\ttt\ttt_mm\t28\t1.8"]]
    spec::load $d
    try { set a [cache_sim] } finally { spec::load }
    set a
} {th_plain/sch/tt/ac th_plain/sch/tt/tran}

set ::kit::build $cache_saved
unset ::kit::cells_dir

test pool-order {the pool starts the longest runs first: by each folder's last wall time, else by benches/costs.tsv (an unknown bench first)} {
    set root [scratch pool-order]
    set dirs {}
    foreach {name be view} {a ac sch b tran ideal c snr pex d nosuchbench sch e step sch} {
        set d [file join $root $name]
        kit::write_tsv [file join $d meta.tsv] {key value} [list [dict create key bench value $be] [dict create key view value $view]]
        lappend dirs $d
    }
    set before [lmap d [pool::order $dirs] { file tail $d }]
    # once run, a folder is ordered by its own time
    kit::spit [file join $root a time.tsv] "# wall_s\texit\tinputs\n99.5\t0\t-\n"
    list $before [lmap d [pool::order $dirs] { file tail $d }]
} {{c d e a b} {a c d e b}}

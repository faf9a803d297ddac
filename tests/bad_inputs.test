# bad_inputs.test: every bad input of tests/cases/bad_inputs.tsv, run as a user would (make, or the kit's
# command, in a scratch copy of the repository with its own build/), ends in one line naming the problem
# and a non-zero exit, before any stage runs, and nothing is lost. Then the evidence a stage must not read
# when it is stale: a recheck verdict made on other results or for another plan, and a run folder's old
# result.tsv.
#
# The one line: the child's stdout and stderr together, less make's own lines (its `make: *** [...] Error N`
# line, which make adds after the kit's, and the recipe lines it echoes, `tclsh kit/scbench.tcl ...`);
# exactly one line must be left, and it must match the case's glob.

set bad_cases [kit::read_tsv [kit::path tests cases bad_inputs.tsv]]

# The files of a user's clone that a run reads, copied into a scratch root (its build/ is the case's BUILD).
proc bad_copy {name} {
    set root [scratch bad-$name]
    foreach f {Makefile kit benches cells spec checker} { file copy [kit::path $f] $root }
    return $root
}

# A PATH folder of symlinks to every tool on this PATH but WITHOUT; with NONUMPY, its python3 is the
# system's python3 run isolated and without site packages: a python3 that has no numpy. Made once.
proc bad_bin {without {nonumpy 0}} {
    set d [kit::bpath tests bad-bin-$without-$nonumpy]
    if {[info exists ::bad_bins($d)]} { return $d }
    file delete -force $d
    file mkdir $d
    foreach dir [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $dir *] {
            set n [file tail $f]
            if {$n eq $without || [file exists [file join $d $n]] || [file isdirectory $f] || ![file executable $f]} continue
            file link -symbolic [file join $d $n] $f
        }
    }
    if {$nonumpy} {
        set py [lindex [lsearch -all -inline -not [list /usr/bin/python3 [auto_execok python3]] {}] 0]
        kit::spit [file join $d python3] "#!/bin/sh\nexec $py -I -S \"\$@\"\n"
        file attributes [file join $d python3] -permissions 0755
    }
    set ::bad_bins($d) 1
    return $d
}

# FILE|FROM|TO on the copy: FROM and TO with \t and \n; FROM `*` the whole file; TO `@DELETE@` deletes it.
proc bad_edit {root edit} {
    lassign [split $edit |] file from to
    set from [subst -nocommands -novariables $from]
    set to [subst -nocommands -novariables $to]
    set f [file join $root $file]
    if {$to eq "@DELETE@"} { file delete $f; return }
    if {$from eq "*"} { kit::spit $f $to; return }
    set t [kit::slurp $f]
    set u [string map [list $from $to] $t]
    if {$u eq $t} { error "bad_inputs.tsv: the edit `$edit` changes nothing" }
    kit::spit $f $u
}

# Every file and folder under ROOT: {path type size mtime} (mtime in ns); a folder's mtime left out.
proc bad_snapshot {root} {
    set out {}
    foreach l [split [exec find $root -mindepth 1 -printf "%P\t%y\t%s\t%T@\n"] \n] {
        lassign [split $l \t] p y s t
        lappend out [expr {$y eq "d" ? [list $p d] : [list $p $y $s $t]}]
    }
    lsort $out
}

# ---- Setups: a build left as a step left it ------------------------------------------------------------
proc bad_setup_spaces {root} {
    foreach d {keep me} { file mkdir [file join $root $d]; kit::spit [file join $root $d kept.txt] "a file of the user's\n" }
}
# The signed-off layout and extraction of this run's build, as a copy's own.
proc bad_setup_layout {root} {
    file mkdir [file join $root build]
    foreach d {gds mag pex} { file copy [kit::bpath $d] [file join $root build] }
}
# A pex that fails (the block's gate node misnamed in a spec copy) over a good extraction: none is left.
proc bad_setup_failed_pex {root} {
    bad_setup_layout $root
    if {![file exists [file join $root build pex th_boot.spice]]} { error "setup: no th_boot.spice in this build (make pex)" }
    set spec [file join $root spec-gate]
    file copy [file join $root spec] $spec
    bad_edit $root "spec-gate/blocks.tsv|G\\tyes|Gx\\tyes"
    lassign [bad_run kit [list SPEC=$spec] {pex th_boot} $root] rc out
    file delete -force $spec
    if {$rc != 1 || ![string match "pex th_boot: the gate node `Gx`*" $out]} { error "setup: pex did not fail as planted: $rc $out" }
}
# The GDS rewritten after the extraction.
proc bad_setup_stale_gds {root} {
    bad_setup_layout $root
    set b [file join $root build]
    file mtime [file join $b gds th_boot.gds] [expr {[file mtime [file join $b pex th_boot.spice]] + 10}]
}
# One run of th_plain (sch tt ac) on the copy's schematic; results.tsv of an earlier run beside it. TIMES:
# the ages in s of the netlist, the deck and the result.
proc bad_run_folder {root netlist deck result} {
    set d [file join $root build runs th_plain sch tt ac]
    file mkdir $d [file join $root build report]
    foreach f {deck.cir meta.tsv result.tsv} { file copy [kit::bpath runs th_plain sch tt ac $f] $d }
    set net [file join $root cells th_plain.spice]
    set m [file join $d meta.tsv]
    kit::spit $m [regsub -line {^netlist\t.*$} [kit::slurp $m] "netlist\t$net"]
    set now [clock seconds]
    foreach {f age} [list $net $netlist [file join $d deck.cir] $deck [file join $d result.tsv] $result] { file mtime $f [expr {$now - $age}] }
    kit::spit [file join $root build report results.tsv] "# the results of an earlier run, which a refusal keeps\n"
}
# A user's block (spec/user_blocks.tsv): the fixtures' netlists in the copy, and a GDS written from this run's
# th_plain with its top cell renamed tah_flat, as tests/byob.test writes it.
proc bad_setup_byob {root} {
    file mkdir [file join $root tests cases]
    file copy [kit::path tests cases byob] [file join $root tests cases]
    gds::rename [kit::bpath gds th_plain.gds] [file join $root build in tah_flat.gds] {th_plain tah_flat}
}
proc bad_setup_stale_run {root} { bad_run_folder $root 1000 10 100 }
proc bad_setup_stale_netlist {root} { bad_run_folder $root 10 200 100 }

# Run a case's command in ROOT: `make ARGS` or `tclsh kit/scbench.tcl ARGS`, in an environment cleared of
# what `make test` hands its children (MAKEFLAGS, BLOCKS, BUILD, PYTHON, JOBS, ...), then the case's ENV.
proc bad_run {run env args root} {
    set e [list -C $root]
    foreach v {MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES GNUMAKEFLAGS BLOCK BLOCKS BUILD PYTHON JOBS SPEC FORM PDK SCBENCH_TRACE} {
        lappend e -u $v
    }
    foreach w $env {
        set w [string map [list @ROOT@ $root] $w]
        if {[regexp {^-([A-Z_]+)$} $w -> v]} { lappend e -u $v
        } elseif {[regexp {^nopath:(\S+)$} $w -> t]} { lappend e PATH=[bad_bin $t]
        } elseif {$w eq "nonumpy"} { lappend e PATH=[bad_bin python3 1]
        } elseif {[regexp {^[A-Z_]+=} $w]} { lappend e $w
        } else { error "bad_inputs.tsv: env word `$w`" }
    }
    set cmd [expr {$run eq "make" ? [list [lindex [auto_execok make] 0]] : [list [lindex [auto_execok tclsh] 0] kit/scbench.tcl]}]
    run_child [lindex [auto_execok env] 0] {*}$e {*}$cmd {*}[string map [list @ROOT@ $root] $args]
}

# The lines that matter: all but make's own.
proc bad_lines {out} {
    lmap l [split [string trim $out] \n] {
        expr {[regexp {^make(\[\d+\])?: \*\*\* } $l] || [string match "tclsh kit/scbench.tcl *" $l] ? [continue] : $l}
    }
}

# One case: the problems found, none when it holds.
proc bad_case {c} {
    dict with c {}
    set root [bad_copy $name]
    if {$edit ne "-"} { bad_edit $root $edit }
    if {$setup ne "-"} { bad_setup_$setup $root }
    set before [bad_snapshot $root]
    lassign [bad_run $run [expr {$env eq "-" ? {} : $env}] [expr {$args eq "-" ? {} : $args}] $root] rc out
    set after_ [bad_snapshot $root]
    set lines [bad_lines $out]
    set p {}
    if {$rc != $exit} { lappend p "exit $rc, not $exit" }
    if {[llength $lines] != 1} {
        lappend p "[llength $lines] lines, not one: [join $lines { | }]"
    } elseif {![string match [string map [list @ROOT@ $root] $line] [lindex $lines 0]]} {
        lappend p "the line: [lindex $lines 0]"
    }
    if {$after eq "none" && $after_ ne $before} {
        lappend p "a stage ran or a file changed: [lmap x $after_ { expr {$x in $before ? [continue] : [lindex $x 0]} }] [lmap x $before { expr {$x in $after_ ? [continue] : "-[lindex $x 0]"} }]"
    }
    if {$after eq "kept"} {
        set lost [lmap x $before { expr {[lindex $x 1] eq "d" || $x in $after_ ? [continue] : [lindex $x 0]} }]
        if {[llength $lost]} { lappend p "lost or changed: $lost" }
    }
    return $p
}

foreach c $bad_cases {
    test bad-input-[dict get $c name] "[dict get $c why]: one line, exit [dict get $c exit],\
        [expr {[dict get $c after] eq "none" ? "no stage ran" : "nothing lost"}]" [list bad_case $c] {}
}

# ---- A stale recheck verdict never reaches report.md --------------------------------------------------
# This run's signed-off build: its report holds the recheck's own verdict, made on these results for this plan.
test stale-recheck-fresh {report.md of this run's sign-off gives the recheck's verdict: recheck.stamp names these results and this plan} {
    set md [kit::slurp [kit::bpath report report.md]]
    list [regexp -line {^- Independent recheck \(checker/recheck\.py, numpy\): recheck: \d+ agree, 0 disagree$} $md] \
        [string match "*not run on these results*" $md]
} {1 0}

# A stale recheck, step by step, on a copy of this run's figures: a corner removed from spec/, then report (the plan
# changed under the recheck), then results and report (results.tsv rewritten after it).
test stale-recheck-corner {after a corner is removed, report.md says the recheck was not run on these results, before and after make results} {
    set root [bad_copy stale-recheck]
    set b [file join $root build]
    foreach r [glob -type f [kit::bpath runs * * * * result.tsv]] {
        set d [file dirname $r]
        set to [file join $b runs {*}[lrange [file split $d] end-3 end]]
        file mkdir $to
        foreach f {deck.cir meta.tsv result.tsv noise.tsv} { if {[file exists [file join $d $f]]} { file copy [file join $d $f] $to } }
    }
    file mkdir [file join $b report] [file join $b mag]
    foreach f {results.tsv recheck.txt recheck.stamp} { file copy [kit::bpath report $f] [file join $b report] }
    file copy [kit::bpath mag bbox.tsv] [file join $b mag]
    set blocks [list BLOCKS=[join [spec::scope]]]
    set line {}
    set report {
        lassign [bad_run kit $blocks report $root] rc out
        if {$rc} { error "report: $out" }
        lappend line [lindex [regexp -inline -line {^- Independent recheck.*$} [kit::slurp [file join $b report report.md]]] 0]
    }
    eval $report
    # ss out of the corners and of the ledger's lines
    set f [file join $root spec corners.tsv]
    kit::spit $f [regsub -line {^ss\t.*\n} [kit::slurp $f] {}]
    # ... and out of the track-and-holds' short form (spec/families.tsv), which names it
    set f [file join $root spec families.tsv]
    kit::spit $f [string map {"\ttt ss ff\t" "\ttt ff\t"} [kit::slurp $f]]
    set f [file join $root spec requirements.tsv]
    kit::spit $f [regsub -all -line {^th_boot\.[a-z]+\.ss\.[a-z]+\t.*\n} [kit::slurp $f] {}]
    eval $report
    lassign [bad_run kit $blocks results $root] rc out
    if {$rc} { error "results: $out" }
    eval $report
    list [string match "- Independent recheck (checker/recheck.py, numpy): recheck: * agree, 0 disagree" [lindex $line 0]] \
        [lindex $line 1] [lindex $line 2]
} {1 {- Independent recheck: not run on these results (recheck.txt was made for another plan; run make recheck)} {- Independent recheck: not run on these results (recheck.txt is older than results.tsv; run make recheck)}}

# ---- A failed run's folder leaves no result.tsv -------------------------------------------------------
test stale-run-folder {a run's deck is written into a cleared folder, and a run that fails is not parsed: no result.tsv is left} {
    set keep $::kit::build
    set ::kit::build [scratch stale-run-folder]
    try {
        set d [bench::dir th_plain ideal nom ac]
        file mkdir $d
        kit::spit [file join $d result.tsv] "# row\tvalue\tunit\tnote\nbw\t1e9\tHz\t-\n"
        bench::write th_plain ideal nom ac
        set cleared [expr {![file exists [file join $d result.tsv]]}]
        kit::spit [file join $d deck.cir] [string map {"XDUT vdd vss clk vin vout th_ideal" "XDUT vdd vss clk vin vout th_nothing"} [kit::slurp [file join $d deck.cir]]]
        set failed [pool::run [list $d] 1]
        list $cleared [expr {$failed eq [list $d]}] [file exists [file join $d result.tsv]]
    } finally { set ::kit::build $keep }
} {1 1 0}

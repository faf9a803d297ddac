# helpers.tcl: shared by the test files.

# Run a command; return {exit-code output} with stderr in the output.
proc run_child {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}

# The kit's command line in a child.
proc scbench {args} { run_child tclsh [kit::path kit scbench.tcl] {*}$args }

# The numpy checker in a child.
proc recheck {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py [kit::path checker recheck.py] {*}$args
}

# A scratch folder under build/tests, empty on each call.
proc scratch {name} {
    set d [kit::bpath tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The error message of a script that must fail.
proc failure {script} {
    if {![catch {uplevel 1 $script} msg]} { return "did not fail" }
    return $msg
}

# Build a planted layout fault into build/faults/NAME: the cells with KNOBS, then the edits of EDIT
# (`-`, or names of tests/cases/*.tcl joined by commas): an edit named cells_* is a plain Tcl script
# applied to a copy of cells/ (BUILD/root/cells) before the build, which then draws from that copy; any
# other is a Magic Tcl edit on the built top cell, applied after the build. CELLS: the cells to build
# (with the cells they place), by default every cell script. BASE, a build of every cell without knobs
# (layout::build's mag and gds folders), stands in for the build of a case without knobs, cells_* edits
# or CELLS: its files are copied, not built again (tests/faults.test builds it once for all its cases).
# Return its build folder.
proc fault_build {name knobs edit {top th_plain} {bdir {}} {cells {}} {base {}}} {
    if {$bdir eq ""} { set bdir [kit::bpath faults $name] }
    file delete -force $bdir
    set edits [expr {$edit eq "-" ? {} : [split $edit ,]}]
    set root $::kit::root
    set cells_edits [lsearch -all -inline -glob $edits cells_*]
    if {[llength $cells_edits]} {
        set root [file join $bdir root]
        file mkdir [file join $root kit]
        file copy [kit::path cells] [file join $root cells]
        file copy [kit::path kit magic] [file join $root kit magic]
        foreach e $cells_edits { cells_edit [file join $root cells] [kit::path tests cases $e.tcl] }
    }
    if {$knobs eq "-" && $cells eq "" && ![llength $cells_edits] && $base ne ""} {
        if {![string match "OK *" [string trim [kit::slurp [file join $base mag build.result]]]]} {
            error "fault $name: the base build in $base is not a finished build"
        }
        file mkdir $bdir
        foreach d {mag gds} { file copy [file join $base $d] [file join $bdir $d] }
    } else {
        set save $::kit::root
        set ::kit::root $root
        try {
            layout::build $bdir $cells [expr {$knobs eq "-" ? "" : $knobs}]
        } finally {
            set ::kit::root $save
        }
    }
    foreach e $edits {
        if {[string match cells_* $e]} continue
        set log [file join $bdir mag edit.log]
        layout::magic edit.tcl $log [dict create BUILD $bdir CELL $top SCRIPT [kit::path tests cases $e.tcl]]
        set res [file join $bdir mag edit.result]
        if {![file exists $res] || [string trim [kit::slurp $res]] ne "OK"} { error "fault $name: edit $e failed; see $log" }
    }
    return $bdir
}

# Apply a cells_* edit script to the copy of cells/ in DIR: the script runs in an interpreter of its
# own with one command, `replace FILE OLD NEW`, which replaces the one occurrence of the exact text
# OLD in DIR/FILE by NEW, and fails when OLD is not there exactly once.
proc cells_edit {dir script} {
    set i [interp create]
    try {
        interp alias $i replace {} cells_replace $dir
        $i eval [list source $script]
    } finally {
        interp delete $i
    }
}
proc cells_replace {dir file old new} {
    set f [file join $dir $file]
    set txt [kit::slurp $f]
    set n [llength [regexp -all -inline -indices ***=$old $txt]]
    if {$n != 1} { error "cells edit: `$old` occurs $n times in cells/$file, not once" }
    set i [string first $old $txt]
    kit::spit $f [string replace $txt $i [expr {$i + [string length $old] - 1}] $new]
}

# A planted layout fault's Magic edit tests/cases/EDIT.tcl on the build FB and the layout rule on BLOCK, in
# one Magic process (tests/edit_rule.tcl: the kit's edit.tcl, then its rule.tcl, unchanged), the rule's
# result read by rule::verdict as rule::check reads it: {pass|fail REASON}. Saves one start of Magic a
# case against fault_build's edit and then fault_check's rule.
proc fault_rule {name edit block fb} {
    set out [file join $fb rule $block.txt]
    set log [file join $fb rule $block.log]
    set vars [dict create BUILD $fb CELL $block SCRIPT [kit::path tests cases $edit.tcl]]
    if {[catch {layout::step [kit::path tests edit_rule.tcl] $log $vars $out} text]} {
        set res [file join $fb mag edit.result]
        if {![file exists $res] || [string trim [kit::slurp $res]] ne "OK"} { error "fault $name: edit failed; see $log" }
        error $text
    }
    rule::verdict $block $text $out $log
}

# The verdict of one check on a planted layout fault's build (tests/faults.test, tests/fault_one.tcl):
# {pass|fail REASON}.
proc fault_check {check block fb} {
    switch -- $check {
        lvs  { return [lvs::run $block $fb] }
        rule { return [rule::check $block $fb] }
        drc - drc_all {
            # The gate itself, as a user runs it: `BUILD=<fault build> scbench drc BLOCK` (drc), or
            # `scbench drc` on every cell of the build (drc_all). Exit 1 with its one line
            # `drc: not clean: ...` is a fail; exit 0 a pass; anything else a tool error.
            set save [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : ""}]
            set ::env(BUILD) $fb
            lassign [scbench drc {*}[expr {$check eq "drc" ? [list $block] : {}}]] rc out
            if {$save eq ""} { unset ::env(BUILD) } else { set ::env(BUILD) $save }
            set dirty [lsearch -all -inline -glob [split $out \n] "drc: not clean: *"]
            if {$rc == 1 && [llength $dirty] == 1} { return [list fail [lindex $dirty 0]] }
            set clean [lsearch -inline -glob [split $out \n] "drc: * cells clean in both decks"]
            if {$rc == 0 && $clean ne ""} { return [list pass $clean] }
            error "scbench drc on $fb: exit $rc: [string map {\n { | }} [string trim $out]]"
        }
        default { error "faults.tsv: unknown check `$check`" }
    }
}

# Run each command of CMDS (a dict: key -> command as a list) as a child process, at most WORKERS at a time
# (pool::workers when 0), in the dict's order; return when all ended, a dict key -> {exit-code output}, the
# child's stderr in its output. Each child works in folders of its own.
namespace eval childpool {}
proc child_pool {cmds {workers 0}} {
    if {$workers <= 0} { set workers [pool::workers] }
    set childpool::queue [dict keys $cmds]
    set childpool::cmds $cmds
    set childpool::busy 0
    set childpool::out {}
    set childpool::res {}
    while {$childpool::busy < $workers && [llength $childpool::queue]} { childpool::start }
    while {[dict size $childpool::res] < [dict size $cmds]} { vwait childpool::res }
    return $childpool::res
}
proc childpool::start {} {
    variable queue
    variable cmds
    variable busy
    variable out
    set queue [lassign $queue key]
    dict set out $key ""
    incr busy
    set fh [open |[concat [dict get $cmds $key] [list 2>@1]] r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list childpool::readable $key $fh]
}
proc childpool::readable {key fh} {
    variable queue
    variable busy
    variable out
    variable res
    dict append out $key [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc [catch {close $fh} msg opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { dict append out $key "\n$msg" }
    }
    incr busy -1
    if {[llength $queue]} { childpool::start }
    dict set res $key [list $rc [dict get $out $key]]
}

# A copy of spec/ with FILE's text mapped by MAP (string map pairs; FILE may be a family's: amp/rows.tsv); its folder.
proc spec_with {name file map} {
    set d [scratch spec-$name]
    foreach f [glob [kit::path spec *.tsv]] { file copy $f $d }
    # Each other family's folder (spec/families.tsv) too.
    foreach f [glob -nocomplain -type d [kit::path spec *]] { file copy $f $d }
    set t [kit::slurp [file join $d $file]]
    set u [string map $map $t]
    if {$u eq $t} { error "spec_with $name: the map changed nothing in $file" }
    kit::spit [file join $d $file] $u
    return $d
}
# The kit's command line on a spec folder: {exit-code output}.
proc scbench_spec {dir args} {
    set ::env(SPEC) $dir
    set r [scbench {*}$args]
    unset ::env(SPEC)
    return $r
}

# A copy of spec/ in DIR (emptied first) whose Monte Carlo tables (spec/mc.tsv and each family's) draw from seed
# BASE; each such table opens with a line saying it is a deliberate test case of WHO. Returns DIR.
proc spec_seed_base {dir base who} {
    file delete -force $dir
    file mkdir $dir
    foreach f [glob [kit::path spec *]] { file copy $f $dir }
    foreach f [concat [glob -nocomplain [file join $dir mc.tsv]] [glob -nocomplain [file join $dir * mc.tsv]]] {
        set t [kit::slurp $f]
        if {[regsub -all -line {^seed_base\t[0-9]+\t} $t "seed_base\t$base\t" u] != 1} { error "spec_seed_base: not one seed_base line in $f" }
        kit::spit $f "# planted: a deliberate test case of $who, seed_base $base in a copy of spec/, not the specification\n$u"
    }
    return $dir
}

# A command line the kit printed (`tclsh kit/scbench.tcl ...`), run as printed: from the kit's folder, on the
# build BUILD, with no SPEC in the environment. {exit-code output}
proc run_printed {build cmd} {
    set had [info exists ::env(SPEC)]
    if {$had} { set keep $::env(SPEC); unset ::env(SPEC) }
    set here [pwd]
    cd $::kit::root
    try {
        with_build $build { set r [run_child {*}$cmd] }
    } finally {
        cd $here
        if {$had} { set ::env(SPEC) $keep }
    }
    return $r
}

# Run SCRIPT in the caller with the environment's BUILD set to DIR, and put back what was there (make
# exports BUILD to the tests; a child the tests start later must still see it).
proc with_build {dir script} {
    set had [info exists ::env(BUILD)]
    if {$had} { set keep $::env(BUILD) }
    set ::env(BUILD) $dir
    try { uplevel 1 $script } finally { if {$had} { set ::env(BUILD) $keep } else { unset ::env(BUILD) } }
}

# ---- Runs shared between tests ----------------------------------------------------------------------------
# A test that needs a run whose inputs are the very ones of a run already made, the sign-off's or another
# test's in this process, copies that run instead of simulating the same inputs again: the same deck,
# .spiceinit and meta.tsv as written, the same hash of everything they read (bench::inputs: each included
# netlist's text, the model library, the ngspice binary), and ngspice exited 0 on that hash (bench::finished).
# ngspice gives the same log and waveforms on the same inputs, and the test parses the copy as its own run.
# The signed-off build (make test's BUILD), and the runs the tests ran: the hash of their inputs -> folders.
set ::shared_build $::kit::build
set ::shared_runs {}
set ::shared_copied {}

# Write a prepared run (bench::prepare) into its folder for the pool (bench::put), or copy in its place a
# finished run of the same inputs: the sign-off's of the same block, view, corner and bench, or one a test of
# this process ran (shared_run). A run the kit's parse refused (a planted case) is shared as well: the test
# parses the copy. Returns the folder; a copied one goes into ::shared_copied, which shared_run skips.
proc shared_put {prep} {
    set dir [dict get $prep dir]
    set h [dict get $prep hash]
    set from [list [file join $::shared_build runs {*}[lrange [file split $dir] end-3 end]]]
    if {[dict exists $::shared_runs $h]} { lappend from {*}[dict get $::shared_runs $h] }
    foreach src $from {
        if {[file normalize $src] eq [file normalize $dir] || ![bench::finished [dict replace $prep dir $src] 0]} continue
        file delete -force $dir
        file mkdir [file dirname $dir]
        file copy $src $dir
        lappend ::shared_copied $dir
        return $dir
    }
    set ::shared_copied [lsearch -all -inline -exact -not $::shared_copied $dir]
    bench::put $prep
}
# bench::write through shared_put: the folder of one run, written or copied.
proc shared_write {block view corner be} { shared_put [bench::prepare $block $view $corner $be] }

# Run on the pool (pool::run) the folders of DIRS that shared_put wrote, not those it copied; note each run that
# ngspice ended well for the tests that come after. Returns the folders whose run failed, as pool::run does.
proc shared_run {dirs} {
    set todo [lmap d $dirs { expr {$d in $::shared_copied ? [continue] : $d} }]
    set failed [pool::run $todo]
    foreach d $todo {
        if {$d in $failed || [catch {string trim [kit::slurp [file join $d inputs.sha256]]} h]} continue
        dict lappend ::shared_runs $h $d
    }
    set n [expr {[llength $dirs] - [llength $todo]}]
    if {$n} { puts "   ($n of [llength $dirs] runs copied from runs of the same inputs, [llength $todo] run here)" }
    return $failed
}

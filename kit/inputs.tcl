# inputs.tcl: what a run takes in, checked before any stage runs, and the evidence a stage reads, checked
# for staleness before it is read. Each refusal is one line and a non-zero exit (kit::die).
#
#   inputs::env                   JOBS a positive whole number; BUILD a folder path without spaces
#   inputs::tools NAME ...        each tool on PATH, else `nokit: NAME is not on PATH`
#   inputs::python                the checker's python3 (PYTHON, else python3) with numpy and klayout.db
#   inputs::preflight GOALS       make's check of a whole run (spec/, blocks, kit, tools): the blocks it covers
#   inputs::sim BLOCK VIEWS       sim's inputs: ngspice, and each netlist a stage made, present and fresh
#   inputs::result_fresh DIR      a run's result.tsv is not older than its deck or the netlist it ran on
#   inputs::recheck_stamp / inputs::recheck_stale   which results and plan recheck.txt was made for

namespace eval inputs {
    # The tools of each make goal, in the order they are checked; `python` is the checker's python3.
    variable layout_tools {magic klayout netgen}
    variable goal_tools {
        gds {magic} drc {magic klayout} rule {magic} lvs {magic netgen} pex {magic}
        sim {magic ngspice} recheck {python}
        all {magic klayout netgen ngspice python} signoff {magic klayout netgen ngspice python}
        test {magic klayout netgen ngspice python gnuplot}
        islandload {magic ngspice} cbsweep {magic ngspice} pvt {magic ngspice}
        datasheet {magic klayout netgen ngspice python gnuplot} datasheet-commit {magic klayout netgen ngspice python gnuplot}
        mc {magic ngspice} mcspeed {magic ngspice} mcvary {ngspice}
    }
    # Goals that read nothing of the process kit.
    variable no_pdk {results gate unmet release clean}
    # Goals that run benches: each corner must be a section of the model library first.
    variable sims {sim all signoff test islandload cbsweep pvt datasheet datasheet-commit mc mcspeed mcvary}
    # The make variables the kit reads from the environment, which make hands to the preflight by name.
    variable passed {BLOCK BLOCKS BUILD JOBS PYTHON PDK PDK_ROOT SPEC FORM CORNERS MC_DRAWS MC_VIEWS MC_CORNERS}
}

# JOBS and BUILD as the environment gives them.
proc inputs::env {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne "" && ![regexp {^[1-9][0-9]*$} $::env(JOBS)]} {
        kit::die "JOBS=$::env(JOBS): JOBS must be a positive whole number (the workers to run side by side), or unset for nproc"
    }
    if {[info exists ::env(BUILD)]} {
        set b $::env(BUILD)
        if {[string trim $b] eq ""} { kit::die "BUILD is empty: name the build folder (build/ when unset)" }
        if {[regexp {\s} $b]} {
            kit::die "BUILD=\"$b\": the build folder's path holds a space, which make splits into two paths: name a folder without spaces"
        }
        if {[file exists $b] && ![file isdirectory $b]} { kit::die "BUILD=$b is a file, not a folder" }
    }
}

proc inputs::tools {args} {
    foreach t $args {
        if {$t eq "python"} { inputs::python; continue }
        if {[auto_execok $t] eq ""} { kit::die "nokit: $t is not on PATH" }
    }
}

# The checker's python3: PYTHON when set, else python3 on PATH, with numpy and KLayout's Python module
# (the layout's area). Returns the command.
proc inputs::python {} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    if {[auto_execok $py] eq ""} { kit::die "nokit: $py is not on PATH (checker/recheck.py runs on python3 with numpy)" }
    foreach {mod why} {numpy "python3 with numpy" klayout.db "KLayout's Python module for the layout's area"} {
        if {[catch {exec $py -c "import $mod" 2>@1} msg]} {
            kit::die "nokit: $py cannot import $mod (checker/recheck.py needs $why)"
        }
    }
    return $py
}

# The blocks a make run covers: BLOCK (names separated by spaces) when given, else BLOCKS (a sub-make's),
# else every block with a schematic for `test`, else the central block. Each must be known and built.
proc inputs::scope {goals} {
    foreach var {BLOCK BLOCKS} {
        if {![info exists ::env($var)] || [string trim $::env($var)] eq ""} continue
        set out {}
        foreach b [regexp -all -inline {\S+} $::env($var)] {
            if {![regexp {^[A-Za-z0-9_]+$} $b]} {
                kit::die "$var=$::env($var): `$b` is not a block name (spec/blocks.tsv has [join [dict keys $::spec::blocks] {, }];\
                    several blocks go separated by spaces)"
            }
            spec::built $b
            if {$b ni $out} { lappend out $b }
        }
        return $out
    }
    if {"test" in $goals || "datasheet-commit" in $goals} {
        return [lmap b [dict keys $::spec::blocks] { expr {[dict get $::spec::blocks $b status] eq "planned" ? [continue] : $b} }]
    }
    set c [lmap b [dict keys $::spec::blocks] { expr {[dict get $::spec::blocks $b role] eq "central" ? $b : [continue]} }]
    if {[llength $c] != 1} { kit::die "spec: spec/blocks.tsv must name one central block, not [llength $c]" }
    spec::built [lindex $c 0]
    return $c
}

# make's check of a whole run, before any stage: ARGS are NAME=VALUE (the make variables of `passed`,
# as make sees them: make 4.3 hands command-line variables to no $(shell)), `--`, then the goals. In
# order: JOBS and BUILD, spec/ and the ledger (with the tone and FFT settings), the blocks, the process
# kit, each corner in its model library, the tools the goals need. Prints the blocks the run covers.
proc inputs::preflight {args} {
    set i [lsearch -exact $args --]
    set vars [expr {$i < 0 ? {} : [lrange $args 0 [expr {$i - 1}]]}]
    set goals [expr {$i < 0 ? $args : [lrange $args [expr {$i + 1}] end]}]
    if {![llength $goals]} { set goals all }
    foreach a $vars {
        if {![regexp {^([A-Z_]+)=(.*)$} $a -> k v] || $k ni $::inputs::passed} { kit::die "preflight: `$a` is not NAME=VALUE of [join $::inputs::passed {, }]" }
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    # BUILD and SPEC as make has them (the kit read its environment before make's variables were seen).
    if {[info exists ::env(BUILD)]} { set ::kit::build [file normalize $::env(BUILD)] }
    set ::kit::spec [expr {[info exists ::env(SPEC)] && $::env(SPEC) ne "" ? [file normalize $::env(SPEC)] : [file join $::kit::root spec]}]
    if {[info exists ::env(FORM)] && $::env(FORM) ne ""} { set ::bench::form $::env(FORM) }
    inputs::env
    # `make clean` takes nothing but BUILD.
    if {[lsort -unique $goals] eq "clean"} return
    spec::load
    ledger::load
    if {$::bench::form ni {short long}} { kit::die "FORM=$::bench::form: FORM is short or long" }
    set scope [inputs::scope $goals]
    set laid [lmap b $scope { expr {[dict get $::spec::blocks $b status] eq "built" ? $b : [continue]} }]
    set need {}
    set pdk 0
    set sim 0
    foreach g $goals {
        if {[dict exists $::inputs::goal_tools $g]} { lappend need {*}[dict get $::inputs::goal_tools $g] }
        if {$g ni $::inputs::no_pdk} { set pdk 1 }
        if {$g in $::inputs::sims} { set sim 1 }
    }
    # Only a drawn block runs the layout steps (the tests draw their faults whatever the blocks).
    if {![llength $laid] && "test" ni $goals} { set need [lmap t $need { expr {$t in $::inputs::layout_tools ? [continue] : $t} }] }
    if {$pdk} { pdk::check }
    if {$sim} { spec::check_corners }
    inputs::corners $scope
    if {"mc" in $goals} { inputs::mc $scope }
    inputs::tools {*}[lmap t {magic klayout netgen ngspice python gnuplot} { expr {$t in $need ? $t : [continue]} }]
    puts [join $scope]
}

# CORNERS, when given: `short` (each family's short form, spec/families.tsv), or corners of the families' tables
# (spec/corners.tsv, spec/<family>/corners.tsv), the ones the run covers (spec::corner_names).
proc inputs::corners {scope} {
    set asked [spec::corners_asked]
    if {$asked eq "short"} return
    set fams [inputs::families $scope]
    set known [concat {*}[lmap fam $fams { spec::all_corner_names $fam }]]
    foreach c $asked {
        if {$c ni $known} {
            kit::die "CORNERS=$::env(CORNERS): `$c` is not a corner of [join [lmap fam $fams { format {%s (%s)} [inputs::corners_file $fam] [spec::all_corner_names $fam] }] { nor of }], nor `short`"
        }
    }
}
# The families of the blocks of a run, in spec/families.tsv's order.
proc inputs::families {scope} {
    set f [lsort -unique [lmap b $scope { spec::family_of $b }]]
    lmap fam [spec::family_names] { expr {$fam in $f ? $fam : [continue]} }
}
proc inputs::corners_file {fam} { kit::rel [file join [dict get [spec::family $fam] dir] corners.tsv] }

# make mc's own variables (kit/mc.tcl reads them again as options): MC_DRAWS a whole number above 0, MC_VIEWS views
# of spec/views.tsv, MC_CORNERS corners of spec/corners.tsv, `worst` or `make`, separated by commas.
proc inputs::mc {scope} {
    if {[info exists ::env(MC_DRAWS)] && $::env(MC_DRAWS) ne "" && ![regexp {^[1-9][0-9]*$} $::env(MC_DRAWS)]} {
        kit::die "MC_DRAWS=$::env(MC_DRAWS): the draws are a whole number above 0, or unset for spec/mc.tsv's draws_make"
    }
    if {[info exists ::env(MC_VIEWS)]} {
        foreach v [regexp -all -inline {\S+} $::env(MC_VIEWS)] {
            if {$v ni [spec::view_names] && $v ne "last"} { kit::die "MC_VIEWS=$::env(MC_VIEWS): `$v` is not a view of spec/views.tsv ([spec::view_names]) nor last" }
        }
    }
    if {[info exists ::env(MC_CORNERS)] && $::env(MC_CORNERS) ne ""} {
        foreach c [split $::env(MC_CORNERS) ,] {
            set fams [inputs::families $scope]
            if {$c ni [concat {*}[lmap fam $fams { spec::all_corner_names $fam }] worst make]} {
                kit::die "MC_CORNERS=$::env(MC_CORNERS): `$c` is none of [join [lmap fam $fams { format {%s's corners (%s)} [inputs::corners_file $fam] [spec::all_corner_names $fam] }] {, }], worst or make"
            }
        }
    }
}

# sim's inputs, before any deck is written: ngspice, and each view's netlist that a stage makes in the build
# (the extraction): there, and not older than the GDS it was extracted from. A failed pex leaves none (pex::run
# removes its outputs first).
proc inputs::sim {block views} {
    inputs::tools ngspice
    # A user's block: its adapter written, its extraction checked against the user's GDS (kit/user.tcl).
    if {[user::is $block]} { return [user::sim_inputs $block $views] }
    if {![llength $views]} { set views [spec::block_views $block] }
    foreach v $views {
        if {$v eq "ideal"} continue
        set net [spec::netlist $block $v]
        if {[string first $::kit::build/ $net] != 0} continue
        if {![file exists $net]} {
            kit::die "sim $block: no $v netlist [kit::rel $net] (a step that made it failed, or never ran): run make pex"
        }
        set gds [kit::bpath gds $block.gds]
        if {![file exists $gds]} { kit::die "sim $block: no GDS [kit::rel $gds] beside the $v netlist [kit::rel $net]: run make gds pex" }
        if {[file mtime $net] < [file mtime $gds]} {
            kit::die "sim $block: the $v netlist [kit::rel $net] is older than the GDS it was extracted from ([kit::rel $gds]): run make pex"
        }
    }
    # The gate the benches probe is the switch's gate in each view's circuit (bench::gate_check).
    bench::gate_check $block $views
}

# A finished run's result.tsv, before results.tsv takes its figures: not older than the run's deck, nor than
# the netlist it ran on (meta.tsv). Older is a run that failed or was cut short after its deck was rewritten,
# or a netlist changed since: one line, and results.tsv stays as it was.
proc inputs::result_fresh {dir} {
    set res [file join $dir result.tsv]
    set t [file mtime $res]
    set deck [file join $dir deck.cir]
    if {[file exists $deck] && $t < [file mtime $deck]} {
        kit::die "results: [kit::rel $res] is older than its deck.cir (a run that failed or was cut short): run make sim"
    }
    set meta [file join $dir meta.tsv]
    if {![file exists $meta]} return
    foreach r [kit::read_tsv $meta] {
        if {[dict get $r key] ne "netlist"} continue
        set net [dict get $r value]
        if {[file exists $net] && $t < [file mtime $net]} {
            kit::die "results: [kit::rel $res] is older than [kit::rel $net], the netlist it ran on: run make sim"
        }
    }
}

# The plan a recheck covers: every figure the blocks of this run must give, as one key.
proc inputs::plan_key {} {
    package require md5
    set all {}
    foreach b [spec::scope] { foreach e [report::expected $b] { lappend all [list $b {*}$e] } }
    string tolower [md5::md5 -hex [join [lsort $all] \n]]
}

proc inputs::file_key {f} {
    package require md5
    string tolower [md5::md5 -hex -file $f]
}

# Beside recheck.txt: the results.tsv it checked (md5) and the plan it was made for.
proc inputs::recheck_stamp {} {
    kit::write_tsv [kit::bpath report recheck.stamp] {results plan} \
        [list [dict create results [inputs::file_key [kit::bpath report results.tsv]] plan [inputs::plan_key]]]
}

# Why recheck.txt does not speak for the current results.tsv and plan, or "" when it does.
proc inputs::recheck_stale {} {
    set txt [kit::bpath report recheck.txt]
    set res [kit::bpath report results.tsv]
    set stamp [kit::bpath report recheck.stamp]
    if {![file exists $res]} { return "there is no results.tsv" }
    if {[file mtime $txt] < [file mtime $res]} { return "recheck.txt is older than results.tsv" }
    if {![file exists $stamp]} { return "recheck.txt names no results it checked (no recheck.stamp)" }
    if {[catch {lindex [kit::raising { kit::read_tsv $stamp }] 0} s] || ![dict exists $s results] || ![dict exists $s plan]} {
        return "recheck.stamp does not read"
    }
    if {[dict get $s results] ne [inputs::file_key $res]} { return "recheck.txt was made for other results" }
    if {[dict get $s plan] ne [inputs::plan_key]} { return "recheck.txt was made for another plan" }
    return ""
}

# recheck.test: numpy's second reading agrees with every figure of `make sim`, and disagrees when a
# figure is off by a factor of 2, when the kit reads the wrong clock phase, when the bench's clock
# sense is swapped, when the kit takes the smallest spur for the largest; when a planned figure or
# its run is missing, when a figure lies outside the plan of spec/, when the deck's window, sample
# count or tone do not match its waveform, when a sample instant sits near a clock edge, when the
# supply current is negative or the ideal's is not zero, and when only one SFDR reading is past the
# solver's floor. Those cases edit copies of th_plain's signed-off runs, which are only read.
# The rows of th_boot (snr, vgs with its slow-ramp route, ripple, stress, bw from the step) run on a
# set of their own under build/tests (th_boot sch tt and its ideal, spec/ with tt as the only corner; a run
# whose deck and inputs are the sign-off's own is a copy of the sign-off's run, tests/helpers.tcl shared_put):
# each is off by 2x (6 dB), sampled in the track phase, read as the min for the max, or its SNR run's
# noise source sized 2x its kT/C, or run at another temperature, or without .noise, and must disagree.
puts "== recheck: the DISAGREE lines of planted cases below are expected; a test fails only when one is missed"

set results [kit::bpath report results.tsv]
set rows [kit::read_tsv $results]
set runs [kit::bpath runs]
# The blocks of the signed-off run (make exports BLOCKS); the cases below edit th_plain's figures alone.
set blocks [spec::scope]
set prows [lmap r $rows { expr {[dict get $r block] eq "th_plain" ? $r : [continue]} }]
proc recheck_plain {args} { recheck {*}$args --blocks th_plain }
proc results_file {name rows} {
    set f [file join [scratch recheck-$name] results.tsv]
    kit::write_tsv $f $report::header $rows
    return $f
}
set presults [results_file plain $prows]
# The checker's floor (checker/recheck.py SFDR_FLOOR), equal to the kit's setting.
set floor [bench::setting sfdr_floor]

proc key_is {r block view corner row} {
    expr {[dict get $r block] eq $block && [dict get $r view] eq $view && [dict get $r corner] eq $corner
          && [dict get $r row] eq $row}
}

# A copy of results.tsv with one figure changed by a script of `value`.
proc results_changed {name block view corner row script} {
    set out {}
    foreach r $::prows {
        if {[key_is $r $block $view $corner $row]} {
            set value [dict get $r value]
            dict set r value [eval $script]
        }
        lappend out $r
    }
    return [results_file $name $out]
}


# The one output line of a figure.
proc line_of {out what} { lsearch -inline -glob [split $out \n] "* $what:*" }

test recheck-agree-1 {numpy agrees with every figure of the run, the whole plan of its blocks present} {
    lassign [recheck --results $results --runs $runs --blocks $blocks] rc out
    list $rc [regexp "recheck: [llength $rows] agree, 0 disagree" $out] [regexp DISAGREE $out]
} {0 1 0}

foreach {row fault} {sfdr {expr {2 * $value}} sfdr {expr {$value + 6.02}} sfdr {expr {$value / 2}}
                     idd {expr {2 * $value}} idd {expr {$value / 2}} bw {expr {2 * $value}} bw {expr {$value / 2}}} {
    test recheck-factor-$row-[string map {" " ""} [lindex $fault 1]] "numpy disagrees with $row changed by [lindex $fault 1]" {
        set f [results_changed x th_plain sch tt $row $fault]
        lassign [recheck_plain --results $f --runs $runs] rc out
        list $rc [regexp "DISAGREE th_plain sch tt $row" $out]
    } {1 1}
}

# --- The plan is spec/'s, not the kit's ---------------------------------------------------------------

test recheck-plan-missing {a results.tsv with one planned figure removed fails, naming it} {
    set f [results_file missing [lmap r $prows { expr {[key_is $r th_plain pex ss bw] ? [continue] : $r} }]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE missing: th_plain pex ss bw \(planned, not in } $out] [regexp {recheck: \d+ agree, 1 disagree} $out]
} {1 1 1}

# A copy of the signed-off runs tree, for a case that edits or removes one run.
proc runs_copy {name} {
    set d [file join [scratch recheck-$name] runs]
    file mkdir $d
    file copy [file join $::runs th_plain] $d
    return $d
}

test recheck-plan-run {a planned figure in results.tsv whose run folder is gone fails, naming it} {
    set d [runs_copy norun]
    file delete -force [file join $d th_plain pex ss step]
    lassign [recheck_plain --results $presults --runs $d] rc out
    list $rc [regexp -line {^DISAGREE missing: th_plain pex ss bw \(in results.tsv, but no \S+/th_plain/pex/ss/step\)} $out]
} {1 1}

test recheck-plan-extra {a figure of a view outside spec/views.tsv fails as extra} {
    set extra [lmap r $prows { expr {[key_is $r th_plain sch tt sfdr] ? [dict replace $r view rcx] : [continue]} }]
    set f [results_file extra [concat $prows $extra]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE extra: th_plain rcx tt sfdr \(not in the plan of spec/} $out] [regexp {recheck: \d+ agree, 1 disagree} $out]
} {1 1 1}

test recheck-plan-duplicate {a planned figure given twice fails} {
    set twice [lmap r $prows { expr {[key_is $r th_plain sch ff idd] ? $r : [continue]} }]
    set f [results_file dup [concat $prows $twice]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE duplicate: th_plain sch ff idd \(2 lines in } $out]
} {1 1}

test recheck-plan-skip {a block's row that recheck has no route for is skipped, and says so} {
    set sp [file join [scratch recheck-skip] spec]
    file copy [kit::path spec] $sp
    set f [file join $sp rows.tsv]
    kit::spit $f "[string trimright [kit::slurp $f] \n]\nthd\tmax\t-\t-\tdB\tstretch\ttran\t-\ttotal harmonic distortion\n"
    set f [file join $sp blocks.tsv]
    set text [kit::slurp $f]
    regexp -line {^th_plain\t\S+\t\S+\t[^\t]+\t(\S+)\t} $text -> prow
    kit::spit $f [string map [list "\t$prow\t" "\t$prow,thd\t"] $text]
    set thd [lmap r $prows { expr {[key_is $r th_plain sch tt sfdr] ? [dict replace $r row thd] : [continue]} }]
    set rf [results_file skip-results [concat $prows $thd]]
    lassign [recheck_plain --results $rf --runs $runs --spec $sp] rc out
    list $rc [regexp -line {^skip     th_plain thd: no bench measures it yet and recheck has no route for it$} $out] \
        [regexp -line {^skip     th_plain sch tt thd: kit \S+; recheck has no route for this row yet$} $out] [regexp DISAGREE $out]
} {0 1 1 0}

test recheck-meta-1 {the checker reads no meta.tsv: with every one deleted it still agrees with the whole plan} {
    set d [runs_copy nometa]
    foreach m [glob [file join $d * * * * meta.tsv]] { file delete $m }
    lassign [recheck_plain --results $presults --runs $d] rc out
    list $rc [regexp "recheck: [llength $prows] agree, 0 disagree" $out] [llength [glob -nocomplain [file join $d * * * * meta.tsv]]]
} {0 1 0}

# --- Window, count and tone from the deck and the waveform (no rerun: the raw file stays) ---------------

# A copy of the runs tree whose th_plain sch tt tran deck is edited by a string map.
proc deck_edited {name map} {
    set d [runs_copy $name]
    set f [file join $d th_plain sch tt tran deck.cir]
    set text [kit::slurp $f]
    set new [string map $map $text]
    if {$new eq $text} { error "deck_edited $name: the map changes nothing" }
    kit::spit $f $new
    return $d
}

set src [kit::bpath runs th_plain sch tt tran]
set deck [kit::slurp [file join $src deck.cir]]
set T [expr {1.0 / [spec::cond fs]}]
regexp -line {^meas tran idd avg i\(VDD\) from=(\S+) to=(\S+)$} $deck idd_line t0 t1
set N [llength [regexp -all -line -inline {^meas tran s\d+ find} $deck]]
regexp -line {^VIN vin 0 sin\((\S+) (\S+) (\S+)\)$} $deck vin_line vcm amp fin

test recheck-window-1 {a record window a quarter period short of whole periods fails on idd} {
    set d [deck_edited window [list $idd_line [string map [list "to=$t1" "to=[expr {$t1 - $T / 4}]"] $idd_line]]]
    lassign [recheck_plain --results $presults --runs $d] rc out
    list $rc [regexp {not whole periods} [line_of $out "th_plain sch tt idd"]] [string match DISAGREE* [line_of $out "th_plain sch tt idd"]]
} {1 1 1}

test recheck-count-1 {a deck measuring one sample fewer than the hold phases of its record fails} {
    set last [lindex [regexp -all -line -inline {^meas tran s\d+ find v\(vout\) at=\S+$} $deck] end]
    set d [deck_edited count [list "$last\n" ""]]
    lassign [recheck_plain --results $presults --runs $d] rc out
    list $rc [regexp "DISAGREE th_plain sch tt sfdr: numpy finds $N hold phases in the deck's record .*, the deck measures [expr {$N - 1}] samples" $out]
} {1 1}

test recheck-tone-1 {a deck whose tone is not the bin numpy's FFT finds fails} {
    set k [expr {round($fin * $N * $T)}]
    set other [expr {($k - 2) / ($N * $T)}]
    set d [deck_edited tone [list $vin_line "VIN vin 0 sin($vcm $amp $other)"]]
    lassign [recheck_plain --results $presults --runs $d] rc out
    list $rc [regexp "DISAGREE th_plain sch tt sfdr: numpy's FFT of $N held samples puts the tone at bin $k; .* is bin [expr {$k - 2}] " $out]
} {1 1}

# --- Reruns: a copy of the tt tran deck, edited, simulated and parsed by the kit as usual -------------

# Re-run a copy of a tran run with its deck edited by a string map, in a copy of the whole runs tree.
proc rerun {name src map} {
    set root [runs_copy $name]
    set d [file join $root th_plain sch tt tran]
    file delete -force $d
    file mkdir $d
    foreach f {deck.cir .spiceinit meta.tsv} { file copy [file join $src $f] $d }
    set text [kit::slurp [file join $d deck.cir]]
    set new [string map $map $text]
    if {$new eq $text} { error "rerun $name: the map changes nothing" }
    kit::spit [file join $d deck.cir] $new
    return $d
}

# Every sample instant moved by `shift` periods.
proc shifted {deck shift} {
    set map {}
    foreach l [split $deck \n] {
        if {[regexp {^(meas tran s\d+ find v\(vout\) at=)(\S+)$} $l -> head at]} { lappend map $l "$head[expr {$at + $shift * $::T}]" }
    }
    return $map
}

# The kit samples at mid-hold, 0.75 of the period (CLK falls at 0.5): these put it elsewhere.
# Kit reads mid-track instead of mid-hold: every sample instant half a period early.
set early [shifted $deck -0.5]
# 5% of a period after the falling edge (too close), 15% after it (clear), 5% before the rising edge.
set fall5 [shifted $deck -0.20]
set fall15 [shifted $deck -0.10]
set rise5 [shifted $deck 0.20]
# Bench drives the clock the wrong way up: the block holds while CLK is high.
regexp {VCLK clk 0 pulse\(0 (\S+) } $deck -> vdd
set inverted [list "VCLK clk 0 pulse(0 $vdd " "VCLK clk 0 pulse($vdd 0 "]
# The supply turned round: the same source, + node on ground at -VDD. Kit and numpy read the same
# (negative) current, so only the sign check can see it.
set flipped [list "VDD vdd 0 $vdd" "VDD 0 vdd -$vdd"]
# The block itself of swapped sense: its switch gate on CLKB, one inverter instead of two.
set sch [kit::slurp [kit::path cells th_plain.spice]]
foreach c {clk_inv sw_nmos cs_array} { set sch [string map [list ".include $c.spice" ".include [kit::path cells $c.spice]"] $sch] }
set sch [string map {"XSW VIN VOUT G VSS" "XSW VIN VOUT CLKB VSS"} $sch]
set swapped [file join [scratch recheck-swapped-netlist] th_plain.spice]
kit::spit $swapped $sch
set reruns [dict create early $early inverted $inverted swapped [list [kit::path cells th_plain.spice] $swapped] \
    fall5 $fall5 fall15 $fall15 rise5 $rise5 flipped $flipped]
set rdir [dict map {name map} $reruns { rerun $name $src $map }]
set failed [pool::run [dict values $rdir]]
if {[llength $failed]} { error "recheck.test: reruns failed: $failed" }
dict for {name d} $rdir { bench::parse $d }

# results.tsv of the signed-off build with th_plain sch tt taken from the rerun in d; recheck on its tree.
proc recheck_run {d} {
    set new {}
    foreach r [kit::read_tsv [file join $d result.tsv]] { dict set new [dict get $r row] [dict get $r value] }
    set out {}
    foreach r $::prows {
        if {[dict get $r block] eq "th_plain" && [dict get $r view] eq "sch" && [dict get $r corner] eq "tt"
            && [dict exists $new [dict get $r row]]} { dict set r value [dict get $new [dict get $r row]] }
        lappend out $r
    }
    set root [file dirname [file dirname [file dirname [file dirname $d]]]]
    set f [file join [file dirname $root] results.tsv]
    kit::write_tsv $f $report::header $out
    recheck_plain --results $f --runs $root
}

test recheck-edge-1 {the kit reading the track phase instead of the hold phase is caught} {
    lassign [recheck_run [dict get $rdir early]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples of vout differ} $out]
} {1 1}

test recheck-edge-2 {a bench clock of swapped sense (CLK low in the first half) is caught} {
    lassign [recheck_run [dict get $rdir inverted]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples of vout differ} $out]
} {1 1}

test recheck-edge-3 {a block of swapped sense (holds while CLK is high) is caught} {
    lassign [recheck_run [dict get $rdir swapped]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: VOUT holds while CLK is high} $out] [string match "*XSW VIN VOUT CLKB*" $sch]
} {1 1 1}

test recheck-edge-fall5 {sample instants 5% of a period after the falling clock edge fail, naming instant and distance} {
    lassign [recheck_run [dict get $rdir fall5]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: sample s\d+ at \S+ s is 0\.0(49|50)\d* of a period \(\S+ s\) after the falling clock edge at \S+ s, under 0\.1} $out]
} {1 1}

test recheck-edge-fall15 {sample instants 15% of a period after the falling clock edge pass} {
    lassign [recheck_run [dict get $rdir fall15]] rc out
    list $rc [regexp {recheck: \d+ agree, 0 disagree} $out] [regexp DISAGREE $out]
} {0 1 0}

test recheck-edge-rise5 {sample instants 5% of a period before the rising clock edge fail} {
    lassign [recheck_run [dict get $rdir rise5]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: sample s\d+ at \S+ s is 0\.0(49|50)\d* of a period \(\S+ s\) before the rising clock edge} $out]
} {1 1}

# --- Supply current -------------------------------------------------------------------------------------

test recheck-idd-negative {a negative supply current of a built block fails, naming the sign} {
    set f [results_changed neg th_plain sch tt idd {expr {-$value}}]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain sch tt idd: negative supply current: kit -\S+ A} $out]
} {1 1}

test recheck-idd-flipped {a bench whose supply is turned round: kit and numpy agree on a negative current, and it fails} {
    lassign [recheck_run [dict get $rdir flipped]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt idd: negative supply current: kit -\S+ A, numpy -\S+ A \(a built block draws current from VDD: the sign is wrong\)} $out]
} {1 1}

test recheck-idd-ideal {the ideal reference drawing any current fails} {
    set f [results_changed ideal th_plain ideal nom idd {expr {1e-9}}]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain ideal nom idd: the ideal reference draws kit 1e-09 A, numpy \S+ A: not 0} $out]
} {1 1}

# --- SFDR as measured, past the solver's floor -----------------------------------------------------------

test recheck-sfdr-floor-1 {the ideal's SFDR, reported unclamped, agrees with a flag, numpy's reading unclamped too} {
    lassign [recheck_plain --results $presults --runs $runs] rc out
    set l [line_of $out "th_plain ideal nom sfdr"]
    set ok [regexp {^agree    th_plain ideal nom sfdr: kit (\S+), numpy (\S+) \(.*\) \(under the solver's floor\)$} $l -> kit np]
    list $rc $ok [expr {$ok && $np > $floor}]
} {0 1 1}

test recheck-sfdr-floor-2 {a kit reading exactly at the floor (clamped) with numpy past it is the floor case} {
    set f [results_changed floor2 th_plain ideal nom sfdr [list expr $floor]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp {agree    th_plain ideal nom sfdr: kit 100, numpy \S+ .*\(under the solver's floor\)} $out]
} {0 1}

test recheck-sfdr-floor-3 {a kit reading just under the floor with numpy past it must agree within tolerance, and does not} {
    set f [results_changed floor3 th_plain ideal nom sfdr [list expr [expr {$floor - 0.1}]]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain ideal nom sfdr: kit 99.9, numpy \S+ \(\|diff\| \S+ dB, tol 0.5 dB\)$} [line_of $out "th_plain ideal nom sfdr"]]
} {1 1}

test recheck-minmax-1 {SFDR taken against the smallest spur instead of the largest is caught} {
    set x [lmap r [kit::read_tsv [file join $src samples.tsv]] { dict get $r vout }]
    set m [fft::mags $x]
    set k [lindex [lsearch -inline -index 0 [lmap r [kit::read_tsv [file join $src meta.tsv]] { list [dict get $r key] [dict get $r value] }] k] 1]
    set spurs [lreplace [lrange $m 1 end] [expr {$k - 1}] [expr {$k - 1}]]
    set wrong [expr {20 * log10([lindex $m $k] / [tcl::mathfunc::min {*}$spurs])}]
    set f [results_changed minmax th_plain sch tt sfdr [list expr $wrong]]
    lassign [recheck_plain --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr} $out]
} {1 1}

# --- th_boot: a run set of its own (sch tt and the ideal, spec/ with tt alone) ---------------------------

# spec/ with tt as the only corner, so th_boot's plan is sch tt and ideal nom.
set bscr [scratch recheck-boot]
set bspec [file join $bscr spec]
file copy [kit::path spec] $bspec
set cf [file join $bspec corners.tsv]
kit::spit $cf [join [lmap l [split [kit::slurp $cf] \n] { expr {[regexp {^([a-z]\S*)\t} $l -> c] && $c ne "tt" ? [continue] : $l} }] \n]
# th_boot as a schematic-only block in this copy, whatever its status in spec/: the set reads the rows'
# routes on the schematic (the extracted view's routes are th_plain's signed-off pex runs above), and
# the cases below plant a pex figure and a layout figure as extra, and a planned status.
set bf [file join $bspec blocks.tsv]
kit::spit $bf [regsub -line {^(th_boot\t[^\t]+\t)[^\t]+\t} [kit::slurp $bf] "\\1schematic\t"]
if {![regexp -line {^th_boot\t[^\t]+\tschematic\t} [kit::slurp $bf]]} { error "recheck.test: th_boot's status not set in $bf" }
set bruns [file join $bscr runs]
# (its benches' rows: the layout's area is no row of a schematic-only block)
set brow_names [lmap r [dict get [spec::block th_boot] rows] { expr {[dict get [spec::row $r] bench] eq "layout" ? [continue] : $r} }]

# The kit writes the decks into the scratch build (its runs go under kit::bpath).
proc in_build {dir script} {
    set keep $::kit::build
    set ::kit::build $dir
    try { uplevel 1 $script } finally { set ::kit::build $keep }
}
set bdirs {}
in_build $bscr {
    foreach {view corner} {sch tt ideal nom} {
        foreach be [bench::for_rows $brow_names] { lappend bdirs [shared_write th_boot $view $corner $be] }
    }
}
# A rerun of the tran deck with every gate window half a period late (in the hold phase): the kit's
# vgs then reads the gate in hold.
set vgshold [file join $bscr vgshold]
file mkdir $vgshold
foreach f {deck.cir .spiceinit meta.tsv} { file copy [file join $bruns th_boot sch tt tran $f] $vgshold }
set map {}
foreach l [split [kit::slurp [file join $vgshold deck.cir]] \n] {
    if {[regexp {^(meas tran g(?:max|min)\d+ \S+ vg from=)(\S+) to=(\S+)$} $l -> head a b]} {
        lappend map $l "$head[expr {$a + 0.5 * $T}] to=[expr {$b + 0.5 * $T}]"
    }
}
if {![llength $map]} { error "recheck.test: no gate window in the th_boot tran deck" }
kit::spit [file join $vgshold deck.cir] [string map $map [kit::slurp [file join $vgshold deck.cir]]]
# The SNR run with its noise source sized 2x its kT/C (the kit's own knob): read by numpy only (the kit
# refuses it by name, tests/cases/sch_faults.tsv ktc_2x).
set ktc2x [in_build [file join $bscr ktc2x] {
    set ::bench::knobs {snr.noise_scale 2}
    try { shared_write th_boot sch tt snr } finally { set ::bench::knobs {} }
}]
# And sized 2x in power (x1.414 in amplitude, +3.01 dB): the kit refuses it too (tests/cases/sch_faults.tsv ktc_sqrt2).
set ktcsqrt2 [in_build [file join $bscr ktcsqrt2] {
    set ::bench::knobs {snr.noise_scale 1.4142}
    try { shared_write th_boot sch tt snr } finally { set ::bench::knobs {} }
}]
set failed [shared_run [concat $bdirs [list $vgshold $ktc2x $ktcsqrt2]]]
if {[llength $failed]} { error "recheck.test: th_boot runs failed: $failed" }
in_build $bscr { foreach d [concat $bdirs [list $vgshold]] { bench::parse $d } }
# The kit refuses the 2x run, after writing its held samples (which numpy compares with its own).
foreach {d what} [list $ktc2x 2x $ktcsqrt2 "2x in power"] {
    if {![catch {bench::parse $d} why] || ![string match "snr: noise source sized wrong against kT/C:*" $why]} { error "recheck.test: the kit did not refuse the $what SNR run: $why" }
}

# results.tsv of the th_boot set, as the kit's `results` writes it.
set brows {}
foreach {view corner} {sch tt ideal nom} {
    foreach row $brow_names {
        set be [dict get [spec::row $row] bench]
        foreach x [kit::read_tsv [file join $bruns th_boot $view $corner $be result.tsv]] {
            if {[dict get $x row] ne $row} continue
            lappend brows [report::line th_boot $view $corner $row [dict get $x value] [dict get $x unit] [dict get $x note]]
        }
    }
}
set bresults [file join $bscr results.tsv]
kit::write_tsv $bresults $report::header $brows

proc recheck_boot {results runs args} { recheck --results $results --runs $runs --spec $::bspec --blocks th_boot {*}$args }

# A copy of th_boot's results with one figure changed by a script of `value` (and `note`).
proc boot_changed {name view corner row script {notescript {set note}}} {
    set out {}
    foreach r $::brows {
        if {[key_is $r th_boot $view $corner $row]} {
            set value [dict get $r value]
            set note [dict get $r note]
            dict set r value [eval $script]
            dict set r note [eval $notescript]
        }
        lappend out $r
    }
    set f [file join [scratch recheck-boot-$name] results.tsv]
    kit::write_tsv $f $report::header $out
    return $f
}

# A runs tree whose run folders link to the th_boot set, except `edit` (a path below runs), copied to be
# changed; `from` (a path below runs) puts another run in its place.
proc boot_runs {name edit {from {}}} {
    set root [file join [scratch recheck-boot-$name] runs]
    foreach d [glob [file join $::bruns th_boot * * *]] {
        if {![file isdirectory $d]} continue
        set rel [string range $d [string length $::bruns]+1 end]
        file mkdir [file dirname [file join $root $rel]]
        if {$rel eq $edit} {
            file copy [expr {$from eq "" ? $d : [file join $::bruns $from]}] [file join $root $rel]
        } else {
            file link -symbolic [file join $root $rel] $d
        }
    }
    return $root
}

# Edit a file of a copied run by a string map; the map must change something.
proc edit_file {f map} {
    set text [kit::slurp $f]
    set new [string map $map $text]
    if {$new eq $text} { error "edit_file $f: the map changes nothing" }
    kit::spit $f $new
}

test recheck-boot-agree {numpy agrees with every figure of th_boot sch tt and its ideal, by its own routes} {
    lassign [recheck_boot $bresults $bruns] rc out
    list $rc [regexp "recheck: [llength $brows] agree, 0 disagree" $out] [llength $brows] \
        [regexp -line {^agree    th_boot sch tt vgs: kit \S+ V, numpy tran \S+ V \(.*\); vramp \S+ V, vramp/tran \S+, tol 0\.9\.\.1\.4$} $out] \
        [regexp -nocase -line {^agree    th_boot sch tt stress: kit \S+ V \((\S+) \|?V(gs|gd|ds)\|? \(d \S+, g \S+, s \S+\)\), numpy \S+ V \(\1 \|V\2\|;} $out] \
        [regexp -line {^agree    th_boot sch tt snr: .*\(held samples minus the noiseless twin's\), kT/C \S+ V rms of 1\.83618 pF \(4 MiM units on VOUT, 12 dummies left out\) at 300\.15 K \([-+]0\.\d\d dB, window -1\.5\.\.\+1\.5 dB, noise_tol\.tsv `snr \*`\); \.noise vn \S+ V rms \(-0\.\d\d dB against kT/C; numpy's integral of snr2's spectrum \S+ V rms, ratio \S+, tol \S+\); second route snr2: .*$} $out] \
        [regexp -line {^agree    th_boot ideal nom ripple: .*\(no deviation: past the solver's floor\)$} $out] \
        [regexp -line {^agree    th_boot ideal nom vgs: kit 0 V, .*\(no variation\)$} $out] \
        [regexp -line {^agree    th_boot ideal nom stress: kit 0 V \(no devices\), numpy: no MOS device} $out] \
        [regexp -line {^agree    th_boot sch tt bw: kit .ac \S+ Hz, numpy step} $out] [regexp -line {^agree    th_boot ideal nom bw: } $out]
} {0 1 14 1 1 1 1 1 1 1 1}

test recheck-boot-plan {a schematic-only block has no extracted view and no layout row: such figures are extra} {
    set r0 [lindex $brows 0]
    set f [file join [scratch recheck-boot-plan] results.tsv]
    kit::write_tsv $f $report::header [concat $brows [list [dict replace $r0 view pex] [dict replace $r0 view lay corner - row area]]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line "^DISAGREE extra: th_boot pex tt [dict get $r0 row] " $out] [regexp -line {^DISAGREE extra: th_boot lay - area } $out] \
        [regexp {recheck: \d+ agree, 2 disagree} $out]
} {1 1 1 1}

foreach {row fault} {snr {expr {$value + 6.02}} snr {expr {$value - 6.02}} vgs {expr {2 * $value}} vgs {expr {$value / 2}}
                     ripple {expr {$value + 6.02}} ripple {expr {$value - 6.02}} stress {expr {2 * $value}} stress {expr {$value / 2}}} {
    test recheck-boot-factor-$row-[string map {" " "" $ "" "{" "" "}" ""} [lrange $fault 1 end]] "numpy disagrees with th_boot's $row changed by [lindex $fault 1]" {
        set f [boot_changed x sch tt $row $fault]
        lassign [recheck_boot $f $bruns] rc out
        list $rc [regexp -line "^DISAGREE th_boot sch tt $row: " $out] [regexp {recheck: \d+ agree, 1 disagree} $out]
    } {1 1 1}
}

# --- Sample instants in the track phase, gate windows in hold --------------------------------------------

# Every `meas tran PREFIXn find` instant of a deck moved by `shift` periods.
proc instants_shifted {deck prefixes shift} {
    set map {}
    foreach l [split $deck \n] {
        if {[regexp {^(meas tran ([a-z]+)\d+ find v\(\w+\) at=)(\S+)$} $l -> head p at] && $p in $prefixes} {
            lappend map $l "$head[expr {$at + $shift * $::T}]"
        }
    }
    return $map
}

foreach {be prefixes} {snr {s q} ripple {s r}} {
    test recheck-boot-track-$be "$be: the deck's sample instants moved half a period, into the track phase, are caught" {
        set d [boot_runs track-$be th_boot/sch/tt/$be]
        set f [file join $d th_boot sch tt $be deck.cir]
        edit_file $f [instants_shifted [kit::slurp $f] $prefixes -0.5]
        lassign [recheck_boot $bresults $d] rc out
        list $rc [regexp -line "^DISAGREE th_boot sch tt $be: sample s0 of v\\(vout\\) at \\S+ s lies in the track phase \\S+ s, not in a hold phase$" $out]
    } {1 1}
}

test recheck-boot-vgs-hold {the kit reading the gate in the hold phase instead of the track phase is caught} {
    foreach r [kit::read_tsv [file join $vgshold result.tsv]] { if {[dict get $r row] eq "vgs"} { set v [dict get $r value] } }
    set f [boot_changed vgshold sch tt vgs [list expr $v]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt vgs: kit \S+ V, numpy tran \S+ V \(rel diff} $out] [expr {$v > 0.5}]
} {1 1 1}

test recheck-boot-step-hold {a step that comes in a hold phase is caught} {
    set d [boot_runs step-hold th_boot/sch/tt/step]
    set f [file join $d th_boot sch tt step deck.cir]
    regexp -line {^VIN vin 0 pulse\((\S+) (\S+) (\S+) } [kit::slurp $f] -> lo hi at
    edit_file $f [list "pulse($lo $hi $at " "pulse($lo $hi [expr {$at - 0.5 * $T}] "]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt bw: the step at \S+ s lies in a hold phase } $out]
} {1 1}

# --- Min for max ---------------------------------------------------------------------------------------

# Measures of a run's log: name -> value.
proc log_meas {dir} {
    set m {}
    foreach l [split [kit::slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set m $k $v }
    }
    return $m
}
set tranlog [log_meas [file join $bruns th_boot sch tt tran]]

test recheck-boot-vgs-min {the kit's vgs as the smallest gate-source voltage instead of the peak-to-peak is caught} {
    set lo [tcl::mathfunc::min {*}[dict values [dict filter $tranlog key gmin*]]]
    set f [boot_changed vgsmin sch tt vgs [list expr $lo]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt vgs: } $out]
} {1 1}

# Each device's largest terminal voltage from the kit's own measures, named as the kit names them.
set devs [stress::devices [dict create netlist [spec::netlist th_boot sch] block th_boot]]
set per {}
set i 0
foreach dev $devs {
    set v [tcl::mathfunc::max {*}[lmap p {gs gd ds} { dict get $tranlog st${i}_$p }]]
    set p [lindex {gs gd ds} [lsearch -exact [lmap p {gs gd ds} { dict get $tranlog st${i}_$p }] $v]]
    lappend per [list $v "[string range [lindex $dev 0] 5 end] |V$p|"]
    incr i
}
set least [lindex [lsort -real -index 0 $per] 0]

test recheck-boot-stress-min {the kit's stress as the least stressed device instead of the most is caught} {
    set f [boot_changed stressmin sch tt stress [list expr [lindex $least 0]] [list set x [lindex $least 1]]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line "^DISAGREE th_boot sch tt stress: kit \\S+ V \\([string map {| \\|} [lindex $least 1]]\\), numpy" $out] [expr {[llength $devs] > 10}]
} {1 1 1}

test recheck-boot-stress-device {the largest stress at the right value but named on another device is caught} {
    set f [boot_changed stressname sch tt stress {set value} [list set x [lindex $least 1]]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line "^DISAGREE th_boot sch tt stress: .*: the kit names [string map {| \\|} [lindex $least 1]], which numpy reads at \\S+ V, not the largest$" $out]
} {1 1}

test recheck-boot-stress-nets {the most stressed device named right but with a gate net numpy's flattening does not give it is caught} {
    set f [boot_changed stressnets sch tt stress {set value} {regsub {, g \S+, } $note {, g nosuch, }}]
    foreach r $::brows { if {[key_is $r th_boot sch tt stress]} { set note [dict get $r note] } }
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt stress: .*: the kit puts \S+ on d \S+, g nosuch, s \S+; numpy's flattening on d \S+, g \S+, s \S+$} $out] \
        [regexp {^\S+ V(gs|gd|ds) \(d \S+, g \S+, s \S+\)$} $note]
} {1 1 1}

test recheck-boot-stress-ideal {the ideal reference, which has no device, showing any stress is caught} {
    set f [boot_changed stressideal ideal nom stress {expr 1.8}]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot ideal nom stress: kit 1.8 V .*: the stress must be 0$} $out]
} {1 1}

# --- The noise source against .noise, and the second routes -----------------------------------------------

# The amplitude the deck gives its noise source, `alterparam na = X`.
proc deck_na {f} {
    if {![regexp -line {^alterparam na = (\S+)$} [kit::slurp $f] line na]} { error "no noise amplitude in $f" }
    list $line $na
}

test recheck-boot-ktc-2x {an SNR run whose noise source was sized 2x its kT/C, its deck's amplitude line put back to 1x, gives numpy's kT/C disagreement} {
    set d [boot_runs ktc2x th_boot/sch/tt/snr]
    set run [file join $d th_boot sch tt snr]
    file delete -force $run
    file copy $ktc2x $run
    lassign [deck_na [file join $bruns th_boot sch tt snr deck.cir]] line1
    lassign [deck_na [file join $run deck.cir]] line2
    edit_file [file join $run deck.cir] [list $line2 $line1]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*kT/C \S+ V rms of 1\.83618 pF .* \(\+[5-7]\.\d\d dB, window -1\.5\.\.\+1\.5 dB, noise_tol\.tsv `snr \*`\); .*: noise source sized wrong against kT/C$} $out]
} {1 1}

test recheck-boot-ktc-sqrt2 {an SNR run whose noise source was sized 2x in power (x1.414), its deck's amplitude line put back to 1x, gives numpy's kT/C disagreement against the window} {
    set d [boot_runs ktcsqrt2 th_boot/sch/tt/snr]
    set run [file join $d th_boot sch tt snr]
    file delete -force $run
    file copy $ktcsqrt2 $run
    lassign [deck_na [file join $bruns th_boot sch tt snr deck.cir]] line1
    lassign [deck_na [file join $run deck.cir]] line2
    edit_file [file join $run deck.cir] [list $line2 $line1]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*kT/C \S+ V rms of 1\.83618 pF .* \(\+2\.7\d dB, window -1\.5\.\.\+1\.5 dB, noise_tol\.tsv `snr \*`\); .*: noise source sized wrong against kT/C$} $out]
} {1 1}

# A copy of benches/ whose noise_tol.tsv has its text mapped by MAP: numpy reads the windows from it itself.
proc benches_with {name map} {
    set d [scratch benches-$name]
    file copy [kit::path benches noise_tol.tsv] $d
    edit_file [file join $d noise_tol.tsv] $map
    return $d
}
test recheck-noise-window-own {numpy reads the noise windows itself (--benches): the snr `*` row moved under th_boot's and the ideal's reading refuses both} {
    set d [benches_with window-own [list "\nsnr\t*\t-1.5\t1.5\t" "\nsnr\t*\t-1.5\t-0.5\t"]]
    lassign [recheck_boot $bresults $bruns --benches $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*\(-0\.2\d dB, window -1\.5\.\.-0\.5 dB, noise_tol\.tsv `snr \*`\); .*: noise source sized wrong against kT/C$} $out] \
        [regexp -line {^DISAGREE th_boot ideal nom snr: .*: noise source sized wrong against kT/C$} $out]
} {1 1 1}
test recheck-noise-window-plain {th_plain's signed-off SNR runs read by numpy in th_plain's own window; without its row (the `*` row's) every corner and view is refused, its ideal still agrees} {
    lassign [recheck_plain --results $presults --runs $runs] rc0 out0
    set d [benches_with window-plain [list "\nsnr\tth_plain\t" "\nsnr\tth_other\t"]]
    lassign [recheck_plain --results $presults --runs $runs --benches $d] rc out
    set n [llength [regexp -all -inline -line {^DISAGREE th_plain (?:sch|pex) \S+ snr: .*window -1\.5\.\.\+1\.5 dB, noise_tol\.tsv `snr \*`\); .*: noise source sized wrong against kT/C$} $out]]
    set want [expr {2 * [llength [spec::corner_names]]}]
    list $rc0 [expr {[regexp -all -line {^agree    th_plain (?:sch|pex) \S+ snr: .*noise_tol\.tsv `snr th_plain`} $out0] == $want}] \
        $rc [expr {$n == $want}] [regexp -line {^agree    th_plain ideal nom snr: .*noise_tol\.tsv `snr \*`} $out]
} {0 1 1 1 1}

test recheck-boot-na-2x {a deck that sizes its noise source to 2x numpy's kT/C of the netlist's capacitance on VOUT is caught} {
    set d [boot_runs na2x th_boot/sch/tt/snr]
    set f [file join $d th_boot sch tt snr deck.cir]
    lassign [deck_na $f] line na
    edit_file $f [list $line "alterparam na = [expr {2 * $na}]"]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*: the deck sizes its noise source to \S+ V rms, 2 x numpy's kT/C \(tol 0\.001\)$} $out]
} {1 1}

test recheck-boot-temp {an SNR deck run at another temperature than its corner's is caught} {
    set d [boot_runs temp th_boot/sch/tt/snr]
    edit_file [file join $d th_boot sch tt snr deck.cir] [list "\n.temp 27\n" "\n.temp 85\n"]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: \S+/deck.cir runs at .temp 85.0, the corner's temperature is 27 C$} $out]
} {1 1}

test recheck-boot-vn-missing {an SNR run whose log holds no .noise total (vn) is caught: the binding run still runs .noise} {
    set d [boot_runs vn th_boot/sch/tt/snr]
    set f [file join $d th_boot sch tt snr ngspice.log]
    regexp -line {^vn = (\S+)$} [kit::slurp $f] line
    edit_file $f [list "$line\n" ""]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: \S+/ngspice.log holds no `vn = ...` line from .noise$} $out]
} {1 1}

test recheck-boot-vramp-route {a slow-ramp run that does not agree with the sine (the ideal's in its place) is caught} {
    set d [boot_runs vramp th_boot/sch/tt/vramp th_boot/ideal/nom/vramp]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt vgs: .*; vramp \S+ V, vramp/tran \S+, tol 0\.9\.\.1\.4: the slow ramp's p-p does not agree with the sine's$} $out]
} {1 1}

# --- The second simulations (spec/rows.tsv `route2`): tran2, ripple2, snr2 beside step and vramp ----------------

# numpy's reading of a row's second run, from recheck's line of the figure: `second route NAME: numpy X`.
proc route2_of {out what} {
    if {![regexp "second route (\\S+): numpy (\\S+) " [line_of $out $what] -> name x]} { error "no second route in the line of $what" }
    list $name $x
}
lassign [recheck_boot $bresults $bruns] brc bout

test recheck-boot-route2-agree {each row of th_boot sch tt and its ideal agrees with numpy's reading of its second simulation, the .noise total with numpy's integral of snr2's spectrum} {
    set got {}
    foreach {row name} {sfdr tran2 idd tran2 stress tran2 ripple ripple2 snr snr2} {
        lappend got [regexp -line "^agree    th_boot sch tt $row: .*; second route $name: numpy \\S+ .*\\(.*tol \\S+\\)\$" $bout]
    }
    lappend got [regexp -line {^agree    th_boot sch tt snr: .*; \.noise vn \S+ V rms \(-0\.\d\d dB against kT/C; numpy's integral of snr2's spectrum \S+ V rms, ratio \S+, tol \S+\); } $bout] \
        [regexp -line {^agree    th_boot sch tt ripple: .*; second route ripple2: numpy \S+ dB \(held deviation \S+ V p-p against tran2's, 32 samples\)} $bout] \
        [regexp -line {^agree    th_boot ideal nom sfdr: .*; second route tran2: numpy \S+ dB \(both past the solver's floor 100 dB\)$} $bout] \
        [regexp -line {^agree    th_boot ideal nom ripple: .*; second route ripple2: numpy \S+ dB \(no deviation: both past the floor} $bout] \
        [regexp -line {^agree    th_boot ideal nom idd: .*; second route tran2: numpy \S+ A \(both below 1 pA\)$} $bout] \
        [regexp -line {^agree    th_boot ideal nom stress: .*; second route tran2: no MOS device$} $bout] \
        [regexp -line {^agree    th_boot ideal nom snr: .*; second route snr2: numpy \S+ dB \(kit - snr2 } $bout]
    list $brc {*}$got
} {0 1 1 1 1 1 1 1 1 1 1 1 1}

# A factor of 2 on each row (6.02 dB on a dB row), both ways: the second route's own reason names it.
foreach {row name up down} {sfdr tran2 {expr {$value + 6.02}} {expr {$value - 6.02}} idd tran2 {expr {2 * $value}} {expr {$value / 2}}
                            stress tran2 {expr {2 * $value}} {expr {$value / 2}} ripple ripple2 {expr {$value + 6.02}} {expr {$value - 6.02}}
                            snr snr2 {expr {$value + 6.02}} {expr {$value - 6.02}}} {
    foreach {dir fault} [list up $up down $down] {
        test recheck-boot-route2-factor-$row-$dir "th_boot's $row moved by a factor of 2 ($dir) disagrees with its second simulation ($name) by name" {
            set f [boot_changed r2$row$dir sch tt $row $fault]
            lassign [recheck_boot $f $bruns] rc out
            list $rc [regexp -line "^DISAGREE th_boot sch tt $row: .*; second route $name: numpy .*: $name disagrees\$" $out] \
                [regexp {recheck: \d+ agree, 1 disagree} $out]
        } {1 1 1}
    }
}
foreach {dir fault} {up {expr {2 * $value}} down {expr {$value / 2}}} {
    test recheck-boot-route2-factor-bw-$dir "th_boot's bw moved by a factor of 2 ($dir) disagrees with numpy's step" {
        set f [boot_changed r2bw$dir sch tt bw $fault]
        lassign [recheck_boot $f $bruns] rc out
        list $rc [regexp -line {^DISAGREE th_boot sch tt bw: kit .ac \S+ Hz, numpy step \S+ Hz \(rel diff \S+, tol 0\.1\)$} $out]
    } {1 1}
}

# The sense swapped: a rejection read as the supply's share of the output (20 log10(p-p / ripple_vpp)), an SNR
# read as noise over tone: each the negative of the figure.
foreach {row name} {ripple ripple2 snr snr2} {
    test recheck-boot-route2-sense-$row "th_boot's $row of swapped sense (the negative figure) disagrees with its second simulation by name" {
        set f [boot_changed r2sense$row sch tt $row {expr {-$value}}]
        lassign [recheck_boot $f $bruns] rc out
        list $rc [regexp -line "^DISAGREE th_boot sch tt $row: .*; second route $name: numpy .*: $name disagrees\$" $out]
    } {1 1}
}

# The bandwidth read on the rising crossing of -3 dB instead of the falling one: a patched copy of the ac bench
# (tests/cases/recheck_ac_rise.sed). The track response falls through -3 dB once and never rises through it, so
# the kit finds no such point and refuses the run by name; numpy has no figure to hold.
set acrise [file join $bscr acrise]
file mkdir $acrise
foreach f {.spiceinit meta.tsv} { file copy [file join $bruns th_boot sch tt ac $f] $acrise }
kit::spit [file join $acrise deck.cir] [exec sed -f [kit::path tests cases recheck_ac_rise.sed] [file join $bruns th_boot sch tt ac deck.cir]]
test recheck-boot-bw-rise {the bandwidth read at the rising crossing of -3 dB (a patched ac deck) is refused by the kit: there is none} {
    set failed [pool::run [list $acrise]]
    list [llength $failed] [string match "*meas ac bw when gain=-3 rise=1*" [kit::slurp [file join $acrise deck.cir]]] \
        [string match "bench: no -3 dB point in *" [failure { bench::parse $acrise }]]
} {0 1 1}

# --- min for max, the rows that had none: bw, idd, ripple, snr ---
test recheck-boot-bw-min {the bandwidth as the lowest frequency within 3 dB (the sweep's start) instead of the highest disagrees with the step} {
    regexp -line {^ac dec \S+ (\S+) } [kit::slurp [file join $bruns th_boot sch tt ac deck.cir]] -> fstart
    set f [boot_changed bwmin sch tt bw [list expr $fstart]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt bw: kit .ac 1000 Hz, numpy step \S+ Hz } $out]
} {1 1}

proc py_value {code} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    exec $py -c "import sys; sys.path.insert(0, '[kit::path checker]'); import recheck as rc, numpy as np\n$code"
}
test recheck-boot-idd-peak {the supply current's peak over the record instead of its average disagrees with tran2's integral by name} {
    set raw [file join $bruns th_boot sch tt tran out.raw]
    set peak [py_value "w = rc.read_raw('$raw'); print(float(np.max(np.abs(w\['i(vdd)'\]))))"]
    set f [boot_changed iddpeak sch tt idd [list expr $peak]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt idd: .*; second route tran2: numpy \S+ A \(kit/tran2 \S+, tol \S+\): tran2 disagrees$} $out] [expr {$peak > 1e-4}]
} {1 1 1}

test recheck-boot-ripple-min {the rejection from the smallest held deviation instead of the peak-to-peak disagrees with ripple2 by name} {
    set d [lmap r [kit::read_tsv [file join $bruns th_boot sch tt ripple samples.tsv]] { expr {abs([dict get $r voutr] - [dict get $r vout])} }]
    set least [tcl::mathfunc::min {*}$d]
    set f [boot_changed ripplemin sch tt ripple [list expr {20 * log10([spec::cond ripple_vpp] / max($least, 1e-12))}]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt ripple: .*; second route ripple2: numpy .*: ripple2 disagrees$} $out]
} {1 1}

test recheck-boot-snr-min {the SNR over the quietest noise bin instead of all of them disagrees with snr2 by name} {
    set x [lmap r [kit::read_tsv [file join $bruns th_boot sch tt snr samples.tsv]] { dict get $r vout }]
    set N [llength $x]
    foreach r [kit::read_tsv [file join $bruns th_boot sch tt snr meta.tsv]] { if {[dict get $r key] eq "k"} { set k [dict get $r value] } }
    set m [fft::mags $x]
    set skip [fft::signal_bins $N $k [bench::setting snr_harmonics]]
    set used {}
    for {set b 1} {$b < $N / 2} {incr b} { if {$b != $k && $b ni $skip} { lappend used [expr {[lindex $m $b] ** 2}] } }
    set quiet [tcl::mathfunc::min {*}$used]
    # The tone's power over a noise as small in every bin as the quietest one.
    set wrong [expr {10 * log10([lindex $m $k] ** 2 / ($quiet * ($N / 2 - 1)))}]
    set f [boot_changed snrmin sch tt snr [list expr $wrong]]
    lassign [recheck_boot $f $bruns] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*; second route snr2: numpy .*: snr2 disagrees$} $out]
} {1 1}

# --- Each second run removed, or its raw file removed, garbled or cut short ---
set r2rows {tran2 {sfdr idd stress ripple} ripple2 ripple snr2 snr step bw vramp vgs}
foreach {be rows} $r2rows {
    foreach {how script why} {
        removed {file delete $raw} {no raw file \S+/out\.raw}
        garbled {kit::spit $raw [string map {Binary: Bytes:} [kit::slurp $raw]]} {\S+/out\.raw is not a binary ngspice raw file}
        short {set fh [open $raw r+]; chan truncate $fh [expr {[file size $raw] / 2}]; close $fh} {\S+/out\.raw is truncated}
    } {
        test recheck-boot-route2-raw-$be-$how "$be's raw file $how: every row it is a second route of fails, naming the file; the ideal's agree" {
            set d [boot_runs r2raw$be$how th_boot/sch/tt/$be]
            set raw [file join $d th_boot sch tt $be out.raw]
            eval $script
            lassign [recheck_boot $bresults $d] rc out
            set hit [lmap row $rows { regexp -line "^DISAGREE th_boot sch tt $row: .*$why" $out }]
            list $rc [lsort -unique $hit] [regexp "recheck: \\d+ agree, [llength $rows] disagree" $out] [regexp {DISAGREE th_boot ideal} $out]
        } {1 1 1 0}
    }
}

test recheck-boot-ripple2-twin {a ripple2 deck that is not tran2's but for VDD (its tone moved a bin) is refused, naming both lines} {
    set d [boot_runs r2twin th_boot/sch/tt/ripple2]
    set f [file join $d th_boot sch tt ripple2 deck.cir]
    regexp -line {^VIN vin 0 sin\((\S+) (\S+) (\S+)\)$} [kit::slurp $f] line vcm amp fin
    edit_file $f [list $line "VIN vin 0 sin($vcm $amp [expr {$fin * 13.0 / 15.0}])"]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt ripple: .*; second route ripple2: \S+/deck.cir is not its clean twin \S+/deck.cir but for VDD: `VIN vin 0 sin\(\S+ \S+ \S+\)` against `VIN vin 0 sin\(\S+ \S+ \S+\)`$} $out]
} {1 1}

test recheck-boot-snr-vn-2x {the snr bench's .noise total twice numpy's integral of snr2's spectrum is caught: the .noise integral is checked} {
    set d [boot_runs vn2x th_boot/sch/tt/snr]
    set f [file join $d th_boot sch tt snr ngspice.log]
    regexp -line {^vn = (\S+)$} [kit::slurp $f] line vn
    edit_file $f [list $line "vn = [expr {2 * $vn}]"]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*numpy's integral of snr2's spectrum \S+ V rms, ratio (?:2\.0\d*|1\.99\d*), tol \S+\): the \.noise total disagrees with numpy's integral of the spectrum; second route snr2: } $out]
} {1 1}

test recheck-boot-snr2-temp {an snr2 deck run at another temperature than its corner's is refused} {
    set d [boot_runs snr2temp th_boot/sch/tt/snr2]
    edit_file [file join $d th_boot sch tt snr2 deck.cir] [list "\n.temp 27\n" "\n.temp 85\n"]
    lassign [recheck_boot $bresults $d] rc out
    list $rc [regexp -line {^DISAGREE th_boot sch tt snr: .*; second route snr2: \S+/deck.cir runs at .temp 85.0, the corner's temperature is 27 C$} $out]
} {1 1}

# Each band of ROUTE2_TOL at its edges: a kit figure a hair inside each bound agrees, a hair past it disagrees by name.
test recheck-route2-bands {each second route's band: just inside both bounds agrees, just past either disagrees naming the route} {
    py_value {
out = []
for row, (kind, lo, hi, unit) in sorted(rc.ROUTE2_TOL.items()):
    ref = {"sfdr": 76.0, "idd": 2.0e-7, "stress": 1.9, "ripple": 54.0, "snr": 78.0}[row]
    e = 1e-6
    if kind == "diff":
        cases = [(ref + hi - e, True), (ref + hi + e, False), (ref + lo + e, True), (ref + lo - e, False)]
    else:
        cases = [(ref * (hi - e), True), (ref * (hi + e), False), (ref * (lo + e), True), (ref * (lo - e), False)]
    for kit, want in cases:
        ok, text = rc.route2(row, kit, ref, "r2")
        out.append(int(ok == want and (ok or text.endswith(": r2 disagrees"))))
print(len(out), min(out))
}
} {20 1}

# --- --blocks -------------------------------------------------------------------------------------------

test recheck-blocks-unknown {--blocks naming a block spec/ does not hold is one error line} {
    lassign [recheck --results $bresults --runs $bruns --spec $bspec --blocks "th_boot th_nosuch"] rc out
    list $rc [string map [list $bspec SPEC] $out]
} {1 {recheck: --blocks: `th_nosuch` is not a block of SPEC/blocks.tsv (th_plain, th_boot) nor of SPEC/amp/blocks.tsv (ota)}}

test recheck-blocks-planned {--blocks naming a planned block is one error line} {
    set sp [file join [scratch recheck-blocks-planned] spec]
    file copy $bspec $sp
    set f [file join $sp blocks.tsv]
    kit::spit $f [regsub -line {^(th_boot\t\S+\t)schematic\t} [kit::slurp $f] "\\1planned\t"]
    lassign [recheck --results $bresults --runs $bruns --spec $sp --blocks th_boot] rc out
    list $rc $out
} {1 {recheck: --blocks: block `th_boot` is planned, not built: nothing of it to recheck}}

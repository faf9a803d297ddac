# recheck.test: numpy's second reading agrees with every figure of `make sim`, and disagrees when a
# figure is off by a factor of 2, when the kit reads the wrong clock phase, when the bench's clock
# sense is swapped, when the kit takes the smallest spur for the largest; when a planned figure or
# its run is missing, when a figure lies outside the plan of spec/, when the deck's window, sample
# count or tone do not match its waveform, when a sample instant sits near a clock edge, when the
# supply current is negative or the ideal's is not zero, and when only one SFDR reading is past the
# solver's floor. Each case edits a copy; the signed-off build is only read.
puts "== recheck: the DISAGREE lines of planted cases below are expected; a test fails only when one is missed"

set results [kit::bpath report results.tsv]
set rows [kit::read_tsv $results]
set runs [kit::bpath runs]
# The checker's floor (checker/recheck.py SFDR_FLOOR), equal to the kit's setting.
set floor [bench::setting sfdr_floor]

proc key_is {r block view corner row} {
    expr {[dict get $r block] eq $block && [dict get $r view] eq $view && [dict get $r corner] eq $corner
          && [dict get $r row] eq $row}
}

# A copy of results.tsv with one figure changed by a script of `value`.
proc results_changed {name block view corner row script} {
    set out {}
    foreach r $::rows {
        if {[key_is $r $block $view $corner $row]} {
            set value [dict get $r value]
            dict set r value [eval $script]
        }
        lappend out $r
    }
    return [results_file $name $out]
}

proc results_file {name rows} {
    set f [file join [scratch recheck-$name] results.tsv]
    kit::write_tsv $f $report::header $rows
    return $f
}

# The one output line of a figure.
proc line_of {out what} { lsearch -inline -glob [split $out \n] "* $what:*" }

test recheck-agree-1 {numpy agrees with every figure of the run, the whole plan present} {
    lassign [recheck --results $results --runs $runs] rc out
    list $rc [regexp {recheck: \d+ agree, 0 disagree} $out] [regexp DISAGREE $out] [regexp -line {^skip     th_boot: status planned} $out]
} {0 1 0 1}

foreach {row fault} {sfdr {expr {2 * $value}} sfdr {expr {$value + 6.02}} sfdr {expr {$value / 2}}
                     idd {expr {2 * $value}} idd {expr {$value / 2}} bw {expr {2 * $value}} bw {expr {$value / 2}}} {
    test recheck-factor-$row-[string map {" " ""} [lindex $fault 1]] "numpy disagrees with $row changed by [lindex $fault 1]" {
        set f [results_changed x th_plain sch tt $row $fault]
        lassign [recheck --results $f --runs $runs] rc out
        list $rc [regexp "DISAGREE th_plain sch tt $row" $out]
    } {1 1}
}

# --- The plan is spec/'s, not the kit's ---------------------------------------------------------------

test recheck-plan-missing {a results.tsv with one planned figure removed fails, naming it} {
    set f [results_file missing [lmap r $rows { expr {[key_is $r th_plain pex ss bw] ? [continue] : $r} }]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE missing: th_plain pex ss bw \(planned, not in } $out] [regexp {recheck: \d+ agree, 1 disagree} $out]
} {1 1 1}

# A copy of the signed-off runs tree, for a case that edits or removes one run.
proc runs_copy {name} {
    set d [file join [scratch recheck-$name] runs]
    file copy $::runs $d
    return $d
}

test recheck-plan-run {a planned figure in results.tsv whose run folder is gone fails, naming it} {
    set d [runs_copy norun]
    file delete -force [file join $d th_plain pex ss step]
    lassign [recheck --results $results --runs $d] rc out
    list $rc [regexp -line {^DISAGREE missing: th_plain pex ss bw \(in results.tsv, but no \S+/th_plain/pex/ss/step\)} $out]
} {1 1}

test recheck-plan-extra {a figure of a view outside spec/views.tsv fails as extra} {
    set extra [lmap r $rows { expr {[key_is $r th_plain sch tt sfdr] ? [dict replace $r view rcx] : [continue]} }]
    set f [results_file extra [concat $rows $extra]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE extra: th_plain rcx tt sfdr \(not in the plan of spec/} $out] [regexp {recheck: \d+ agree, 1 disagree} $out]
} {1 1 1}

test recheck-plan-duplicate {a planned figure given twice fails} {
    set twice [lmap r $rows { expr {[key_is $r th_plain sch ff idd] ? $r : [continue]} }]
    set f [results_file dup [concat $rows $twice]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp -line {^DISAGREE duplicate: th_plain sch ff idd \(2 lines in } $out]
} {1 1}

test recheck-plan-skip {a built block's row that no bench measures yet is skipped, and says so} {
    set sp [file join [scratch recheck-skip] spec]
    file copy [kit::path spec] $sp
    set f [file join $sp blocks.tsv]
    kit::spit $f [string map [list "\tsfdr,bw,idd,area\t" "\tsfdr,snr,bw,idd,area\t"] [kit::slurp $f]]
    set snr [lmap r $rows { expr {[key_is $r th_plain sch tt sfdr] ? [dict replace $r row snr] : [continue]} }]
    set rf [results_file skip-results [concat $rows $snr]]
    lassign [recheck --results $rf --runs $runs --spec $sp] rc out
    list $rc [regexp -line {^skip     th_plain snr: no bench measures it yet and recheck has no route for it$} $out] \
        [regexp -line {^skip     th_plain sch tt snr: kit \S+; recheck has no route for this row yet$} $out] [regexp DISAGREE $out]
} {0 1 1 0}

test recheck-meta-1 {the checker reads no meta.tsv: with every one deleted it still agrees with the whole plan} {
    set d [runs_copy nometa]
    foreach m [glob [file join $d * * * * meta.tsv]] { file delete $m }
    lassign [recheck --results $results --runs $d] rc out
    list $rc [regexp {recheck: 22 agree, 0 disagree} $out] [llength [glob -nocomplain [file join $d * * * * meta.tsv]]]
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
    lassign [recheck --results $results --runs $d] rc out
    list $rc [regexp {not whole periods} [line_of $out "th_plain sch tt idd"]] [string match DISAGREE* [line_of $out "th_plain sch tt idd"]]
} {1 1 1}

test recheck-count-1 {a deck measuring one sample fewer than the hold phases of its record fails} {
    set last [lindex [regexp -all -line -inline {^meas tran s\d+ find v\(vout\) at=\S+$} $deck] end]
    set d [deck_edited count [list "$last\n" ""]]
    lassign [recheck --results $results --runs $d] rc out
    list $rc [regexp "DISAGREE th_plain sch tt sfdr: numpy finds $N hold phases in the deck's record .*, the deck measures [expr {$N - 1}] samples" $out]
} {1 1}

test recheck-tone-1 {a deck whose tone is not the bin numpy's FFT finds fails} {
    set k [expr {round($fin * $N * $T)}]
    set other [expr {($k - 2) / ($N * $T)}]
    set d [deck_edited tone [list $vin_line "VIN vin 0 sin($vcm $amp $other)"]]
    lassign [recheck --results $results --runs $d] rc out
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
    foreach r $::rows {
        if {[dict get $r block] eq "th_plain" && [dict get $r view] eq "sch" && [dict get $r corner] eq "tt"
            && [dict exists $new [dict get $r row]]} { dict set r value [dict get $new [dict get $r row]] }
        lappend out $r
    }
    set root [file dirname [file dirname [file dirname [file dirname $d]]]]
    set f [file join [file dirname $root] results.tsv]
    kit::write_tsv $f $report::header $out
    recheck --results $f --runs $root
}

test recheck-edge-1 {the kit reading the track phase instead of the hold phase is caught} {
    lassign [recheck_run [dict get $rdir early]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples differ} $out]
} {1 1}

test recheck-edge-2 {a bench clock of swapped sense (CLK low in the first half) is caught} {
    lassign [recheck_run [dict get $rdir inverted]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples differ} $out]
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
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain sch tt idd: negative supply current: kit -\S+ A} $out]
} {1 1}

test recheck-idd-flipped {a bench whose supply is turned round: kit and numpy agree on a negative current, and it fails} {
    lassign [recheck_run [dict get $rdir flipped]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt idd: negative supply current: kit -\S+ A, numpy -\S+ A \(a built block draws current from VDD: the sign is wrong\)} $out]
} {1 1}

test recheck-idd-ideal {the ideal reference drawing any current fails} {
    set f [results_changed ideal th_plain ideal nom idd {expr {1e-9}}]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain ideal nom idd: the ideal reference draws kit 1e-09 A, numpy \S+ A: not 0} $out]
} {1 1}

# --- SFDR as measured, past the solver's floor -----------------------------------------------------------

test recheck-sfdr-floor-1 {the ideal's SFDR, reported unclamped, agrees with a flag, numpy's reading unclamped too} {
    lassign [recheck --results $results --runs $runs] rc out
    set l [line_of $out "th_plain ideal nom sfdr"]
    set ok [regexp {^agree    th_plain ideal nom sfdr: kit (\S+), numpy (\S+) \(.*\) \(under the solver's floor\)$} $l -> kit np]
    list $rc $ok [expr {$ok && $np > $floor}]
} {0 1 1}

test recheck-sfdr-floor-2 {a kit reading exactly at the floor (clamped) with numpy past it is the floor case} {
    set f [results_changed floor2 th_plain ideal nom sfdr [list expr $floor]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp {agree    th_plain ideal nom sfdr: kit 100, numpy \S+ .*\(under the solver's floor\)} $out]
} {0 1}

test recheck-sfdr-floor-3 {a kit reading just under the floor with numpy past it must agree within tolerance, and does not} {
    set f [results_changed floor3 th_plain ideal nom sfdr [list expr [expr {$floor - 0.1}]]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain ideal nom sfdr: kit 99.9, numpy \S+ \(\|diff\| \S+ dB, tol 0.5 dB\)$} [line_of $out "th_plain ideal nom sfdr"]]
} {1 1}

test recheck-minmax-1 {SFDR taken against the smallest spur instead of the largest is caught} {
    set x [lmap r [kit::read_tsv [file join $src samples.tsv]] { dict get $r vout }]
    set m [fft::mags $x]
    set k [lindex [lsearch -inline -index 0 [lmap r [kit::read_tsv [file join $src meta.tsv]] { list [dict get $r key] [dict get $r value] }] k] 1]
    set spurs [lreplace [lrange $m 1 end] [expr {$k - 1}] [expr {$k - 1}]]
    set wrong [expr {20 * log10([lindex $m $k] / [tcl::mathfunc::min {*}$spurs])}]
    set f [results_changed minmax th_plain sch tt sfdr [list expr $wrong]]
    lassign [recheck --results $f --runs $runs] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr} $out]
} {1 1}

# amp_recheck.test: numpy's second reading of the amplifier family (checker/amp.py, through checker/recheck.py)
# agrees with every figure of an amplifier's runs in the build, and disagrees, naming the figure, when one is off
# by a factor of 2 (gain in linear terms, ugf, slew_rise, noise, isupply), when rise and fall or the swing's low
# and high edges are swapped, when a worst is taken as the best (pm as the largest of the corners', vterm as the
# least stressed device), when a figure is given twice, and when a raw file is removed, garbled or truncated.
# The second simulations (spec/amp/rows.tsv route2: follower for slew_rise, slew_fall, vterm and psrr; olsweep for
# swing_lo, swing_hi and noise): each row's figure just past the second simulation's tolerance on either side fails,
# naming it, and just inside passes; a factor of 2, a swapped edge or sign, and the best corner's figure put at the
# row's worst point (min for max) are each caught by the second simulation, named; each of their raw files
# removed, garbled or cut short fails the rows that read it. These cases share one recheck a planted copy (every
# plant at its own corner and row), five recheck runs in all.
# Every planted case is a deliberate test bug: a copy of the figures (its first line says so) or a copy of one run
# folder under build/tests; the build's own runs are only read.
# The figures are the kit's, each from its row's own bench (spec/amp/rows.tsv `bench`), as recheck.test builds the
# th_boot set's: results.tsv as `make results` writes it today also holds the slew bench's offset and isupply
# beside the dc bench's, which recheck refuses as given twice (amp-recheck-duplicate).
puts "== amp recheck: the DISAGREE lines of planted cases below are expected; a test fails only when one is missed"

# The amplifier blocks of this run (make exports BLOCKS), all read; the planted cases edit the first one's schematic
# at its first corner.
set ablocks [lmap b [spec::scope] { expr {[spec::family_of $b] eq "amp" ? $b : [continue]} }]
if {![llength $ablocks]} { error "amp_recheck.test: no block of the amp family among the blocks of this run ([spec::scope])" }
set ablock [lindex $ablocks 0]
set aview [lindex [spec::block_views $ablock] 0]
set acorners [spec::corner_names $ablock]
set acorner [lindex $acorners 0]
set aruns [kit::bpath runs]

# The kit's figures of the amplifier blocks, each from its row's own bench's result.tsv.
proc amp_rows {} {
    set out {}
    foreach b $::ablocks {
        foreach {view corners} [concat [join [lmap v [spec::block_views $b] { list $v [spec::corner_names $b] }]] {ideal nom}] {
            foreach corner $corners {
                foreach row [spec::corner_rows $b $corner] {
                    set be [dict get [spec::row $row] bench]
                    set f [file join $::aruns $b $view $corner $be result.tsv]
                    # A figure missing is amp-recheck-agree's failure, not the whole file's.
                    if {![file readable $f]} { lappend ::amp_missing "no $f (run make sim for $b)"; continue }
                    foreach x [kit::read_tsv $f] {
                        if {[dict get $x row] ne $row} continue
                        lappend out [report::line $b $view $corner $row [dict get $x value] [dict get $x unit] [dict get $x note]]
                    }
                }
            }
        }
    }
    return $out
}
set amp_missing {}
set arows [amp_rows]

# results.tsv of ROWS under build/tests/amp-recheck-NAME; a planted copy opens with a line that says so.
proc amp_results {name rows {bug {}}} {
    set f [file join [scratch amp-recheck-$name] results.tsv]
    kit::write_tsv $f $report::header $rows
    if {$bug ne ""} { kit::spit $f "# deliberate test bug (tests/amp_recheck.test): $bug\n[kit::slurp $f]" }
    return $f
}
set aresults [amp_results agree $arows]

proc amp_key {r view corner row} {
    expr {[dict get $r block] eq $::ablock && [dict get $r view] eq $view && [dict get $r corner] eq $corner && [dict get $r row] eq $row}
}
proc amp_value {view corner row} {
    foreach r $::arows { if {[amp_key $r $view $corner $row]} { return [dict get $r value] } }
    error "amp_recheck.test: no figure $::ablock $view $corner $row"
}

# A planted copy of the figures: each figure of the block's schematic at its first corner named in CHANGES (row ->
# script of `value`) changed.
proc amp_changed {name bug changes} {
    set out {}
    foreach r $::arows {
        foreach {row script} $changes {
            if {[amp_key $r $::aview $::acorner $row]} {
                set value [dict get $r value]
                dict set r value [eval $script]
            }
        }
        lappend out $r
    }
    amp_results $name $out $bug
}

proc amp_recheck {results runs} { recheck --results $results --runs $runs --blocks [join $::ablocks] }
proc amp_line {out what} { lsearch -inline -glob [split $out \n] "* $what:*" }

lassign [amp_recheck $aresults $aruns] base_rc base
# The figure agreed before the plant.
proc agreed {row} { string match "agree *" [amp_line $::base "$::ablock $::aview $::acorner $row"] }
# The figures a planted case's output disagrees with that the unplanted run did not, as `block view corner row`.
proc disagreed {out} { lmap l [split $out \n] { expr {[regexp {^DISAGREE (\S+ \S+ \S+ \S+):} $l -> k] ? $k : [continue]} } }
proc newly {out} { lsort [lmap k [disagreed $out] { expr {$k in [disagreed $::base] ? [continue] : $k} }] }
proc keys {args} { lsort [lmap r $args { list $::ablock $::aview $::acorner $r }] }

test amp-recheck-agree {numpy agrees with every figure of the amplifiers' runs, each row by its own routes, the whole plan present} {
    list $amp_missing $base_rc [regexp "recheck: [llength $arows] agree, 0 disagree" $base] [regexp DISAGREE $base] \
        [regexp -line "^agree    $ablock $aview $acorner gain: kit \\S+ dB, numpy loop gain \\S+ dB \\(.*\\); open loop \\S+ dB" $base] \
        [regexp -line "^agree    $ablock ideal nom psrr: .*\\(all past 200 dB: no path from VDD, past the solver's floor\\)$" $base] \
        [regexp -line "^agree    $ablock ideal nom noise: .*\\(all under the floor: no noise\\)$" $base] \
        [regexp -line "^agree    $ablock ideal nom swing_hi: .*never falls 6 dB: the curve's end\\); second simulation \\(olsweep\\) .*never falls 6 dB: the sweep's end;" $base]
} {{} 0 1 0 1 1 1 1}

test amp-recheck-duplicate {a deliberate test bug: the slew bench's offset given beside the dc bench's fails as given twice} {
    set extra {}
    foreach x [kit::read_tsv [file join $aruns $ablock $aview $acorner slew result.tsv]] {
        if {[dict get $x row] eq "offset"} { lappend extra [report::line $ablock $aview $acorner offset [dict get $x value] [dict get $x unit] [dict get $x note]] }
    }
    set f [amp_results duplicate [concat $arows $extra] "the slew bench's offset beside the dc bench's"]
    lassign [amp_recheck $f $aruns] rc out
    list [llength $extra] $rc [regexp -line "^DISAGREE duplicate: $ablock $aview $acorner offset \\(2 lines in " $out]
} {1 1 1}

# --- A factor of 2 ---------------------------------------------------------------------------------------

foreach {row fault how} {gain {expr {$value + 20 * log10(2)}} {2x in linear terms (+6.02 dB)}
                         ugf {expr {2 * $value}} 2x slew_rise {expr {2 * $value}} 2x
                         noise {expr {2 * $value}} 2x isupply {expr {2 * $value}} 2x} {
    test amp-recheck-double-$row "a deliberate test bug: the kit's $row $how is caught, named" {
        set f [amp_changed double-$row "$row $how" [list $row $fault]]
        lassign [amp_recheck $f $aruns] rc out
        list [agreed $row] $rc [regexp -line "^DISAGREE $ablock $aview $acorner $row: kit " $out] [expr {[newly $out] eq [keys $row]}]
    } {1 1 1 1}
}

# --- Swapped edges and senses ----------------------------------------------------------------------------

foreach {a b} {slew_rise slew_fall swing_lo swing_hi} {
    test amp-recheck-swap-$a "a deliberate test bug: $a and $b swapped are caught, both named" {
        set va [amp_value $aview $acorner $a]
        set vb [amp_value $aview $acorner $b]
        set f [amp_changed swap-$a "$a and $b swapped" [list $a [list set _ $vb] $b [list set _ $va]]]
        lassign [amp_recheck $f $aruns] rc out
        list [agreed $a] [agreed $b] $rc [regexp -line "^DISAGREE $ablock $aview $acorner $a: kit " $out] \
            [regexp -line "^DISAGREE $ablock $aview $acorner $b: kit " $out] [expr {[newly $out] eq [keys $a $b]}]
    } {1 1 1 1 1 1}
}

# --- A worst taken as the best ----------------------------------------------------------------------------

test amp-recheck-minmax-pm {a deliberate test bug: the pm at the first corner replaced by the largest of the corners' pm (the worst of a min row is the least) is caught} {
    set all [lmap c $acorners { expr {"pm" in [spec::corner_rows $ablock $c] ? [amp_value $aview $c pm] : [continue]} }]
    set most [tcl::mathfunc::max {*}$all]
    set f [amp_changed minmax-pm "pm as the largest of the corners' pm" [list pm [list expr $most]]]
    lassign [amp_recheck $f $aruns] rc out
    list [expr {[llength $acorners] > 1}] [expr {$most > [amp_value $aview $acorner pm]}] [agreed pm] $rc \
        [regexp -line "^DISAGREE $ablock $aview $acorner pm: kit " $out]
} {1 1 1 1 1}

# Each device's largest terminal voltage from the kit's own measures in the slew run's log (st<i>_<pair>), the
# devices in the order the slew bench's vterm lines take them.
proc log_meas {dir} {
    set m {}
    foreach l [split [kit::slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set m $k $v }
    }
    return $m
}
test amp-recheck-minmax-vterm {a deliberate test bug: vterm as the least stressed device's largest voltage instead of the most stressed device's is caught} {
    set m [log_meas [file join $aruns $ablock $aview $acorner slew]]
    set devs [stress::devices [dict create netlist [spec::netlist $ablock $aview] block $ablock nets {vdd vss inp out out ibias}]]
    set per {}
    set i 0
    foreach dev $devs {
        set vs [lmap p {gs gd ds} { dict get $m st${i}_$p }]
        set v [tcl::mathfunc::max {*}$vs]
        lappend per [list $v "[string range [lindex $dev 0] 5 end] |V[lindex {gs gd ds} [lsearch -exact $vs $v]]|"]
        incr i
    }
    lassign [lindex [lsort -real -index 0 $per] 0] least who
    set out {}
    foreach r $arows {
        if {[amp_key $r $aview $acorner vterm]} { dict set r value $least; dict set r note $who }
        lappend out $r
    }
    set f [amp_results minmax-vterm $out "vterm as the least stressed device's"]
    lassign [amp_recheck $f $aruns] rc out
    list [expr {[llength $devs] > 3}] [agreed vterm] $rc [regexp -line "^DISAGREE $ablock $aview $acorner vterm: kit \\S+ V \\([string map {| \\|} $who]\\), numpy" $out]
} {1 1 1 1}

# --- Raw files removed, garbled, truncated: each must fail, never be skipped ---------------------------------

# A runs tree whose run folders link to the build's, except BENCH of the block's schematic at its first corner,
# copied to be planted.
proc amp_runs {name bench} {
    set root [file join [scratch amp-recheck-$name] runs]
    foreach d [glob [file join $::aruns $::ablock * * *]] {
        if {![file isdirectory $d]} continue
        set rel [string range $d [string length $::aruns]+1 end]
        file mkdir [file dirname [file join $root $rel]]
        if {$rel eq [file join $::ablock $::aview $::acorner $bench]} {
            file copy $d [file join $root $rel]
        } else {
            file link -symbolic [file join $root $rel] $d
        }
    }
    return [list $root [file join $root $::ablock $::aview $::acorner $bench]]
}

# Each raw file and the rows that read it (spec/amp/rows.tsv: bench and route2; the header of each .cir).
set raws {loopgain/out.raw {gain ugf pm} openloop/out.raw {gain ugf pm} openloop/op.raw {swing_lo swing_hi}
          slew/out.raw {slew_rise slew_fall offset isupply vterm} noise/noise.raw noise noise/ac.raw noise dc/dc.raw psrr}

# The planted raw file's DISAGREE lines: every row that reads it, each naming the file, none of the block's figures
# skipped, and no other figure newly disagreeing (the figures it names that the unplanted run did not disagree with).
proc raw_verdict {out file rows why} {
    set named [llength [lmap r $rows { expr {[regexp -line "^DISAGREE $::ablock $::aview $::acorner $r: .*$why" $out] ? $r : [continue]} }]]
    list [expr {$named == [llength $rows]}] [regexp -line "^skip     $::ablock " $out] [lmap k [newly $out] { expr {$k in [keys {*}$rows] ? [continue] : $k} }]
}

foreach {file rows} $raws {
    set tag [string map {/ - .raw ""} $file]
    lassign [split $file /] be fname
    test amp-recheck-raw-removed-$tag "a deliberate test bug: $file removed from a copy of the run fails the rows that read it ($rows), not skipped" {
        lassign [amp_runs raw-removed-$tag $be] root run
        file delete [file join $run $fname]
        lassign [amp_recheck $aresults $root] rc out
        list $rc {*}[raw_verdict $out $file $rows "no raw file \\S+/$fname"]
    } {1 1 0 {}}
    test amp-recheck-raw-garbled-$tag "a deliberate test bug: the data of $file overwritten by bytes that read as no number fails the rows that read it ($rows)" {
        lassign [amp_runs raw-garbled-$tag $be] root run
        set f [file join $run $fname]
        set fh [open $f rb]
        set data [read $fh]
        close $fh
        set at [expr {[string first "Binary:\n" $data] + 8}]
        set fh [open $f wb]
        puts -nonewline $fh "[string range $data 0 [expr {$at - 1}]][string repeat \xff [expr {[string length $data] - $at}]]"
        close $fh
        lassign [amp_recheck $aresults $root] rc out
        list $rc {*}[raw_verdict $out $file $rows "$fname: \\d+ values are not finite numbers \\(garbled\\)"]
    } {1 1 0 {}}
    test amp-recheck-raw-truncated-$tag "a deliberate test bug: $file cut short by 16 bytes fails the rows that read it ($rows)" {
        lassign [amp_runs raw-truncated-$tag $be] root run
        set f [file join $run $fname]
        set fh [open $f rb]
        set data [read $fh]
        close $fh
        set fh [open $f wb]
        puts -nonewline $fh [string range $data 0 end-16]
        close $fh
        lassign [amp_recheck $aresults $root] rc out
        list $rc {*}[raw_verdict $out $file $rows "$fname: \\d+ bytes of data, its header announces"]
    } {1 1 0 {}}
}

# --- The second simulations: follower and olsweep (spec/amp/rows.tsv route2) ----------------------------------
#
# Each planted copy below holds many plants, each at a figure (corner and row) of its own, and runs recheck once; a
# test reads its own figures' lines. The five fet corners are the corners that measure every row.

set r2rows {swing_lo swing_hi slew_rise slew_fall noise psrr vterm}
set fet5 [lmap c $acorners { expr {[spec::corner_rows $ablock $c] eq [dict get [spec::block $ablock] rows] ? $c : [continue]} }]
if {[llength $fet5] < 5} { error "amp_recheck.test: [llength $fet5] corners measure every row of $ablock, not five" }
# Each row's worst point of the grid: the corner that measures it and not every row (spec/amp/corners.tsv `rows`).
proc worst_point {row} {
    foreach c $::acorners { if {$c ni $::fet5 && $row in [spec::corner_rows $::ablock $c]} { return $c } }
    error "amp_recheck.test: no worst point of $row among the corners"
}
# The tolerance of each second simulation, as checker/amp.py holds it (ROUTE2_TOL): row -> {abs|rel tol}.
lassign [run_child [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}] -c \
    "import sys; sys.path.insert(0, sys.argv\[1\]); import amp; print(' '.join(f'{r} {k} {t!r}' for r, (k, t) in amp.ROUTE2_TOL.items()))" \
    [kit::path checker]] tol_rc tol_out
if {$tol_rc} { error "amp_recheck.test: cannot read checker/amp.py's ROUTE2_TOL: $tol_out" }
set r2tol {}
foreach {r k t} $tol_out { dict set r2tol $r [list $k $t] }
# The second simulation's figure of ROW at VIEW CORNER, as numpy's line of the unplanted run prints it (six digits).
proc r2_value {view corner row} {
    set l [amp_line $::base "$::ablock $view $corner $row"]
    if {![regexp {; second simulation \(([a-z0-9_]+)\) (\S+) } $l -> be v]} { error "amp_recheck.test: no second simulation in `$l`" }
    return $v
}
proc r2_bench {row} { dict get [spec::row $row] route2 }
# A figure at SIDE (+1 or -1) times K of the tolerance from the second simulation's figure.
proc r2_edge {corner row side k} {
    lassign [dict get $::r2tol $row] kind tol
    set v [r2_value $::aview $corner $row]
    expr {$kind eq "abs" ? $v + $side * $k * $tol : $v * (1 + $side * $k * $tol)}
}
# A planted copy of the figures: each {corner row script} of CHANGES on the block's schematic (`value` the figure).
proc amp_planted {name bug changes} {
    set out {}
    foreach r $::arows {
        foreach {corner row script} $changes {
            if {[amp_key $r $::aview $corner $row]} {
                set value [dict get $r value]
                dict set r value [eval $script]
            }
        }
        lappend out $r
    }
    amp_results $name $out $bug
}
proc key_at {corner row} { list $::ablock $::aview $corner $row }
proc r2_caught {out corner row} {
    regexp -line "^DISAGREE $::ablock $::aview $corner $row: .*: the kit's figure does not agree with the second simulation \\([r2_bench $row]\\)" $out
}
proc agreed_at {out corner row} { string match "agree *" [amp_line $out "$::ablock $::aview $corner $row"] }

test amp-recheck-route2-every-row {every row of the family has a second simulation, a bench of its own (spec/amp/rows.tsv route2), and numpy's line of every figure of those rows names it and agrees, at every corner and on the ideal} {
    set p {}
    foreach row [dict get [spec::block $ablock] rows] {
        set be [dict get [spec::row $row] route2]
        if {$be in {- {}} || $be eq [dict get [spec::row $row] bench]} { lappend p "$row: route2 `$be`" }
    }
    set n 0
    foreach row $r2rows {
        foreach {view corners} [list $aview $acorners ideal nom] {
            foreach c $corners {
                if {$view ne "ideal" && $row ni [spec::corner_rows $ablock $c]} continue
                set l [amp_line $base "$ablock $view $c $row"]
                incr n
                if {![string match "agree *" $l] || ![string match "*second simulation ([r2_bench $row])*" $l]} { lappend p "$view $c $row: $l" }
            }
        }
    }
    list $n $p
} [list [expr {7 * (5 + 1 + 1)}] {}]

# --- Just inside and just past each second simulation's tolerance, both sides --------------------------------
# Past (1.02 x the tolerance) at the first two fet corners, + then -; inside (0.98 x) at the next two.
set edge_plan {}
foreach row $r2rows {
    foreach {c side k} [list [lindex $fet5 0] 1 1.02 [lindex $fet5 1] -1 1.02 [lindex $fet5 2] 1 0.98 [lindex $fet5 3] -1 0.98] {
        lappend edge_plan $c $row [list expr [r2_edge $c $row $side $k]]
    }
}
set f [amp_planted route2-edges "each second simulation's figure moved 1.02 and 0.98 of its tolerance either way" $edge_plan]
lassign [amp_recheck $f $aruns] edges_rc edges_out
foreach row $r2rows {
    test amp-recheck-route2-edge-$row "a deliberate test bug: $row 1.02 x the second simulation's tolerance above and below its figure fails, named by it; 0.98 x either way passes" {
        set past [list [lindex $fet5 0] [lindex $fet5 1]]
        set inside [list [lindex $fet5 2] [lindex $fet5 3]]
        list $edges_rc [lmap c $past { r2_caught $edges_out $c $row }] [lmap c $inside { agreed_at $edges_out $c $row }] \
            [lsort [lmap k [newly $edges_out] { expr {[lindex $k 3] eq $row ? $k : [continue]} }]] 
    } [list 1 {1 1} {1 1} [lsort [list [key_at [lindex $fet5 0] $row] [key_at [lindex $fet5 1] $row]]]]
}

# --- A factor of 2, a swapped edge or sign, and the best corner's figure at the worst point -----------------------
# 2x at the second fet corner, the sign at the third, the swaps at the fourth, min for max at each row's worst point.
set c2 [lindex $fet5 1]
set cs [lindex $fet5 2]
set cw [lindex $fet5 3]
set fault_plan {}
set fault_keys {}
foreach row $r2rows {
    lappend fault_plan $c2 $row [expr {$row eq "psrr" ? {expr {$value + 20 * log10(2)}} : {expr {2 * $value}}}]
    lappend fault_keys [key_at $c2 $row]
    if {$row ni {swing_lo swing_hi}} { lappend fault_plan $cs $row {expr {-$value}}; lappend fault_keys [key_at $cs $row] }
}
foreach {a b} {swing_lo swing_hi slew_rise slew_fall} {
    lappend fault_plan $cw $a [list set _ [amp_value $aview $cw $b]] $cw $b [list set _ [amp_value $aview $cw $a]]
    lappend fault_keys [key_at $cw $a] [key_at $cw $b]
}
set best {}
foreach row $r2rows {
    set all [lmap c $acorners { expr {$row in [spec::corner_rows $ablock $c] ? [amp_value $aview $c $row] : [continue]} }]
    dict set best $row [expr {[dict get [spec::row $row] sense] eq "max" ? [tcl::mathfunc::min {*}$all] : [tcl::mathfunc::max {*}$all]}]
    lappend fault_plan [worst_point $row] $row [list expr [dict get $best $row]]
    lappend fault_keys [key_at [worst_point $row] $row]
}
set f [amp_planted route2-faults "a factor of 2, the sign, rise for fall and lo for hi, the best corner's figure at the worst point" $fault_plan]
lassign [amp_recheck $f $aruns] faults_rc faults_out

test amp-recheck-route2-faults-only {the planted copy of the faults below disagrees with the planted figures alone} {
    list $faults_rc [expr {[newly $faults_out] eq [lsort $fault_keys]}]
} {1 1}
foreach row $r2rows {
    test amp-recheck-route2-double-$row "a deliberate test bug: $row [expr {$row eq {psrr} ? {2x in linear terms (+6.02 dB)} : {2x}}] is caught by its second simulation, named" {
        list [agreed $row] [r2_caught $faults_out $c2 $row]
    } {1 1}
    if {$row ni {swing_lo swing_hi}} {
        test amp-recheck-route2-sign-$row "a deliberate test bug: $row with its sign turned[expr {$row eq {psrr} ? { (a gain in dB for a rejection)} : {}}] is caught by its second simulation, named" {
            r2_caught $faults_out $cs $row
        } 1
    }
    test amp-recheck-route2-minmax-$row "a deliberate test bug: $row at its worst point of the grid replaced by the best of its corners ([expr {[dict get [spec::row $row] sense] eq {max} ? {the least: a max row's worst is its highest} : {the largest: a min row's worst is its lowest}}]) is caught by its second simulation, named" {
        list [expr {[dict get $best $row] != [amp_value $aview [worst_point $row] $row]}] [r2_caught $faults_out [worst_point $row] $row]
    } {1 1}
}
foreach {a b} {swing_lo swing_hi slew_rise slew_fall} {
    test amp-recheck-route2-swap-$a "a deliberate test bug: $a and $b swapped are caught by their second simulation, both named" {
        list [r2_caught $faults_out $cw $a] [r2_caught $faults_out $cw $b]
    } {1 1}
}

# --- The second simulations' raw files removed, garbled, cut short -------------------------------------------------
# A runs tree whose folders link to the build's, except each {corner bench} of PLANTS, copied to be planted.
proc amp_runs_at {name plants} {
    set root [file join [scratch amp-recheck-$name] runs]
    set copy [lmap {c be} $plants { file join $::ablock $::aview $c $be }]
    foreach d [glob [file join $::aruns $::ablock * * *]] {
        if {![file isdirectory $d]} continue
        set rel [string range $d [string length $::aruns]+1 end]
        file mkdir [file dirname [file join $root $rel]]
        if {$rel in $copy} { file copy $d [file join $root $rel] } else { file link -symbolic [file join $root $rel] $d }
    }
    return $root
}
# Each raw file of the second simulations, the corner it is planted at and the rows that read it.
set r2raws [list follower/out.raw [lindex $fet5 0] {slew_rise slew_fall vterm} follower/tf.raw [lindex $fet5 1] psrr \
    follower/op.raw [lindex $fet5 2] psrr olsweep/swing.raw [lindex $fet5 3] {swing_lo swing_hi} olsweep/noise.raw [lindex $fet5 4] noise]
proc raw_plant {kind f} {
    switch -- $kind {
        removed { file delete $f }
        garbled {
            set fh [open $f rb]; set data [read $fh]; close $fh
            set at [expr {[string first "Binary:\n" $data] + 8}]
            set fh [open $f wb]
            puts -nonewline $fh "[string range $data 0 [expr {$at - 1}]][string repeat \xff [expr {[string length $data] - $at}]]"
            close $fh
        }
        truncated {
            set fh [open $f rb]; set data [read $fh]; close $fh
            set fh [open $f wb]; puts -nonewline $fh [string range $data 0 end-16]; close $fh
        }
    }
}
foreach {kind why} {removed {no raw file \S+/@F@} garbled {@F@: \d+ values are not finite numbers \(garbled\)} truncated {@F@: \d+ bytes of data, its header announces}} {
    set plants {}
    foreach {file c rows} $r2raws { lappend plants $c [lindex [split $file /] 0] }
    set root [amp_runs_at route2-raw-$kind $plants]
    set keys {}
    foreach {file c rows} $r2raws {
        lassign [split $file /] be fname
        raw_plant $kind [file join $root $ablock $aview $c $be $fname]
        foreach r $rows { lappend keys [key_at $c $r] }
    }
    lassign [amp_recheck $aresults $root] rc out
    set rawout($kind) [list $rc $out [lsort $keys]]
    foreach {file c rows} $r2raws {
        set tag [string map {/ - .raw ""} $file]
        set fname [lindex [split $file /] 1]
        test amp-recheck-route2-raw-$kind-$tag "a deliberate test bug: the second simulation's $file [expr {$kind eq {removed} ? {removed} : $kind eq {garbled} ? {overwritten by bytes that read as no number} : {cut short by 16 bytes}}] fails the rows that read it ($rows), named, none skipped" {
            lassign $rawout($kind) rc out keys
            list $rc [lmap r $rows { regexp -line "^DISAGREE $ablock $aview $c $r: .*[string map [list @F@ $fname] $why]" $out }] \
                [regexp -line "^skip     $ablock " $out] [expr {[newly $out] eq $keys}]
        } [list 1 [lrepeat [llength $rows] 1] 0 1]
    }
}

# --- A second simulation that cannot be read honestly ----------------------------------------------------------
# Each plant at a row's worst point of the grid, one runs tree and one recheck: the olsweep deck at another
# temperature (noise), the follower's .tf at an operating point off Vcm (psrr: op.raw's INP set to step_lo), the
# olsweep sweep's loop not closed at DC (swing_hi: swing.raw's v(inn) 1 mV off at every point), the follower's run
# folder absent (vterm).
# VAR of a real binary raw file F rewritten: each value x by the Tcl expression SCRIPT of x.
proc raw_edit {f var script} {
    set fh [open $f rb]; set data [read $fh]; close $fh
    set at [expr {[string first "Binary:\n" $data] + 8}]
    set head [string range $data 0 [expr {$at - 1}]]
    regexp -line {^No. Variables:\s*(\d+)} $head -> nv
    set names [regexp -all -inline -line {^\t\d+\t(\S+)\t} $head]
    set col [lsearch -exact [lmap {- n} $names { set n }] $var]
    if {$col < 0} { error "raw_edit: no $var in $f" }
    binary scan [string range $data $at end] q* vals
    for {set i $col} {$i < [llength $vals]} {incr i $nv} { set x [lindex $vals $i]; lset vals $i [expr $script] }
    set fh [open $f wb]; puts -nonewline $fh "$head[binary format q* $vals]"; close $fh
}
set deckplan [list noise [worst_point noise] olsweep psrr [worst_point psrr] follower swing_hi [worst_point swing_hi] olsweep vterm [worst_point vterm] follower]
set root [amp_runs_at route2-decks [concat {*}[lmap {row c be} $deckplan { list $c $be }]]]
set dk [dict create]
foreach {row c be} $deckplan { dict set dk $row [file join $root $ablock $aview $c $be] }
set f [file join [dict get $dk noise] deck.cir]
kit::spit $f [regsub -line {^\.temp\s+\S+$} [kit::slurp $f] ".temp 27"]
raw_edit [file join [dict get $dk psrr] op.raw] v(inp) [spec::cond step_lo $ablock]
raw_edit [file join [dict get $dk swing_hi] swing.raw] v(inn) {$x + 1e-3}
file delete -force [dict get $dk vterm]
lassign [amp_recheck $aresults $root] decks_rc decks_out
foreach {row why} [list noise {olsweep/deck\.cir runs at \.temp 27(\.0)?, the corner's temperature is 125 C} \
                        psrr "follower/op\\.raw: the \\.tf's operating point has INP at 0\\.65 V, not Vcm 0\\.9 V" \
                        swing_hi {olsweep/swing\.raw: OUT - INN is not the sweep's shift \(0\.001 V off\): the loop is not closed at DC} \
                        vterm {^DISAGREE missing: \S+ \S+ \S+ vterm \(in results\.tsv, but no \S+/follower\)}] {
    test amp-recheck-route2-unread-$row "a deliberate test bug: $row's second simulation [dict get {noise {run at another temperature} psrr {linearized off Vcm (op.raw's INP at step_lo)} swing_hi {with its loop open at DC (v(inn) 1 mV off)} vterm {absent (its run folder removed)}} $row] fails the figure, named, and no other" {
        set c [worst_point $row]
        list $decks_rc [expr {$row eq "vterm" ? [regexp -line $why $decks_out] : [regexp -line "^DISAGREE $ablock $aview $c $row: .*$why" $decks_out]}] \
            [expr {[key_at $c $row] in [newly $decks_out] || $row eq "vterm"}]
    } {1 1 1}
}
test amp-recheck-route2-unread-only {the planted runs tree of the four cases above disagrees with their four figures alone} {
    list [lsort [concat [newly $decks_out] [lmap l [split $decks_out \n] { expr {[regexp {^DISAGREE missing: (\S+ \S+ \S+ \S+) } $l -> k] ? $k : [continue]} }]]] 
} [list [lsort [lmap {row c be} $deckplan { key_at $c $row }]]]

# A second simulation dropped from the specification (route2 `-` for psrr and noise in a copy of spec/): numpy
# refuses every figure of those rows, at every corner and on the ideal, naming the bench it lacks; no other figure
# moves.
test amp-recheck-route2-dropped {a deliberate test bug: psrr's and noise's second simulations taken out of a copy of spec/amp/rows.tsv fail every figure of the two rows, naming the missing bench} {
    set d [spec_with amp-route2-dropped amp/rows.tsv [list "\tdc\tfollower\tDC power" "\tdc\t-\tDC power" "\tnoise\tolsweep\tinput-referred" "\tnoise\t-\tinput-referred"]]
    lassign [recheck --results $aresults --runs $aruns --blocks [join $ablocks] --spec $d] rc out
    set p {}
    set n 0
    foreach {row be} {psrr follower noise olsweep} {
        foreach {view corners} [list $aview $acorners ideal nom] {
            foreach c $corners {
                if {$view ne "ideal" && $row ni [spec::corner_rows $ablock $c]} continue
                incr n
                if {![regexp -line "^DISAGREE $ablock $view $c $row: .*no second simulation \\($be\\) to read" $out]} { lappend p "$view $c $row" }
            }
        }
    }
    set others [lmap l [split $out \n] { expr {[regexp {^DISAGREE \S+ \S+ \S+ (\S+):} $l -> r] && $r ni {psrr noise} ? $l : [continue]} }]
    list $rc $n $p $others
} {1 14 {} {}}

# amp_recheck.test: numpy's second reading of the amplifier family (checker/amp.py, through checker/recheck.py)
# agrees with every figure of an amplifier's runs in the build, and disagrees, naming the figure, when one is off
# by a factor of 2 (gain in linear terms, ugf, slew_rise, noise, isupply), when rise and fall or the swing's low
# and high edges are swapped, when a worst is taken as the best (pm as the largest of the corners', vterm as the
# least stressed device), when a figure is given twice, and when a raw file is removed, garbled or truncated.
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
        [regexp -line "^agree    $ablock ideal nom psrr: .*\\(both past 200 dB: no path from VDD, past the solver's floor\\)$" $base] \
        [regexp -line "^agree    $ablock ideal nom noise: .*\\(all under the floor: no noise\\)$" $base] \
        [regexp -line "^agree    $ablock ideal nom swing_hi: .*never falls 6 dB: the curve's end\\)$" $base]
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

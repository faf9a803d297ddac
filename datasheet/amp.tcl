# amp.tcl: the datasheet form of the amplifiers (spec/families.tsv, family amp), sourced once by kit/datasheet.tcl
# (ds::form) the first time a block of the family comes. For a block it writes BUILD/datasheet/<block>.md and, in
# BUILD/datasheet/<block>/, its plots (PNG, gnuplot: datasheet/amp_*.gp), each beside the data file it was drawn
# from, and figures.tsv, every figure the datasheet states. Nothing is typed in: the figures come from
# BUILD/report/results.tsv, the runs' waveforms and samples, the schematic, BUILD/report/mc.tsv and the design's
# hand table (below).
#
#   block BLOCK LINES             the datasheet (kit/datasheet.tcl's contract): {md plots status}
#   compare ROOT BLOCK LINES TOL  a committed datasheet against this run (tests/datasheet.test): the problems
#   figures BLOCK LINES           the block's figures, one a view, corner and row: the one its row's own bench wrote
#   verdict BLOCK LINES MC        {ok misses}: signed off only when every row passes at every corner of the run and
#                                 the Monte Carlo rows pass
#   hand_read PATH BLOCK          the hand table, checked line by line
#   mc BLOCK                      the Monte Carlo of BLOCK in BUILD/report/mc.tsv, summed
#
# The hand table: cells/<block>.hand.tsv, beside the schematic, shipped by the design with its hand analysis.
# Tab-separated, `#` comment lines, the header `# row<TAB>hand<TAB>unit<TAB>how`; one line a row of the block
# (spec/<family>/rows.tsv), each row at most once:
#   row   a row of the block
#   hand  the hand figure, a plain number in SI units (70, 12e6, 5e-3)
#   unit  the row's unit as spec/<family>/rows.tsv gives it (dB, Hz, deg, V, V/s, V/rtHz, A)
#   how   how it was reckoned, in words (the formula and the numbers put into it)
# The datasheet sets each hand figure beside the simulated one of the first view at the typical corner and their
# ratio (simulated / hand; for a dB row the difference in dB and the ratio of the gains).

namespace eval ds::family::amp {
    # The pins of an amplifier in words: {direction what level}; a level names conditions of
    # spec/<family>/conditions.tsv in braces, filled from there.
    variable pins {
        VDD   {supply "positive supply; the bench's bias source into IBIAS is fed from it (counted in the supply current)" "{vdd}"}
        VSS   {supply "ground" "0 V"}
        INP   {input "non-inverting input" "{vcm} (Vcm); the slew bench steps it {step_lo} to {step_hi}"}
        INN   {input "inverting input: tied to OUT in the closed-loop benches (loopgain, slew, noise, dc)" "follows OUT"}
        OUT   {output "output, loaded by cload in every bench" "{vcm} at rest, load {cload}"}
        IBIAS {input "bias current input: the bench sources ibias from VDD into it" "{ibias} from VDD"}
    }
    # The datasheet's name for each row (words only; limits and figures come from spec/ and the run).
    variable titles {
        gain "open-loop DC gain" ugf "unity-gain frequency" pm "phase margin" swing_lo "output swing, low end"
        swing_hi "output swing, high end" slew_rise "slew rate, rising" slew_fall "slew rate, falling"
        noise "input-referred noise density" offset "input offset" psrr "DC supply rejection" isupply "supply current"
        vterm "device stress, largest terminal voltage"
    }
    variable hand_header {row hand unit how}
    # The signed offset a dc run writes in the note of its offset line (benches/dc.tcl), as ngspice prints it: six or seven
    # significant digits, so its magnitude is held to the row's figure within 1e-5 of it.
    variable signed_re {^OUT - INP = (\S+)$}
}

# ---- the figures -------------------------------------------------------------------------------------

proc ds::family::amp::title {row} {
    variable titles
    expr {[dict exists $titles $row] ? [dict get $titles $row] : $row}
}

# The typical corner of BLOCK's run: tt when the run covers it, else its first corner.
proc ds::family::amp::typ {block} {
    set c [spec::corner_names $block]
    expr {"tt" in $c ? "tt" : [lindex $c 0]}
}

# The block's figures of the results LINES, one a view, corner and row: the one its row's own bench (spec/<family>/
# rows.tsv `bench`) wrote. A bench may give a second route's figure of another bench's row (slew's settled offset and
# supply current); results.tsv then holds two lines of one row, and the row's is the one its own bench's result.tsv
# holds.
proc ds::family::amp::figures {block lines} {
    set groups {}
    foreach l [ds::of_block $lines $block] { dict lappend groups [list [dict get $l view] [dict get $l corner] [dict get $l row]] $l }
    set out {}
    dict for {key ls} $groups {
        if {[llength $ls] == 1} { lappend out [lindex $ls 0]; continue }
        lassign $key view corner row
        set be [dict get [spec::row $row] bench]
        set f [file join [bench::dir $block $view $corner $be] result.tsv]
        if {![file readable $f]} { kit::die "datasheet: results.tsv holds [llength $ls] figures of $block $view $corner $row and its bench's [kit::rel $f] is not there to say which is the row's" }
        set own {}
        foreach x [kit::read_tsv $f] { if {[dict get $x row] eq $row} { set own [dict get $x value] } }
        set pick [lmap l $ls { expr {$own ne "" && [dict get $l value] == $own ? $l : [continue]} }]
        if {![llength $pick]} { kit::die "datasheet: none of the [llength $ls] figures of $block $view $corner $row in results.tsv is the one its bench $be wrote ([kit::rel $f]): results.tsv is not of these runs (run make results)" }
        lappend out [lindex $pick 0]
    }
    return $out
}

# The kit's own (kit/datasheet.tcl): ds::worst_corner.
proc ds::family::amp::worst {args} { ds::worst_corner {*}$args }

# The kit's own (kit/datasheet.tcl): ds::worst_of_views.
proc ds::family::amp::worst_of_views {args} { ds::worst_of_views {*}$args }

# The kit's own (kit/datasheet.tcl): ds::corner_misses.
proc ds::family::amp::misses {args} { ds::corner_misses {*}$args }

# The first table: each row's limit, the ideal's figure, min / typical / max over the run's corners on each view,
# the worst view and corner (ds::family::amp::worst_of_views: the worst figure over every view), its margin against
# the limit, and the verdict.
proc ds::family::amp::glance {block lines} {
    set views [spec::block_views $block]
    set typ [ds::family::amp::typ $block]
    set head [list row "limit (mission)" ideal]
    foreach v $views { lappend head "$v min / $typ / max" }
    lappend head "worst view and corner" "margin (worst view and corner)" verdict
    set md "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach row [dict get [spec::block $block] rows] {
        set r [spec::row $row]
        set unit [dict get $r unit]
        set sense [dict get $r sense]
        set lim [dict get $r limit]
        set limtxt "$sense [report::fmt $lim $unit] (mission [report::fmt [dict get $r mission] $unit])"
        if {[dict get $r kind] eq "stretch"} { append limtxt ", stretch" }
        set id [report::find $lines $block ideal nom $row]
        set cells [list "$row: [ds::family::amp::title $row]" $limtxt [expr {[llength $id] ? [report::fmt [dict get $id value] $unit $row] : "-"}]]
        foreach v $views {
            set vals [lmap c [spec::corner_names $block] {
                set l [report::find $lines $block $v $c $row]
                expr {[llength $l] && [string is double -strict [dict get $l value]] ? [dict get $l value] : [continue]}
            }]
            set tl [report::find $lines $block $v $typ $row]
            lappend cells [expr {[llength $vals] ? "[report::fmt [tcl::mathfunc::min {*}$vals] $unit $row] / [expr {[llength $tl] ? [report::fmt [dict get $tl value] $unit $row] : "-"}] / [report::fmt [tcl::mathfunc::max {*}$vals] $unit $row]" : "missing"}]
        }
        set w [ds::family::amp::worst_of_views $lines $block $views $row]
        if {[llength $w] && [string is double -strict $lim]} {
            lappend cells "[lindex $w 0] [lindex $w 1] ([report::fmt [lindex $w 2] $unit $row])" [lindex [report::gap $lim [lindex $w 2] $unit $sense] 1]
        } else { lappend cells - - }
        set parts {}
        foreach v $views {
            lassign [ds::family::amp::misses $lines $block $v $row] miss gone
            set pre [expr {[llength $views] > 1 ? "$v " : ""}]
            if {[llength $miss]} { lappend parts "${pre}misses at [join $miss {, }]" }
            if {[llength $gone]} { lappend parts "${pre}missing at [join $gone {, }]" }
        }
        lappend cells [expr {![string is double -strict $lim] ? "- (no limit)" : ([llength $parts] ? [join $parts {; }] : "pass")}]
        append md "| [join $cells { | }] |\n"
    }
    return $md
}

# ---- the verdict -------------------------------------------------------------------------------------

# {ok misses}: ok when every row of BLOCK passes at every corner the run covered on each view and the Monte Carlo
# rows (spec/<family>/mc.tsv `rows`) pass; MISSES names what does not, one text each. MC: ds::family::amp::mc's.
proc ds::family::amp::verdict {block lines mc} {
    set out {}
    foreach row [dict get [spec::block $block] rows] {
        foreach v [spec::block_views $block] {
            lassign [ds::family::amp::misses $lines $block $v $row] miss gone
            set pre [expr {[llength [spec::block_views $block]] > 1 ? "$v " : ""}]
            if {[llength $miss]} { lappend out "$row ${pre}at [join $miss {, }]" }
            if {[llength $gone]} { lappend out "$row ${pre}not measured at [join $gone {, }]" }
        }
    }
    set want [ds::family::amp::mc_rows $block]
    if {![llength [dict get $mc groups]]} {
        lappend out "the Monte Carlo rows ([join $want {, }]): not run (make BLOCK=$block mc)"
    } else {
        set have [lsort -unique [lmap g [dict get $mc groups] { dict get $g row }]]
        foreach row $want { if {$row ni $have} { lappend out "Monte Carlo $row: not in [kit::rel [kit::bpath report mc.tsv]]" } }
        foreach g [dict get $mc groups] {
            if {[dict get $g verdict] ne "pass"} { lappend out "Monte Carlo [dict get $g row] ([dict get $g view] [dict get $g corner]): [dict get $g verdict]" }
        }
    }
    list [expr {![llength $out]}] $out
}

# The verdict's line of the datasheet: {markdown ok}.
proc ds::family::amp::verdict_md {block lines mc} {
    lassign [ds::family::amp::verdict $block $lines $mc] ok misses
    set status [expr {$ok ? "signed off" : "NOT signed off"}]
    list "Verdict: **$status**[expr {$ok ? ": every row meets its limit at every corner of this run ([join [spec::corner_names $block] {, }]) and the Monte Carlo rows meet theirs." : ". Not met: [join $misses {; }]."}]" $ok
}

# ---- the hand table ----------------------------------------------------------------------------------

# The hand table PATH of BLOCK, checked: {row {hand unit how line}} for each of its lines. A line that does not
# read is refused in one line naming the file and the line.
proc ds::family::amp::hand_read {path block} {
    variable hand_header
    set rel [kit::rel $path]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set rows [dict get [spec::block $block] rows]
    set header {}
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[string first \t $line] >= 0} {
                set header [lmap h [split [string trim [string range $line 1 end]] \t] { string trim $h }]
                if {$header ne $hand_header} { kit::die "datasheet: $rel:$n: the header names [join $header {, }], not [join $hand_header {, }] (tab-separated)" }
            }
            continue
        }
        if {![llength $header]} { kit::die "datasheet: $rel:$n: no header line `# [join $hand_header <TAB>]` before the first row" }
        set f [lmap x [split $line \t] { string trim $x }]
        if {[llength $f] != 4} { kit::die "datasheet: $rel:$n: [llength $f] fields where the header ([join $hand_header {, }]) has 4[kit::tab_hint $line 4]" }
        lassign $f row hand unit how
        if {$row ni $rows} { kit::die "datasheet: $rel:$n: `$row` is not a row of $block ([join $rows {, }])" }
        if {[dict exists $out $row]} { kit::die "datasheet: $rel:$n: row $row given twice (first on line [lindex [dict get $out $row] 3])" }
        if {![string is double -strict $hand]} { kit::die "datasheet: $rel:$n: the hand figure of $row `$hand` is not a number" }
        set want [dict get [spec::row $row] unit]
        if {$unit ne $want} { kit::die "datasheet: $rel:$n: the unit of $row is `$unit`, the row's is `$want`" }
        if {$how eq "" || $how eq "-"} { kit::die "datasheet: $rel:$n: row $row says not how its figure was reckoned" }
        dict set out $row [list $hand $unit $how $n]
    }
    return $out
}

# The section: each hand figure beside the simulated one (first view, typical corner) and their ratio. HAND is
# hand_read's (or {} with WHY when there is no table). Returns the markdown.
proc ds::family::amp::hand_md {block lines hand path} {
    set md "## Hand analysis against simulation\n\n"
    if {$path eq ""} {
        return "$md[string trim $hand]\n"
    }
    set view [lindex [spec::block_views $block] 0]
    set typ [ds::family::amp::typ $block]
    append md "From [kit::rel $path] (the design's hand table: row, hand figure, unit, how it was reckoned; datasheet/amp.tcl\
        describes the format), each hand figure beside the simulated one on $view at $typ and their ratio, simulated / hand\
        (a dB row: the difference, and the ratio of the gains it stands for).\n\n"
    append md "| row | hand | how it was reckoned | simulated ($view, $typ) | simulated / hand |\n|---|---|---|---|---|\n"
    dict for {row x} $hand {
        lassign $x h unit how
        set l [report::find $lines $block $view $typ $row]
        set s [expr {[llength $l] ? [dict get $l value] : "-"}]
        if {![string is double -strict $s]} {
            set ratio "- (no simulated figure)"
        } elseif {$unit eq "dB"} {
            set ratio "[format %+.2f [expr {$s - $h}]] dB (x[format %.3g [expr {10 ** (($s - $h) / 20.0)}]])"
        } elseif {$h == 0} {
            set ratio "- (hand figure 0)"
        } else {
            set ratio "x[format %.3g [expr {double($s) / $h}]]"
        }
        append md "| $row: [ds::family::amp::title $row] | [report::fmt $h $unit] | [string map {| /} $how] | [report::fmt $s $unit $row] | $ratio |\n"
    }
    set none [lmap r [dict get [spec::block $block] rows] { expr {[dict exists $hand $r] ? [continue] : $r} }]
    if {[llength $none]} { append md "\nNo hand figure of: [join $none {, }].\n" }
    return $md
}

# ---- the Monte Carlo ---------------------------------------------------------------------------------

# The rows the family's Monte Carlo draws (spec/<family>/mc.tsv `rows`).
proc ds::family::amp::mc_rows {block} {
    # Read under the block's family, then give the Monte Carlo back the family it had.
    set keep $::mc::fam
    mc::for_block $block
    try { set rows [mc::setting rows] } finally {
        if {$::mc::fam ne $keep} { set ::mc::fam $keep; unset -nocomplain ::mc::settings }
    }
    return $rows
}

# The Monte Carlo of BLOCK in BUILD/report/mc.tsv (kit/mc.tcl's lines): dict path, groups (one a view, corner and
# row: row view corner n pass yield lower mean sigma min max unit limit sense verdict, offset: signed spread, the
# signed draws) . A row passes over mismatch when every draw meets its limit; offset when |mean| + 3 sigma of its
# signed draws (the note `OUT - INP = <signed>` of each draw, benches/dc.tcl) does.
proc ds::family::amp::mc {block {path {}}} {
    variable signed_re
    if {$path eq ""} { set path [kit::bpath report mc.tsv] }
    set mine [lmap l [mc::read_lines $path] { expr {[dict get $l block] eq $block ? $l : [continue]} }]
    set by {}
    foreach l $mine { dict lappend by [list [dict get $l view] [dict get $l corner] [dict get $l row]] $l }
    set groups {}
    foreach key [lsort [dict keys $by]] {
        lassign $key view corner row
        set ls [dict get $by $key]
        set r [spec::row $row]
        set vals [lmap l $ls { dict get $l value }]
        set n [llength $vals]
        set pass [llength [lmap v $vals { expr {[spec::verdict $row $v] eq "pass" ? 1 : [continue]} }]]
        set mean [expr {[tcl::mathop::+ 0.0 {*}$vals] / $n}]
        set sigma [expr {$n > 1 ? sqrt([tcl::mathop::+ 0.0 {*}[lmap v $vals { expr {($v - $mean) ** 2} }]] / ($n - 1)) : 0.0}]
        set g [dict create row $row view $view corner $corner n $n pass $pass yield [expr {double($pass) / $n}] \
            lower [ds::yield_lower $pass $n] mean $mean sigma $sigma min [tcl::mathfunc::min {*}$vals] max [tcl::mathfunc::max {*}$vals] \
            unit [dict get $r unit] limit [dict get $r limit] sense [dict get $r sense] signed {} spread -]
        if {$row eq "offset"} {
            set s {}
            foreach l $ls {
                if {![regexp $signed_re [dict get $l note] -> x] || ![string is double -strict $x]} {
                    kit::die "datasheet: [kit::rel $path]: offset draw [dict get $l draw] (seed [dict get $l seed]) of $block $view $corner has no signed offset in its note (`OUT - INP = <signed>`, benches/dc.tcl), it says `[dict get $l note]`: run make BLOCK=$block mc again"
                }
                if {abs(abs($x) - [dict get $l value]) > 1e-12 + 1e-5 * abs($x)} {
                    kit::die "datasheet: [kit::rel $path]: offset draw [dict get $l draw] of $block $view $corner: its note's signed offset $x is not its figure [dict get $l value]"
                }
                lappend s $x
            }
            set sm [expr {[tcl::mathop::+ 0.0 {*}$s] / $n}]
            set ss [expr {$n > 1 ? sqrt([tcl::mathop::+ 0.0 {*}[lmap v $s { expr {($v - $sm) ** 2} }]] / ($n - 1)) : 0.0}]
            dict set g signed $s
            dict set g smean $sm
            dict set g ssigma $ss
            dict set g spread [expr {abs($sm) + 3 * $ss}]
            dict set g verdict [expr {[spec::verdict offset [dict get $g spread]] eq "pass" ? "pass" : "misses: abs(mean) + 3 sigma [report::fmt [dict get $g spread] V] over [report::fmt [dict get $r limit] V]"}]
        } else {
            dict set g verdict [expr {$pass == $n ? "pass" : "[expr {$n - $pass}] of $n draws miss"}]
        }
        lappend groups $g
    }
    dict create path $path groups $groups
}

proc ds::family::amp::mc_md {block mc} {
    set md "## Monte Carlo\n\n"
    set path [dict get $mc path]
    if {![llength [dict get $mc groups]]} {
        append md "No Monte Carlo of $block in this run ([kit::rel $path] [expr {[file exists $path] ? "holds no draw of it" : "is not there"}]; make BLOCK=$block mc\
            draws its rows: [join [ds::family::amp::mc_rows $block] {, }]): no figure over mismatch is stated, no histogram drawn, and the block is not signed off.\n"
        return $md
    }
    append md "From [kit::rel $path] (kit/mc.tcl): a draw is a die at the corner named, its devices' mismatch drawn from the corner's\
        Monte Carlo section (spec/[file tail [dict get [spec::family [spec::family_of $block]] dir]]/mc.tsv). Yield: the draws that meet the row's limit; its bound is the\
        one-sided 95% lower confidence bound (Clopper-Pearson). A row passes over mismatch when every draw meets its limit;\
        offset when |mean| + 3 sigma of its signed draws (OUT - INP, the note of each draw's line) meets it.\n\n"
    append md "| row | view | corner | draws | yield | 95% lower bound | mean | sigma | min | max | limit | figure over mismatch | verdict |\n|[string repeat ---| 13]\n"
    foreach g [dict get $mc groups] {
        dict with g {
            set lim "$sense [report::fmt $limit $unit]"
            if {$row eq "offset"} {
                set m "signed [report::fmt $smean V]"; set s [report::fmt $ssigma V]
                set fig "abs(mean) + 3 sigma = [report::fmt $spread V]"
            } else {
                set m [report::fmt $mean $unit]; set s [expr {$unit eq "dB" ? "[format %.2f $sigma] dB" : [report::fmt $sigma $unit]}]
                set fig "worst draw [report::fmt [expr {$sense eq "min" ? $min : $max}] $unit]"
            }
            append md "| $row | $view | $corner | $n | $pass/$n ([format %.1f [expr {100.0 * $yield}]]%) | [format %.1f [expr {100.0 * $lower}]]% | $m | $s\
                | [report::fmt $min $unit] | [report::fmt $max $unit] | $lim | $fig | $verdict |\n"
        }
    }
    return $md
}

# ---- the plots ---------------------------------------------------------------------------------------

proc ds::family::amp::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}] }
proc ds::family::amp::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { return {NaN NaN} }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# The loop gain of a loopgain run (benches/loopgain.cir, Middlebrook's double injection, one copy and two .ac runs)
# from its out.raw: T = (-Tv iy - ix) / ((Tv + 2) ix - iy), Tv = -tv_oa / tv_na (the voltage injection's v(oa),
# v(na)), iy = -i(vz), ix = i(vx) (the current injection's). Returns {freq mag_db
# phase_deg}, the phase continuous from the first point.
proc ds::family::amp::loop_gain {run} {
    set raw [file join $run out.raw]
    set w [ds::raw $raw]
    set f [lmap c [ds::vec $w frequency $raw] { lindex $c 0 }]
    set mag {}; set ph {}
    set prev {}
    foreach oa [ds::vec $w v(tv_oa) $raw] na [ds::vec $w v(tv_na) $raw] iz [ds::vec $w i(vz) $raw] ix [ds::vec $w i(vx) $raw] {
        set iy [lmap x $iz { expr {-$x} }]
        set tv [ds::family::amp::cdiv [lmap x $oa { expr {-$x} }] $na]
        set num [lmap a [ds::family::amp::cmul $tv $iy] b $ix { expr {-$a - $b} }]
        set den [lmap a [ds::family::amp::cmul [list [expr {[lindex $tv 0] + 2}] [lindex $tv 1]] $ix] b $iy { expr {$a - $b} }]
        lassign [ds::family::amp::cdiv $num $den] re im
        lappend mag [expr {20 * log10(max(hypot($re, $im), 1e-300))}]
        set p [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev < -180} { set p [expr {$p + 360}] }
        }
        lappend ph $p
        set prev $p
    }
    list $f $mag $ph
}

# The first falling 0 dB crossing of MAG against F and the phase there, interpolated in log f: {ugf phase} or {}.
proc ds::family::amp::unity {f mag ph} {
    for {set i 1} {$i < [llength $f]} {incr i} {
        set y0 [lindex $mag [expr {$i - 1}]]; set y1 [lindex $mag $i]
        if {$y0 > 0 && $y1 <= 0} {
            set l0 [expr {log10([lindex $f [expr {$i - 1}]])}]; set l1 [expr {log10([lindex $f $i])}]
            set a [expr {$y0 / ($y0 - $y1)}]
            set p0 [lindex $ph [expr {$i - 1}]]; set p1 [lindex $ph $i]
            return [list [expr {10 ** ($l0 + $a * ($l1 - $l0))}] [expr {$p0 + $a * ($p1 - $p0)}]]
        }
    }
    return {}
}

# The figure of ROW of BLOCK on VIEW at CORNER in LINES, or a refusal naming what is missing.
proc ds::family::amp::fig {lines block view corner row} {
    set l [report::find $lines $block $view $corner $row]
    if {![llength $l] || ![string is double -strict [dict get $l value]]} { kit::die "datasheet: results.tsv holds no figure of $row of $block $view $corner (run make sim results)" }
    dict get $l value
}

# Plot: the Bode plot of the loop gain at the typical corner of the first view, the ideal's beside it; the unity-gain
# frequency and the phase margin marked. The plot's ugf and pm are the rows' figures (ngspice's meas on the same
# sweep) or the datasheet stops.
proc ds::family::amp::plot_bode {block lines dir} {
    set view [lindex [spec::block_views $block] 0]
    set typ [ds::family::amp::typ $block]
    set be [dict get [spec::row ugf] bench]
    set data [file join $dir bode.tsv]
    set marks [file join $dir bode_marks.tsv]
    set t "# $block: the loop gain T of the unity-gain follower (bench $be, Middlebrook's double injection), from out.raw:\n# T = (-Tv iy - ix) / ((Tv + 2) ix - iy), Tv = -tv_oa/tv_na, iy = -i(vz), ix = i(vx); one block a trace\n"
    set mk "# name\tugf_hz\tphase_deg\tpm_deg\n"
    set caps {}
    set idx 0
    foreach {v c name} [list $view $typ "$view $typ" ideal nom ideal] {
        set run [bench::dir $block $v $c $be]
        lassign [ds::family::amp::loop_gain $run] f mag ph
        set u [ds::family::amp::unity $f $mag $ph]
        set ugf [ds::family::amp::fig $lines $block $v $c ugf]
        set pm [ds::family::amp::fig $lines $block $v $c pm]
        if {![llength $u]} { kit::die "datasheet: the loop gain of [kit::rel $run]/out.raw never falls through 0 dB, results.tsv says ugf [kit::eng $ugf]Hz: results.tsv is not of these runs" }
        lassign $u x px
        if {abs($x / $ugf - 1) > 0.01 || abs(180 + $px - $pm) > 0.5} {
            kit::die "datasheet: the loop gain of [kit::rel $run]/out.raw crosses 0 dB at [kit::eng $x]Hz with a phase margin of [format %.2f [expr {180 + $px}]] deg, results.tsv says [kit::eng $ugf]Hz and [format %.2f $pm] deg: results.tsv is not of these runs (run make results)"
        }
        if {$idx} { append t "\n\n" }
        append t "\"$name: ugf [kit::eng $ugf 3]Hz, pm [format %.1f $pm] deg\"\n# [kit::rel $run]/out.raw sha256 [ds::sha256 [file join $run out.raw]]\n# freq_hz\tmag_db\tphase_deg\n"
        foreach fi $f m $mag p $ph { append t [format "%.6g\t%.5f\t%.4f\n" $fi $m $p] }
        append mk "$name\t$ugf\t[format %.4f $px]\t$pm\n"
        lappend caps "$name: unity gain at [kit::eng $ugf 3]Hz, phase margin [format %.1f $pm] deg"
        incr idx
        if {$v ne "ideal"} { set ugf0 $ugf; set ph0 $px; set pm0 $pm; set f0 [lindex $f 0]; set f1 [lindex $f end] }
    }
    kit::spit $data $t
    kit::spit $marks $mk
    set png [file join $dir bode.png]
    ds::gnuplot amp_bode.gp [list data [ds::gq $data] out [ds::gq $png] ugf $ugf0 phu $ph0 pm $pm0 fmin $f0 fmax $f1 \
        ugflim [dict get [spec::row ugf] limit] pmlim [dict get [spec::row pm] limit] view [ds::gq "$view $typ"] \
        ttl [ds::gq "$block: loop gain of the unity-gain follower, load [kit::eng [spec::cond cload $block] 4]F, $view at $typ and the ideal reference"]] $png
    list bode.png "Bode plot of the loop gain T of the unity-gain follower at $typ ($view view, blue) and of the ideal reference (grey, dashed): magnitude above, phase below, from [kit::rel [bench::dir $block $view $typ $be]]/out.raw by T = (-Tv iy - ix) / ((Tv + 2) ix - iy) (benches/$be.cir). The dot and the dotted line mark the unity-gain frequency; the arrow from -180 deg to the phase there is the phase margin; the dashed lines are the limits (ugf [kit::eng [dict get [spec::row ugf] limit]]Hz, pm [dict get [spec::row pm] limit] deg). [join $caps {; }]."
}

# Plot: the step response of the unity-gain follower at the typical corner (slew's out.raw: v(inp) and v(out)).
proc ds::family::amp::plot_step {block lines dir} {
    set view [lindex [spec::block_views $block] 0]
    set typ [ds::family::amp::typ $block]
    set be [dict get [spec::row slew_rise] bench]
    set data [file join $dir step.tsv]
    set t "# $block: the unity-gain follower's input and output over the slew record (bench $be), one block a run\n"
    set idx 0
    foreach {v c name} [list $view $typ "$view $typ" ideal nom ideal] {
        set run [bench::dir $block $v $c $be]
        set raw [file join $run out.raw]
        set w [ds::raw $raw]
        set tm [ds::vec $w time $raw]
        set vin [ds::vec $w v(inp) $raw]
        set vout [ds::vec $w v(out) $raw]
        if {$idx} { append t "\n\n" }
        append t "\"$name\"\n# [kit::rel $raw] sha256 [ds::sha256 $raw]\n# time_us\tvinp_v\tvout_v\n"
        foreach ti $tm a $vin b $vout { append t [format "%.6g\t%.6g\t%.6g\n" [expr {$ti * 1e6}] $a $b] }
        incr idx
    }
    kit::spit $data $t
    set rise [ds::family::amp::fig $lines $block $view $typ slew_rise]
    set fall [ds::family::amp::fig $lines $block $view $typ slew_fall]
    set png [file join $dir step.png]
    ds::gnuplot amp_step.gp [list data [ds::gq $data] out [ds::gq $png] view [ds::gq "$view $typ"] \
        lo [spec::cond step_lo $block] hi [spec::cond step_hi $block] \
        ttl [ds::gq "$block: unity-gain follower, INP stepped [spec::cond step_lo $block] / [spec::cond step_hi $block] V, load [kit::eng [spec::cond cload $block] 4]F ($view at $typ)"]] $png
    list step.png "Step response of the unity-gain follower at $typ ($view view): INP (black) and OUT (blue) over the slew record of [kit::rel [bench::dir $block $view $typ $be]]/out.raw, the ideal reference's OUT grey and dashed. Slew rate over 20%..80% of each step: rising [report::fmt $rise V/s], falling [report::fmt $fall V/s] (limits [dict get [spec::row slew_rise] sense] [report::fmt [dict get [spec::row slew_rise] limit] V/s] each)."
}

# Plot: the open-loop gain at 10 Hz against the output level at the typical corner (openloop's samples.tsv), the line
# 6 dB under the gain at Vcm and the swing edges. The edges read again from the samples are the rows' figures or
# the datasheet stops.
proc ds::family::amp::plot_swing {block lines dir} {
    set view [lindex [spec::block_views $block] 0]
    set typ [ds::family::amp::typ $block]
    set be [dict get [spec::row swing_lo] bench]
    set run [bench::dir $block $view $typ $be]
    set lv [ds::samples $run level]
    set g [ds::samples $run gain_db]
    set curve [lsort -real -index 0 [lmap a $lv b $g { list $a $b }]]
    set vcm [spec::cond vcm $block]
    bench::load $be
    lassign [::benches::${be}::edges $curve $vcm] elo ehi
    set lo [ds::family::amp::fig $lines $block $view $typ swing_lo]
    set hi [ds::family::amp::fig $lines $block $view $typ swing_hi]
    if {abs($elo - $lo) > 1e-6 || abs($ehi - $hi) > 1e-6} {
        kit::die "datasheet: the samples of [kit::rel $run] put the swing edges at [format %.4f $elo] and [format %.4f $ehi] V, results.tsv at [format %.4f $lo] and [format %.4f $hi] V: results.tsv is not of these runs (run make results)"
    }
    # The gain at Vcm, between the levels about it.
    set g0 {}
    for {set i 0} {$i < [llength $curve] - 1} {incr i} {
        lassign [lindex $curve $i] x0 y0
        lassign [lindex $curve [expr {$i + 1}]] x1 y1
        if {$x0 <= $vcm && $vcm <= $x1} { set g0 [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($vcm - $x0) / ($x1 - $x0)}]; break }
    }
    set data [file join $dir swing.tsv]
    set t "# $block $view $typ: the open-loop gain at 10 Hz against the output level (bench $be, one copy of the block a level)\n"
    append t "# [kit::rel $run]/samples.tsv sha256 [ds::sha256 [file join $run samples.tsv]]\n"
    append t "# gain at Vcm [format %.3f $g0] dB; 6 dB under it [format %.3f [expr {$g0 - 6}]] dB; edges [format %.4f $lo] and [format %.4f $hi] V\n# level_v\tgain_db\n"
    foreach p $curve { append t [format "%.6g\t%.5f\n" {*}$p] }
    kit::spit $data $t
    set png [file join $dir swing.png]
    ds::gnuplot amp_swing.gp [list data [ds::gq $data] out [ds::gq $png] g6 [expr {$g0 - 6}] lo $lo hi $hi \
        lolim [dict get [spec::row swing_lo] limit] hilim [dict get [spec::row swing_hi] limit] view [ds::gq "$view $typ"] \
        ttl [ds::gq "$block: open-loop gain at 10 Hz against the output level ($view at $typ), inputs at Vcm"]] $png
    list swing.png "Open-loop gain at 10 Hz against the output level at $typ ($view view; [kit::rel $run]/samples.tsv, one copy of the block a level, its output moved by a DC shift in the loop's DC path): the dotted line 6 dB under the gain at Vcm ([format %.1f $g0] dB), the swing edges where the curve falls through it (dots: [format %.3f $lo] V and [format %.3f $hi] V), and the limits dashed (swing_lo [dict get [spec::row swing_lo] sense] [dict get [spec::row swing_lo] limit] V, swing_hi [dict get [spec::row swing_hi] sense] [dict get [spec::row swing_hi] limit] V)."
}

# Plot: the histogram of the signed offset over the Monte Carlo draws of each view and corner, the limit and
# |mean| + 3 sigma marked. Returns {png caption} or {} when offset has no draws.
proc ds::family::amp::plot_offset {block mc dir} {
    set gs [lmap g [dict get $mc groups] { expr {[dict get $g row] eq "offset" ? $g : [continue]} }]
    if {![llength $gs]} { return {} }
    set all [concat {*}[lmap g $gs { dict get $g signed }]]
    set lim [dict get [spec::row offset] limit]
    set sp [tcl::mathfunc::max {*}[lmap g $gs { dict get $g spread }]]
    set ext [expr {1e3 * max($lim, $sp, [tcl::mathfunc::max {*}[lmap x $all { expr {abs($x)} }]])}]
    set nb [expr {max(6, min(30, int(sqrt([llength $all])) * 2))}]
    set lo [expr {-$ext}]; set w [expr {2.0 * $ext / $nb}]
    set data [file join $dir hist_offset.tsv]
    set t "# $block: signed offset OUT - INP (mV) of each Monte Carlo draw ([kit::rel [dict get $mc path]], the note of each offset line), binned; one block a view and corner\n"
    foreach g $gs {
        set cnt [lrepeat $nb 0]
        foreach v [dict get $g signed] {
            set b [expr {max(0, min($nb - 1, int(floor((1e3 * $v - $lo) / $w))))}]
            lset cnt $b [expr {[lindex $cnt $b] + 1}]
        }
        append t "\n\n\"[dict get $g view] [dict get $g corner] ([dict get $g n] draws): mean [format %.3f [expr {1e3 * [dict get $g smean]}]] mV, sigma [format %.3f [expr {1e3 * [dict get $g ssigma]}]] mV\"\n# centre_mv\tcount\n"
        for {set b 0} {$b < $nb} {incr b} { append t [format "%.6g\t%d\n" [expr {$lo + ($b + 0.5) * $w}] [lindex $cnt $b]] }
    }
    kit::spit $data [regsub {^([^\n]*\n)\n\n} $t {\1}]
    set png [file join $dir hist_offset.png]
    ds::gnuplot amp_offset.gp [list data [ds::gq $data] out [ds::gq $png] n [llength $gs] width [expr {$w * 0.9}] \
        limit [expr {1e3 * $lim}] spread [expr {1e3 * $sp}] xmax [expr {1.1 * $ext}] \
        ttl [ds::gq "$block: signed offset OUT - INP over the Monte Carlo draws"]] $png
    list hist_offset.png "Signed offset OUT - INP of the unity-gain follower over the Monte Carlo draws ([join [lmap g $gs { format {%s %s: %d draws} [dict get $g view] [dict get $g corner] [dict get $g n] }] {, }]; the note of each offset line of [kit::rel [dict get $mc path]]): the dashed lines at -+ the limit ([report::fmt $lim V]), the dotted ones at -+ (|mean| + 3 sigma) = [report::fmt $sp V], the row's figure over mismatch."
}

# ---- one datasheet -----------------------------------------------------------------------------------

# The block's description: its line of datasheet/blocks.tsv when it has one, else the family's words
# (spec/families.tsv `what`) and what its schematic holds.
proc ds::family::amp::describe {block} {
    foreach r [kit::read_tsv [file join $::ds::src blocks.tsv]] { if {[dict get $r block] eq $block} { return [dict get $r description] } }
    set fam [spec::family_of $block]
    set what [dict get [spec::family $fam] what]
    set net [spec::netlist $block [lindex [spec::block_views $block] 0]]
    if {![file readable $net]} { kit::die "datasheet: no schematic [kit::rel $net] of $block" }
    set count {}
    set in 0
    foreach l [split [kit::slurp $net] \n] {
        set l [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set in [expr {$name eq $block}]; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || $l eq "" || [string index $l 0] in {* +}} continue
        set f [regexp -all -inline {\S+} $l]
        set model [expr {[string toupper [string index $l 0]] eq "X" ? [lindex [lmap x [lrange $f 1 end] { expr {[string first = $x] >= 0 ? [continue] : $x} }] end] : "[string index $l 0] element"}]
        dict incr count $model
    }
    set parts [lmap {m n} $count { format "%d %s" $n $m }]
    return "[string toupper [string index $what 0]][string range $what 1 end]. $block's schematic ([kit::rel $net]) holds [join $parts {, }]."
}

proc ds::family::amp::pins {block} {
    variable pins
    set fam [spec::family_of $block]
    set f [file join [dict get [spec::family $fam] dir] conditions.tsv]
    set fill {}
    foreach r [kit::read_tsv $f] { lappend fill "{[dict get $r name]}" "[kit::eng [dict get $r value] 4][expr {[dict get $r unit] eq "-" ? "" : [dict get $r unit]}]" }
    set md "| pin | direction | what | level |\n|---|---|---|---|\n"
    foreach p [dict get [spec::family $fam] pins] {
        if {![dict exists $pins $p]} { kit::die "datasheet: pin $p of the family $fam (spec/families.tsv) has no words in datasheet/amp.tcl" }
        lassign [dict get $pins $p] dir what level
        append md "| $p | $dir | $what | [string map $fill $level] |\n"
    }
    append md "\nThe bias current: the benches source ibias = [kit::eng [spec::cond ibias $block] 3]A from VDD into IBIAS\
        ([kit::rel $f]); the supply current row counts it.\n"
    return $md
}

# figures.tsv: every figure the datasheet states: the results (kind result), the Monte Carlo (mc_yield, mc_lower,
# mc_draws, and mc_spread: offset's |mean| + 3 sigma; view `VIEW CORNER`) and the hand figures (hand).
proc ds::family::amp::write_figures {file block lines mc hand} {
    set t "# every figure of the datasheet of $block (results.tsv, mc.tsv and the hand table); tests/datasheet.test holds the committed copy against each run\n# kind\tview\tcorner\trow\tvalue\tunit\n"
    foreach l $lines { append t "result\t[dict get $l view]\t[dict get $l corner]\t[dict get $l row]\t[dict get $l value]\t[dict get $l unit]\n" }
    foreach g [dict get $mc groups] {
        set v "[dict get $g view] [dict get $g corner]"
        foreach {k x} [list yield [dict get $g yield] lower [dict get $g lower] draws [dict get $g n]] { append t "mc_$k\t$v\t-\t[dict get $g row]\t$x\t-\n" }
        if {[dict get $g row] eq "offset"} { append t "mc_spread\t$v\t-\toffset\t[dict get $g spread]\tV\n" }
    }
    dict for {row x} $hand { append t "hand\t-\t-\t$row\t[lindex $x 0]\t[lindex $x 1]\n" }
    kit::spit $file $t
}

# figures.tsv read back: dict result (results lines), mc ({view row kind} -> value), hand (row -> {value unit}).
proc ds::family::amp::read_figures {file block} {
    set lines {}; set mc {}; set hand {}
    foreach r [kit::read_tsv $file] {
        switch -- [dict get $r kind] {
            result { lappend lines [report::line $block [dict get $r view] [dict get $r corner] [dict get $r row] [dict get $r value] [dict get $r unit]] }
            mc_yield - mc_lower - mc_draws - mc_spread { dict set mc [list [dict get $r view] [dict get $r row] [dict get $r kind]] [dict get $r value] }
            hand { dict set hand [dict get $r row] [list [dict get $r value] [dict get $r unit]] }
            default { kit::die "datasheet: [kit::rel $file]: kind `[dict get $r kind]` is none of result, mc_yield, mc_lower, mc_draws, mc_spread, hand" }
        }
    }
    dict create result $lines mc $mc hand $hand
}

# The hand table of BLOCK: {path hand} or {{} why} when the design ships none.
proc ds::family::amp::hand {block} {
    set path [spec::cell_file $block.hand.tsv]
    if {![file exists $path]} { return [list {} "No hand table: [kit::rel $path] is not there (the design ships it beside its schematic; datasheet/amp.tcl describes the format), so no hand figure is set beside the simulation."] }
    list $path [ds::family::amp::hand_read $path $block]
}

proc ds::family::amp::block {block all} {
    set out [kit::bpath datasheet]
    set dir [file join $out $block]
    file delete -force $dir [file join $out $block.md]
    file mkdir $dir
    set lines [ds::family::amp::figures $block $all]
    if {![llength $lines]} { kit::die "datasheet: results.tsv holds no figure of $block (run make BLOCK=$block sim results)" }
    set b [spec::block $block]
    set fam [spec::family_of $block]
    set views [spec::block_views $block]
    set mc [ds::family::amp::mc $block]
    lassign [ds::family::amp::verdict_md $block $lines $mc] vmd ok
    lassign [ds::family::amp::hand $block] hpath hand
    set plots {}
    foreach p {bode step swing} { lappend plots [ds::family::amp::plot_$p $block $lines $dir] }
    set skipped {}
    set h [ds::family::amp::plot_offset $block $mc $dir]
    if {[llength $h]} { lappend plots $h } else { lappend skipped "the histogram of offset: no Monte Carlo draw of $block in this run" }
    ds::family::amp::write_figures [file join $dir figures.tsv] $block $lines $mc [expr {$hpath eq "" ? {} : $hand}]
    set status [expr {$ok ? "signed off" : "NOT signed off"}]
    set vtxt [lmap v $views { format "%s (%s)" $v [kit::rel [spec::netlist $block $v]] }]
    set md "# $block: datasheet\n\n"
    append md "[ds::family::amp::describe $block]\n\n"
    append md "Role: [dict get $b role] (its rows are [join [lsort -unique [lmap r [dict get $b rows] { dict get [spec::row $r] kind }]] {, }]: measured and printed, gating nothing).\
        Status: [dict get $b status][expr {[dict get $b status] eq "built" ? "" : " (no layout yet)"}]; this datasheet stands on the\
        [join $vtxt { and }] view[expr {[llength $views] > 1 ? "s" : ""}][expr {[dict get $b status] eq "built" ? "" : ", not on an extraction"}].\n\n"
    append md "$vmd\n\n"
    append md "Generated by `make datasheet` (kit/datasheet.tcl, the family's form datasheet/amp.tcl) from BUILD/report/results.tsv, the runs'\
        waveforms and samples, the schematic, BUILD/report/mc.tsv and the design's hand table; no figure is typed in. Each row's\
        figures are min / typical ([ds::family::amp::typ $block]) / max over the corners of this run; the margin is the worst figure over\
        [join $views { and }] at every corner against the limit, the view and corner it is at named beside it (report.md's gap:\
        negative is worse; a ratio for Hz).\n\n"
    append md "## Figures at a glance\n\n[ds::family::amp::glance $block $lines]\n"
    append md "## Pins\n\n[ds::family::amp::pins $block]\n"
    append md "[report::family_conditions $fam]- Form: $::bench::form (benches/settings.tsv).\n- Tools: [report::tool_versions]; process kit [pdk::name] under [pdk::root].\n- Commit: [report::commit].\n\n"
    append md "[ds::family::amp::hand_md $block $lines $hand $hpath]\n"
    append md "## Each corner\n\n[report::gap_line]\n\n[report::table $lines $block]\n"
    append md "[ds::family::amp::mc_md $block $mc]\n"
    append md "## Plots\n\nEach plot is drawn by gnuplot (datasheet/amp_*.gp) from the data file beside it in BUILD/datasheet/$block/.\n\n"
    foreach p $plots {
        lassign $p png cap
        append md "!\[$png\]($block/$png)\n\n$cap\n\n"
    }
    if {[llength $skipped]} { append md "Not drawn: [join $skipped {; }].\n" }
    kit::spit [file join $out $block.md] $md
    list $block.md [llength $plots] $status
}

# ---- the committed datasheet -------------------------------------------------------------------------

# A committed datasheet (ROOT/BLOCK.md, ROOT/BLOCK/) against this run's results LINES: its files there and not
# empty, its plots PNGs; each result of its figures.tsv within TOL (checker/recheck.py's, dict row -> {kind tol};
# rel 1e-6 for a row it does not name) of this run's, none missing either way over the corners this run covers;
# the Monte Carlo figures within two points of a percent (offset's spread within the row's tolerance) where both
# state the same count of draws; its hand figures this hand table's; its tables the ones its figures give.
proc ds::family::amp::compare {root block lines tol} {
    set md [file join $root $block.md]
    set ff [file join $root $block figures.tsv]
    set p [ds::committed_files $md $ff]
    if {[llength $p]} { return $p }
    set text [kit::slurp $md]
    set p [ds::committed_plots $root $text]
    set c [ds::family::amp::read_figures $ff $block]
    set old [dict get $c result]
    set now [ds::family::amp::figures $block $lines]
    foreach l $now {
        set key [list [dict get $l view] [dict get $l corner] [dict get $l row]]
        set o [report::find $old $block {*}$key]
        if {![llength $o]} { lappend p "$block [join $key { }]: in this run, not in the committed datasheet"; continue }
        set a [dict get $o value]; set b [dict get $l value]
        lassign [expr {[dict exists $tol [dict get $l row]] ? [dict get $tol [dict get $l row]] : {rel 1e-6}}] kind t
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            if {$a ne $b} { lappend p "$block [join $key { }]: committed $a, this run $b" }
            continue
        }
        set off [expr {$kind eq "abs" ? abs($a - $b) : abs($a - $b) / max(abs($b), 1e-300)}]
        if {$off > $t} { lappend p "$block [join $key { }]: committed $a, this run $b ($kind off [format %.3g $off], tolerance $t)" }
    }
    foreach o $old {
        if {[dict get $o corner] ni [concat [spec::corner_names $block] nom]} continue
        if {![llength [report::find $now $block [dict get $o view] [dict get $o corner] [dict get $o row]]]} {
            lappend p "$block [dict get $o view] [dict get $o corner] [dict get $o row]: in the committed datasheet, not in this run"
        }
    }
    set f [kit::bpath datasheet $block figures.tsv]
    if {[file readable $f]} {
        set mcnow [dict get [ds::family::amp::read_figures $f $block] mc]
        set mcold [dict get $c mc]
        dict for {k v} $mcnow {
            lassign $k view row kind
            if {$kind eq "mc_draws"} continue
            set dk [list $view $row mc_draws]
            if {![dict exists $mcold $dk] || [dict get $mcold $dk] ne [dict get $mcnow $dk] || ![dict exists $mcold $k]} continue
            set a [dict get $mcold $k]
            if {$kind eq "mc_spread"} {
                lassign [expr {[dict exists $tol offset] ? [dict get $tol offset] : {rel 1e-6}}] tk t
                set off [expr {$tk eq "abs" ? abs($a - $v) : abs($a - $v) / max(abs($v), 1e-300)}]
            } else { set t 0.02; set off [expr {abs($a - $v)}] }
            if {$off > $t} { lappend p "$block Monte Carlo [join $k { }]: committed $a, this run $v" }
        }
    }
    lassign [ds::family::amp::hand $block] hpath hand
    set hnow [expr {$hpath eq "" ? {} : [dict map {r x} $hand { lrange $x 0 1 }]}]
    if {[lsort -stride 2 -index 0 $hnow] ne [lsort -stride 2 -index 0 [dict get $c hand]]} { lappend p "$block: the committed hand figures are not those of [kit::rel [spec::cell_file $block.hand.tsv]]" }
    set keep [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : ""}]
    unset -nocomplain ::env(CORNERS)
    try {
        if {[string first [ds::family::amp::glance $block $old] $text] < 0} { lappend p "$block: the first table of [kit::rel $md] is not the one its figures.tsv gives" }
        if {[string first [report::table $old $block] $text] < 0} { lappend p "$block: the table of each corner in [kit::rel $md] is not the one its figures.tsv gives" }
    } finally {
        if {$keep ne ""} { set ::env(CORNERS) $keep }
    }
    return $p
}

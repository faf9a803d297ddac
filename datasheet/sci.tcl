# sci.tcl: the datasheet form of the SC integrators (spec/families.tsv, family sci), sourced once by kit/datasheet.tcl
# (ds::form) the first time a block of the family comes. For a block it writes BUILD/datasheet/<block>.md and, in
# BUILD/datasheet/<block>/, its plots (PNG, gnuplot: datasheet/sci_*.gp), each beside the data file it was drawn
# from, and figures.tsv, every figure the datasheet states. Nothing is typed in: the figures come from
# BUILD/report/results.tsv, the runs' waveforms (out.raw) and held samples (samples.tsv) with the instants their
# benches wrote in meta.tsv, the schematic's netlist, spec/sci/ and BUILD/report/mc.tsv.
#
#   block BLOCK LINES             the datasheet (kit/datasheet.tcl's contract): {md plots status}
#   compare ROOT BLOCK LINES TOL  a committed datasheet against this run (tests/datasheet.test): the problems
#   verdict BLOCK LINES           {ok misses}: signed off only when every row with a limit passes at every corner of
#                                 the run on the block's own views (its schematic; its extraction once built)
#   worst LINES BLOCK VIEW ROW    {corner value} of the worst corner of ROW on VIEW
#   caps BLOCK                    C1 and C2 as the schematic draws them (its MiM units)
#   tol                           each row's tolerance: checker/sci.py's TOL when it is there, else `fallback_tol`
#
# The block's own views (spec::block_views: the schematic; the extraction once the block is built) carry the
# verdict. The element views (spec/sci/elements.tsv: sw_only, cap_only, amp_only) are the ideal reference with one
# real part of the block put back alone: their figures and their gaps from the ideal say what each part costs a
# row; no verdict rests on them, since the rest of each is ideal.

namespace eval ds::family::sci {
    # The tolerance of each row in the compare of a committed datasheet against a run, {kind tol}: the kit's figure
    # against numpy's is checker/sci.py's to state (its TOL, read by python itself when the file is there). Until it
    # is, this table stands in, and `tol_source` says which one a compare read. abs: the difference in the row's unit;
    # rel: the difference over this run's figure. The rows the kit measures the same way for another family take that
    # family's tolerance: int_sfdr, int_snr and int_ripple the track-and-holds' sfdr, snr and ripple (checker/
    # recheck.py's TOL, 0.5 dB each), int_idd and int_stress their idd and stress (rel 0.02, 0.01), phi2_gain and
    # phi2_pm the amplifiers' gain and pm (checker/amp.py's TOL, 0.05 dB, 0.1 deg). gain_err, settle and int_offset
    # have no such twin: each is some ten times what the 7 significant digits of the logs' held outputs (1e-6 V near
    # 1 V) leave in it: 1e-4 % of a slope over 64 samples across 0.5 V, 2.5e-4 % of a 0.4 V step, 1e-6 V of an offset.
    variable fallback_tol {
        gain_err   {abs 0.001}
        settle     {abs 0.0025}
        int_sfdr   {abs 0.5}
        phi2_gain  {abs 0.05}
        phi2_pm    {abs 0.1}
        int_snr    {abs 0.5}
        int_ripple {abs 0.5}
        int_idd    {rel 0.02}
        int_stress {rel 0.01}
        int_offset {abs 1e-5}
    }
    # Where the tolerances came from on the last call of `tol` (said in the datasheet's compare problems).
    variable tol_source {}
    # The level fields of the pins (datasheet/pins.tsv, lines `sci:PIN`), filled from spec/sci/conditions.tsv.
}

# ---- the figures -------------------------------------------------------------------------------------

# The typical corner of BLOCK's run: tt when the run covers it, else its first corner.
proc ds::family::sci::typ {block} {
    set c [spec::corner_names $block]
    expr {"tt" in $c ? "tt" : [lindex $c 0]}
}

# The figure of ROW of BLOCK on VIEW at CORNER in LINES, or a refusal naming what is missing.
proc ds::family::sci::fig {lines block view corner row} {
    set l [report::find $lines $block $view $corner $row]
    if {![llength $l] || ![string is double -strict [dict get $l value]]} { kit::die "datasheet: results.tsv holds no figure of $row of $block $view $corner (run make BLOCK=$block sim results)" }
    dict get $l value
}

# The kit's own (kit/datasheet.tcl): ds::worst_corner.
proc ds::family::sci::worst {args} { ds::worst_corner {*}$args }

# The kit's own (kit/datasheet.tcl): ds::worst_of_views.
proc ds::family::sci::worst_of_views {args} { ds::worst_of_views {*}$args }

# The kit's own (kit/datasheet.tcl): ds::corner_misses.
proc ds::family::sci::misses {args} { ds::corner_misses {*}$args }

# "a .. b" over the numbers of a gap list (report::gap's, signed as there), printed as report::gap prints one gap
# of the row's unit.
proc ds::family::sci::span {gaps unit} {
    set g [lmap x $gaps { expr {[string is double -strict $x] ? $x : [continue]} }]
    if {![llength $g]} { return - }
    set f [lmap x [list [tcl::mathfunc::min {*}$g] [tcl::mathfunc::max {*}$g]] {
        # A gap of nothing prints as +0, never -0.
        if {$x == 0} { set x 0.0 }
        switch -- $unit {
            dB { format "%+.2f dB" $x }
            % { format "%+.4f %%" $x }
            deg { format "%+.1f deg" $x }
            default { format %s%s%s [expr {$x < 0 ? "-" : "+"}] [kit::eng [expr {abs($x)}]] $unit }
        }
    }]
    expr {[lindex $f 0] eq [lindex $f 1] ? [lindex $f 0] : "[lindex $f 0] .. [lindex $f 1]"}
}

# "min / typ / max" of ROW on VIEW over the run's corners, and the range of the gaps from the ideal's figure IV at
# each corner (report::gap's sign: negative is worse): {cell gaps}.
proc ds::family::sci::spread {lines block view row iv} {
    set r [spec::row $row]
    set unit [dict get $r unit]
    set vals {}; set g {}; set seen 0
    foreach c [spec::corner_names $block] {
        set l [report::find $lines $block $view $c $row]
        if {![llength $l]} continue
        incr seen
        set x [dict get $l value]
        if {![string is double -strict $x]} continue
        lappend vals $x
        lappend g [lindex [report::gap $iv $x $unit [dict get $r sense]] 0]
    }
    if {!$seen} { return [list missing -] }
    if {![llength $vals]} { return [list - -] }
    set tl [report::find $lines $block $view [ds::family::sci::typ $block] $row]
    set t [expr {[llength $tl] ? [report::fmt [dict get $tl value] $unit $row] : "-"}]
    list "[report::fmt [tcl::mathfunc::min {*}$vals] $unit $row] / $t / [report::fmt [tcl::mathfunc::max {*}$vals] $unit $row]" [ds::family::sci::span $g $unit]
}

# The first table: each row's limit, the ideal's figure, each element view's min / typical / max over the run's
# corners and its gap from the ideal, then each of the block's own views the same way, the margin of the worst figure
# on the block's views against the limit naming its view and corner, and the verdict.
proc ds::family::sci::glance {block lines} {
    set views [spec::block_views $block]
    set evs [spec::element_views $block]
    set typ [ds::family::sci::typ $block]
    set head [list row "limit (mission)" ideal]
    foreach v [concat $evs $views] { lappend head "$v min / $typ / max" "gap ideal→$v" }
    lappend head "margin (worst corner)" verdict
    set md "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach row [dict get [spec::block $block] rows] {
        set r [spec::row $row]
        set unit [dict get $r unit]
        set sense [dict get $r sense]
        set lim [dict get $r limit]
        set limtxt "$sense [report::fmt $lim $unit] (mission [report::fmt [dict get $r mission] $unit])"
        if {[dict get $r kind] eq "stretch"} { append limtxt ", stretch" }
        set id [report::find $lines $block ideal nom $row]
        set iv [expr {[llength $id] ? [dict get $id value] : "-"}]
        set cells [list "$row: [ds::title $row]" $limtxt [report::fmt $iv $unit $row]]
        foreach v [concat $evs $views] { lappend cells {*}[ds::family::sci::spread $lines $block $v $row $iv] }
        set w [ds::family::sci::worst_of_views $lines $block $views $row]
        if {[llength $w] && [string is double -strict $lim]} {
            lappend cells "[lindex [report::gap $lim [lindex $w 2] $unit $sense] 1] ([lindex $w 0] [lindex $w 1])"
        } else { lappend cells - }
        set parts {}
        foreach v $views {
            lassign [ds::family::sci::misses $lines $block $v $row] miss gone
            set pre [expr {[llength $views] > 1 ? "$v " : ""}]
            if {[llength $miss]} { lappend parts "${pre}misses at [join $miss {, }]" }
            if {[llength $gone]} { lappend parts "${pre}missing at [join $gone {, }]" }
        }
        lappend cells [expr {![string is double -strict $lim] ? ([llength $parts] ? "- (no limit); [join $parts {; }]" : "- (no limit)") : ([llength $parts] ? [join $parts {; }] : "pass")}]
        append md "| [join $cells { | }] |\n"
    }
    return $md
}

# ---- the verdict -------------------------------------------------------------------------------------

# {ok misses}: ok when every row of BLOCK with a limit passes at every corner the run covered on each of the block's
# own views, and no figure of a row is missing there; MISSES names what does not, one text a row and view.
proc ds::family::sci::verdict {block lines} {
    set out {}
    set views [spec::block_views $block]
    foreach row [dict get [spec::block $block] rows] {
        foreach v $views {
            lassign [ds::family::sci::misses $lines $block $v $row] miss gone
            set pre [expr {[llength $views] > 1 ? "$v " : ""}]
            if {[llength $miss]} { lappend out "$row ${pre}at [join $miss {, }]" }
            if {[llength $gone]} { lappend out "$row ${pre}not measured at [join $gone {, }]" }
        }
    }
    list [expr {![llength $out]}] $out
}

# The verdict's line of the datasheet: {markdown ok}.
proc ds::family::sci::verdict_md {block lines} {
    lassign [ds::family::sci::verdict $block $lines] ok misses
    set vs [join [spec::block_views $block] { and }]
    set status [expr {$ok ? "signed off" : "NOT signed off"}]
    list "Verdict: **$status**[expr {$ok ? ": every row meets its limit at every corner of this run ([join [spec::corner_names $block] {, }]) on $vs." : ". Not met on $vs: [join $misses {; }]."}]" $ok
}

# ---- the schematic -----------------------------------------------------------------------------------

# C1 and C2 as BLOCK's schematic draws them: the MiM units inside the instance of the family's element `cap`
# (spec/sci/elements.tsv), grouped by the pair of nets they join; C2 the group with a plate on VOUT, C1 the other.
# Returns dict c1 c2 (F, the units at the model's nominal capacitance) n1 n2 (units) size1 size2 ("W x L um"), file.
proc ds::family::sci::caps {block} {
    set net [spec::netlist $block [lindex [spec::block_views $block] 0]]
    if {![file readable $net]} { kit::die "datasheet: no schematic [kit::rel $net] of $block" }
    set cap [lsearch -inline -index 0 [lmap e [spec::elements_of $block] { list [dict get $e element] [dict get $e instance] }] cap]
    if {$cap eq ""} { kit::die "datasheet: the family of $block names no element `cap` (spec/sci/elements.tsv): C1 and C2 cannot be read" }
    set prefix [string tolower "xdut.[lindex $cap 1]."]
    set nets [stress::nets $block]
    set vout [lindex $nets [lsearch -exact [lmap p [dict get [spec::family [spec::family_of $block]] pins] { string toupper $p }] VOUT]]
    set groups {}
    foreach d [netlist::flatten [netlist::read $net] $block $nets] {
        lassign $d path model nodes params
        if {![string equal -nocase $model $::netlist::mim_model] || ![string match $prefix* [string tolower $path]]} continue
        lassign $nodes a b
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict lappend groups $key [list [netlist::mim_c $params] "[dict get $params w] x [dict get $params l] um"]
    }
    set c2 [lmap k [dict keys $groups] { expr {$vout in $k ? $k : [continue]} }]
    set c1 [lmap k [dict keys $groups] { expr {$vout in $k ? [continue] : $k} }]
    if {[llength $c1] != 1 || [llength $c2] != 1} {
        kit::die "datasheet: the MiM units of [lindex $cap 1] in [kit::rel $net] join [dict size $groups] pairs of nets ([join [dict keys $groups] {, }]), not C1's and C2's (one on VOUT)"
    }
    set out [dict create file $net]
    foreach k {1 2} key [list [lindex $c1 0] [lindex $c2 0]] {
        set us [dict get $groups $key]
        dict set out c$k [tcl::mathop::+ 0.0 {*}[lmap u $us { lindex $u 0 }]]
        dict set out n$k [llength $us]
        dict set out size$k [join [lsort -unique [lmap u $us { lindex $u 1 }]] {, }]
    }
    return $out
}

# The DC gain error the finite-gain transfer predicts, in %: 1 - H0 / (C1/C2) with H0 = (C1/C2) / (1 + (1 + C1/C2 +
# Cp/C2) / A), Cp = 0, A the gain (dB).
proc ds::family::sci::predicted {ratio gain_db} {
    set a [expr {10 ** ($gain_db / 20.0)}]
    expr {100.0 * (1.0 - 1.0 / (1.0 + (1.0 + $ratio) / $a))}
}

# The transfer section from the lines LINES and the capacitances C1, C2 (F) of the schematic.
proc ds::family::sci::transfer_md {block lines c1 c2} {
    set b [spec::block $block]
    set views [spec::block_views $block]
    set v0 [lindex $views 0]
    set ratio [expr {$c1 / $c2}]
    set ic1 [dict get $b ideal_c1]; set ic2 [dict get $b ideal_c2]; set ia [dict get $b ideal_gain]
    set iratio [expr {double($ic1) / $ic2}]
    set md "## Transfer function\n\n"
    append md "As the schematic's header ([kit::rel [spec::netlist $block $v0]]) writes it, after Introduction to Time-Varying Electrical\
        Networks, Lecture 68, LPTV networks with sampled outputs: Switched capacitor circuits, slide 07:19: sampled at the end of\
        phi2 (CLK rising) in period n, Vout(n) - VCM = (C1/C2) (Vin(n - 1/2) - VCM), the input taken at the end of phi1 half a\
        period before; C2 is reset on every phi1, so the transfer has no memory:\n\n"
    append md "    H(z) = (C1/C2) z^(-1/2)\n\n"
    append md "and with an amplifier of finite DC gain A and a capacitance Cp on the summing node its DC gain is\n\n"
    append md "    H0 = (C1/C2) / (1 + (1 + C1/C2 + Cp/C2) / A)\n\n"
    append md "The ideal reference ([dict get [spec::family [spec::family_of $block]] ideal], spec/sci/blocks.tsv) has the same\
        H(z) with C1 = [kit::eng $ic1 4]F, C2 = [kit::eng $ic2 4]F (C1/C2 = [format %.6g $iratio]), A = [format %g $ia]\
        ([format %.1f [expr {20 * log10($ia)}]] dB) and no Cp: H0 = [format %.8g [expr {$iratio / (1 + (1 + $iratio) / $ia)}]].\
        The schematic's C1 = [kit::eng $c1 4]F and C2 = [kit::eng $c2 4]F (its MiM units at the model's nominal capacitance;\
        the hh and ll corners move both alike) give C1/C2 = [format %.6g $ratio], the condition `ratio` being\
        [spec::cond ratio $block].\n\n"
    append md "Each corner's gain error 1 - H0 / (C1/C2) by the formula with Cp = 0 and A the OTA's open-loop gain in the phi2\
        configuration (row phi2_gain), beside the measured row gain_err (the held outputs' slope against C1/C2) of the block\
        and of the view with the OTA alone in the ideal reference.\n\n"
    set ev [lmap e [spec::element_views $block] { expr {[spec::element_of $block $e] ne "" && [dict get [spec::element_of $block $e] element] eq "amp" ? $e : [continue]} }]
    set head [list corner "A: phi2_gain" "1 - H0 / (C1/C2) at Cp = 0" "gain_err, $v0"]
    foreach e $ev { lappend head "gain_err, $e" }
    append md "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    set rows {}
    foreach c [spec::corner_names $block] { lappend rows $v0 $c $c $ratio }
    lappend rows ideal nom "ideal (nom)" $iratio
    foreach {v c name r} $rows {
        set g [report::find $lines $block $v $c phi2_gain]
        set e [report::find $lines $block $v $c gain_err]
        set gv [expr {[llength $g] ? [dict get $g value] : "-"}]
        set cells [list $name [report::fmt $gv dB] \
            [expr {[string is double -strict $gv] ? [report::fmt [ds::family::sci::predicted $r $gv] %] : "-"}] \
            [expr {[llength $e] ? [report::fmt [dict get $e value] %] : "-"}]]
        foreach x $ev {
            set l [report::find $lines $block $x $c gain_err]
            lappend cells [expr {$v ne "ideal" && [llength $l] ? [report::fmt [dict get $l value] %] : "-"}]
        }
        append md "| [join $cells { | }] |\n"
    }
    return $md
}

# ---- pins and words --------------------------------------------------------------------------------------

# The block's description: its line of datasheet/blocks.tsv, and what its schematic draws of C1 and C2.
proc ds::family::sci::describe {block caps} {
    set d -
    foreach r [kit::read_tsv [file join $::ds::src blocks.tsv]] { if {[dict get $r block] eq $block} { set d [dict get $r description] } }
    if {$d eq "-"} { kit::die "datasheet: no description of $block in datasheet/blocks.tsv" }
    dict with caps {
        append d " C1: $n1 MiM units of $size1, [kit::eng $c1 4]F; C2: $n2 of $size2, [kit::eng $c2 4]F (the schematic, [kit::rel $file]; the model's nominal capacitance)."
    }
    return $d
}

# The pins of the family (spec/families.tsv) from datasheet/pins.tsv's lines `<family>:<PIN>`, each level's fields
# filled from the family's conditions: {name} a condition, {vin_lo} {vin_hi} the input range (Vcm -+ tone_vpp / ratio
# / 2), {out_lo} {out_hi} the output's (Vcm -+ tone_vpp / 2).
proc ds::family::sci::pins {block} {
    set fam [spec::family_of $block]
    set f [file join [dict get [spec::family $fam] dir] conditions.tsv]
    set fill {}
    foreach r [kit::read_tsv $f] { lappend fill "{[dict get $r name]}" "[kit::eng [dict get $r value] 4][expr {[dict get $r unit] eq "-" ? "" : [dict get $r unit]}]" }
    set vcm [spec::cond vcm $block]
    set ia [expr {[spec::cond tone_vpp $block] / [spec::cond ratio $block] / 2.0}]
    set oa [expr {[spec::cond tone_vpp $block] / 2.0}]
    lappend fill {{vin_lo}} [format %g [expr {$vcm - $ia}]] {{vin_hi}} [format %g [expr {$vcm + $ia}]] \
        {{out_lo}} [format %g [expr {$vcm - $oa}]] {{out_hi}} [format %g [expr {$vcm + $oa}]]
    set have {}
    foreach r [kit::read_tsv [file join $::ds::src pins.tsv]] { dict set have [dict get $r pin] $r }
    set md "| pin | direction | what | level |\n|---|---|---|---|\n"
    foreach p [dict get [spec::family $fam] pins] {
        if {![dict exists $have $fam:$p]} { kit::die "datasheet: no pin $fam:$p in datasheet/pins.tsv" }
        set r [dict get $have $fam:$p]
        append md "| $p | [dict get $r direction] | [dict get $r what] | [string map $fill [dict get $r level]] |\n"
    }
    return $md
}

# ---- the Monte Carlo ---------------------------------------------------------------------------------

# The Monte Carlo of BLOCK in PATH (BUILD/report/mc.tsv, kit/mc.tcl's lines): dict path, there (the file is),
# summary (mc::summary of the block's lines: one a view, corner and row, with its worst draw's rerun command),
# confidence.
proc ds::family::sci::mc {block {path {}}} {
    if {$path eq ""} { set path [kit::bpath report mc.tsv] }
    set mine [lmap l [mc::read_lines $path] { expr {[dict get $l block] eq $block ? $l : [continue]} }]
    # Read under the block's family, then give the Monte Carlo back the family it had.
    set keep $::mc::fam
    mc::for_block $block
    try {
        set summary [mc::summary $mine]
        set conf [mc::setting confidence]
    } finally {
        if {$::mc::fam ne $keep} { set ::mc::fam $keep; unset -nocomplain ::mc::settings }
    }
    dict create path $path there [file exists $path] summary $summary confidence $conf
}

proc ds::family::sci::mc_md {block mc} {
    set md "## Monte Carlo\n\n"
    set path [dict get $mc path]
    if {![llength [dict get $mc summary]]} {
        append md "No Monte Carlo in this run ([kit::rel $path] [expr {[dict get $mc there] ? "holds no draw of $block" : "is not there"}];\
            make BLOCK=$block mc draws it): no figure over mismatch is stated.\n"
        return $md
    }
    set conf [dict get $mc confidence]
    append md "From [kit::rel $path] (kit/mc.tcl): a draw is a die at the corner named, its devices' mismatch drawn from the corner's\
        Monte Carlo section (spec/sci/mc.tsv). Yield: the draws that meet the row's limit; its bound is the one-sided\
        [format %g [expr {100 * $conf}]]% lower confidence bound (Clopper-Pearson). The worst draw's command reruns it alone,\
        its waveform kept, by the seed of its line in mc.tsv. The Monte Carlo is printed beside the verdict, which rests on\
        the corners.\n\n"
    append md "| row | view | corner | draws | yield | [format %g [expr {100 * $conf}]]% lower bound | mean | sigma | min | max | limit | worst draw (seed) | rerun the worst draw |\n|[string repeat ---| 13]\n"
    foreach s [dict get $mc summary] {
        dict with s {
            set lim [expr {$limit eq "-" ? "- (no limit)" : "$sense [report::fmt $limit $unit]"}]
            set y [expr {$yield eq "-" ? "-" : "$pass/$draws ([format %.1f [expr {100.0 * $yield}]]%)"}]
            set lo [expr {$lower eq "-" ? "-" : "[format %.1f [expr {100.0 * $lower}]]%"}]
            set sg [expr {$unit eq "dB" ? "[format %.2f $sigma] dB" : [report::fmt $sigma $unit]}]
            append md "| $row | $view | $corner | $draws | $y | $lo | [report::fmt $mean $unit] | $sg | [report::fmt $min $unit] | [report::fmt $max $unit]\
                | $lim | $worst_draw ($worst_seed): [report::fmt $worst_value $unit] | `$rerun` |\n"
        }
    }
    return $md
}

# ---- the plots ---------------------------------------------------------------------------------------

# A run's meta.tsv as a dict.
proc ds::family::sci::meta {run} {
    set f [file join $run meta.tsv]
    if {![file readable $f]} { kit::die "datasheet: no [kit::rel $f] (run make sim)" }
    set m {}
    foreach r [kit::read_tsv $f] { dict set m [dict get $r key] [dict get $r value] }
    return $m
}

# The traces a plot shows: {view corner name} of every corner of the block's first view, then the ideal.
proc ds::family::sci::traces {block} {
    set v [lindex [spec::block_views $block] 0]
    set out [lmap c [spec::corner_names $block] { list $v $c "$v $c" }]
    lappend out [list ideal nom ideal]
}

# Plot: the step response of sci_step: VOUT over the last period, the stepped phi2 and its held extension, at the
# worst corner of settle (and the ideal), and below, every corner's deviation from its settled value in % of its
# step with the band of the settle row's limit. The figures read again from out.raw at the instants the bench wrote
# (meta.tsv: ty0, ta, tb) must be the rows' (results.tsv's settle and its note) or the datasheet stops.
proc ds::family::sci::plot_step {block lines dir} {
    set be [dict get [spec::row settle] bench]
    set lim [dict get [spec::row settle] limit]
    set view [lindex [spec::block_views $block] 0]
    set w [ds::family::sci::worst $lines $block $view settle]
    if {![llength $w]} { kit::die "datasheet: results.tsv holds no figure of settle of $block $view (run make BLOCK=$block sim results)" }
    set wc [lindex $w 0]
    set T [expr {1.0 / [spec::cond fs $block]}]
    set data [file join $dir step.tsv]
    set marks [file join $dir step_marks.tsv]
    set t "# $block: VOUT over the settling bench's last period, its stepped phi2 and the held extension (bench $be, out.raw), one block a run;\n# dev_pct = 100 (VOUT - settled) / (settled - damped level): the settle row's reading, in % of the step\n"
    set mk "# name\tta_us\tya_v\tdev_pct\n"
    set caps {}
    set idx 0
    set wi 0
    set ymax 0.0
    foreach tr [ds::family::sci::traces $block] {
        lassign $tr v c name
        set run [bench::dir $block $v $c $be]
        set m [ds::family::sci::meta $run]
        set raw [file join $run out.raw]
        set r [ds::raw $raw]
        set tm [ds::vec $r time $raw]
        set vo [ds::vec $r v(vout) $raw]
        lassign [ds::interp $tm $vo [list [dict get $m ty0] [dict get $m ta] [dict get $m tb1] [dict get $m tb]]] y0 ya yb1 yend
        # The settled value as the bench reads it: the held phi2's straight line (tb1 .. tb) taken back to ta.
        set yb [expr {$yb1 - ($yend - $yb1) * ([dict get $m tb1] - [dict get $m ta]) / ([dict get $m tb] - [dict get $m tb1])}]
        set step [expr {$yb - $y0}]
        set e [expr {100.0 * abs($ya - $yb) / abs($step)}]
        set l [report::find $lines $block $v $c settle]
        if {![llength $l]} { kit::die "datasheet: results.tsv holds no figure of settle of $block $v $c (run make BLOCK=$block sim results)" }
        set fv [dict get $l value]
        # The log prints each instant's VOUT to 7 digits: 1e-6 V between the two readings of a 0.4 V step or more.
        if {abs($e - $fv) > 2.5e-4 || ![regexp {settled (\S+) V} [dict get $l note] -> sn] || abs($sn - $yb) > 2e-6} {
            kit::die "datasheet: [kit::rel $raw] reads settle [format %.5f $e] % (settled [format %.6f $yb] V), results.tsv [format %.5f $fv] % ([dict get $l note]): results.tsv is not of these runs (run make results)"
        }
        if {$idx} { append t "\n\n" }
        append t "\"$name: settle [format %.4f $fv] %\"\n# [kit::rel $raw] sha256 [ds::sha256 $raw]\n"
        append t "# read at ty0 [dict get $m ty0] s, ta [dict get $m ta] s, tb1 [dict get $m tb1] s, tb [dict get $m tb] s (the settled value the line through tb1 and tb at ta): y0 [format %.7f $y0] V, ya [format %.7f $ya] V, settled [format %.7f $yb] V, step [format %.6f $step] V, settle [format %.6f $e] %\n"
        append t "# time_us\tvout_v\tdev_pct\n"
        set from [expr {[dict get $m ta] - $T}]
        foreach ti $tm vi $vo {
            if {$ti < $from || $ti > [dict get $m tb]} continue
            append t [format "%.6f\t%.7f\t%.6g\n" [expr {$ti * 1e6}] $vi [expr {100.0 * ($vi - $yb) / $step}]]
        }
        set dev [expr {100.0 * ($ya - $yb) / $step}]
        append mk [format "%s\t%.6f\t%.7f\t%.6g\n" [string map {" " /} $name] [expr {[dict get $m ta] * 1e6}] $ya $dev]
        set ymax [expr {max($ymax, abs($dev))}]
        lappend caps "$name [format %.4f $fv] %"
        if {$v eq $view && $c eq $wc} { set wi $idx; set wm [list $m $yb $step] }
        incr idx
    }
    kit::spit $data $t
    kit::spit $marks $mk
    lassign $wm m yb step
    set png [file join $dir step.png]
    ds::gnuplot sci_step.gp [list data [ds::gq $data] marks [ds::gq $marks] out [ds::gq $png] n $idx w $wi lim $lim \
        ylim [expr {max(3.0 * $lim, 1.3 * $ymax)}] ta [expr {[dict get $m ta] * 1e6}] tb [expr {[dict get $m tb] * 1e6}] \
        yb $yb band [expr {$lim / 100.0 * abs($step)}] \
        ttl [ds::gq "$block: output step VCM to VCM + [spec::cond step_out $block] V (bench $be), worst corner of settle $view $wc"]] $png
    list step.png "Step response of the integrator (bench $be: VIN stepped so that each phi2 takes VOUT from its damped level to VCM + [spec::cond step_out $block] V;\
        the last phi2 held [kit::eng [expr {[dict get $m tb] - [dict get $m ta]}]]s longer). Above: VOUT of $view at $wc, the worst corner of settle, and of the\
        ideal reference (grey), over the last period, the stepped phi2 and its extension, from [kit::rel [bench::dir $block $view $wc $be]]/out.raw; the\
        dotted lines at the end of phi2 as the clock would have ended it and at the end of the held phi2 (the settled value,\
        dashed, with the band of -+[report::fmt $lim %] of the step about it). Below: each run's VOUT less its settled value in % of its\
        step, the band dashed, the dot at the end of phi2: the settle row's figure. Settle: [join $caps {; }]."
}

# The complex product and quotient of two {re im}.
proc ds::family::sci::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}] }
proc ds::family::sci::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { return {NaN NaN} }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# The loop gain of a sci_loop run recomputed from its out.raw as the deck does (benches/sci_loop.cir): Tv = -tv_oa /
# tv_na, iy = -i(vz), ix = i(vx), T = (-Tv iy - ix) / ((Tv + 2) ix - iy); and the OTA's own gain |tv_oa / tv_s|.
# Returns {freq mag_db phase_deg ota_db}, the phase continuous from the first point.
proc ds::family::sci::loop_gain {run} {
    set raw [file join $run out.raw]
    set w [ds::raw $raw]
    set f [lmap c [ds::vec $w frequency $raw] { lindex $c 0 }]
    set mag {}; set ph {}; set ota {}
    set prev {}
    foreach oa [ds::vec $w v(tv_oa) $raw] na [ds::vec $w v(tv_na) $raw] s [ds::vec $w v(tv_s) $raw] iz [ds::vec $w i(vz) $raw] ix [ds::vec $w i(vx) $raw] {
        set iy [lmap x $iz { expr {-$x} }]
        set tv [ds::family::sci::cdiv [lmap x $oa { expr {-$x} }] $na]
        set num [lmap a [ds::family::sci::cmul $tv $iy] b $ix { expr {-$a - $b} }]
        set den [lmap a [ds::family::sci::cmul [list [expr {[lindex $tv 0] + 2}] [lindex $tv 1]] $ix] b $iy { expr {$a - $b} }]
        lassign [ds::family::sci::cdiv $num $den] re im
        lappend mag [expr {20 * log10(max(hypot($re, $im), 1e-300))}]
        set p [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev < -180} { set p [expr {$p + 360}] }
        }
        lappend ph $p
        set prev $p
        lassign [ds::family::sci::cdiv $oa $s] ar ai
        lappend ota [expr {20 * log10(max(hypot($ar, $ai), 1e-300))}]
    }
    list $f $mag $ph $ota
}

# The first falling 0 dB crossing of MAG against F and the phase there, interpolated in log f: {freq phase} or {}.
proc ds::family::sci::unity {f mag ph} {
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

# The crossing a sci_loop line's note names ("loop gain's crossing at 4.94 MHz"), in Hz, or {}.
proc ds::family::sci::note_crossing {note} {
    if {![regexp {crossing at ([-0-9.eE+]+) ?([fpnumkMG]?)Hz} $note -> x p]} { return {} }
    expr {$x * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6 G 1e9} $p]}
}

# Plot: the loop gain of the phi2 configuration (bench sci_loop) at the typical corner, at the worst corner of
# phi2_pm when it is another, and of the ideal: magnitude and phase, the crossing and the margin marked. The crossing
# must be the one phi2_pm's note names (within 1%), the margin its figure (within 0.5 deg) and the OTA's gain at the
# first point phi2_gain's, or the datasheet stops.
proc ds::family::sci::plot_loop {block lines dir} {
    set be [dict get [spec::row phi2_pm] bench]
    set view [lindex [spec::block_views $block] 0]
    set typ [ds::family::sci::typ $block]
    set wc [lindex [ds::family::sci::worst $lines $block $view phi2_pm] 0]
    set tr [list [list $view $typ "$view $typ"]]
    if {$wc ne "" && $wc ne $typ} { lappend tr [list $view $wc "$view $wc"] }
    lappend tr [list ideal nom ideal]
    set data [file join $dir loop.tsv]
    set marks [file join $dir loop_marks.tsv]
    set t "# $block: the loop gain T of the phi2 configuration (bench $be, Middlebrook's double injection at the OTA's output), recomputed from out.raw as the deck does:\n# T = (-Tv iy - ix) / ((Tv + 2) ix - iy), Tv = -tv_oa/tv_na, iy = -i(vz), ix = i(vx); ota_db = |tv_oa / tv_s|, the OTA's own gain; one block a run\n"
    set mk "# name\tugf_hz\tphase_deg\tpm_deg\n"
    set caps {}
    set idx 0
    foreach x $tr {
        lassign $x v c name
        set run [bench::dir $block $v $c $be]
        lassign [ds::family::sci::loop_gain $run] f mag ph ota
        set u [ds::family::sci::unity $f $mag $ph]
        set pm [ds::family::sci::fig $lines $block $v $c phi2_pm]
        set gain [ds::family::sci::fig $lines $block $v $c phi2_gain]
        set note [dict get [report::find $lines $block $v $c phi2_pm] note]
        set nx [ds::family::sci::note_crossing $note]
        if {![llength $u]} { kit::die "datasheet: the loop gain of [kit::rel $run]/out.raw never falls through 0 dB, results.tsv says phi2_pm [format %.2f $pm] deg: results.tsv is not of these runs" }
        lassign $u ugf pu
        if {$nx eq "" || abs($ugf / $nx - 1) > 0.01 || abs(180 + $pu - $pm) > 0.5 || abs([lindex $ota 0] - $gain) > 1e-3} {
            kit::die "datasheet: the loop gain of [kit::rel $run]/out.raw crosses 0 dB at [kit::eng $ugf]Hz with a phase margin of [format %.2f [expr {180 + $pu}]] deg and the OTA's gain [format %.4f [lindex $ota 0]] dB at its first point, results.tsv says `$note`, [format %.2f $pm] deg and [format %.4f $gain] dB: results.tsv is not of these runs (run make results)"
        }
        if {$idx} { append t "\n\n" }
        append t "\"$name: pm [format %.1f $pm] deg at [kit::eng $ugf 3]Hz\"\n# [kit::rel $run]/out.raw sha256 [ds::sha256 [file join $run out.raw]]\n"
        append t "# crossing [format %.6g $ugf] Hz, phase there [format %.4f $pu] deg, margin [format %.4f [expr {180 + $pu}]] deg; the OTA's gain at [format %g [lindex $f 0]] Hz [format %.5f [lindex $ota 0]] dB\n# freq_hz\tmag_db\tphase_deg\tota_db\n"
        foreach fi $f m $mag p $ph o $ota { append t [format "%.6g\t%.5f\t%.4f\t%.5f\n" $fi $m $p $o] }
        append mk [format "%s\t%.6g\t%.4f\t%.4f\n" [string map {" " /} $name] $ugf $pu $pm]
        lappend caps "$name: crossing at [kit::eng $ugf 3]Hz, phase margin [format %.1f $pm] deg, the OTA's gain [format %.1f $gain] dB"
        incr idx
        set fmin [lindex $f 0]; set fmax [lindex $f end]
    }
    kit::spit $data $t
    kit::spit $marks $mk
    set png [file join $dir loop.png]
    ds::gnuplot sci_loop.gp [list data [ds::gq $data] marks [ds::gq $marks] out [ds::gq $png] n $idx fmin $fmin fmax $fmax \
        pmlim [dict get [spec::row phi2_pm] limit] \
        ttl [ds::gq "$block: loop gain in phi2 (C1, C2, the OTA, load [kit::eng [spec::cond cload $block] 4]F), bench $be"]] $png
    list loop.png "Loop gain T of the integrator in phi2 (bench $be: CLK held low, C1 from VCM to the summing node, C2 to VOUT, the load on VOUT),\
        recomputed from each run's out.raw as the deck does, T = (-Tv iy - ix) / ((Tv + 2) ix - iy): magnitude above, phase below,\
        at [join [lmap x [lrange $tr 0 end-1] { lindex $x 2 }] { and }] and for the ideal reference (grey, dashed). The dots mark each 0 dB crossing; the\
        arrows from -180 deg to the phase there are the phase margins; the dashed line is the limit ([report::fmt [dict get [spec::row phi2_pm] limit] deg]).\
        [join $caps {; }]."
}

# The least-squares line of a run's samples.tsv (vin, vout) about VCM: {vin vout slope intercept}.
proc ds::family::sci::fit {run vcm} {
    set x [ds::samples $run vin]
    set y [ds::samples $run vout]
    lassign [bench::line_fit $x $y $vcm] g c
    list $x $y $g $c
}

# Plot: the gain error across the input range: above, sci_dc's staircase, each level's held output less
# ratio x (VIN - VCM) about VCM, with sci_tran's line through its held samples (the rows gain_err and int_offset);
# below, sci_tran's held samples' residuals about that line. Each corner of the block's first view and the ideal. The
# lines read again from the samples must give the rows' figures (results.tsv; sci_dc's own result.tsv) or the
# datasheet stops.
proc ds::family::sci::plot_gain {block lines dir} {
    set be [dict get [spec::row gain_err] bench]
    set be2 [dict get [spec::row gain_err] route2]
    set vcm [spec::cond vcm $block]
    set ratio [spec::cond ratio $block]
    set data [file join $dir gain.tsv]
    set t "# $block: held output less ratio x (VIN - VCM) about VCM (ratio [format %g $ratio]), in mV against VIN - VCM (mV); two blocks a run:\n# the staircase of $be2 (err_mv, and fit_mv: the line of $be's held samples), then $be's held samples (err_mv, resid_mv: about that line)\n"
    set caps {}
    set idx 0
    foreach tr [ds::family::sci::traces $block] {
        lassign $tr v c name
        set run [bench::dir $block $v $c $be]
        set run2 [bench::dir $block $v $c $be2]
        lassign [ds::family::sci::fit $run $vcm] x y g ic
        set ge [expr {100.0 * abs($g / $ratio - 1.0)}]
        set off [expr {abs($ic - $vcm)}]
        set fg [ds::family::sci::fig $lines $block $v $c gain_err]
        set fo [ds::family::sci::fig $lines $block $v $c int_offset]
        if {abs($ge - $fg) > 1e-9 + 1e-9 * abs($fg) || abs($off - $fo) > 1e-12 + 1e-9 * abs($fo)} {
            kit::die "datasheet: the held samples of [kit::rel $run] give gain_err [format %.6f $ge] % and int_offset [kit::eng $off 5]V, results.tsv [format %.6f $fg] % and [kit::eng $fo 5]V: results.tsv is not of these runs (run make results)"
        }
        lassign [ds::family::sci::fit $run2 $vcm] x2 y2 g2 ic2
        set own {}
        if {[file readable [file join $run2 result.tsv]]} { foreach r [kit::read_tsv [file join $run2 result.tsv]] { if {[dict get $r row] eq "gain_err"} { set own [dict get $r value] } } }
        set ge2 [expr {100.0 * abs($g2 / $ratio - 1.0)}]
        if {$own eq "" || abs($ge2 - $own) > 1e-9 + 1e-9 * abs($own)} {
            kit::die "datasheet: the staircase of [kit::rel $run2] gives gain_err [format %.6f $ge2] %, its result.tsv [expr {$own eq "" ? "none" : "[format %.6f $own] %"}]: the staircase is not of its run (run make sim)"
        }
        if {$idx} { append t "\n\n" }
        append t "\"$name: staircase\"\n# [kit::rel $run2]/samples.tsv sha256 [ds::sha256 [file join $run2 samples.tsv]]; its line: slope [format %.7f $g2], at VCM [format %.7f $ic2] V\n# x_mv\terr_mv\tfit_mv\n"
        foreach a $x2 b $y2 {
            set dx [expr {$a - $vcm}]
            append t [format "%.4f\t%.5f\t%.5f\n" [expr {1e3 * $dx}] [expr {1e3 * ($b - $vcm - $ratio * $dx)}] [expr {1e3 * (($g - $ratio) * $dx + $ic - $vcm)}]]
        }
        append t "\n\n\"$name: held samples\"\n# [kit::rel $run]/samples.tsv sha256 [ds::sha256 [file join $run samples.tsv]]; its line: slope [format %.7f $g], at VCM [format %.7f $ic] V: gain_err [format %.6f $ge] %, int_offset [format %.4g $off] V\n# x_mv\terr_mv\tresid_mv\n"
        set rmax 0.0
        foreach a [lsort -real -index 0 [lmap a $x b $y { list $a $b }]] {
            lassign $a a b
            set dx [expr {$a - $vcm}]
            set res [expr {$b - ($ic + $g * $dx)}]
            set rmax [expr {max($rmax, abs($res))}]
            append t [format "%.4f\t%.5f\t%.5f\n" [expr {1e3 * $dx}] [expr {1e3 * ($b - $vcm - $ratio * $dx)}] [expr {1e3 * $res}]]
        }
        lappend caps "$name [format %.4f $fg] %, offset [report::fmt $fo V], residual within [report::fmt $rmax V]"
        incr idx
    }
    kit::spit $data $t
    set png [file join $dir gain.png]
    ds::gnuplot sci_gain.gp [list data [ds::gq $data] out [ds::gq $png] n $idx ratio $ratio \
        ttl [ds::gq "$block: held output less [format %g $ratio] x (VIN - VCM), across the input range"]] $png
    list gain.png "Gain error across the input range. Above: each level of the staircase ($be2, [llength $x2] levels) as its held output less\
        C1/C2 x (VIN - VCM) about VCM (C1/C2 = [format %g $ratio], the condition ratio), and dashed the line of $be's held samples, whose slope\
        against C1/C2 is the row gain_err and whose value at VCM the row int_offset; the ideal reference grey. Below: $be's held samples'\
        residuals about that line. gain_err: [join $caps {; }]."
}

# The held samples' spectrum of a sci_tran run: dict k N H dbc (bins 0..N/2 against the tone, floored at -300) sfdr
# spurbin; k, N from the run's meta.tsv, H the bench's harmonics.
proc ds::family::sci::spectrum {run} {
    set m [ds::family::sci::meta $run]
    set x [ds::samples $run vout]
    set N [llength $x]
    if {$N != [dict get $m N]} { kit::die "datasheet: [kit::rel $run]/samples.tsv holds $N held samples, its meta.tsv [dict get $m N]" }
    set k [dict get $m k]
    set H [bench::setting harmonics]
    set a [fft::analyse $x $k $H]
    set mags [fft::mags $x]
    set tone [lindex $mags $k]
    dict create k $k N $N H $H fs [dict get $m fs] sfdr [dict get $a sfdr] spurbin [dict get $a spurbin] \
        dbc [lmap v $mags { expr {max(-300.0, 20 * log10(max($v, 1e-300) / $tone))} }]
}

# Plot: the held output's spectrum at the worst corner of int_sfdr of the block's first view, beside the ideal's.
proc ds::family::sci::plot_spectrum {block lines dir} {
    set be [dict get [spec::row int_sfdr] bench]
    set view [lindex [spec::block_views $block] 0]
    set w [ds::family::sci::worst $lines $block $view int_sfdr]
    if {![llength $w]} { kit::die "datasheet: results.tsv holds no figure of int_sfdr of $block $view (run make BLOCK=$block sim results)" }
    lassign $w corner sfdr
    set run [bench::dir $block $view $corner $be]
    set irun [bench::dir $block ideal nom $be]
    set s [ds::family::sci::spectrum $run]
    set si [ds::family::sci::spectrum $irun]
    set isfdr [ds::family::sci::fig $lines $block ideal nom int_sfdr]
    foreach {sp fig r} [list $s $sfdr $run $si $isfdr $irun] {
        if {abs([dict get $sp sfdr] - $fig) > 1e-3} {
            kit::die "datasheet: the held samples of [kit::rel $r] give SFDR [format %.3f [dict get $sp sfdr]] dB, results.tsv [format %.3f $fig] dB: results.tsv is not of these runs (run make results)"
        }
    }
    set N [dict get $s N]; set k [dict get $s k]; set fs [dict get $s fs]
    set data [file join $dir spectrum.tsv]
    set t "# held-output spectrum of $block $view $corner (the worst corner of int_sfdr), beside the ideal reference's\n"
    # The runs named with their raw waveform (the held samples of samples.tsv are ngspice's readings of it at the deck's
    # instants) and the samples read here.
    append t "# source\t[kit::rel $run]\tout.raw sha256 [ds::sha256 [file join $run out.raw]]\n"
    append t "# ideal\t[kit::rel $irun]\tout.raw sha256 [ds::sha256 [file join $irun out.raw]]\n"
    append t "# held samples\t[kit::rel $run]/samples.tsv sha256 [ds::sha256 [file join $run samples.tsv]]\t[kit::rel $irun]/samples.tsv sha256 [ds::sha256 [file join $irun samples.tsv]]\n"
    append t "# N $N  tone bin $k  fs $fs Hz  sfdr [format %.4f [dict get $s sfdr]] dB  spur bin [dict get $s spurbin]  ideal sfdr [format %.4f [dict get $si sfdr]] dB\n"
    append t "# bin\tfreq_hz\tview_dbc\tideal_dbc\n"
    set lo 0.0
    for {set b 1} {$b <= $N / 2} {incr b} {
        set v [lindex [dict get $s dbc] $b]; set vi [lindex [dict get $si dbc] $b]
        append t [format "%d\t%.6g\t%.4f\t%.4f\n" $b [expr {$b * $fs / $N}] $v $vi]
        if {$b != $k} { set lo [expr {min($lo, $v, $vi)}] }
    }
    kit::spit $data $t
    set marks [file join $dir spectrum_marks.tsv]
    set mk "# name\tbin\tfreq_hz\tview_dbc\ntone\t$k\t[expr {$k * $fs / $N}]\t0\n"
    set hd {}
    for {set h 2} {$h <= [dict get $s H]} {incr h} {
        set b [ds::fold $h $k $N]
        append mk "HD$h\t$b\t[expr {$b * $fs / $N}]\t[format %.4f [lindex [dict get $s dbc] $b]]\n"
        lappend hd "HD$h at bin $b"
    }
    kit::spit $marks $mk
    set png [file join $dir spectrum.png]
    set lim [dict get [spec::row int_sfdr] limit]
    ds::gnuplot sci_spectrum.gp [list data [ds::gq $data] marks [ds::gq $marks] out [ds::gq $png] limit [expr {-$lim}] \
        ymin [expr {max(-200, int(floor($lo / 10.0)) * 10 - 10)}] binw [expr {$fs / $N / 1e3}] nb [expr {$N / 2}] \
        view [ds::gq "$block $view $corner: SFDR [format %.1f $sfdr] dB"] ideal [ds::gq "ideal reference: SFDR [format %.1f $isfdr] dB"] \
        ttl [ds::gq "$block: held output, $N samples, tone at bin $k ([kit::eng [expr {$k * $fs / $N}] 6]Hz), worst corner of int_sfdr ($view $corner)"]] $png
    list spectrum.png "Spectrum of the held output (VOUT at the end of each phi2) of $view at $corner, the worst corner of int_sfdr ([format %.1f $sfdr] dB,\
        the largest spur at bin [dict get $s spurbin]), beside the ideal reference's ([format %.1f $isfdr] dB, grey): the kit's coherent FFT (kit/fft.tcl) of the\
        $N held samples of [kit::rel $run]/samples.tsv; the tone at bin $k, [join $hd {, }] (folded); the dashed line is the limit."
}

# ---- figures.tsv -------------------------------------------------------------------------------------

# figures.tsv: every figure the datasheet states: the results (kind result), the Monte Carlo (mc_yield, mc_lower,
# mc_draws; view `VIEW CORNER`) and C1 and C2 as the schematic draws them (kind netlist, rows c1 and c2).
proc ds::family::sci::write_figures {file block lines mc caps} {
    set t "# every figure of the datasheet of $block (results.tsv, mc.tsv and the schematic); tests/datasheet.test holds the committed copy against each run\n# kind\tview\tcorner\trow\tvalue\tunit\n"
    foreach l $lines { append t "result\t[dict get $l view]\t[dict get $l corner]\t[dict get $l row]\t[dict get $l value]\t[dict get $l unit]\n" }
    foreach s [dict get $mc summary] {
        set v "[dict get $s view] [dict get $s corner]"
        foreach {k x} [list yield [dict get $s yield] lower [dict get $s lower] draws [dict get $s draws]] { append t "mc_$k\t$v\t-\t[dict get $s row]\t$x\t-\n" }
    }
    set v0 [lindex [spec::block_views $block] 0]
    foreach k {c1 c2} { append t "netlist\t$v0\t-\t$k\t[dict get $caps $k]\tF\n" }
    kit::spit $file $t
}

# figures.tsv read back: dict result (results lines), mc ({view row kind} -> value), netlist (row -> value).
proc ds::family::sci::read_figures {file block} {
    set lines {}; set mc {}; set net {}
    foreach r [kit::read_tsv $file] {
        switch -- [dict get $r kind] {
            result { lappend lines [report::line $block [dict get $r view] [dict get $r corner] [dict get $r row] [dict get $r value] [dict get $r unit]] }
            mc_yield - mc_lower - mc_draws { dict set mc [list [dict get $r view] [dict get $r row] [dict get $r kind]] [dict get $r value] }
            netlist { dict set net [dict get $r row] [dict get $r value] }
            default { kit::die "datasheet: [kit::rel $file]: kind `[dict get $r kind]` is none of result, mc_yield, mc_lower, mc_draws, netlist" }
        }
    }
    dict create result $lines mc $mc netlist $net
}

# ---- one datasheet -----------------------------------------------------------------------------------

proc ds::family::sci::block {block all} {
    set out [kit::bpath datasheet]
    set dir [file join $out $block]
    file delete -force $dir [file join $out $block.md]
    file mkdir $dir
    set lines [ds::of_block $all $block]
    if {![llength $lines]} { kit::die "datasheet: results.tsv holds no figure of $block (run make BLOCK=$block sim results)" }
    set b [spec::block $block]
    set fam [spec::family_of $block]
    set views [spec::block_views $block]
    set evs [spec::element_views $block]
    set caps [ds::family::sci::caps $block]
    set mc [ds::family::sci::mc $block]
    lassign [ds::family::sci::verdict_md $block $lines] vmd ok
    set plots {}
    foreach p {step loop gain spectrum} { lappend plots [ds::family::sci::plot_$p $block $lines $dir] }
    ds::family::sci::write_figures [file join $dir figures.tsv] $block $lines $mc $caps
    set status [expr {$ok ? "signed off" : "NOT signed off"}]
    set vtxt [lmap v $views { format "%s (%s)" $v [kit::rel [spec::netlist $block $v]] }]
    set etxt [lmap e $evs { format "%s (%s)" $e [dict get [spec::element_of $block $e] what] }]
    set md "# $block: datasheet\n\n"
    append md "[ds::family::sci::describe $block $caps]\n\n"
    append md "Role: [dict get $b role] (its rows are [join [lsort -unique [lmap r [dict get $b rows] { dict get [spec::row $r] kind }]] {, }]: measured and printed, gating nothing;\
        this datasheet gives a verdict a row and calls the block signed off only when every row passes). Status: [dict get $b status][expr {[dict get $b status] eq "built" ? "" : " (no layout yet)"}];\
        the verdict stands on the [join $vtxt { and }] view[expr {[llength $views] > 1 ? "s, which hold" : ", which holds"}] no ideal element. Beside them, the element\
        views put one real part of the block back alone in the ideal reference (spec/sci/elements.tsv): [join $etxt {; }]; their gaps from the ideal say\
        what each part costs a row, and no verdict rests on them.\n\n"
    append md "$vmd\n\n"
    append md "Generated by `make datasheet` (kit/datasheet.tcl, the family's form datasheet/sci.tcl) from BUILD/report/results.tsv, the runs'\
        waveforms and held samples, the schematic and BUILD/report/mc.tsv; no figure is typed in. Each row's figures are min / typical\
        ([ds::family::sci::typ $block]) / max over the corners of this run; each gap is what the step from the ideal reference costs the row at\
        the same corner (the range over the corners; report.md's sign: negative is worse, lower for a min row, higher for a max row); the margin\
        is the worst figure on [join $views { and }] against the limit, its view and corner named beside it.\n\n"
    append md "## Figures at a glance\n\n[ds::family::sci::glance $block $lines]\n"
    append md "[ds::family::sci::transfer_md $block $lines [dict get $caps c1] [dict get $caps c2]]\n"
    append md "## Pins\n\n[ds::family::sci::pins $block]\n"
    append md "[report::family_conditions $fam]- Element views: [join $evs {, }] (spec/sci/elements.tsv), at every corner; the ideal reference at nom.\n"
    append md "- Form: $::bench::form (benches/settings.tsv).\n- Tools: [report::tool_versions]; process kit [pdk::name] under [pdk::root].\n- Commit: [report::commit].\n\n"
    append md "## Each corner\n\n[report::gap_line] An element view's gap is from the ideal.\n\n[report::table $lines $block]\n"
    append md "[ds::family::sci::mc_md $block $mc]\n"
    append md "## Plots\n\nEach plot is drawn by gnuplot (datasheet/sci_*.gp) from the data file beside it in BUILD/datasheet/$block/.\n\n"
    foreach p $plots {
        lassign $p png cap
        append md "!\[$png\]($block/$png)\n\n$cap\n\n"
    }
    kit::spit [file join $out $block.md] $md
    list $block.md [llength $plots] $status
}

# ---- the committed datasheet -------------------------------------------------------------------------

# The tolerance of each row of the family: checker/sci.py's TOL (read by python itself) when the file is there and
# defines it, else `fallback_tol` above. Sets `tol_source` to say which. Returns dict row -> {kind tol}.
proc ds::family::sci::tol {} {
    variable fallback_tol
    variable tol_source
    set f [kit::path checker sci.py]
    if {[file readable $f]} {
        set py [inputs::python]
        set code "import sys, json; sys.path.insert(0, sys.argv\[1\]); import sci; t = getattr(sci, 'TOL', None); print(json.dumps(t))"
        if {[catch {exec $py -c $code [kit::path checker]} j]} { kit::die "datasheet: cannot read TOL of checker/sci.py: [string map {\n { | }} $j]" }
        if {[string trim $j] ne "null"} {
            set out {}
            foreach {all k kind t} [regexp -all -inline {"(\w+)":\s*\[\s*"(\w+)",\s*([-0-9.eE+]+)\s*\]} $j] {
                # numpy holds SFDR on the spur over the tone, linear ("spur"): the same band in dB at the row's limit,
                # where it is widest in dB for any figure that passes.
                if {$kind eq "spur"} {
                    set lim [dict get [spec::row $k] limit]
                    set kind abs
                    set t [format %.3g [expr {20.0 * log10(1.0 + $t / pow(10.0, -$lim / 20.0))}]]
                }
                dict set out $k [list $kind $t]
            }
            if {![dict size $out]} { kit::die "datasheet: cannot read TOL of checker/sci.py ($j)" }
            set tol_source "checker/sci.py's TOL"
            return $out
        }
    }
    set tol_source "datasheet/sci.tcl's fallback_tol (checker/sci.py [expr {[file readable $f] ? "defines no TOL" : "is not there"}])"
    return $fallback_tol
}

# A committed datasheet (ROOT/BLOCK.md, ROOT/BLOCK/) against this run's results LINES: its files there and not empty,
# its plots PNGs; each result of its figures.tsv within its row's tolerance of this run's (TOL's when it names the row,
# else the family's, ds::family::sci::tol), none missing either way over the corners this run covers; the Monte Carlo
# yields within two points of a percent where both state the same count of draws; C1 and C2 this schematic's; its
# first table, its transfer section and its table of each corner the ones its figures give.
proc ds::family::sci::compare {root block lines tol} {
    variable tol_source
    set md [file join $root $block.md]
    set ff [file join $root $block figures.tsv]
    set p [ds::committed_files $md $ff]
    if {[llength $p]} { return $p }
    set text [kit::slurp $md]
    set p [ds::committed_plots $root $text]
    foreach png {step.png loop.png gain.png spectrum.png} {
        if {[string first "]($block/$png)" $text] < 0} { lappend p "$block: the committed datasheet [kit::rel $md] shows no plot $png" }
    }
    set c [ds::family::sci::read_figures $ff $block]
    set old [dict get $c result]
    set now [ds::of_block $lines $block]
    set ftol [ds::family::sci::tol]
    foreach l $now {
        set key [list [dict get $l view] [dict get $l corner] [dict get $l row]]
        set row [dict get $l row]
        set o [report::find $old $block {*}$key]
        if {![llength $o]} { lappend p "$block [join $key { }]: in this run, not in the committed datasheet"; continue }
        set a [dict get $o value]; set b [dict get $l value]
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            if {$a ne $b} { lappend p "$block [join $key { }]: committed $a, this run $b" }
            continue
        }
        if {[dict exists $tol $row]} {
            lassign [dict get $tol $row] kind t
        } elseif {[dict exists $ftol $row]} {
            lassign [dict get $ftol $row] kind t
        } else { lappend p "$block [join $key { }]: no tolerance for the row (neither the one given nor $tol_source names it)"; continue }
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
        set mcnow [dict get [ds::family::sci::read_figures $f $block] mc]
        set mcold [dict get $c mc]
        dict for {k v} $mcnow {
            lassign $k view row kind
            if {$kind eq "mc_draws"} continue
            set dk [list $view $row mc_draws]
            if {![dict exists $mcold $dk] || [dict get $mcold $dk] ne [dict get $mcnow $dk] || ![dict exists $mcold $k]} continue
            set a [dict get $mcold $k]
            if {![string is double -strict $a] || ![string is double -strict $v]} {
                if {$a ne $v} { lappend p "$block Monte Carlo [join $k { }]: committed $a, this run $v" }
                continue
            }
            if {abs($a - $v) > 0.02} { lappend p "$block Monte Carlo [join $k { }]: committed $a, this run $v" }
        }
    }
    set caps [ds::family::sci::caps $block]
    set net [dict get $c netlist]
    foreach k {c1 c2} {
        if {![dict exists $net $k] || ![string is double -strict [dict get $net $k]]} { lappend p "$block netlist $k: not in the committed datasheet"; continue }
        if {abs([dict get $net $k] / [dict get $caps $k] - 1) > 1e-9} { lappend p "$block netlist $k: committed [dict get $net $k] F, this schematic [dict get $caps $k] F" }
    }
    # The tables as the committed figures give them: over the corners those figures hold (a datasheet committed from
    # every corner, or one of CI's short form), in the family's order.
    set keep [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : ""}]
    set held [lsort -unique [lmap o $old { dict get $o corner }]]
    set ::env(CORNERS) [join [lmap cn [spec::all_corner_names $block] { expr {$cn in $held ? $cn : [continue]} }]]
    try {
        if {[string first [ds::family::sci::glance $block $old] $text] < 0} { lappend p "$block: the first table of [kit::rel $md] is not the one its figures.tsv gives" }
        if {[string first [report::table $old $block] $text] < 0} { lappend p "$block: the table of each corner in [kit::rel $md] is not the one its figures.tsv gives" }
        if {[dict exists $net c1] && [dict exists $net c2] && [string is double -strict [dict get $net c1]] && [string is double -strict [dict get $net c2]]
            && [string first [ds::family::sci::transfer_md $block $old [dict get $net c1] [dict get $net c2]] $text] < 0} {
            lappend p "$block: the transfer section of [kit::rel $md] is not the one its figures.tsv gives"
        }
    } finally {
        if {$keep ne ""} { set ::env(CORNERS) $keep } else { unset ::env(CORNERS) }
    }
    return $p
}

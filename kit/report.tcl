# report.tcl: gathers the figures of the current plan into build/report/results.tsv, and writes
# build/report/report.md: the conditions used, the sign-off status, and each row beside the ideal
# reference (ideal switch, ideal capacitor) with the gap of each step: ideal to schematic, schematic to
# extracted.

namespace eval report {
    variable header {block view corner row value unit limit verdict note}
}

# The figures the plan of a built block must give, as {view corner row}: each row that a bench
# measures, on every view at every corner and on the ideal reference; the layout's rows once.
proc report::expected {block} {
    set out {}
    foreach row [dict get [spec::block $block] rows] {
        if {[dict get [spec::row $row] bench] eq "layout"} {
            if {[dict get [spec::block $block] status] eq "built"} { lappend out [list lay - $row] }
            continue
        }
        foreach view [concat [spec::block_views $block] [spec::element_views $block]] {
            foreach corner [spec::corner_names $block] { if {$row in [spec::corner_rows $block $corner]} { lappend out [list $view $corner $row] } }
        }
        lappend out [list ideal nom $row]
    }
    return $out
}

# Every figure of the built blocks' current plans: from their run folders and from the layout.
# Runs outside the plan (a corner since removed, a view dropped) are not read.
proc report::collect {} {
    set out {}
    foreach block [spec::scope] {
        foreach r [bench::plan $block] {
            lassign $r b view corner be
            set f [file join [bench::dir {*}$r] result.tsv]
            if {![file readable $f]} continue
            inputs::result_fresh [bench::dir {*}$r]
            foreach x [kit::read_tsv $f] {
                if {$view ne "ideal" && [dict get $x row] ni [spec::corner_rows $block $corner]} continue
                # A row's figure comes from its own bench (spec/rows.tsv `bench`); a second route's reading of it
                # (the amplifiers' slew bench reads offset and isupply again) is numpy's to hold, not a figure.
                if {[dict get $x row] ni [dict get [spec::block $block] rows] || [dict get [spec::row [dict get $x row]] bench] ne $be} continue
                lappend out [report::line $block $view $corner [dict get $x row] [dict get $x value] [dict get $x unit] \
                    [expr {[dict exists $x note] ? [dict get $x note] : "-"}]]
            }
        }
        foreach row [dict get [spec::block $block] rows] {
            if {$row eq "area" && [dict get [spec::block $block] status] eq "built" && ![catch {user::area $block} a]} {
                lappend out [report::line $block lay - area $a um2]
            }
        }
    }
    return $out
}

# The planned figures that results do not hold: {block view corner row} each.
proc report::missing {results} {
    set have {}
    foreach x $results { dict set have [list [dict get $x block] [dict get $x view] [dict get $x corner] [dict get $x row]] 1 }
    set out {}
    foreach block [spec::scope] {
        foreach e [report::expected $block] {
            if {![dict exists $have [list $block {*}$e]]} { lappend out [list $block {*}$e] }
        }
    }
    return $out
}

proc report::line {block view corner row value unit {note -}} {
    dict create block $block view $view corner $corner row $row value $value unit $unit \
        limit [dict get [spec::row $row] limit] verdict [spec::verdict $row $value] note $note
}

# results.tsv: the current plan's figures. A missing one is named here and is an error in gate.
proc report::results {} {
    set lines [report::collect]
    if {![llength $lines]} { kit::die "results: no results of the current plan under [kit::rel [kit::bpath runs]] (run make sim)" }
    kit::write_tsv [kit::bpath report results.tsv] $::report::header $lines
    set miss [report::missing $lines]
    puts "results: [llength $lines] figures in [kit::bpath report results.tsv][expr {[llength $miss] ? ", [llength $miss] missing: [join [lmap m $miss { join $m { } }] {, }]" : ""}]"
    return $lines
}

proc report::write {} {
    set f [kit::bpath report results.tsv]
    if {![file readable $f]} { kit::die "report: no results to report: [kit::rel $f] is missing (run make results)" }
    set lines [kit::read_tsv $f]
    kit::spit [kit::bpath report report.md] [report::markdown $lines]
    return $lines
}

proc report::find {lines block view corner row} {
    foreach l $lines {
        if {[dict get $l block] eq $block && [dict get $l view] eq $view && [dict get $l corner] eq $corner
            && [dict get $l row] eq $row} { return $l }
    }
    return {}
}

# A figure with its unit: "14.1 dB", "45.9 MHz", "21.3 nA". SFDR past the solver's floor is printed
# as measured and flagged with a dagger (see the note under the table).
proc report::fmt {v unit {row {}}} {
    if {![string is double -strict $v]} { return $v }
    if {$unit eq "dB"} {
        set s "[format %.1f $v] dB"
        # A row whose measure has a solver's floor (a `<row>_floor` setting) is flagged past it.
        if {$row ne "" && [bench::has_setting ${row}_floor] && $v >= [bench::setting ${row}_floor]} { append s " †" }
        return $s
    }
    if {$unit eq "um2"} { return "[format %.0f $v] um2" }
    if {$unit eq "%"} { return "[format %.4f $v] %" }
    return "[kit::eng $v]$unit"
}

# The gap of one step (ideal to schematic, schematic to extracted) from the figure BEFORE to AFTER, as
# what the step costs the row: a loss reads negative (a ratio below x1), a gain positive, whichever way
# the row's SENSE (min, max) counts as worse. dB rows: the difference in dB. Hz rows: the ratio, a
# bandwidth's natural reading (x0.5: half of it left). V and A rows: the difference in the row's unit,
# since the ideal's supply current, gate-source variation and stress are 0, where a ratio says nothing.
# Returns {number text}: the number (dB, ratio or difference, signed as above; {} where there is none).
proc report::gap {before after unit sense} {
    if {![string is double -strict $before] || ![string is double -strict $after]} { return {{} -} }
    if {$sense ni {min max}} { kit::die "report: sense `$sense` is neither min nor max" }
    set s [expr {$sense eq "min" ? 1.0 : -1.0}]
    if {$unit eq "dB"} {
        set g [expr {$s * ($after - $before)}]
        return [list $g "[format %+.2f $g] dB"]
    }
    if {$unit eq "Hz"} {
        set num [expr {$sense eq "min" ? double($after) : double($before)}]
        set den [expr {$sense eq "min" ? double($before) : double($after)}]
        if {$den == 0} { return {{} -} }
        set g [expr {$num / $den}]
        return [list $g "x[format %.3g $g]"]
    }
    set g [expr {$s * ($after - $before)}]
    if {$unit eq "%"} { return [list $g "[format %+.4f $g] %"] }
    return [list $g "[expr {$g < 0 ? "-" : "+"}][kit::eng [expr {abs($g)}]]$unit"]
}

# The one line of the report that says how to read a gap (see report::gap).
proc report::gap_line {} {
    return "Gap of each step (ideal to [lindex [spec::view_names] 0], then each view to the next): what the step costs\
        the row, negative when it makes the row worse (lower for a min row, higher for a max row), positive when\
        better: the difference in dB for dB rows, the ratio for Hz rows (below x1 worse), the difference in the\
        row's unit for V and A rows."
}

proc report::tool_versions {} {
    set out {}
    foreach {name cmd re} {
        ngspice {ngspice -v} {ngspice-(\S+)}
        Magic {magic --version} {^(\S+)}
        netgen {netgen -batch quit} {Netgen (\S+)}
        KLayout {klayout -v} {KLayout (\S+)}
    } {
        set v ?
        if {![catch {exec {*}$cmd </dev/null 2>@1} txt] || [info exists txt]} {
            if {[regexp -line $re [string trim $txt] -> x]} { set v $x }
        }
        lappend out "$name $v"
    }
    return [join $out ", "]
}

proc report::commit {} {
    if {[catch {exec git -C $::kit::root rev-parse --short HEAD} c]} { return "not a git checkout" }
    if {![catch {exec git -C $::kit::root status --porcelain --untracked-files=no} st] && $st ne ""} { append c " (with uncommitted changes)" }
    return $c
}

proc report::conditions {} {
    set fs [spec::cond fs]
    set tm [bench::timing]
    set N [dict get $tm N]
    lassign [fft::tone $fs $N [spec::cond tone_frac] [bench::setting harmonics]] k fin
    set md "## Conditions\n\n"
    append md "- Clock: fs = [kit::eng $fs]Hz, tracking while CLK is [spec::cond track_when], edges [kit::eng [bench::setting clk_edge]]s.\n"
    append md "- Tone: fin = [kit::eng $fin 6]Hz = $k/$N fs, [spec::cond tone_vpp] Vpp about Vcm = [spec::cond vcm] V;\
        N = $N held samples after [bench::setting settle_periods] settling periods, each read at mid-hold.\n"
    set Ns [bench::setting snr_points]
    lassign [bench::tone $Ns [bench::setting snr_harmonics]] ks fins
    append md "- SNR: N = $Ns held samples, tone [kit::eng $fins 6]Hz = $ks/$Ns fs; noise source in series with VIN sized to\
        kT/C of the capacitance on VOUT that the view's own netlist holds (MiM units and C elements; dummies left out) at the\
        corner's temperature, one Gaussian draw every half period (seed [bench::setting noise_seed]); held noise against that\
        kT/C within the block's window of benches/noise_tol.tsv. `.noise` in track at Vcm is printed beside it, not used.\n"
    append md "- Ripple: [spec::cond ripple_vpp] Vpp square about VDD at [kit::eng [expr {[bench::setting ripple_frac] * $fs}] 6]Hz\
        ([bench::setting ripple_frac] fs), edges [kit::eng [bench::setting ripple_edge]]s; the same tone as SFDR.\n"
    append md "- Gate-source variation: gate minus VIN over [bench::setting vgs_from]..[bench::setting vgs_to] of each period\
        (track: 0..0.5); .ac and .noise hold a bootstrapped gate at the tracking Vgs read after [bench::setting hold_periods] periods.\n"
    append md "- Corners: [join [lmap c $::spec::corners { expr {[dict get $c corner] in [spec::corner_names] ? [format {%s (library section %s, %s C, VDD %s V)} [dict get $c corner] [dict get $c lib] [dict get $c temp_c] [dict get $c vdd_v]] : [continue]} }] {; }][expr {[llength [spec::corner_names]] < [llength [spec::all_corner_names]] ? " (CORNERS: this run's; [join [lmap c [spec::all_corner_names] { expr {$c in [spec::corner_names] ? [continue] : $c} }] {, }] by a run without it)" : ""}];\
        the ideal reference at `nom` (27 C, VDD [spec::cond vdd] V).\n"
    append md [report::common]
    return $md
}

# The lines every report's conditions end with, whatever the families of the run: views, form, tools, commit.
proc report::common {} {
    set md "- Views: [join [spec::view_names] {, }] ([join [lmap v $::spec::views { dict get $v netlist }] {, }]).\n"
    append md "- Form: $::bench::form (benches/settings.tsv): reltol [bench::setting reltol], max step [kit::eng [bench::setting maxstep]]s.\n"
    append md "- Tools: [report::tool_versions]; process kit [pdk::name] under [pdk::root].\n"
    append md "- Commit: [report::commit].\n"
    return $md
}

# The conditions of another family than the first (spec/families.tsv), for the blocks of it the run covers: its
# conditions, the corners it ran and its ideal reference.
proc report::family_conditions {fam} {
    set fx [spec::family $fam]
    set f [file join [dict get $fx dir] conditions.tsv]
    set md "## Conditions of the family $fam ([dict get $fx what])\n\n"
    append md "- Pins: [join [dict get $fx pins] { }].\n"
    foreach r [kit::read_tsv $f] {
        append md "- [dict get $r name] = [dict get $r value] [expr {[dict get $r unit] eq "-" ? "" : [dict get $r unit]}] ([dict get $r source]).\n"
    }
    set asked [spec::corner_names $fam]
    append md "- Corners: [join [lmap c [dict get $::spec::fcorners $fam] { expr {[dict get $c corner] in $asked ? [format {%s (library section %s, %s C, VDD %s V)} [dict get $c corner] [dict get $c lib] [dict get $c temp_c] [dict get $c vdd_v]] : [continue]} }] {; }]"
    set left [lmap c [spec::all_corner_names $fam] { expr {$c in $asked ? [continue] : $c} }]
    if {[llength $left]} { append md " (CORNERS: this run's; [join $left {, }] by a run without it)" }
    if {[llength [spec::grid_names $fam]]} { append md "; the whole grid of [kit::rel [file join [dict get $fx dir] grid.tsv]] ([llength [spec::grid_names $fam]] points) by make pvt" }
    append md "; the ideal reference (benches/[dict get $fx ideal]) at `nom` (27 C, VDD [spec::cond vdd $fam] V).\n"
    return $md
}

# Sign-off status of each layout step, from the files the steps wrote in the build folder.
proc report::signoff {} {
    set md "## Sign-off\n\n"
    set f [kit::bpath drc summary.tsv]
    # A run of a user's blocks alone: their layout steps are in their own sections (kit/user.tcl).
    set kit [llength [lmap b [spec::scope] { expr {[user::is $b] ? [continue] : $b} }]]
    if {!$kit} {
        append md "- DRC, LVS and PEX of a user's block: in its own section, below.\n"
    } elseif {[file readable $f]} {
        set rows [kit::read_tsv $f]
        set dirty [lmap r $rows { expr {[dict get $r magic] || [dict get $r klayout] ? [dict get $r cell] : [continue]} }]
        append md "- DRC (Magic drc(full) / KLayout sky130A_mr, FEOL+BEOL+off-grid): "
        append md [join [lmap r $rows { format "%s %s/%s" [dict get $r cell] [dict get $r magic] [dict get $r klayout] }] ", "]
        append md [expr {[llength $dirty] ? " -- NOT CLEAN: $dirty\n" : " -- clean\n"}]
    } else { append md "- DRC: not run\n" }
    foreach block [spec::scope] {
        if {[user::is $block]} continue   ;# a user's block: its own section (kit/user.tcl)
        if {[dict get [spec::block $block] status] ne "built"} { append md "- $block: schematic only, no layout yet: no DRC, layout rule, LVS or PEX of it\n"; continue }
        set f [kit::bpath rule $block.txt]
        if {[file readable $f]} {
            set t [kit::slurp $f]
            set nf [regexp -all -line {^FAIL} $t]
            append md "- Layout rule $block: [regexp -all -line {^PASS} $t] checks pass, $nf fail[expr {$nf ? {: } : {}}][join [regexp -all -inline -line {^FAIL.*$} $t] {; }]\n"
        } else { append md "- Layout rule $block: not run\n" }
    }
    set f [kit::bpath lvs summary.tsv]
    if {!$kit} {
    } elseif {[file readable $f]} {
        append md "- LVS (Magic extraction, netgen): [join [lmap r [kit::read_tsv $f] { format {%s %s} [dict get $r cell] [dict get $r verdict] }] {, }]\n"
    } else { append md "- LVS: not run\n" }
    # The recheck's verdict only where it was made on these very results for this plan (recheck.stamp).
    set f [kit::bpath report recheck.txt]
    if {![file readable $f]} {
        append md "- Independent recheck: not run\n"
    } elseif {[set stale [inputs::recheck_stale]] ne ""} {
        append md "- Independent recheck: not run on these results ($stale; run make recheck)\n"
    } else {
        set last [lindex [split [string trim [kit::slurp $f]] \n] end]
        append md "- Independent recheck (checker/recheck.py, numpy): $last\n"
    }
    return $md
}

# The table of one block: each row at each corner, the ideal, each view with the gap of its step (from
# the ideal for the first view, from the view before for the others, at the same corner), the limit and
# the verdicts; a layout row once.
proc report::table {lines block} {
    set b [spec::block $block]
    set head [list row corner ideal]
    set prev ideal
    foreach view [spec::view_names] { lappend head $view "gap $prev->$view"; set prev $view }
    # A family's element views (spec/<family>/elements.tsv): each part alone in the ideal, its gap from the ideal.
    set evs [spec::element_views $block]
    foreach view $evs { lappend head $view "gap ideal->$view" }
    lappend head "limit (mission)" "verdict [join [spec::view_names] { / }]"
    set md "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach row [dict get $b rows] {
        set r [spec::row $row]
        set unit [dict get $r unit]
        set lim "[dict get $r sense] [report::fmt [dict get $r limit] $unit] (mission [report::fmt [dict get $r mission] $unit])"
        if {[dict get $r kind] eq "stretch"} { append lim ", stretch" }
        if {[dict get $r bench] eq "layout"} {
            set l [report::find $lines $block lay - $row]
            set v [expr {[llength $l] ? [report::fmt [dict get $l value] $unit] : "-"}]
            set cells [list $row layout -]
            foreach view [spec::view_names] { lappend cells [expr {$view eq [lindex [spec::view_names] 0] ? $v : ""}] "" }
            foreach view $evs { lappend cells "" "" }
            lappend cells $lim [expr {[llength $l] ? [dict get $l verdict] : "-"}]
            append md "| [join $cells { | }] |\n"
            continue
        }
        set id [report::find $lines $block ideal nom $row]
        set iv [expr {[llength $id] ? [dict get $id value] : "-"}]
        foreach corner [spec::corner_names $block] {
            if {$row ni [spec::corner_rows $block $corner]} continue
            set cells [list $row $corner [report::fmt $iv $unit $row]]
            set verdicts {}
            set before $iv
            foreach view [spec::view_names] {
                set l [report::find $lines $block $view $corner $row]
                if {$view ni [spec::block_views $block]} { lappend cells "no layout" -; lappend verdicts -; set before -; continue }
                if {![llength $l]} { lappend cells missing -; lappend verdicts missing; set before -; continue }
                set v [dict get $l value]
                lappend cells [report::fmt $v $unit $row] [lindex [report::gap $before $v $unit [dict get $r sense]] 1]
                lappend verdicts [dict get $l verdict]
                set before $v
            }
            foreach view $evs {
                set l [report::find $lines $block $view $corner $row]
                if {![llength $l]} { lappend cells missing -; continue }
                set v [dict get $l value]
                lappend cells [report::fmt $v $unit $row] [lindex [report::gap $iv $v $unit [dict get $r sense]] 1]
            }
            lappend cells $lim [join $verdicts " / "]
            append md "| [join $cells { | }] |\n"
        }
    }
    return $md
}

# The SNR runs' noise figures of a block (noise.tsv of each run of the snr row's bench, the plan's views
# and corners, the ideal first): {view corner snr c_vout temp_k ktc vn held} each, snr from LINES.
proc report::noise_records {lines block} {
    set be [dict get [spec::row snr] bench]
    set out {}
    foreach r [bench::plan $block] {
        lassign $r b view corner rbe
        if {$rbe ne $be} continue
        set f [file join [bench::dir {*}$r] noise.tsv]
        if {![file readable $f]} continue
        set rec [dict create view $view corner $corner]
        foreach x [kit::read_tsv $f] { dict set rec [dict get $x name] [dict get $x value] }
        set l [report::find $lines $block $view $corner snr]
        dict set rec snr [expr {[llength $l] ? [dict get $l value] : "-"}]
        if {$view eq "ideal"} { set out [linsert $out 0 $rec] } else { lappend out $rec }
    }
    return $out
}

# The table beside each view's SNR: the capacitance on VOUT, kT/C, the .noise integral against it (uV
# and dB), and the held noise against it. A .noise under kT/C by more than .noise's own error on a case
# of known answer (noise_fit_tol, the static RC case) is flagged ‡.
proc report::noise_table {records} {
    if {![llength $records]} { return "" }
    set md "| view | corner | SNR | C on VOUT | kT/C | .noise at VOUT | .noise / kT/C | held noise / kT/C |\n|[string repeat ---| 8]\n"
    set tol [bench::setting noise_fit_tol]
    foreach r $records {
        dict with r {
            set ratio [expr {$vn / $ktc}]
            set flag [expr {$ratio < 1 - $tol ? " ‡" : ""}]
            append md "| $view | $corner | [expr {[string is double -strict $snr] ? "[format %.2f $snr] dB" : $snr}] | [kit::eng $c_vout 4]F | [format %.1f [expr {$ktc * 1e6}]] uV\
                | [format %.1f [expr {$vn * 1e6}]] uV | [format %+.2f [expr {20 * log10($ratio)}]] dB$flag\
                | [format %+.2f [expr {20 * log10($held / $ktc)}]] dB |\n"
        }
    }
    return $md
}

# The footnote of the ‡ flag, when a record carries it.
proc report::noise_flag_note {records} {
    set tol [bench::setting noise_fit_tol]
    if {![llength [lmap r $records { expr {[dict get $r vn] / [dict get $r ktc] < 1 - $tol ? 1 : [continue]} }]]} { return "" }
    return "\n‡ `.noise` integrates under kT/C: the sky130 fet models carry tnoimod=1, whose channel noise of a switch at\
        Vds = 0 integrates under 4kT/R, so `.noise` understates what a sampler in equilibrium holds (kT/C, whatever its\
        switch). The row's source is sized from kT/C of the capacitance on VOUT instead (benches/noise_fit sizes one\
        from `.noise`, for comparison).\n"
}

proc report::markdown {lines} {
    set md "# Results\n\nEach figure beside the same bench on an ideal switch and an ideal capacitor (`ideal`).\n"
    append md "[report::gap_line]\n"
    append md "A `reference` block gates nothing; a `central` block is gated on every binding row; a `neighbour` block's rows are stretch,\n"
    append md "measured and printed. Limits from spec/rows.tsv (spec/<family>/rows.tsv for another family), the mission's figure beside.\n\n"
    # The track-and-holds' conditions when a block of theirs is in the run; else the lines every run shares.
    if {[llength [lmap b [spec::scope] { expr {[spec::family_of $b] eq [spec::first_family] ? $b : [continue]} }]]} {
        append md [report::conditions]\n
    } else {
        append md "## Conditions\n\n[report::common]\n"
    }
    foreach fam [lrange [spec::family_names] 1 end] {
        if {[llength [lmap b [spec::scope] { expr {[spec::family_of $b] eq $fam ? $b : [continue]} }]]} { append md [report::family_conditions $fam]\n }
    }
    append md [report::signoff]
    foreach block [spec::scope] {
        set b [spec::block $block]
        append md "\n## $block ([dict get $b role], [dict get $b status])\n\n[report::table $lines $block]"
        if {[user::is $block]} { append md [user::report $block] }
        set noise [report::noise_records $lines $block]
        if {[llength $noise]} {
            lassign [bench::noise_window snr $block sch] lo hi row
            lassign [bench::noise_window snr $block ideal] ilo ihi
            append md "\nSNR's noise: the source carries kT/C of the capacitance on VOUT read from each view's netlist;\
                `.noise` in track at Vcm beside it. The held noise must read [format %+.2f..%+.2f $lo $hi] dB against kT/C\
                (benches/noise_tol.tsv `$row`; the ideal [format %+.2f..%+.2f $ilo $ihi] dB).\n\n[report::noise_table $noise][report::noise_flag_note $noise]"
        }
    }
    append md "\n† Past the solver's floor for its measure: printed as measured, but there the figure is the solver's own error\n"
    append md "and says only that the row is at least the floor (benches/settings.tsv):\n"
    foreach name [bench::setting_names *_floor] {
        append md "- [string range $name 0 end-6]: [bench::setting $name] [bench::setting_why $name].\n"
    }
    append md "\nThe ideal reference has no path from VDD to VOUT at all: its held samples do not move under ripple (printed at\n"
    append md "the 1 pV floor of the format). Stress on the ideal is 0: it has no device. SNR on the ideal is kT/C of its capacitor.\n"
    # What a figure's bench said beside it (the stressed device, the noise against .noise), one line each.
    set notes {}
    foreach l $lines {
        if {[dict get $l note] ni {- ""}} { lappend notes "- [dict get $l block] [dict get $l view] [dict get $l corner] [dict get $l row]: [dict get $l note]" }
    }
    if {[llength $notes]} { append md "\n## Notes of the benches\n\n[join $notes \n]\n" }
    set miss [report::missing $lines]
    if {[llength $miss]} {
        append md "\n## Missing figures\n\n[llength $miss] planned figures have no result (an error in gate): [join [lmap m $miss { join $m { } }] {, }].\n"
    }
    # The Monte Carlo's yields, when one ran (kit/mc.tcl: BUILD/report/mc.tsv against the current spec/).
    append md [mc::report_section]
    # The one list, as `make unmet` prints it: every line of the ledger not met.
    set open [ledger::open]
    append md "\n## The one list (spec/requirements.tsv): [llength $open] items not yet built or met\n\n"
    append md "Every requirement of the specification has a line in spec/requirements.tsv; the lines below are not met. No release is cut\n"
    append md "while one stands here.\n\n"
    if {[llength $open]} {
        append md "| item | status | requirement | best figure |\n|---|---|---|---|\n"
        foreach l $open { append md "| [dict get $l item] | [dict get $l status] | [dict get $l requirement] | [dict get $l best] |\n" }
    }
    return $md
}

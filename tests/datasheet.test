# datasheet.test: the generated datasheets (kit/datasheet.tcl, `make datasheet`). Each block of this run gets
# BUILD/datasheet/<block>.md with its plots, each beside its data file; a plot's data is held against the raw
# waveform it came from; the committed datasheets (datasheets/) are held against this run's figures within
# checker/recheck.py's tolerance, their plots present and not empty; README's copy of th_boot's first table is
# the committed one's; the Monte Carlo section reads a table of draws tolerantly, or says there is none; the
# switch model's section states the model benches' figures (BUILD/report/models.tsv) or says there are none,
# refuses a table it cannot read, and ds::model_compare holds a committed one against a run's models table.

# The blocks of this run with figures in results.tsv (make test signs off every block with a schematic).
set ds_results [kit::read_tsv [kit::bpath report results.tsv]]
set ds_blocks [lmap b [spec::block_names] { expr {[dict get [spec::block $b] status] ne "planned" && [llength [ds::of_block $ds_results $b]] ? $b : [continue]} }]
set ds_built [lmap b $ds_blocks { expr {[dict get [spec::block $b] status] eq "built" ? $b : [continue]} }]
set ds_central [lindex [lmap b $ds_blocks { expr {[dict get [spec::block $b] role] eq "central" ? $b : [continue]} }] 0]

# The kit's datasheet command in a child, on BLOCKS, with BUILD as given.
proc ds_make {blocks} {
    set had [info exists ::env(BLOCKS)]
    if {$had} { set keep $::env(BLOCKS) }
    set ::env(BLOCKS) $blocks
    try { scbench datasheet } finally { if {$had} { set ::env(BLOCKS) $keep } else { unset ::env(BLOCKS) } }
}

# The plots a datasheet links: {png ...} in the order of its markdown.
proc ds_pngs {md} { lmap {- p} [regexp -all -inline {\]\(([^)]+\.png)\)} [kit::slurp $md]] { set p } }

# The data file beside each plot.
proc ds_data_of {png} {
    set base [file rootname [file tail $png]]
    expr {$base eq "layout" ? "cells.tsv" : "$base.tsv"}
}

test datasheet-make {scbench datasheet writes BUILD/datasheet/<block>.md and its plots for each block of the run, in one line each} {
    lassign [ds_make $ds_blocks] rc out
    set p {}
    if {$rc} { lappend p "exit $rc: $out" }
    foreach b $ds_blocks {
        if {![file exists [kit::bpath datasheet $b.md]]} { lappend p "no datasheet of $b" }
        if {![regexp -line "^datasheet $b: $b.md and \\d+ plots in \\S+, signed off \\(" $out]} { lappend p "no line for $b: $out" }
    }
    set p
} {}

test datasheet-plots {every plot of each datasheet is a PNG, not empty, with its data file beside it, not empty; the expected plots are all there} {
    set p {}
    foreach b $ds_blocks {
        set md [kit::bpath datasheet $b.md]
        set want {spectrum.png ac.png gap.png}
        if {[dict get [spec::block $b] gate] ne "-"} { lappend want vgs.png }
        if {[dict get [spec::block $b] status] eq "built"} { lappend want layout.png }
        set have [ds_pngs $md]
        foreach w $want { if {"$b/$w" ni $have} { lappend p "$b: no $w in its datasheet" } }
        foreach png $have {
            set f [kit::bpath datasheet $png]
            if {![file exists $f] || [file size $f] == 0} { lappend p "$png missing or empty"; continue }
            set fh [open $f rb]; set head [read $fh 8]; close $fh
            if {$head ne "\x89PNG\r\n\x1a\n"} { lappend p "$png is not a PNG" }
            set d [file join [file dirname $f] [ds_data_of $png]]
            if {![file exists $d] || [file size $d] == 0} { lappend p "$png: its data file [file tail $d] is missing or empty" }
        }
        if {[dict get [spec::block $b] gate] eq "-" && ![regexp {Not drawn: [^\n]*vgs: [^\n]*no gate probe} [kit::slurp $md]]} { lappend p "$b: the Vgs plot left out without its reason" }
    }
    set p
} {}

test datasheet-contents {a datasheet holds its description, pins, conditions, sign-off per step, each row's figures beside the ideal with gaps and margin, and its Monte Carlo section} {
    set p {}
    foreach b $ds_blocks {
        set t [kit::slurp [kit::bpath datasheet $b.md]]
        foreach re [list "^# $b: datasheet" {Sampling capacitance on VOUT [0-9.]+ pF} {^## Figures at a glance} {^## Pins} \
            {^## Operating conditions} {^- Clock: fs = } {^- Tone: fin = } {^- Corners: } {^- Tools: ngspice } {^- Commit: } \
            {^## Sign-off} {^- DRC, Magic drc\(full\): } {^- DRC, KLayout sky130A_mr.drc} {^- Layout rule } {^- LVS } {^- PEX } \
            {^- Independent recheck } {^## Each corner} {^## Monte Carlo} {^## Plots}] {
            if {[dict get [spec::block $b] status] ne "built" && [regexp {DRC|Layout rule|LVS|PEX} $re]} continue
            if {![regexp -line -- $re $t]} { lappend p "$b: no `$re`" }
        }
        foreach pin [dict get [spec::block $b] pins] { if {![regexp -line "^\\| $pin \\| " $t]} { lappend p "$b: no pin $pin" } }
        # Each row of the block in the first table, with its limit and the mission's figure, the ideal and a margin.
        set first [ds::first_table $t]
        foreach row [dict get [spec::block $b] rows] {
            if {![regexp -line "^\\| $row: \[^|\]+\\| (min|max) \[^|\]*\\(mission \[^|\]*\\)\[^|\]* \\| " $first]} { lappend p "$b: row $row not in the first table" }
        }
        if {[file exists [kit::bpath report mc.tsv]]} {
            if {[string first "No Monte Carlo in this run" $t] >= 0} { lappend p "$b: mc.tsv is there, and the datasheet says no Monte Carlo" }
        } elseif {[string first "No Monte Carlo in this run" $t] < 0} { lappend p "$b: no mc.tsv, and the datasheet does not say so" }
        # No figure of the tables is another run's: the first table is the one results.tsv gives.
        if {$first ne [string trim [ds::glance $b [ds::of_block $ds_results $b]]]} { lappend p "$b: the first table is not this run's" }
    }
    set p
} {}

# The spectrum plot's data file against the raw waveform of the run it names: the held samples read from
# out.raw at the bench's mid-hold instants (linear between the solver's points), the kit's FFT of them, bin
# by bin against the file; the tone at the record's bin; the SFDR of the file the figure of results.tsv, and
# the raw's within the recheck's tolerance of it. Returns the problems.
proc ds_spectrum_check {data block} {
    set p {}
    set t [kit::slurp $data]
    if {![regexp -line {^# source\t(\S+)\tout.raw sha256 (\S+)$} $t -> run sha]} { return [list "$data names no source run"] }
    lassign [lrange [file split $run] end-2 end-1] view corner
    set dir [kit::path $run]
    set raw [file join $dir out.raw]
    if {[ds::sha256 $raw] ne $sha} { lappend p "$raw is not the waveform the plot was drawn from (sha256 differs)" }
    set w [ds::raw $raw]
    set tm [bench::timing]
    set x [ds::interp [ds::vec $w time $raw] [ds::vec $w v(vout) $raw] [dict get $tm samples]]
    set s [ds::spectrum_data $x]
    set rows [lmap l [split $t \n] { expr {[string match "#*" $l] || $l eq "" ? [continue] : [split $l \t]} }]
    set peak -1e9; set pk 0; set spur -1e9
    foreach r $rows {
        lassign $r bin f v
        set want [lindex [dict get $s dbc] $bin]
        # The kit's held samples are ngspice's `meas` values as its log prints them (6 digits: about 0.5 uV on a
        # 1 Vpp tone, a floor near -125 dBc); the raw's are the solver's own. Each bin above -110 dBc on either
        # (the tone and the spurs that set SFDR) agrees within 0.3 dB.
        if {max($want, $v) > -110 && abs($want - $v) > 0.3} { lappend p "bin $bin: the plot's $v dBc, the raw's [format %.3f $want] dBc" }
        if {$v > $peak} { set peak $v; set pk $bin }
    }
    foreach r $rows { lassign $r bin f v; if {$bin != $pk && $v > $spur} { set spur $v } }
    lassign [bench::tone [dict get $tm N]] k
    if {$pk != $k} { lappend p "the plot's tone at bin $pk, the record's at $k" }
    set l [report::find [kit::read_tsv [kit::bpath report results.tsv]] $block $view $corner sfdr]
    if {![llength $l]} { return [concat $p [list "no sfdr of $block $view $corner in results.tsv"]] }
    set fig [dict get $l value]
    if {abs(-$spur - $fig) > 0.01} { lappend p "the plot's SFDR [format %.3f [expr {-$spur}]] dB, results.tsv's $fig dB" }
    lassign [dict get [ds::recheck_tol] sfdr] kind tol
    if {abs([dict get $s sfdr] - $fig) > $tol} { lappend p "the raw's SFDR [format %.3f [dict get $s sfdr]] dB, results.tsv's $fig dB (tolerance $tol)" }
    return $p
}

test datasheet-spectrum-raw {the spectrum plot's data file holds the held samples of the raw waveform it names: each bin, the tone bin and SFDR against results.tsv} {
    set p {}
    foreach b $ds_blocks {
        set d [kit::bpath datasheet $b spectrum.tsv]
        foreach x [ds_spectrum_check $d $b] { lappend p "$b: $x" }
        # It is the worst corner of SFDR on the last view.
        set w [ds::worst_corner $ds_results $b [ds::last_view $b] sfdr]
        if {![regexp -line "^# source\t\\S*runs/$b/[ds::last_view $b]/[lindex $w 0]/tran\t" [kit::slurp $d]]} {
            lappend p "$b: the spectrum is not of the worst corner [lindex $w 0]"
        }
    }
    set p
} {}

test datasheet-spectrum-planted {a spectrum data file holding another run's samples, or naming another run, is caught} {
    set b $ds_central
    set d [kit::bpath datasheet $b spectrum.tsv]
    set t [kit::slurp $d]
    regexp -line {^# source\t(\S+)\t} $t -> run
    set other [lindex [lmap c [spec::corner_names] { expr {[string match */$c/tran $run] ? [continue] : $c} }] 0]
    set orun [regsub {/[^/]+/tran$} $run /$other/tran]
    set s [scratch ds-planted]
    # (a) names another corner's run: its raw's hash and its samples differ.
    kit::spit [file join $s a.tsv] [string map [list "\t$run\t" "\t$orun\t"] $t]
    # (b) names its own run, but its levels are another run's: the other corner's spectrum written in.
    set os [ds::spectrum_data [ds::samples [kit::path $orun] vout]]
    set lines {}
    foreach l [split $t \n] {
        if {[regexp {^(\d+)\t(\S+)\t(\S+)\t(\S+)$} $l -> bin f v i]} { set l [format "%d\t%s\t%.4f\t%s" $bin $f [lindex [dict get $os dbc] $bin] $i] }
        lappend lines $l
    }
    kit::spit [file join $s b.tsv] [join $lines \n]
    list [expr {[llength [ds_spectrum_check [file join $s a.tsv] $b]] > 0}] [expr {[llength [ds_spectrum_check [file join $s b.tsv] $b]] > 0}] \
        [ds_spectrum_check $d $b]
} {1 1 {}}

test datasheet-ac-raw {the .ac plot's data file: each trace's -3 dB crossing is the bandwidth results.tsv gives (within 1%), read again from the raw} {
    set p {}
    foreach b $ds_blocks {
        set t [kit::slurp [kit::bpath datasheet $b ac.tsv]]
        foreach chunk [split [regsub -all {\n\n\n} $t "\x01"] \x01] {
            if {![regexp -line {^# (\S+)/out.raw sha256 (\S+)$} $chunk -> run sha]} continue
            lassign [lrange [file split $run] end-2 end-1] view corner
            lassign [ds::ac_curve [kit::path $run]] f g
            set x [ds::cross_db $f $g -3.0]
            set l [report::find $ds_results $b $view $corner bw]
            if {abs($x / [dict get $l value] - 1) > 0.01} { lappend p "$b $view $corner: raw -3 dB at $x, results.tsv [dict get $l value]" }
            set pts [lmap l [split $chunk \n] { expr {[regexp {^[0-9]} $l] ? [split $l \t] : [continue]} }]
            set y [ds::cross_db [lmap q $pts { lindex $q 0 }] [lmap q $pts { lindex $q 1 }] -3.0]
            if {abs($y / $x - 1) > 1e-3} { lappend p "$b $view $corner: the plot's -3 dB at $y, the raw's $x" }
        }
        if {[regexp -all {out.raw sha256} $t] != [llength [spec::corner_names]] + 1} { lappend p "$b: not one trace a corner and the ideal" }
    }
    set p
} {}

# ---- the committed datasheets ----------------------------------------------------------------------

test datasheet-committed {each signed-off block's committed datasheet (datasheets/) states this run's figures within checker/recheck.py's tolerance, its tables the ones its figures give, its plots present and not empty} {
    set tol [ds::recheck_tol]
    set p {}
    foreach b $ds_built { lappend p {*}[ds::compare $ds::committed $b $ds_results $tol] }
    set p
} {}

test datasheet-committed-planted {a committed datasheet fails against a run whose figure moved past the tolerance, and with a table edited, a plot emptied or gone; a run inside the tolerance passes} {
    set tol [ds::recheck_tol]
    set b $ds_central
    set out {}
    foreach {case kind a c} {
        sfdr_past   run {pex ss sfdr} {+ 1.0}
        sfdr_inside run {pex ss sfdr} {+ 0.3}
        bw_past     run {pex tt bw} {* 1.2}
        bw_inside   run {pex tt bw} {* 1.05}
        table       md  {\| sfdr: [^|]*\| [^|]*\| [^|]*\| ([0-9.]+) dB} {}
        png_empty   png spectrum.png empty
        png_gone    png ac.png gone
    } {
        set d [scratch ds-committed-$case]
        file copy [file join $ds::committed $b.md] [file join $ds::committed $b] $d
        set lines $ds_results
        switch -- $kind {
            run {
                # This run's figure moved: the committed datasheet must follow it within the tolerance.
                lassign $a view corner row
                set lines [lmap l $lines {
                    if {[dict get $l block] eq $b && [dict get $l view] eq $view && [dict get $l corner] eq $corner && [dict get $l row] eq $row} {
                        dict set l value [expr "[dict get $l value] $c"]
                    }
                    set l
                }]
            }
            md {
                set f [file join $d $b.md]
                set t [kit::slurp $f]
                regexp -indices $a $t -> at
                kit::spit $f [string replace $t {*}$at 99.9]
            }
            png {
                set f [file join $d $b $a]
                if {$c eq "empty"} { close [open $f w] } else { file delete $f }
            }
        }
        lappend out $case [llength [ds::compare $d $b $lines $tol]]
    }
    set out
} {sfdr_past 1 sfdr_inside 0 bw_past 1 bw_inside 0 table 1 png_empty 1 png_gone 1}

test datasheet-readme {README shows the committed th_boot datasheet's first table, between its markers, and links the datasheet} {
    set t [kit::slurp [kit::path README.md]]
    set b [string map [list BLOCK $ds_central] $ds::readme_begin]
    set i [string first $b $t]; set j [string first $ds::readme_end $t]
    set copy [expr {$i >= 0 && $j > $i ? [string trim [string range $t [expr {$i + [string length $b]}] [expr {$j - 1}]]] : ""}]
    list [expr {$copy ne "" && $copy eq [string trim [ds::first_table [kit::slurp [file join $ds::committed $ds_central.md]]]]}] \
        [regexp "\\(datasheets/$ds_central.md\\)" $t]
} {1 1}

test datasheet-commit-copy {datasheet-commit copies each signed-off block's markdown, figures and PNGs (no other data file) and refreshes README's table} {
    set d [scratch ds-commit]
    set readme [file join $d README.md]
    set b [string map [list BLOCK $ds_central] $ds::readme_begin]
    kit::spit $readme "# x\n\n$b\n| stale |\n$ds::readme_end\n\nafter\n"
    set had [info exists ::env(BLOCKS)]
    if {$had} { set keep $::env(BLOCKS) }
    set ::env(BLOCKS) $ds_blocks
    try { ds::commit [file join $d datasheets] $readme } finally { if {$had} { set ::env(BLOCKS) $keep } else { unset ::env(BLOCKS) } }
    set p {}
    foreach blk $ds_built {
        set src [ds::files [kit::bpath datasheet] $blk]
        set dst [ds::files [file join $d datasheets] $blk]
        if {$src ne $dst} { lappend p "$blk: copied $dst, made $src" }
        if {[glob -nocomplain -directory [file join $d datasheets $blk] *.tsv] ne [list [file join $d datasheets $blk figures.tsv]]} { lappend p "$blk: a data file other than figures.tsv copied" }
    }
    set r [kit::slurp $readme]
    list $p [string match "# x\n\n$b\n| row |*|\n$ds::readme_end\n\nafter\n" $r] [string match "*stale*" $r]
} {{} 1 0}

# ---- Monte Carlo -----------------------------------------------------------------------------------

# A scratch build that shows this run's evidence (links) with its own report/ and a Monte Carlo table CASE.
proc ds_mc_build {name case} {
    set d [scratch $name]
    foreach sub {runs gds mag drc rule lvs pex} { if {[file exists [kit::bpath $sub]]} { file link -symbolic [file join $d $sub] [kit::bpath $sub] } }
    file mkdir [file join $d report]
    foreach f {results.tsv recheck.txt recheck.stamp} { if {[file exists [kit::bpath report $f]]} { file copy [kit::bpath report $f] [file join $d report $f] } }
    file copy [kit::path tests cases $case] [file join $d report mc.tsv]
    return $d
}

test datasheet-mc {with a Monte Carlo table the datasheet states each row's yield and its 95% lower bound, the worst draw and its rerun command, and a histogram a row with its limit} {
    set d [ds_mc_build ds-mc datasheet_mc.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set t [kit::slurp [file join $d datasheet $ds_central.md]]
    set p {}
    if {$rc} { lappend p "exit $rc: $out" }
    if {![regexp -line {^\| sfdr \| pex \| 20 \| 95\.0% \| 78\.4% \| [^|]+\| [^|]+\| 13 \(1013\) \| 64\.8 dB \| `make mc BLOCK=th_boot MC_SEED=1013 MC_DRAWS=1` \|$} $t]} { lappend p "no sfdr line: [regexp -all -inline -line {^\| sfdr \| pex .*$} $t]" }
    # vgs: no summary line, so the bound is Clopper-Pearson's on 20 of 20 draws: 0.05^(1/20).
    if {![regexp -line "^\\| vgs \\| pex \\| 20 \\| 100\\.0% \\| [format %.1f [expr {100 * 0.05 ** (1 / 20.0)}]]% \\| " $t]} { lappend p "no vgs line" }
    if {![regexp {1 line not read} $t]} { lappend p "the unreadable lines not counted" }
    foreach r {sfdr vgs} {
        set f [file join $d datasheet $ds_central hist_$r.png]
        if {![file exists $f] || [file size $f] == 0} { lappend p "no hist_$r.png" }
        if {"$ds_central/hist_$r.png" ni [ds_pngs [file join $d datasheet $ds_central.md]]} { lappend p "hist_$r.png not in the datasheet" }
    }
    if {[string first "No Monte Carlo" $t] >= 0} { lappend p "says no Monte Carlo" }
    set p
} {}

test datasheet-mc-dialect {a Monte Carlo table in another dialect (no block column, run for draw, figure for value, a folder for the rerun, the yield in percent under a header of its own) is read too, and a summary in a file beside it} {
    set d [ds_mc_build ds-mc-dialect datasheet_mc_dialect.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set t [kit::slurp [file join $d datasheet $ds_central.md]]
    set r [list $rc [regexp -line {^\| snr \| pex \| 20 \| 100\.0% \| 86\.1% \| [^|]+\| [^|]+\| (\d+) \(20\d\d\) \| [0-9.]+ dB \| `cd build/mc/th_boot/pex/draw\1 && ngspice -b deck.cir` \|$} $t] \
        [file exists [file join $d datasheet $ds_central hist_snr.png]]]
    # A summary of its own beside mc.tsv (first line its header, no comment): its bound is taken.
    file copy [kit::path tests cases datasheet_mc_summary.tsv] [file join $d report mc_summary.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set t [kit::slurp [file join $d datasheet $ds_central.md]]
    lappend r $rc [regexp -line {^\| snr \| pex \| 20 \| 100\.0% \| 90\.0% \| } $t] [regexp {mc\.tsv and \S+mc_summary\.tsv} $t]
} {0 1 1 0 1 1}

test datasheet-yield-bound {the 95% lower bound on a yield is Clopper-Pearson's: the binomial tail at it is 0.05} {
    set p {}
    foreach {k n} {30 30 29 30 19 20 10 20 1 5} {
        set lo [ds::yield_lower $k $n]
        set tail 0.0
        for {set i $k} {$i <= $n} {incr i} { set tail [expr {$tail + exp([ds::lnchoose $n $i] + $i * log($lo) + ($n - $i) * log(1 - $lo))}] }
        if {abs($tail - 0.05) > 1e-6} { lappend p "$k of $n: bound $lo, tail $tail" }
    }
    lappend p [format %.4f [ds::yield_lower 30 30]] [ds::yield_lower 0 30]
} {0.9050 0.0}

test datasheet-no-mc {without a Monte Carlo table the datasheet says so and draws no histogram} {
    set d [ds_mc_build ds-no-mc datasheet_mc.tsv]
    file delete [file join $d report mc.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set t [kit::slurp [file join $d datasheet $ds_central.md]]
    list $rc [regexp -line {^No Monte Carlo in this run \(} $t] [llength [glob -nocomplain -directory [file join $d datasheet $ds_central] hist_*]] \
        [regexp {Not drawn: [^\n]*histograms: no Monte Carlo in this run} $t]
} {0 1 0 1}

# ---- the switch model: halving A while quadrupling C ------------------------------------------------
# The section is made from BUILD/report/models.tsv (make models). tests/models.test runs after this file in
# make test, so a fresh build has no models table here: the section's tables are held on the fixture
# tests/cases/datasheet_models.tsv, a copy of a full run's models.tsv (make models: th_boot and th_plain,
# every model line of spec/models.tsv).

set ds_models [kit::path tests cases datasheet_models.tsv]

# The lines of a markdown text that begin with PREFIX.
proc ds_lines_of {text prefix} { lmap l [split $text \n] { expr {[string first $prefix $l] == 0 ? $l : [continue]} } }

# A copy of the fixture with its lines edited: EDITS is {model view corner case figure VALUE ...}; VALUE `-gone`
# drops the line. Returns its path.
proc ds_models_edit {name edits} {
    set d [scratch $name]
    set out {}
    foreach l [split [kit::slurp $::ds_models] \n] {
        set f [split $l \t]
        foreach {key v} $edits {
            if {[lrange $f 0 5] eq [linsert $key 1 th_boot]} {
                if {$v eq "-gone"} { set l {}; break }
                set l [join [lreplace $f 6 6 $v] \t]
            }
        }
        if {$l ne "" || ![llength $f]} { lappend out $l }
    }
    set p [file join $d models.tsv]
    kit::spit $p [join $out \n]
    return $p
}

test datasheet-model-tables {from a models table the section states, for the line tradeoff at tt, ss and ff: the fit (R0, r1, r2, the two-dimensional fit's r1, r2 and current terms), HD3 at (A, C) and (A/2, 4C) by the lecture, the extended model, the tracking and edge records, on sch and beside it the model view, and the deltas with the droop and the claim} {
    lassign [ds::model_section th_boot $ds_models] md figs
    set p {}
    if {![regexp -line {^## The switch model: halving A while quadrupling C$} $md]} { lappend p "no title" }
    # The fit, a line a corner (the fixture's r0, r1, r2, r1_2d, r2_2d, rho_i, rho_abs, rho_vi; rho in kohm).
    set want {
        "| sch | tt | 192.57 | 18.08 | -5.816 | 18.08 | -5.835 | -17.3 | 17.69 | -4.661 |"
        "| sch | ss | 220.06 | 26.14 | -6.688 | 26.14 | -6.709 | -24.7 | 22.41 | -8.437 |"
        "| sch | ff | 168.26 | 11.41 | -4.866 | 11.42 | -4.883 | -12.05 | 13.78 | -2.325 |"
    }
    set fit [lmap l [ds_lines_of $md "| sch | "] { expr {[string first " / " $l] >= 0 ? [continue] : $l} }]
    if {$fit ne [lrange $want 0 end]} { lappend p "fit lines: [join $fit \n]" }
    # HD3 at the two points: C on VOUT, lecture, extended, tracking, edge.
    foreach l {
        "| tt | (A, C) `a0.5_c1` | sch | 1.836 pF | -114.42 | -114.21 | -114.06 | -114.31 |"
        "| tt | (A, C) `a0.5_c1` | model | 1.836 pF | -114.42 | -114.42 | -114.42 | -114.42 |"
        "| tt | (A/2, 4C) `a0.25_c4` | sch | 7.345 pF | -114.42 | -113.01 | -112.28 | -113.12 |"
        "| tt | (A/2, 4C) `a0.25_c4` | model | 7.345 pF | -114.42 | -114.42 | -114.42 | -114.49 |"
        "| ss | (A, C) `a0.5_c1` | sch | 1.836 pF | -113.21 | -112.98 | -113.11 | -113.17 |"
        "| ss | (A/2, 4C) `a0.25_c4` | sch | 7.345 pF | -113.21 | -111.67 | -111.55 | -111.89 |"
        "| ff | (A, C) `a0.5_c1` | sch | 1.836 pF | -115.97 | -115.77 | -113.61 | -115.62 |"
        "| ff | (A, C) `a0.5_c1` | model | 1.836 pF | -115.97 | -115.97 | -115.99 | -116.00 |"
        "| ff | (A/2, 4C) `a0.25_c4` | sch | 7.345 pF | -115.97 | -114.65 | -109.88 | -114.55 |"
    } { if {$l ni [split $md \n]} { lappend p "no line `$l`" } }
    foreach c {tt ss ff} { if {[llength [ds_lines_of $md "| $c | ("]] != 4} { lappend p "$c: not 4 HD3 lines (2 points, sch and model)" } }
    # The deltas: lecture / extended / tracking / edge for HD2 and HD3, SNR by FFT and .noise, the droop in mV, the claim.
    foreach l {
        "| sch | tt | +6.02 / +6.02 / +6.03 / +6.02 | +0.00 / +1.20 / +1.78 / +1.19 | +0.01 / -0.01 | 1.565 / 1.537 | stops |"
        "| model | tt | +6.02 / +6.02 / +6.02 / +6.02 | +0.00 / +0.00 / -0.00 / -0.08 | +0.02 / -0.00 | - | holds |"
        "| sch | ss | +6.02 / +6.02 / +6.03 / +6.02 | +0.00 / +1.31 / +1.55 / +1.28 | +0.01 / -0.01 | -0.306 / 0.173 | stops |"
        "| model | ss | +6.02 / +6.02 / +6.02 / +6.02 | +0.00 / +0.00 / -0.00 / +0.05 | +0.02 / -0.00 | - | holds |"
        "| sch | ff | +6.02 / +6.02 / +5.94 / +6.02 | +0.00 / +1.12 / +3.73 / +1.07 | +0.01 / -0.01 | 18.202 / 13.505 | stops |"
        "| model | ff | +6.02 / +6.02 / +6.02 / +6.02 | +0.00 / +0.00 / +0.02 / -0.02 | +0.02 / -0.00 | - | holds |"
    } { if {$l ni [split $md \n]} { lappend p "no line `$l`" } }
    # The words under the tables name the lecture and the slides, and each formula.
    foreach s {"Lecture 7, Gate Boosted Switches - 1" "slide 13:07" "slide 24:55" "HD2 = C A w r1 / 2" "HD3 = C A^2 w r2 / 4"
        "|r2 - 32 / (15 pi) rho_abs C w / A + j rho_vi C w|" "the track value at each falling clock edge while clocked"
        "CLK held high for 64 samples" "the bootstrapped gate droops"} {
        if {[string first $s $md] < 0} { lappend p "no words `$s`" }
    }
    # Every figure it states, once, from the fixture as written (figures.tsv's lines).
    set keys [lmap f $figs { lindex $f 0 }]
    if {[llength [lsort -unique $keys]] != [llength $keys]} { lappend p "a figure stated twice" }
    set fx {}
    foreach l [split [kit::slurp $ds_models] \n] {
        set f [split $l \t]
        if {[lindex $f 1] eq "th_boot"} { dict set fx [concat [lindex $f 0] [lrange $f 2 5]] [lrange $f 6 7] }
    }
    foreach f $figs {
        lassign $f key v u
        if {![dict exists $fx $key] || [dict get $fx $key] ne [list $v $u]} { lappend p "$key: $v $u is not the fixture's" }
    }
    lappend p [llength $figs]
} {183}

test datasheet-model-study {the study points: each other trade-off line of spec/models.tsv a line, with its point, what it moves (its prints, up to the first colon), the deltas of the tracking and edge records and of the extended model, SNR's, and its claim; a line added to spec/models.tsv gets its own; a line the run does not hold is named, not stated} {
    lassign [ds::model_section th_boot $ds_models] md
    set p {}
    set want {
        "| `tradeoff_slow_tone` | sch | tt | `k=7` | with the tone at bin 7 of the 64-sample record (109.375 kHz, a quarter of the specification's 453.125 kHz) | +6.00 / +6.00 / +6.02 | +0.42 / +0.28 / +0.31 | +0.01 / -0.00 | holds |"
        "| `tradeoff_quarter_c` | sch | tt | `cbase=0.25` | from (A, C/4) to (A/2, C) | +6.07 / +6.05 / +6.02 | +1.05 / +0.40 / +0.32 | -0.02 / -0.02 | stops |"
        "| `tradeoff_wide_switch` | sch | tt | `wscale=4` | with the switch's two active fingers 4 times as wide in a bench-side copy (R0 a quarter) | +6.10 / +6.07 / +6.02 | +0.88 / +0.25 / +0.32 | -0.03 / -0.02 | holds |"
    }
    if {[ds_lines_of $md "| `"] ne [lrange $want 0 end]} { lappend p "study lines: [join [ds_lines_of $md {| `}] \n]" }
    # A line added to spec/models.tsv: the table takes it, from its own figures (here the slow tone's, renamed).
    set line [lsearch -inline -glob [split [kit::slurp [kit::path spec models.tsv]] \n] "tradeoff_slow_tone\t*"]
    set f [split $line \t]
    set f [lreplace [lreplace $f end end "the trade-off's deltas as `tradeoff`, with the tone at bin 13: a study"] 0 0 tradeoff_bin13]
    set f [lreplace $f [lsearch -exact $f k=7] [lsearch -exact $f k=7] k=13]
    set sp [spec_with ds-model-row models.tsv [list $line "$line\n[join $f \t]"]]
    set d [scratch ds-model-row]
    set extra [lmap l [split [kit::slurp $ds_models] \n] { expr {[string match "tradeoff_slow_tone\tth_boot\t*" $l] ? [string map {tradeoff_slow_tone tradeoff_bin13} $l] : [continue]} }]
    kit::spit [file join $d models.tsv] "[string trimright [kit::slurp $ds_models] \n]\n[join $extra \n]\n"
    set keep $::kit::spec
    set ::kit::spec $sp
    try { lassign [ds::model_section th_boot [file join $d models.tsv]] md2 } finally { set ::kit::spec $keep }
    set added [ds_lines_of $md2 "| `tradeoff_bin13` "]
    if {$added ne [list "| `tradeoff_bin13` | sch | tt | `k=13` | with the tone at bin 13 | +6.00 / +6.00 / +6.02 | +0.42 / +0.28 / +0.31 | +0.01 / -0.00 | holds |"]} { lappend p "added line: $added" }
    if {[llength [ds_lines_of $md2 "| `"]] != 4} { lappend p "not 4 study lines with the added one" }
    # A run of some lines only (make test runs the lines of in_test yes): the lines it does not hold are named, not stated.
    set part [ds_models_edit ds-model-part {}]
    kit::spit $part [join [lmap l [split [kit::slurp $part] \n] { expr {[regexp {^tradeoff_(quarter_c|wide_switch)\t} $l] ? [continue] : $l} }] \n]
    lassign [ds::model_section th_boot $part] md3 figs3
    if {[llength [ds_lines_of $md3 "| `"]] != 1} { lappend p "study lines of a partial run: [ds_lines_of $md3 {| `}]" }
    if {![regexp -line {^Not in this run's models table, so not stated here: `tradeoff_quarter_c` \(point `cbase=0\.25`[^)]*\), `tradeoff_wide_switch` \(point `wscale=4`[^)]*\)\. } $md3]} { lappend p "the lines not run not named: $md3" }
    lappend p [expr {183 - [llength $figs3]}]
} {18}

test datasheet-model-none {without a models table the section says "No model benches in this run" and states no figure; a block no trade-off line names gets no section; a table holding no trade-off line of the block says so} {
    set r [ds::model_section th_boot [file join [scratch ds-model-none] models.tsv]]
    lassign $r md figs
    set only [ds_models_edit ds-model-rfit-only {}]
    kit::spit $only [join [lmap l [split [kit::slurp $only] \n] { expr {[string match tradeoff* $l] ? [continue] : $l} }] \n]
    lassign [ds::model_section th_boot $only] md3 figs3
    list [regexp -line {^No model benches in this run \(} $md] [llength $figs] [ds::model_section th_plain $ds_models] \
        [regexp -line {^No trade-off line `tradeoff` of th_boot in this run \(} $md3] [llength $figs3]
} {1 0 {{} {}} 1 0}

test datasheet-model-garbled {a models table with a figure missing, a value not a number or a claim neither holds nor stops is refused, naming the file and the figure; scbench datasheet stops on it} {
    set out {}
    foreach {case edits re} {
        missing {{tradeoff sch ss a0.25_c4 hd3_edge} -gone} {: figure hd3_edge of tradeoff th_boot sch ss a0.25_c4 is missing}
        fit     {{rfit sch ff dc rho_abs} -gone} {: figure rho_abs of rfit th_boot sch ff dc is missing}
        nan     {{tradeoff model ff delta d_snr} n/a} {: figure d_snr of tradeoff th_boot model ff delta is `n/a`, not a number}
        study   {{tradeoff_wide_switch sch tt delta d_hd3_edge} {}} {: figure d_hd3_edge of tradeoff_wide_switch th_boot sch tt delta is ``, not a number}
        claim   {{tradeoff sch tt delta claim} maybe} {: figure claim of tradeoff th_boot sch tt delta is `maybe`, neither holds nor stops}
    } {
        set f [ds_models_edit ds-model-$case $edits]
        set msg [failure { ds::model_section th_boot $f }]
        lappend out $case [expr {[string first [kit::rel $f] $msg] >= 0 && [regexp -- $re $msg]}]
    }
    # The command refuses it too: exit 1, the line naming the file and the figure.
    set d [ds_mc_build ds-model-garbled datasheet_mc.tsv]
    file copy -force [ds_models_edit ds-model-cmd {{tradeoff sch ss a0.25_c4 hd3_edge} -gone}] [file join $d report models.tsv]
    with_build $d { lassign [ds_make $ds_central] rc msg }
    lappend out cmd [expr {$rc != 0 && [regexp {report/models\.tsv: figure hd3_edge of tradeoff th_boot sch ss a0\.25_c4 is missing} $msg]}]
} {missing 1 fit 1 nan 1 study 1 claim 1 cmd 1}

test datasheet-model-made {with BUILD/report/models.tsv the datasheet carries the section, its figures in figures.tsv (kind model), and ds::model_compare holds it against the same table with no problem; without one it says "No model benches in this run"} {
    set d [ds_mc_build ds-model-made datasheet_mc.tsv]
    file copy $ds_models [file join $d report models.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set root [file join $d datasheet]
    set t [kit::slurp [file join $root $ds_central.md]]
    lassign [ds::model_section $ds_central $ds_models] md figs
    set n [llength [lmap l [split [kit::slurp [file join $root $ds_central figures.tsv]] \n] { expr {[string match "model\t*" $l] ? $l : [continue]} }]]
    set r [list $rc [expr {[string first $md $t] >= 0}] [expr {$n == [llength $figs]}] [ds::model_compare $root $ds_central [ds::model_tol] $ds_models]]
    file delete [file join $d report models.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set t [kit::slurp [file join $root $ds_central.md]]
    lappend r $rc [regexp -line {^No model benches in this run \(} $t] [regexp -all -line "^model\t" [kit::slurp [file join $root $ds_central figures.tsv]]]
} {0 1 1 {} 0 1 0}

test datasheet-model-tol {checker/models.py's TOL holds a tolerance for each figure the section states (the claim is held as a word)} {
    set tol [ds::model_tol]
    lassign [ds::model_section th_boot $ds_models] md figs
    lsort -unique [lmap f $figs { set fig [lindex $f 0 4]; expr {$fig eq "claim" || [dict exists $tol $fig] ? [continue] : $fig} }]
} {}

test datasheet-model-compare {ds::model_compare: a run's figure moved past its tolerance, a committed figure moved past it, a committed figure gone, a claim changed or the section's table edited each fail; a run's figure moved within the tolerance passes, and so does a run that holds some trade-off lines only; a run without models.tsv cannot be held and says so} {
    set tol [ds::model_tol]
    set d [ds_mc_build ds-model-compare datasheet_mc.tsv]
    file copy $ds_models [file join $d report models.tsv]
    with_build $d { lassign [ds_make $ds_central] rc out }
    set src [file join $d datasheet]
    set key {tradeoff sch tt delta d_hd3}
    set now [lindex [dict get [ds::model_read $ds_models th_boot] $key] 0]
    lassign [dict get $tol d_hd3] kind t
    set out [list $rc $kind]
    foreach {case what v} [list \
        run_past    run       [expr {$now + 2 * $t}] \
        run_inside  run       [expr {$now + 0.6 * $t}] \
        fig_past    committed [expr {$now - 2 * $t}] \
        fig_gone    committed -gone \
        claim       run       holds \
        table       md        - \
        partial     part      - \
        no_models   none      -] {
        set root [scratch ds-model-compare-$case]
        file copy [file join $src $ds_central.md] [file join $src $ds_central] $root
        set models $ds_models
        switch -- $what {
            run { set models [ds_models_edit ds-model-compare-run-$case [list [expr {$case eq "claim" ? {tradeoff sch tt delta claim} : $key}] $v]] }
            committed {
                set f [file join $root $ds_central figures.tsv]
                set lines [lmap l [split [kit::slurp $f] \n] {
                    if {[string match "model\tsch\ttt\ttradeoff/delta/d_hd3\t*" $l]} { if {$v eq "-gone"} continue; set l [join [lreplace [split $l \t] 4 4 $v] \t] }
                    set l
                }]
                kit::spit $f [join $lines \n]
            }
            md {
                set f [file join $root $ds_central.md]
                set tx [kit::slurp $f]
                kit::spit $f [string map {"| sch | tt | 192.57 |" "| sch | tt | 192.75 |"} $tx]
            }
            none { set models [file join $root models.tsv] }
            part {
                # A run holding the lines of in_test yes only: the other lines are held by a run that holds them.
                set models [ds_models_edit ds-model-compare-part {}]
                kit::spit $models [join [lmap l [split [kit::slurp $models] \n] { expr {[regexp {^tradeoff_(quarter_c|wide_switch)\t} $l] ? [continue] : $l} }] \n]
            }
        }
        set p [ds::model_compare $root $ds_central $tol $models]
        lappend out $case [llength $p]
        if {$case in {run_past fig_past} && ![regexp {tradeoff sch tt delta d_hd3: committed \S+, this run \S+ \(abs off} [join $p \n]]} { lappend out "$case: [join $p {; }]" }
        if {$case eq "no_models" && ![regexp {no models table .* in this run} [join $p]]} { lappend out "no_models: $p" }
    }
    set out
} {0 abs run_past 1 run_inside 0 fig_past 2 fig_gone 2 claim 1 table 1 partial 0 no_models 1}

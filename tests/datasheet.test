# datasheet.test: the generated datasheets (kit/datasheet.tcl, `make datasheet`). Each block of this run gets
# BUILD/datasheet/<block>.md with its plots, each beside its data file; a plot's data is held against the raw
# waveform it came from; the committed datasheets (datasheets/) are held against this run's figures within
# checker/recheck.py's tolerance, their plots present and not empty; README's copy of th_boot's first table is
# the committed one's; the Monte Carlo section reads a table of draws tolerantly, or says there is none.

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

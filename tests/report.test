# report.test: the gap of each step in report.md (kit/report.tcl), from literal figures; no build read.
# A gap is what the step costs the row: negative (a ratio below x1) when the step makes the row worse
# in the row's own sense (spec/rows.tsv), positive when better.

test report-gap-1 {gap arithmetic on literal figures: dB difference, Hz ratio, V and A difference, each signed by the row's sense} {
    list [report::gap 70 66 dB min] [report::gap 66 67 dB min] [report::gap 20e6 10e6 Hz min] \
        [lindex [report::gap 21.3e-9 31.7e-9 A max] 1] [lindex [report::gap 0.03 0.02 V max] 1] \
        [lindex [report::gap 0 0.03 V max] 1] [lindex [report::gap 2e6 1e6 Hz max] 0]
} {{-4.0 {-4.00 dB}} {1.0 {+1.00 dB}} {0.5 x0.5} {-10.4 nA} {+10 mV} {-30 mV} 2.0}

test report-gap-2 {no gap where a figure is missing or a ratio has nothing to divide by} {
    list [report::gap - 66 dB min] [report::gap 70 missing dB min] [report::gap 0 1e6 Hz min]
} {{{} -} {{} -} {{} -}}

# For every row with a limit: a step from just passing to missing by a factor of 2 (6 dB), judged by
# the gate's own verdict, must read as a loss; the step back as a gain.
test report-gap-sense {a step that turns a row's verdict from pass to miss reads as a loss in every row, whatever its sense and unit} {
    set bad {}
    dict for {row r} $::spec::rows {
        set lim [dict get $r limit]
        if {$lim eq "-"} continue
        set unit [dict get $r unit]
        set sense [dict get $r sense]
        set worse [expr {$unit eq "dB" ? ($sense eq "min" ? $lim - 6.02 : $lim + 6.02) : ($sense eq "min" ? $lim / 2.0 : $lim * 2.0)}]
        if {[spec::verdict $row $lim] ne "pass" || [spec::verdict $row $worse] ne "miss"} { lappend bad "$row: planted values wrong"; continue }
        set loss [lindex [report::gap $lim $worse $unit $sense] 0]
        set gain [lindex [report::gap $worse $lim $unit $sense] 0]
        set cut [expr {$unit eq "Hz" ? 1.0 : 0.0}]
        if {!($loss < $cut && $gain > $cut)} { lappend bad "$row ($sense, $unit): loss $loss, gain $gain" }
    }
    set bad
} {}

# A literal results table of th_plain (sch and pex), tt only: each step from the figure before it.
proc report_lines {} {
    set out {}
    foreach {view corner row value unit} {
        ideal nom sfdr 80 dB   sch tt sfdr 70 dB   pex tt sfdr 66.5 dB
        ideal nom bw 1e9 Hz    sch tt bw 50e6 Hz   pex tt bw 40e6 Hz
        ideal nom idd 0 A      sch tt idd 20e-9 A  pex tt idd 30e-9 A
        ideal nom snr 77 dB    pex ss snr 40 dB
    } { lappend out [report::line th_plain $view $corner $row $value $unit] }
    return $out
}
# The gap cells of a row at a corner in the table: {ideal->sch sch->pex}.
proc report_gaps {md row corner} {
    set line [lsearch -inline -glob [split $md \n] "| $row | $corner |*"]
    set f [lmap x [split [string trim $line |] |] { string trim $x }]
    list [lindex $f 4] [lindex $f 6]
}

test report-table-1 {th_plain's table from a literal results table: ideal->sch from the ideal, sch->pex from sch at the same corner} {
    set md [report::table [report_lines] th_plain]
    list [regexp {\| gap ideal->sch \| pex \| gap sch->pex \|} $md] \
        [report_gaps $md sfdr tt] [report_gaps $md bw tt] [report_gaps $md idd tt]
} {1 {{-10.00 dB} {-3.50 dB}} {x0.05 x0.8} {{-20 nA} {-10 nA}}}

test report-table-2 {a step whose figure before it is missing has no gap} {
    set md [report::table [report_lines] th_plain]
    list [report_gaps $md snr ss] [report_gaps $md snr tt]
} {{- -} {- -}}

test report-table-3 {report.md says in one line how a gap reads} {
    regexp {^Gap of each step \(ideal to sch, then each view to the next\): .*negative when it makes the row worse.*dB rows.*Hz rows.*V and A rows\.$} [report::gap_line]
} 1

# SNR's noise beside each view's SNR, from literal records: kT/C and .noise in uV and their ratio in dB, the
# held noise against kT/C; a .noise under kT/C by more than noise_fit_tol (1%) flagged, with its note.
proc noise_records {vn_sch} {
    list [dict create view ideal corner nom snr 77.78 c_vout 1.836e-12 temp_k 300.15 ktc 47.51e-6 vn 47.46e-6 held 46.15e-6] \
        [dict create view sch corner tt snr 77.78 c_vout 1.836e-12 temp_k 300.15 ktc 47.51e-6 vn $vn_sch held 46.10e-6]
}
test report-noise-1 {the SNR noise table: .noise against kT/C in uV and dB, flagged where .noise is under kT/C by more than 1%, the flag's note (tnoimod=1) printed only then} {
    set md [report::noise_table [noise_records 42.88e-6]]
    set lines [split [string trim $md] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3] \
        [string match "*tnoimod=1*" [report::noise_flag_note [noise_records 42.88e-6]]] [report::noise_flag_note [noise_records 47.2e-6]]
} {4 {| ideal | nom | 77.78 dB | 1.836 pF | 47.5 uV | 47.5 uV | -0.01 dB | -0.25 dB |} {| sch | tt | 77.78 dB | 1.836 pF | 47.5 uV | 42.9 uV | -0.89 dB ‡ | -0.26 dB |} 1 {}}

# ---- The kit's purpose: how far each block falls short of the ideal, for every block and row -------------------
# REPORT: report.md's text; RESULTS: results.tsv's rows. For every block with figures in RESULTS and every row of it
# measured on a view (not the layout's), at every corner: the block's table in the report (its section `## BLOCK `)
# has the line `| ROW | CORNER | ideal | <first view> | gap ideal-><first view> |...` with the ideal's figure and the
# gap both given. Returns the problems, and the count of lines checked.
proc ideal_gap_problems {report results} {
    set first [lindex [spec::view_names] 0]
    set sections {}
    set cur ""
    foreach l [split $report \n] {
        if {[regexp {^## (\S+) } $l -> b]} { set cur $b; continue }
        if {[string match "## *" $l]} { set cur ""; continue }
        if {$cur ne "" && [string match "|*" $l]} { dict lappend sections $cur $l }
    }
    set need {}
    foreach r $results {
        if {[dict get $r view] in {ideal layout} || [dict get $r corner] in {nom -}} continue
        dict set need [list [dict get $r block] [dict get $r row] [dict get $r corner]] 1
    }
    set p {}
    set n 0
    foreach key [lsort [dict keys $need]] {
        lassign $key block row corner
        if {![dict exists $sections $block]} { lappend p "$block: no table in the report"; continue }
        set lines [dict get $sections $block]
        set head [lsearch -inline -glob $lines "| row | corner | ideal |*"]
        set cols [lmap x [split [string trim $head |] |] { string trim $x }]
        set gi [lsearch -exact $cols "gap ideal->$first"]
        set line [lsearch -inline -glob $lines "| $row | $corner |*"]
        if {$line eq "" || $gi < 0} { lappend p "$block $row $corner: no line with the ideal and its gap"; continue }
        set cells [lmap x [split [string trim $line |] |] { string trim $x }]
        if {[lindex $cells 2] in {- ""}} { lappend p "$block $row $corner: no ideal figure" }
        if {[lindex $cells $gi] in {- ""}} { lappend p "$block $row $corner: no gap from the ideal" }
        incr n
    }
    list $p $n
}
test report-ideal-gap-every-row {every block of this run shows, for every row at every corner, the ideal reference's figure (ideal switch and capacitor, or ideal amplifier) and the gap from it to the schematic} {
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    lassign [ideal_gap_problems [kit::slurp [kit::bpath report report.md]] $res] p n
    set blocks [lsort -unique [lmap r $res { dict get $r block }]]
    list $p [expr {$n >= [llength $blocks] * 3}]
} {{} 1}
# Planted on the real report, one at a time: one block's ideal figure of one row at one corner blanked, then its gap
# blanked, then a block's section renamed: each fails alone, by name.
test report-ideal-gap-planted {the ideal's figure blanked, the gap blanked, a block's table missing: each fails alone, by name} {
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    set md [kit::slurp [kit::bpath report report.md]]
    set all [split $md \n]
    set at [lsearch -glob $all "## th_boot *"]
    set line [lsearch -inline -glob [lrange $all $at end] "| sfdr | tt |*"]
    set cells [split $line |]
    set a [string map [list $line [join [lreplace $cells 3 3 " - "] |]] $md]
    set b [string map [list $line [join [lreplace $cells 5 5 " - "] |]] $md]
    set c [regsub -line {^## th_boot } $md {## th_boot_renamed }]
    list [lindex [ideal_gap_problems $a $res] 0] [lindex [ideal_gap_problems $b $res] 0] \
        [lsort -unique [lindex [ideal_gap_problems $c $res] 0]]
} {{{th_boot sfdr tt: no ideal figure}} {{th_boot sfdr tt: no gap from the ideal}} {{th_boot: no table in the report}}}

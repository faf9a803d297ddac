# report.tcl: gathers every run's figures into build/report/results.tsv and a short markdown report,
# each row beside the ideal reference and the gap between them.

namespace eval report {
    variable header {block view corner row value unit limit verdict}
}

# Every figure of the built blocks: from the run folders, and the layout figures (area).
proc report::collect {} {
    set out {}
    foreach block [spec::block_names built] {
        foreach f [lsort [glob -nocomplain [kit::bpath runs $block * * * result.tsv]]] {
            set parts [file split $f]
            lassign [lrange $parts end-3 end-1] view corner
            foreach r [kit::read_tsv $f] {
                set row [dict get $r row]
                lappend out [report::line $block $view $corner $row [dict get $r value] [dict get $r unit]]
            }
        }
        if {"area" in [dict get [spec::block $block] rows] && ![catch {layout::area $block $::kit::build} a]} {
            lappend out [report::line $block lay - area $a um2]
        }
    }
    return $out
}

proc report::line {block view corner row value unit} {
    dict create block $block view $view corner $corner row $row value $value unit $unit \
        limit [dict get [spec::row $row] limit] verdict [spec::verdict $row $value]
}

proc report::write {} {
    set lines [report::collect]
    if {![llength $lines]} { kit::die "report: no results under [kit::bpath runs] (run make sim)" }
    kit::write_tsv [kit::bpath report results.tsv] $::report::header $lines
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

proc report::fmt {v unit {row {}}} {
    if {![string is double -strict $v]} { return $v }
    # SFDR reads as the solver's floor when it is past it (benches/settings.tsv).
    if {$row eq "sfdr" && $v >= [bench::setting sfdr_floor]} { return ">=[format %.0f $v]" }
    if {$unit eq "dB"} { return [format %.1f $v] }
    return "[kit::eng $v]$unit"
}

proc report::markdown {lines} {
    set md "# Results\n\nEach figure beside the same bench on an ideal switch and an ideal capacitor (`ideal`),\n"
    append md "and the gap (block minus ideal). A `reference` block gates nothing; a `central` block is gated\n"
    append md "on every binding row. Limits from spec/rows.tsv, the brief's figure beside the one in force.\n"
    foreach block [spec::block_names built] {
        set b [spec::block $block]
        append md "\n## $block ([dict get $b role])\n\n"
        append md "| row | corner | ideal | sch | gap | pex | gap | limit (brief) | verdict sch / pex |\n"
        append md "|---|---|---|---|---|---|---|---|---|\n"
        foreach row [dict get $b rows] {
            set r [spec::row $row]
            set unit [dict get $r unit]
            set lim "[dict get $r sense] [report::fmt [dict get $r limit] $unit] ([report::fmt [dict get $r brief] $unit])"
            if {$row eq "area"} {
                set l [report::find $lines $block lay - area]
                if {[llength $l]} {
                    append md "| area | layout | - | [format %.0f [dict get $l value]] um2 | | | | stretch | - |\n"
                }
                continue
            }
            set id [report::find $lines $block ideal nom $row]
            set iv [expr {[llength $id] ? [dict get $id value] : "-"}]
            foreach corner [spec::corner_names] {
                set cells [list $row $corner [report::fmt $iv $unit $row]]
                set verdicts {}
                foreach view [spec::view_names] {
                    set l [report::find $lines $block $view $corner $row]
                    if {![llength $l]} { lappend cells - -; lappend verdicts -; continue }
                    set v [dict get $l value]
                    lappend cells [report::fmt $v $unit $row]
                    lappend cells [expr {[string is double -strict $iv] ? [report::fmt [expr {$v - $iv}] $unit] : "-"}]
                    lappend verdicts [dict get $l verdict]
                }
                lappend cells $lim [join $verdicts " / "]
                append md "| [join $cells { | }] |\n"
            }
        }
    }
    set unmet [gate::unmet]
    append md "\n## Binding figures not yet met (spec/unmet.tsv)\n\n[llength $unmet] rows"
    set byblock {}
    foreach u $unmet { dict lappend byblock [dict get $u block] [dict get $u row] }
    dict for {b rs} $byblock { append md "; $b: [join [lsort -unique $rs] {, }]" }
    append md ".\n"
    return $md
}

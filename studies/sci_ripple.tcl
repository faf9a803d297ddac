#!/usr/bin/env tclsh
# sci_ripple.tcl -- the ripple row of the SC integrator sc_int (int_ripple: 50 mVpp square on VDD to the held output,
# at least 40 dB) on netlist variants, each line of spec/sci/ripple_attempts.tsv measured again.
#
#   tclsh studies/sci_ripple.tcl ?-attempts NAME,...? ?-corners tt,ss,ff? ?-write?
#
# Each line of spec/sci/ripple_attempts.tsv names a netlist of sc_int (`netlist`): cells/sc_int.spice itself, or a
# variant under studies/sci_ripple/ that includes its own amplifier, switches or clock cells from beside it. For a
# line the study copies cells/*.spice and studies/sci_ripple/*.spice into BUILD/studies/sci_ripple/<attempt>/cells/,
# the variant over sc_int.spice, and runs the kit's own benches on that copy as sc_int's schematic (the kit reads a
# block's cells from ::kit::cells_dir, as the planted faults of tests/sch_faults.test do), one folder a run under
# BUILD/studies/sci_ripple/<attempt>/runs/:
#   view sch at each corner: sci_ripple (int_ripple), sci_tran (gain_err, int_sfdr, int_idd, int_stress,
#                            int_offset), sci_step (settle), sci_loop (phi2_gain, phi2_pm), sci_snr (int_snr);
#   the element views amp_only and sw_only (spec/sci/elements.tsv: the variant's amplifier, or its switches and
#                            clock cells, alone in the ideal reference) at each corner: sci_ripple, so that the path
#                            through the amplifier and the path through the switches read apart;
#   and, for a line whose int_ripple reaches its limit at every corner, its amplifier alone (the subcircuit on sc_int's
#   XA, its name changed to ota, in a copy of cells/ as ota.spice) on the amplifiers' rows at every corner of
#   spec/amp/corners.tsv, each corner the rows it names (benches loopgain, openloop, slew, noise, dc).
# A folder whose finished run has the very same inputs is read, not run again (bench::finished; RERUN=1 forces).
# JOBS workers (2 when unset).
#
# Written: BUILD/studies/sci_ripple/attempts.tsv (the file's lines with this run's figures) and table.md. The
# measured fields of spec/sci/ripple_attempts.tsv (rej_tt rej_ss rej_ff amp_only sw_only rows ota_alone) are held
# against this run's: a field that differs is printed and the study exits 1; -write puts this run's into the file
# instead. The other fields (netlist, change, hand, cost, why) are the file's own words, read and kept.

set ::scbench_no_main 1
source [file join [file dirname [file dirname [file normalize [info script]]]] kit scbench.tcl]
spec::load

namespace eval rip {
    variable block sc_int
    variable table [kit::path spec sci ripple_attempts.tsv]
    variable srcdir [kit::path studies sci_ripple]
    # The integrator's rows other than int_ripple, in the order the `rows` field gives them, with each bench.
    variable rows {gain_err sci_tran settle sci_step int_sfdr sci_tran phi2_gain sci_loop phi2_pm sci_loop int_snr sci_snr
        int_idd sci_tran int_stress sci_tran int_offset sci_tran}
    variable fields {attempt netlist change hand rej_tt rej_ss rej_ff amp_only sw_only rows cost ota_alone why}
    variable measured {rej_tt rej_ss rej_ff amp_only sw_only rows ota_alone}
    # The study's own folder, BUILD/studies/sci_ripple/; each run's BUILD is an attempt's folder under it.
    variable home [kit::bpath studies sci_ripple]
}

proc rip::args {argv} {
    set o [dict create attempts {} corners {tt ss ff} write 0]
    while {[llength $argv]} {
        set argv [lassign $argv k]
        switch -- $k {
            -attempts { set argv [lassign $argv v]; dict set o attempts [split $v ,] }
            -corners { set argv [lassign $argv v]; dict set o corners [split $v ,] }
            -write { dict set o write 1 }
            default { kit::die "sci_ripple: unknown option `$k` (-attempts -corners -write)" }
        }
    }
    foreach c [dict get $o corners] { spec::corner $c $::rip::block }
    if {[dict get $o corners] ne {tt ss ff} && [dict get $o write]} { kit::die "sci_ripple: -write takes the file's corners, tt ss ff" }
    return $o
}

# The file's lines, in order: a list of dicts; its comment lines kept as they stand for -write.
proc rip::read_table {} {
    set lines [kit::read_tsv $::rip::table]
    foreach l $lines {
        if {[lsort [dict keys $l]] ne [lsort $::rip::fields]} {
            kit::die "sci_ripple: [kit::rel $::rip::table] has fields [dict keys $l], not $::rip::fields"
        }
    }
    return $lines
}

# The attempt's copy of cells/: cells/*.spice, studies/sci_ripple/*.spice, the variant over sc_int.spice. Returns its
# build folder (the copy is its cells/).
proc rip::setup {line} {
    set name [dict get $line attempt]
    set root [file join $::rip::home $name]
    set cdir [file join $root cells]
    file mkdir $cdir
    set want {}
    foreach f [glob [kit::path cells *.spice]] { dict set want [file tail $f] [kit::slurp $f] }
    foreach f [glob -nocomplain [file join $::rip::srcdir *.spice]] {
        set t [file tail $f]
        if {[dict exists $want $t]} { kit::die "sci_ripple: studies/sci_ripple/$t has the name of a cell" }
        dict set want $t [kit::slurp $f]
    }
    set net [dict get $line netlist]
    if {$net ne "cells/sc_int.spice"} {
        if {![string match studies/sci_ripple/*.spice $net] || ![file readable [kit::path $net]]} {
            kit::die "sci_ripple: $name: netlist `$net` is neither cells/sc_int.spice nor a file of studies/sci_ripple/"
        }
        dict set want sc_int.spice [kit::slurp [kit::path $net]]
    }
    # Written only where the text changed, so a run's inputs (which hash every included file) stay as they were.
    dict for {t text} $want {
        set f [file join $cdir $t]
        if {![file exists $f] || [kit::slurp $f] ne $text} { kit::spit $f $text }
    }
    return $root
}

# The amplifier on sc_int's XA in the attempt's copy, and the text of a copy of cells/ whose ota.spice is it, named ota.
proc rip::amp_copy {line root} {
    set sc [kit::slurp [file join $root cells sc_int.spice]]
    if {![regexp -line {^XA\s+(?:\S+\s+){6}(\S+)\s*$} $sc -> sub]} { kit::die "sci_ripple: no XA line in [dict get $line netlist]" }
    set hit ""
    foreach f [glob [file join $root cells *.spice]] {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$sub\\s" [kit::slurp $f]]} { set hit $f }
    }
    if {$hit eq ""} { kit::die "sci_ripple: no file defines subcircuit $sub" }
    set text [kit::slurp $hit]
    regsub -all -nocase "(\\.(subckt|ends)\\s+)$sub\\M" $text {\1ota} text
    set adir [file join $root amp]
    set cdir [file join $adir cells]
    file mkdir $cdir
    foreach f [glob [kit::path cells *.spice]] {
        set t [file tail $f]
        set want [expr {$t eq "ota.spice" ? $text : [kit::slurp $f]}]
        set g [file join $cdir $t]
        if {![file exists $g] || [kit::slurp $g] ne $want} { kit::spit $g $want }
    }
    list $sub $adir
}

# Prepare runs {view corner bench} of BLOCK in build folder ROOT with cells CDIR: {all todo}.
proc rip::prepare {block root cdir runs} {
    set force [expr {[info exists ::env(RERUN)] && $::env(RERUN) ni {"" 0}}]
    set ::kit::cells_dir $cdir
    set ::kit::build $root
    set all {}
    set todo {}
    foreach r $runs {
        lassign $r view corner be
        set prep [bench::prepare $block $view $corner $be]
        lappend all [dict get $prep dir]
        if {$force || ![bench::finished $prep]} { lappend todo [bench::put $prep] }
    }
    list $all $todo
}

# A finished run's figures: dict row -> value.
proc rip::parse {root cdir dir} {
    set ::kit::cells_dir $cdir
    set ::kit::build $root
    set out {}
    foreach r [bench::parse $dir] { dict set out [lindex $r 0] [lindex $r 1] }
    return $out
}

# A figure in the unit the file writes it in.
proc rip::show {row v} {
    set u [dict get [spec::row $row] unit]
    switch -- $u {
        dB - deg { format %.2f $v }
        % { format %.4f $v }
        A { format "%.2f" [expr {$v * 1e6}] }
        Hz { format "%.2f" [expr {$v / 1e6}] }
        V/s { format "%.2f" [expr {$v / 1e6}] }
        V/rtHz { format "%.1f" [expr {$v * 1e9}] }
        V { expr {$row in {offset int_offset} ? [format %.3f [expr {$v * 1e3}]] : [format %.3f $v]} }
        default { format %.4g $v }
    }
}
proc rip::unit {row} {
    set u [dict get [spec::row $row] unit]
    dict get {dB dB deg deg % % A uA Hz MHz V/s V/us V/rtHz nV/rtHz V V - -} $u
}
proc rip::unit_of {row} { expr {$row in {offset int_offset} ? "mV" : [rip::unit $row]} }

proc rip::main {argv} {
    set o [rip::args $argv]
    if {![info exists ::env(JOBS)] || $::env(JOBS) eq ""} { set ::env(JOBS) 2 }
    set corners [dict get $o corners]
    set lines [rip::read_table]
    set names [lmap l $lines { dict get $l attempt }]
    set byname {}
    foreach l $lines { dict set byname [dict get $l attempt] $l }
    set pick [expr {[llength [dict get $o attempts]] ? [dict get $o attempts] : $names}]
    foreach a $pick { if {$a ni $names} { kit::die "sci_ripple: no attempt `$a` in [kit::rel $::rip::table] ($names)" } }

    # Every run of the integrator's benches, all attempts in one pool.
    set plan {}
    set todo {}
    foreach l $lines {
        set a [dict get $l attempt]
        if {$a ni $pick} continue
        set root [rip::setup $l]
        set cdir [file join $root cells]
        set runs {}
        foreach c $corners {
            foreach be {sci_ripple sci_tran sci_step sci_loop sci_snr} { lappend runs [list sch $c $be] }
            foreach v {amp_only sw_only} { lappend runs [list $v $c sci_ripple] }
        }
        lassign [rip::prepare $::rip::block $root $cdir $runs] all t
        dict set plan $a [list $root $cdir $runs $all]
        lappend todo {*}$t
    }
    rip::pool $todo "the integrator's benches"

    # The figures of each attempt.
    set fig {}
    set amp_todo {}
    set amp_plan {}
    foreach a [dict keys $plan] {
        lassign [dict get $plan $a] root cdir runs all
        foreach r $runs d $all { dict set fig $a $r [rip::parse $root $cdir $d] }
        set rej [lmap c $corners { dict get $fig $a [list sch $c sci_ripple] int_ripple }]
        if {[llength [lmap v $rej { expr {[spec::verdict int_ripple $v] eq "pass" ? $v : [continue]} }]] == [llength $rej]} {
            lassign [rip::amp_copy [dict get $byname $a] $root] sub adir
            set aruns {}
            foreach c [spec::all_corner_names amp] {
                set bes {}
                foreach row [spec::corner_rows ota $c] {
                    set be [dict get [spec::row $row] bench]
                    if {$be ni $bes} { lappend bes $be }
                }
                foreach be $bes { lappend aruns [list sch $c $be] }
            }
            lassign [rip::prepare ota $adir [file join $adir cells] $aruns] aall at
            dict set amp_plan $a [list $sub $adir $aruns $aall]
            lappend amp_todo {*}$at
        }
    }
    rip::pool $amp_todo "the amplifiers' benches"
    set ampfig {}
    dict for {a p} $amp_plan {
        lassign $p sub adir aruns aall
        foreach r $aruns d $aall { dict set ampfig $a $r [rip::parse $adir [file join $adir cells] $d] }
    }
    unset -nocomplain ::kit::cells_dir

    # This run's fields, the file's held against them.
    set out {}
    set bad 0
    foreach l $lines {
        set a [dict get $l attempt]
        if {![dict exists $plan $a]} { lappend out $l; continue }
        set m [rip::fields $a $corners [dict get $fig $a] [expr {[dict exists $ampfig $a] ? [list [lindex [dict get $amp_plan $a] 0] [lindex [dict get $amp_plan $a] 2] [dict get $ampfig $a]] : {}}]]
        set new [dict merge $l $m]
        lappend out $new
        puts "== $a ([dict get $l netlist])"
        dict for {k v} $m {
            puts "   $k: $v"
            if {$k in $::rip::measured && [dict get $l $k] ne $v && ![dict get $o write] && $corners eq {tt ss ff}} {
                puts "   DIFFERS: the file's $k is `[dict get $l $k]`"
                incr bad
            }
        }
    }
    set dir $::rip::home
    rip::write_table [file join $dir attempts.tsv] $out
    rip::write_md [file join $dir table.md] $out $pick
    puts "written: [kit::rel [file join $dir attempts.tsv]], [kit::rel [file join $dir table.md]]"
    if {[dict get $o write]} {
        rip::write_table $::rip::table $out
        puts "written: [kit::rel $::rip::table]"
    } elseif {$bad} {
        puts "sci_ripple: $bad measured fields differ from [kit::rel $::rip::table] (-write puts this run's figures there)"
        exit 1
    } elseif {$corners eq {tt ss ff}} {
        puts "sci_ripple: every measured field of [llength $pick] lines agrees with [kit::rel $::rip::table]"
    }
}

proc rip::pool {dirs what} {
    if {![llength $dirs]} { puts "sci_ripple: $what: every run reused"; return }
    set t [clock milliseconds]
    set failed [pool::run $dirs]
    puts [format "sci_ripple: %s: %d ngspice runs on %d workers in %.1f s" $what [llength $dirs] [pool::workers] \
        [expr {([clock milliseconds] - $t) / 1000.0}]]
    if {[llength $failed]} { kit::die "sci_ripple: [llength $failed] runs failed: [join [lmap d $failed { bench::failure $d }] {; }]" }
}

# The measured fields of an attempt from its figures (FIG: run -> dict) and its amplifier's (AMP: {sub runs fig}).
proc rip::fields {a corners fig amp} {
    set m {}
    foreach c $corners { dict set m rej_$c [format %.2f [dict get $fig [list sch $c sci_ripple] int_ripple]] }
    foreach v {amp_only sw_only} {
        dict set m $v "[join [lmap c $corners { format %.2f [dict get $fig [list $v $c sci_ripple] int_ripple] }] { / }] dB"
    }
    set parts {}
    set misses {}
    foreach {row be} $::rip::rows {
        set vals [lmap c $corners { dict get $fig [list sch $c $be] $row }]
        set txt "$row [join [lmap v $vals { rip::show $row $v }] { / }] [rip::unit_of $row]"
        foreach v $vals c $corners { if {[spec::verdict $row $v] eq "miss"} { lappend misses "$row at $c" } }
        lappend parts $txt
    }
    dict set m rows "[join $parts {; }] ([expr {[llength $misses] ? "misses: [join $misses {, }]" : "every row with a limit within it"}])"
    if {![llength $amp]} {
        dict set m ota_alone "not measured: int_ripple does not reach 40 dB at every corner"
    } else {
        lassign $amp sub runs afig
        # Each row's worst over the corners that measure it, and where; the figure at tt beside it.
        set parts {}
        set misses {}
        foreach row [dict get [spec::block ota] rows] {
            set be [dict get [spec::row $row] bench]
            set sense [dict get [spec::row $row] sense]
            set worst {}; set where {}; set tt {}
            foreach r $runs {
                lassign $r view c b
                if {$b ne $be || $row ni [spec::corner_rows ota $c]} continue
                set v [dict get $afig $r $row]
                if {$c eq "tt"} { set tt $v }
                if {$worst eq "" || ($sense eq "min" ? $v < $worst : $v > $worst)} { set worst $v; set where $c }
            }
            set verdict [spec::verdict $row $worst]
            if {$verdict eq "miss"} { lappend misses $row }
            set u [rip::unit_of $row]
            lappend parts "$row [rip::show $row $tt] $u at tt, worst [rip::show $row $worst] $u at $where[expr {$verdict eq "miss" ? " (miss)" : ""}]"
        }
        dict set m ota_alone "$sub as ota, at tt and the worst over spec/amp/corners.tsv: [join $parts {; }] ([expr {[llength $misses] ? "misses: [join $misses {, }]" : "every row within its limit"}]; offset read on one die, the row's figure over mismatch, the Monte Carlo's, not run)"
    }
    return $m
}

# The table back as the file: its comment lines as they stand, then the header and the lines.
proc rip::write_table {path lines} {
    set head {}
    foreach l [split [kit::slurp $::rip::table] \n] {
        if {[string index $l 0] eq "#" && [string first "\t" $l] < 0} { lappend head $l }
    }
    set txt "[join $head \n]\n# [join $::rip::fields \t]\n"
    foreach l $lines { append txt [join [lmap k $::rip::fields { dict get $l $k }] \t] \n }
    kit::spit $path $txt
}

proc rip::write_md {path lines pick} {
    set t "# int_ripple of sc_int on its variants (studies/sci_ripple.tcl)\n\n| attempt | netlist | sch tt / ss / ff dB | amp_only dB | sw_only dB |\n|---|---|---|---|---|\n"
    foreach l $lines {
        if {[dict get $l attempt] ni $pick} continue
        append t "| [dict get $l attempt] | [dict get $l netlist] | [dict get $l rej_tt] / [dict get $l rej_ss] / [dict get $l rej_ff] | [dict get $l amp_only] | [dict get $l sw_only] |\n"
    }
    append t "\nThe other rows, and the amplifier alone where measured:\n\n"
    foreach l $lines {
        if {[dict get $l attempt] ni $pick} continue
        append t "- [dict get $l attempt]: [dict get $l rows]\n  - amplifier alone: [dict get $l ota_alone]\n"
    }
    kit::spit $path $t
}

rip::main $argv

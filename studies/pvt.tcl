#!/usr/bin/env tclsh
# pvt.tcl -- th_boot beyond the specification: the tran bench (sfdr, vgs, stress) on the extracted block at hot,
# fast-NMOS corners and a supply 10% either side of 1.8 V, where the boosted node's leakage is largest and
# a smaller bootstrap capacitor droops fastest. These gate nothing: the mission names tt, ss and ff at
# 27 C and 1.8 V (spec/corners.tsv). The points are written here, not in spec/.
#
#   tclsh studies/pvt.tcl            (make pvt; BUILD as the kit's, JOBS workers, 3 when unset)
#
# Library sections as the model file names them: `ff` (fast NMOS, fast PMOS) and `fs`, measured here to be
# slow NMOS / fast PMOS against the library's own header comment (TOOL-FACTS: check corners with an .op
# bench, not the comment); `sf`, its mirror, is run too. Writes BUILD/studies/pvt/table.md.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set points {}
foreach lib {ff fs sf} { foreach vdd {1.62 1.98} { lappend points [dict create corner ${lib}_125c_${vdd}v lib $lib mc_lib - temp_c 125 vdd_v $vdd] } }
set dir [study::case_dir pvt]
set text [kit::slurp [study::pex_netlist]]
# The kit's corner table for this study only: the bench reads a corner's section, temperature and supply from it.
set saved [list $::spec::corners $::spec::fcorners]
set ::spec::corners $points
dict set ::spec::fcorners [spec::family_of th_boot] $points
lassign [study::prepare $dir $text [lmap p $points { dict get $p corner }] tran] todo all
study::run $todo
set md "th_boot, extracted ([study::pex_netlist]): tran bench at 125 C, VDD 1.62 and 1.98 V.\n\n| section | VDD | sfdr | vgs | stress |\n|---|---|---|---|---|\n"
foreach p $points d $all {
    set f [study::figures $d]
    append md [format "| %s | %s V | %.1f dB | %.1f mV | %.3f V |\n" [dict get $p lib] [dict get $p vdd_v] \
        [dict get $f sfdr] [expr {[dict get $f vgs] * 1e3}] [dict get $f stress]]
}
lassign $saved ::spec::corners ::spec::fcorners
kit::spit [file join $dir table.md] $md
puts $md

# extract.tcl -- Magic extraction of one cell for LVS, inside Magic.
#
#   SCB_BUILD=<build dir> SCB_CELL=<cell> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         kit/magic/extract.tcl </dev/null
#
# Reads <build>/mag/<cell>.mag; writes the .ext files to <build>/lvs/ext/<cell>/ and
# the hierarchical SPICE netlist to <build>/lvs/<cell>.spice, then the line
# "END <cell>" to <build>/lvs/<cell>.extract.result (Magic exits 0 even on a
# Tcl error: callers check that file).
#
# SCB_MODE=pex (optional) extracts with parasitic capacitance instead, into
# <build>/pex/ (ext/, <cell>.raw.spice, <cell>.extract.result), flat: every
# capacitance kept (cthresh 0, set after "ext2spice lvs", which resets it), no
# lumped resistance.  Magic then also couples each MiM unit's plates, on top of
# the device's own plate capacitance: kit/pex.tcl takes that second count out,
# per unit, as this same mode reads it on the MiM unit cell extracted alone.

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc extrun {} {
    set bdir [file normalize $::env(SCB_BUILD)]
    set cell $::env(SCB_CELL)
    set pex [expr {[info exists ::env(SCB_MODE)] && $::env(SCB_MODE) eq "pex"}]
    set magdir [file join $bdir mag]
    set lvsdir [file join $bdir [expr {$pex ? "pex" : "lvs"}]]
    set extdir [file join $lvsdir ext $cell]     ;# one per top cell: runs may overlap
    set out    [file join $lvsdir $cell[expr {$pex ? ".raw.spice" : ".spice"}]]
    set res    [file join $lvsdir $cell.extract.result]
    file mkdir $extdir
    file delete -force $out $res
    foreach f [glob -nocomplain -directory $extdir *.ext] { file delete $f }
    # .ext files go to the current directory: work in extdir
    scb::open_cell $bdir $cell $extdir
    select top cell
    extract warn all
    if {$pex} {
        # Magic's defaults (adjust, capacitance, coupling, ...): measured on th_plain, `extract no all`
        # followed by `do capacitance` and `do coupling` reads 43 fF across the switch, 176 fF on the
        # gate route and 14.8 pF between the MiM plates, against 0.7 fF, 1.3 fF and 94 fF with the
        # defaults (a flattened copy reads the same as these).
        extract do local
    } else {
        extract no all
        extract do local
    }
    extract all
    # "lvs" sets hierarchy on, no parasitics (cthresh/rthresh infinite),
    # and subcircuit ports
    ext2spice lvs
    if {$pex} {
        # Flat, so that every parasitic sits beside the devices it loads (kit/pex.tcl
        # then takes each MiM unit's second count out of the capacitance between its
        # plate nets); a .subckt all the same.
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice rthresh infinite
    }
    ext2spice -o $out
    if {![file exists $out]} { error "ext2spice wrote no $out" }
    set f [open $res w]; puts $f "END $cell"; close $f
    puts "extract.tcl: $cell -> $out"
}

if {[catch extrun msg]} {
    puts stderr "extract.tcl: FAIL $msg"
    puts stderr $::errorInfo
    exit 1
}
exit 0

# pex.tcl -- parasitic extraction of a block: the netlist its `pex` benches run (plain tclsh).
#
#   pex::run CELL BDIR   -> BDIR/pex/CELL.spice
#
# Magic extracts the layout flat with every coupling capacitance (kit/magic/extract.tcl, SCB_MODE=pex)
# into CELL.raw.spice. Magic also couples the m4 over each MiM unit's top plate to the m3 bottom plate
# under it, through the top plate that in silicon stands between them: the cap_mim_m3_1 device already
# is the capacitance there (TOOL-FACTS: about 4% of a unit; measured on th_plain, 94 fF between VOUT and
# VSS beside 1.84 pF). So every parasitic capacitor between the two nets of a MiM device is taken out,
# and the amount is written at the top of the netlist. What goes with it is the true coupling of the
# routing between those two nets beyond the plates (the VOUT trunk over the grounded bottom-plate
# sheet: about 70 um2 of m4 over m3 at 0.084 fF/um2, some 6 fF, 0.3% of the sampling capacitor).

namespace eval pex {}

proc pex::run {cell bdir} {
    set bdir [file normalize $bdir]
    set res [file join $bdir pex $cell.extract.result]
    set log [file join $bdir pex $cell.extract.log]
    if {[layout::step extract.tcl $log [dict create BUILD $bdir CELL $cell MODE pex] $res] ne "END $cell"} {
        error "pex $cell: extraction failed; see $log"
    }
    set raw [kit::slurp [file join $bdir pex $cell.raw.spice]]
    lassign [pex::drop_mim_double $raw] text dropped n
    set out [file join $bdir pex $cell.spice]
    kit::spit $out "* $cell, extracted by Magic with parasitic capacitance (kit/pex.tcl).\n* Removed between\
        MiM plate nets: $n parasitic capacitors, [format %.4g [expr {$dropped * 1e12}]] pF in all, Magic's second\
        count of the MiM plates.\n$text"
    set pins [pex::pins $text $cell]
    if {$pins ne [dict get [spec::block $cell] pins]} {
        error "pex $cell: extracted pins '$pins', spec/blocks.tsv says '[dict get [spec::block $cell] pins]'"
    }
    puts [format "pex %s: %d devices, %d parasitic capacitors, %.4g pF of MiM double count removed" \
        $cell [regexp -all -line {^X} $text] [regexp -all -line {^C} $text] [expr {$dropped * 1e12}]]
    return $out
}

# Value of a SPICE number with a scale suffix (0.74311p, 14.8f, 2e-15).
proc pex::value {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $s -> m u]} { error "pex: cannot read the value `$s`" }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $u]]
    expr {$m * $scale}
}

# Remove parasitic capacitors between the two nets of any MiM device; return {text farads count}.
proc pex::drop_mim_double {text} {
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\M} $line -> a b] && $a ne $b} {
            dict set pairs [lsort [list $a $b]] 1
        }
    }
    set out {}
    set dropped 0.0
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v] && [dict exists $pairs [lsort [list $a $b]]]} {
            set dropped [expr {$dropped + [pex::value $v]}]
            incr n
            continue
        }
        lappend out $line
    }
    return [list [join $out \n] $dropped $n]
}

proc pex::pins {text cell} {
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} { return {} }
    regexp -all -inline {\S+} $pins
}

# lvs.tcl -- layout-versus-schematic of one cell (plain tclsh 8.6).
#
#   source kit/lvs.tcl
#   lvs::run CELL BUILD_DIR ?SCHEMATIC?   -> {pass|fail REASON}
#   lvs::extract CELL BUILD_DIR / lvs::netgen CELL BUILD_DIR / lvs::verdict CELL BUILD_DIR
#
# Steps: Magic extraction (kit/magic/extract.tcl: ext2spice lvs, hierarchical,
# no parasitics) of BUILD_DIR/mag/CELL.mag into BUILD_DIR/lvs/CELL.spice, then
#   netgen -batch lvs "BUILD_DIR/lvs/CELL.spice CELL" "cells/CELL.spice CELL" \
#          $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl BUILD_DIR/lvs/CELL.out -json
# netgen always exits 0, so the verdict is read from its report.  Pass needs
#   - "Final result: Circuits match uniquely." (topology, every level)
#   - no property error anywhere (device W/L/M: an opened MiM unit of a
#     parallel group shows only here, as M 3 against 4)
#   - the top cell's pin lists equivalent, every schematic pin matched
#   - the extracted .subckt line listing the schematic's pins in its order
#   - in the JSON (tcllib's json): empty badnets, badelements and
#     properties in every compared cell
# lvs::run prints one line "lvs CELL: pass|fail REASON" and returns the pair;
# a tool failure (no netlist, no report) raises a Tcl error instead.

namespace eval lvs {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

proc lvs::extract {cell bdir} {
    set lvsdir [file join [file normalize $bdir] lvs]
    set res [file join $lvsdir $cell.extract.result]
    set log [file join $lvsdir $cell.extract.log]
    if {[layout::step extract.tcl $log [dict create BUILD [file normalize $bdir] CELL $cell] $res] ne "END $cell"} {
        error "lvs::extract $cell: extraction failed; see $log"
    }
    return [file join $lvsdir $cell.spice]
}

proc lvs::netgen {cell bdir {sch {}}} {
    variable root
    set bdir [file normalize $bdir]
    set lay [file join $bdir lvs $cell.spice]
    if {$sch eq ""} { set sch [file join $root cells $cell.spice] }
    set out [file join $bdir lvs $cell.out]
    set json [file join $bdir lvs $cell.json]
    set log [file join $bdir lvs $cell.netgen.log]
    foreach f [list $lay $sch] {
        if {![file exists $f]} { error "lvs::netgen $cell: no $f" }
    }
    file delete -force $out $json
    # the schematic .includes its sub-cells by relative name: run from cells/
    set here [pwd]
    cd [file dirname $sch]
    set rc [catch {
        exec netgen -batch lvs "$lay $cell" "$sch $cell" \
            [pdk::netgen_setup] $out -json \
            </dev/null >$log 2>@1
    } msg]
    cd $here
    if {![file exists $out]} {
        error "lvs::netgen $cell: netgen wrote no report ($msg); see $log"
    }
    return $out
}

# Expected pins of CELL, in order, from its schematic .subckt line.
proc lvs::schematic_pins {cell} {
    variable root
    set f [open [file join $root cells $cell.spice]]; set txt [read $f]; close $f
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> pins]} {
        error "lvs: no .subckt $cell in cells/$cell.spice"
    }
    return [regexp -all -inline {\S+} $pins]
}

# Pins of CELL in the extracted netlist's .subckt line, in order.
proc lvs::layout_pins {cell bdir} {
    set f [open [file join [file normalize $bdir] lvs $cell.spice]]; set txt [read $f]; close $f
    # ext2spice may continue the line with "+"
    set txt [regsub -all {\n\+} $txt " "]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> pins]} {
        return {}
    }
    return [regexp -all -inline {\S+} $pins]
}

# Read the reports of a finished run: {pass|fail REASON}
proc lvs::verdict {cell bdir} {
    set bdir [file normalize $bdir]
    set out [file join $bdir lvs $cell.out]
    set f [open $out]; set txt [read $f]; close $f
    set want [schematic_pins $cell]

    # 1. topology: the last "Final result" must say a unique match
    set finals [regexp -all -inline {Final result:\s*([^\n]*(?:\n[^\n]*)?)} $txt]
    if {[llength $finals] == 0} {
        return [list fail "netgen report has no final result"]
    }
    set final [string trim [lindex $finals end]]
    if {![string match "*Circuits match uniquely.*" $final]} {
        regsub -all {\s+} $final " " final
        return [list fail "netgen: $final"]
    }
    # 2. properties (device sizes, parallel multiplicity)
    if {[regexp -nocase {property errors|property error} $txt]} {
        set cells {}
        if {[regexp {The following cells had property errors:\n((?:[ \t]+\S+\n?)+)} $txt -> c]} {
            set cells [regexp -all -inline {\S+} $c]
        }
        set first ""
        regexp {\n([^\n]*circuit1:[^\n]*circuit2:[^\n]*)} $txt -> first
        return [list fail "property errors in [expr {$cells eq {} ? {?} : [join $cells ,]}]: [string trim $first]"]
    }
    # 3. pins of the top cell: its last "Subcircuit pins" table
    set idx [string last "Circuit 1: $cell " $txt]
    set tail [string range $txt $idx end]
    if {$idx < 0 || ![regexp {Cell pin lists are equivalent\.} $tail]} {
        return [list fail "pins of $cell not equivalent"]
    }
    if {[regexp {no matching pin} $tail]} {
        return [list fail "unmatched pin in $cell"]
    }
    foreach p $want {
        if {![regexp -line "^$p\\s+\\|$p\\s*\$" $tail]} {
            return [list fail "pin $p of $cell not matched"]
        }
    }
    # 4. the extracted subcircuit's pin order
    set lp [layout_pins $cell $bdir]
    if {$lp ne $want} {
        return [list fail "extracted pins '$lp', schematic '$want'"]
    }
    # 5. JSON cross-check
    set json [file join $bdir lvs $cell.json]
    if {[catch {package require json}]} { error "lvs: tcllib's json is missing (apt-get install tcllib)" }
    if {![file exists $json]} { return [list fail "netgen wrote no JSON report"] }
    if {1} {
        set f [open $json]; set data [::json::json2dict [read $f]]; close $f
        foreach entry $data {
            if {![dict exists $entry name]} continue
            set n [lindex [dict get $entry name] 0]
            foreach key {badnets badelements properties} {
                if {[dict exists $entry $key] && [llength [dict get $entry $key]] > 0} {
                    return [list fail "json: $key not empty in $n"]
                }
            }
        }
        set top [lindex $data end]
        if {[dict exists $top pins]} {
            lassign [dict get $top pins] p1 p2
            if {[lsort $p1] ne [lsort $p2] || [lsort $p1] ne [lsort $want]} {
                return [list fail "json: top pins '$p1' vs '$p2'"]
            }
        }
    }
    return [list pass "unique match, no property errors, pins [join $want { }] matched"]
}

# SCH: another schematic of CELL (tests); by default cells/CELL.spice.
proc lvs::run {cell bdir {sch {}}} {
    extract $cell $bdir
    netgen  $cell $bdir $sch
    set v [verdict $cell $bdir]
    puts "lvs $cell: [lindex $v 0] [lindex $v 1]"
    return $v
}

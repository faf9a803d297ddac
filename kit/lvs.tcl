# lvs.tcl -- layout-versus-schematic of one cell (plain tclsh 8.6).
#
#   source kit/lvs.tcl
#   lvs::run CELL BUILD_DIR ?SCHEMATIC?   -> {pass|fail REASON}
#   lvs::extract CELL BUILD_DIR / lvs::netgen CELL BUILD_DIR / lvs::verdict CELL BUILD_DIR ?SCHEMATIC?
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
#   - the extracted .subckt line listing the schematic's pins in its order (the .subckt line of the
#     schematic compared: a copy given to lvs::run is read, not cells/)
#   - every subcircuit of the schematic (and of the files it .includes) accounted for in the report:
#     compared in a section of its own or flattened by netgen; a report without it is a fail
#   - in the JSON (tcllib's json): empty badnets, badelements and
#     properties in every compared cell
# A fail's reason names the kind of difference, read per compared cell from netgen's report (leaf
# cells first; netgen's "Final result" line alone calls a short or a swapped label "Top level cell
# failed pin matching" alike):
#   topology of CELL: layout NETS against schematic NETS (...)   e.g. a short, an open, a missing device
#   property errors in CELL: w circuit1: A circuit2: B (...)     a device size past the tolerance
#   pins of CELL: layout VIN on schematic VOUT, ...              the circuits match, the pins do not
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

# Expected pins of CELL, in order, from the .subckt line of the schematic compared (SCH; by default
# cells/CELL.spice).
proc lvs::schematic_pins {cell {sch {}}} {
    variable root
    if {$sch eq ""} { set sch [file join $root cells $cell.spice] }
    set f [open $sch]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $txt -> pins]} {
        error "lvs: no .subckt $cell in $sch"
    }
    return [regexp -all -inline {\S+} $pins]
}

# The subcircuits the schematic SCH defines, itself and every file it .includes (relative to its
# folder), in the order read: each must be accounted for in netgen's report.
proc lvs::schematic_subckts {sch {seen {}}} {
    set sch [file normalize $sch]
    if {$sch in $seen} { return {} }
    set f [open $sch]; set txt [read $f]; close $f
    set out {}
    foreach {- inc} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?} $txt] {
        lappend seen $sch
        lappend out {*}[schematic_subckts [file join [file dirname $sch] $inc] $seen]
    }
    foreach {- c} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $txt] { lappend out $c }
    return $out
}

# The first subcircuit of the schematic SCH (and its .includes) that netgen's report TXT does not account for:
# compared in a section of its own ("Device classes C and C are equivalent.") or flattened by netgen
# ("Flattening unmatched subcell C"); "" when every one is. A report that lacks one is cut or garbled.
proc lvs::unreported {sch txt} {
    foreach c [lsort -unique [schematic_subckts $sch]] {
        set q [string map {. \\.} $c]
        if {![regexp "(?:^|\n)Device classes $q and $q are equivalent\\." $txt]
                && ![regexp "(?:^|\n)Flattening unmatched subcell $q in circuit" $txt]} {
            return $c
        }
    }
    return ""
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

# netgen's report cut into the sections of its compared cells, in its order (leaf cells first):
# {CELL TEXT ...}. A section starts at "Subcircuit summary:" and runs to the next one: a cell that
# does not match is flattened into its parent and has no "Device classes ... equivalent" line.
# Black-box primitives (device models) have no summary and no section.
proc lvs::sections {txt} {
    set out {}
    set starts [regexp -all -inline -indices -line {^Subcircuit summary:$} $txt]
    foreach s $starts next [lrange $starts 1 end] {
        set to [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
        set sec [string range $txt [lindex $s 0] $to]
        if {![regexp -line {^Circuit 1: (\S+)} $sec -> c]} { set c ? }
        lappend out $c $sec
    }
    return $out
}

# netgen prints each side of a table in a 43-character column, then "|": {left right}.
proc lvs::columns {line} {
    set i [string first | $line]
    if {$i < 0} { return [list [string trim $line] ""] }
    list [string trim [string range $line 0 [expr {$i - 1}]]] [string trim [string range $line [expr {$i + 1}] end]]
}

# Topology of one section: "" when its netlists match, else the nets and instances that differ,
# layout side (circuit 1) against schematic side (circuit 2).
proc lvs::topology_diff {sec} {
    if {![regexp {Netlists do not match} $sec]} { return "" }
    # the nets of netgen's fragments; the instances only when no net is listed
    set lay {}; set sch {}
    foreach kind {Net Instance} {
        if {[regexp {mismatches: Class fragments follow[^\n]*\n(.*?)\nNetlists do not match} $sec -> block]} {
            foreach l [split $block \n] {
                lassign [columns $l] a b
                foreach {side v} [list lay $a sch $b] {
                    if {[regexp "^$kind: (\\S+)" $v -> n]} { lappend $side $n }
                }
            }
        }
        if {[llength $lay] || [llength $sch]} break
    }
    set counts {}
    foreach what {devices nets} {
        foreach l [regexp -all -inline -line "^Number of $what:.*\\*\\*Mismatch\\*\\*.*\$" $sec] {
            lassign [columns $l] a b
            regexp {(\d+)} $a -> na; regexp {(\d+)} $b -> nb
            lappend counts "$what $na against $nb"
        }
    }
    set why "layout [expr {$lay eq {} ? {?} : [join $lay {, }]}] against schematic [expr {$sch eq {} ? {?} : [join $sch {, }]}]"
    if {[llength $counts]} { append why " ([join $counts {, }])" }
    return $why
}

# Property errors of one section: "" or the first of them, on one line.
proc lvs::property_diff {sec} {
    if {![regexp {with property errors\.?\n(.*?)(?:\n\n|\nSubcircuit pins:)} $sec -> block]} { return "" }
    set first ""
    regexp -line {^\s*(\S.*circuit1:.*circuit2:.*)$} $block -> first
    regsub -all {\s+} [string trim $first] " " first
    return [expr {$first eq "" ? "property errors" : $first}]
}

# Pins of one section: "" when netgen paired every pin with the pin of the same name, else the pairs.
proc lvs::pin_diff {sec} {
    if {![regexp {Subcircuit pins:\n[^\n]*\n[^\n]*\n(.*?)\n-{20,}} $sec -> table]} { return "" }
    set bad {}
    foreach l [split $table \n] {
        lassign [columns $l] a b
        regsub {\s*\*\*Mismatch\*\*} $a "" a
        regsub {\s*\*\*Mismatch\*\*} $b "" b
        if {$a eq $b} continue
        regsub {^\(no pin, node is (\S+)\)$} $a {no pin (net \1)} a
        regsub {^\(no pin, node is (\S+)\)$} $b {no pin (net \1)} b
        lappend bad "layout $a on schematic $b"
    }
    return [join $bad ", "]
}

# Read the reports of a finished run: {pass|fail REASON}. The reason names what kind of difference
# netgen found first, in this order over the compared cells (leaf cells first):
#   "topology of CELL: layout NETS against schematic NETS (...)"   nets or devices that differ
#   "property errors in CELL: w circuit1: 2.45 circuit2: 2.5 (...)"  a device size past the tolerance
#   "pins of CELL: layout VIN on schematic VOUT, ..."               pins that netgen paired otherwise
# then the checks on the top cell's result, pin list, pin order and netgen's JSON.
proc lvs::verdict {cell bdir {sch {}}} {
    variable root
    set bdir [file normalize $bdir]
    if {$sch eq ""} { set sch [file join $root cells $cell.spice] }
    set out [file join $bdir lvs $cell.out]
    set f [open $out]; set txt [read $f]; close $f
    set want [schematic_pins $cell $sch]
    set secs [sections $txt]

    # 1. topology, 2. properties, 3. pins: each cell compared
    foreach kind {topology property pin} {
        foreach {c sec} $secs {
            set d [${kind}_diff $sec]
            if {$d eq ""} continue
            switch -- $kind {
                topology { return [list fail "topology of $c: $d"] }
                property { return [list fail "property errors in $c: $d"] }
                pin      { return [list fail "pins of $c: $d"] }
            }
        }
    }
    # every subcircuit of the schematic is accounted for in the report: compared in a section of its
    # own ("Device classes C and C are equivalent.") or flattened by netgen ("Flattening unmatched
    # subcell C"); a report that lacks one is cut or garbled, never a pass
    set c [unreported $sch $txt]
    if {$c ne ""} { return [list fail "netgen report: no section for $c"] }
    # netgen's own summary must agree: a unique match on the last line, no property error anywhere
    set finals [regexp -all -inline {Final result:\s*([^\n]*(?:\n[^\n]*)?)} $txt]
    if {[llength $finals] == 0} {
        return [list fail "netgen report has no final result"]
    }
    set final [string trim [lindex $finals end]]
    if {![string match "*Circuits match uniquely.*" $final]} {
        regsub -all {\s+} $final " " final
        return [list fail "netgen: $final"]
    }
    if {[regexp -nocase {property errors|property error} $txt]} {
        set cells {}
        if {[regexp {The following cells had property errors:\n((?:[ \t]+\S+\n?)+)} $txt -> c]} {
            set cells [regexp -all -inline {\S+} $c]
        }
        return [list fail "property errors in [expr {$cells eq {} ? {?} : [join $cells ,]}]: netgen's summary"]
    }
    # the top cell's pins: its last "Subcircuit pins" table
    set idx [string last "Circuit 1: $cell " $txt]
    set tail [string range $txt $idx end]
    if {$idx < 0 || ![regexp {Cell pin lists are equivalent\.} $tail]} {
        return [list fail "pins of $cell: pin lists not equivalent"]
    }
    if {[regexp {no matching pin} $tail]} {
        return [list fail "pins of $cell: a pin without a match"]
    }
    foreach p $want {
        if {![regexp -line "^$p\\s+\\|$p\\s*\$" $tail]} {
            return [list fail "pins of $cell: $p not matched"]
        }
    }
    # 4. the extracted subcircuit's pin order
    set lp [layout_pins $cell $bdir]
    if {$lp ne $want} {
        return [list fail "pins of $cell: extracted order '$lp', schematic '$want'"]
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
    set v [verdict $cell $bdir $sch]
    kit::say "lvs $cell: [lindex $v 0] [lindex $v 1]"
    return $v
}

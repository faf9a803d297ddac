# pex.test: the extracted netlist that the pex benches run, and the MiM double count kit/pex.tcl takes
# out of it. Reads the outputs of `make signoff` in BUILD: pex/th_plain.spice (what the benches run),
# pex/th_plain.raw.spice (Magic's own output), pex/mim_unit.raw.spice (the unit cell extracted alone)
# and pex/th_plain.mim.tsv (the amounts the kit says it took out).

set pexnet  [kit::slurp [kit::bpath pex th_plain.spice]]
set pexraw  [kit::slurp [kit::bpath pex th_plain.raw.spice]]
set unitraw [kit::slurp [kit::bpath pex mim_unit.raw.spice]]
set mimtsv  [kit::read_tsv [kit::bpath pex th_plain.mim.tsv]]

# Capacitance between nets a and b in a netlist, fF (read here, not with the kit's pex::caps).
proc pex_between {text a b} {
    set c 0.0
    foreach {all x y v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $text] {
        if {[lsort [list $x $y]] eq [lsort [list $a $b]]} { set c [expr {$c + [pex::value $v] * 1e15}] }
    }
    return $c
}

# MiM units of 15x15 um between VOUT and VSS in a netlist.
proc pex_active {text} {
    set n 0
    foreach {all a b} [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 l=15 w=15$} $text] {
        if {[lsort [list $a $b]] eq {VOUT VSS}} { incr n }
    }
    return $n
}

# Check 1: what went between VOUT and VSS (Magic's output less the netlist) is within 10% of
# (active units) x (the lone unit's plate-to-plate figure). {pass|fail REASON}.
proc pex_removed_check {raw net unit} {
    set n [pex_active $net]
    set removed [expr {[pex_between $raw VOUT VSS] - [pex_between $net VOUT VSS]}]
    set want [expr {$n * $unit}]
    set off [expr {$want > 0 ? ($removed - $want) / $want : 1.0}]
    set why [format "removed %.2f fF between VOUT and VSS against %d units x %.2f fF = %.2f fF (%+.1f%%)" \
        $removed $n $unit $want [expr {100 * $off}]]
    list [expr {abs($off) <= 0.10 ? "pass" : "fail"}] $why
}

# Check 2: the routing coupling between VOUT and VSS stays, within a hand estimate from the geometry of
# cells/cs_array.tcl (defaults: 15 um units at 0.84 um gaps, m4 plates 0.5 um inside, trunk 0.4 um
# from wide m4, frame 1.5 um) and the tech file's m4-over-m3 terms (84.03 aF/um2 area, 70.52 aF/um
# full fringe, m4 sidewall 94.0 aF/(um+0.57)). The VOUT trunk is 0.84 + 2x0.5 - 2x0.4 = 1.04 um wide
# and lies over the grounded sheet from the frame's lower edge (y -1.5) to the upper active plate's
# top (2x15.84 + 15 - 0.5 = 46.18): 47.68 um.
#   lower: the trunk's area term alone, 1.04 x 47.68 x 84.03 aF = 4.17 fF: it lies on the sheet, so at
#          least that much is real.
#   upper: the trunk's area 4.17 + its two edges' full fringe 2 x 47.68 x 70.52 aF = 6.72 + its sides
#          beside the two bottom-row dummy plates 2 x 14 um x 94.0/(0.4+0.57) aF = 2.71; the four active
#          plates' fringe beyond what the lone unit counts, 4 x (196 x 84.03 + 56 x 70.52 aF - unit);
#          and 5 fF allowed for VOUT's m2 route and m3 pad beside VSS outside the array.
# Measured: 18.10 fF kept (trunk and bus 10.1 with the plates floating, channel fringe 4 x 1.33, VOUT's
# routes outside the array 2.6), inside [4.17, 24.37].
proc pex_kept_check {net unit} {
    set kept [pex_between $net VOUT VSS]
    set lo 4.17
    set hi [expr {4.17 + 6.72 + 2.71 + 4 * (196 * 0.08403 + 56 * 0.07052 - $unit) + 5.0}]
    set why [format "VOUT-VSS keeps %.2f fF of routing coupling, hand estimate %.2f to %.2f fF" $kept $lo $hi]
    if {$kept < $lo} { return [list fail "$why: the trunk's coupling to the grounded sheet was removed"] }
    if {$kept > $hi} { return [list fail "$why: more than the routing can hold, a plate double count left in"] }
    list pass $why
}

# The lone unit's plate-to-plate figure, fF, read from Magic's output for mim_unit alone.
set unitfig [pex_between $unitraw TOP BOT]

test layout-pex-1 {the extracted block holds the 16 MiM units of 15x15 um, 4 of them between VOUT and VSS} {
    set units [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 l=15 w=15$} $pexnet]
    list [expr {[llength $units] / 3}] [pex_active $pexnet]
} {16 4}

test layout-pex-2 {the MiM double count removed between VOUT and VSS is within 10% of 4 units x the lone unit's figure, in the netlist and in th_plain.mim.tsv} {
    lassign [pex_removed_check $pexraw $pexnet $unitfig] v why
    set row [lindex $mimtsv 0]
    set tsvoff [expr {abs([dict get $row removed_fF] - 4 * $unitfig) / (4 * $unitfig)}]
    list [expr {$v eq "pass" ? $v : "$v: $why"}] [llength $mimtsv] [dict get $row net_a]-[dict get $row net_b] \
        [dict get $row units] [expr {$tsvoff <= 0.10}]
} {pass 1 VOUT-VSS 4 1}

test layout-pex-3 {the extracted parasitics on VOUT add under 5% to the 1.84 pF sampling capacitor} {
    set c 0.0
    foreach {all a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $pexnet] {
        if {$a eq "VOUT" || $b eq "VOUT"} { set c [expr {$c + [pex::value $v]}] }
    }
    expr {$c > 0 && $c < 0.05 * [dict get [spec::block th_plain] ideal_c]}
} 1

test layout-pex-4 {the real VOUT-VSS routing coupling (the trunk over the grounded sheet) is kept: within the hand estimate, and as the header and the tsv say} {
    lassign [pex_kept_check $pexnet $unitfig] v why
    set kept [pex_between $pexnet VOUT VSS]
    set row [lindex $mimtsv 0]
    list [expr {$v eq "pass" ? $v : "$v: $why"}] [expr {abs([dict get $row kept_fF] - $kept) < 1e-3}] \
        [regexp {\* VOUT-VSS: 4 units w=15 l=15 x [0-9.]+ fF \(mim_unit\) = [0-9.]+ fF removed} $pexnet] \
        [regexp {\* VOUT-VSS: [0-9.]+ fF extracted, [0-9.]+ fF kept} $pexnet]
} {pass 1 1 1}

test layout-pex-5 {the per-unit figure is the lone unit's m4 plate over its own bottom plate: above the 14x14 um area term, under area plus full fringe} {
    list [expr {$unitfig > 196 * 0.08403}] [expr {$unitfig < 196 * 0.08403 + 56 * 0.07052}] \
        [expr {abs([dict get [lindex $mimtsv 0] unit_fF] - $unitfig) < 1e-3}]
} {1 1 1}

# The old behaviour: every parasitic capacitor between the nets of any MiM device deleted.
proc pex_remove_all {raw} {
    set pairs {}
    foreach {all a b} [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\M} $raw] {
        if {$a ne $b} { lappend pairs [lsort [list $a $b]] }
    }
    join [lmap line [split $raw \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> a b] && [lsort [list $a $b]] in $pairs} continue
        set line
    }] \n
}

test layout-pex-6 {fault: a netlist with every capacitor between the plate nets removed (the old rule) fails both checks, for their reasons} {
    set old [pex_remove_all $pexraw]
    lassign [pex_kept_check $old $unitfig] kv kwhy
    lassign [pex_removed_check $pexraw $old $unitfig] rv rwhy
    puts "  (expected: the planted old-rule netlist fails) $kwhy; $rwhy"
    list $kv [string match "*0.00 fF*trunk's coupling to the grounded sheet was removed" $kwhy] \
        $rv [string match "removed 94.* fF between VOUT and VSS against 4 units*" $rwhy]
} {fail 1 fail 1}

# Synthetic netlists for the kit's own refusals, with a per-unit figure of 19 fF for 15x15 um.
set pexfig [dict create {15 15} [list 19e-15 unit15]]
proc pex_synth {c {w 15}} {
    return ".subckt t A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=15 w=15\nX1 B A sky130_fd_pr__cap_mim_m3_1 l=$w w=$w\nC0 A B $c\n.ends"
}

test layout-pex-7 {a MiM size with no per-unit figure stops the kit, naming the size; the known size passes} {
    list [failure { pex::subtract_mim [pex_synth 40f 10] $pexfig }] [lindex [pex::subtract_mim [pex_synth 40f] $pexfig] 1 0]
} {{pex: no per-unit figure for cap_mim_m3_1 w=10 l=10 (between B and A): no MiM cell of that size in the build (w=15 l=15)} {net_a A net_b B w 15 l 15 units 2 unit_fF 19 removed_fF 38 extracted_fF 40 kept_fF 2 unit_cell unit15}}

test layout-pex-8 {a removal larger than Magic extracted between the pair stops the kit, naming the pair; just inside, the rest is kept} {
    set in [pex::subtract_mim [pex_synth 38.01f] $pexfig]
    list [failure { pex::subtract_mim [pex_synth 37.99f] $pexfig }] \
        [regexp -line -inline {^C0 .*$} [lindex $in 0]]
} {{pex: between A and B Magic extracted 37.99 fF, less than the 38 fF of MiM double count to take out: the per-unit figure does not fit this layout} {{C0 A B 0.01f}}}

# --- Node names: every node of the extracted netlist readable inside an ngspice expression --------------

set namestsv [kit::read_tsv [kit::bpath pex th_plain.names.tsv]]

# The nodes of a netlist's device and capacitor lines, and of its .subckt line (read here, not with the kit).
proc pex_nodes {text} {
    set nodes {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { set ns [lrange $w 2 end] }
            x* { set ns [lrange [lmap t $w { expr {[string first = $t] < 0 ? $t : [continue]} }] 1 end-1] }
            c* { set ns [lrange $w 1 2] }
            default { set ns {} }
        }
        foreach n $ns { dict set nodes $n 1 }
    }
    lsort [dict keys $nodes]
}

test layout-pex-9 {every node of the extracted netlist is [A-Za-z0-9_], unique without case; names.tsv maps each of Magic's nodes to it, the ports and plain labels kept} {
    set nodes [pex_nodes $pexnet]
    set bad [lmap n $nodes { expr {[regexp {^[A-Za-z0-9_]+$} $n] ? [continue] : $n} }]
    set map [dict create {*}[concat {*}[lmap r $namestsv { list [dict get $r magic] [dict get $r spice] }]]]
    set mapped [lsort -unique [lmap n [pex_nodes $pexraw] { dict get $map $n }]]
    set kept [lmap r $namestsv { expr {[dict get $r kind] in {port label} && [dict get $r magic] ne [dict get $r spice] ? $r : [continue]} }]
    list $bad [llength [lsort -unique [string tolower $nodes]]] [llength $nodes] [expr {$mapped eq $nodes}] $kept \
        [lmap r $namestsv { expr {[dict get $r kind] eq "port" ? [dict get $r spice] : [continue]} }] \
        [expr {[dict get $map sw/G] eq "sw_G"}]
} [list {} [llength [pex_nodes $pexnet]] [llength [pex_nodes $pexnet]] 1 {} {VDD VSS CLK VIN VOUT} 1]

test layout-pex-10 {renaming: Magic's names made readable, only lines with a renamed node rewritten; two nodes that would read alike, even by case, stop the kit naming both} {
    set syn ".subckt blk VDD G\nX0 a_12_n3# G VDD VDD nfet w=1 l=0.15\n+ ad=1\nC1 sw/G\[0\] a_12_n3# 1f\nC2 G VDD 2f\n.ends"
    lassign [pex::rename $syn blk] text rows
    list $text [lmap r $rows { dict get $r kind }] \
        [failure { pex::rename ".subckt b A\nX1 A a/b a_b m\n.ends" b }] \
        [failure { pex::rename ".subckt b A\nX1 A a.b A_B m\n.ends" b }] \
        [failure { pex::rename ".subckt b A\nX1 A GND m\n.ends" b }] \
        [failure { pex::rename ".subckt b A\nQ1 A a/b A m\n.ends" b }]
} [list ".subckt blk VDD G\nX0 a_12_n3_ G VDD VDD nfet w=1 l=0.15 ad=1\nC1 sw_G_0_ a_12_n3_ 1f\nC2 G VDD 2f\n.ends" \
    {port port renamed renamed} \
    {pex b: nodes `a/b` and `a_b` would both be `a_b`: rename a label} \
    {pex b: nodes `a.b` and `A_B` would both be `A_B` (as `a_b`, the same to ngspice, which ignores case): rename a label} \
    {pex b: node `GND` is ngspice's ground (0 and gnd, without case): rename its label} \
    {pex b: cannot tell the nodes of the line `Q1 A a/b A m` (element Q)}]

test layout-pex-11 {the gate node the benches probe (spec/blocks.tsv `gate`) must be a node of the extracted block: a label G inside a subcell (sw/G) stops the kit, naming it} {
    set inner [lindex [pex::rename ".subckt th_boot VDD\nX1 VDD sw/G VDD m\n.ends" th_boot] 1]
    set top [lindex [pex::rename ".subckt th_boot VDD\nX1 VDD G VDD m\n.ends" th_boot] 1]
    list [failure { pex::gate_check th_boot $inner }] [pex::gate_check th_boot $top] [pex::gate_check th_plain $inner]
} {{pex th_boot: the gate node `G` (spec/blocks.tsv) is no node of the extracted netlist: label the switch's gate net `G` in the top cell (nodes ending so: sw_G)} {} {}}

# The stress row on an extracted block: its devices directly in the .subckt (X lines), the MiM devices
# and the parasitic C lines not among the MOS devices watched.
set pexctx [dict create netlist [kit::bpath pex th_plain.spice] block th_plain view pex]
set pexdevs [stress::devices $pexctx]

test layout-pex-12 {stress on th_plain's extracted netlist: its MOS devices (not the MiM units, not the parasitic capacitors), on the flat names ngspice gives them} {
    set mos [regexp -all -line {^X\S*\s.*\msky130_fd_pr__[np]fet_01v8\M} $pexnet]
    list [llength $pexdevs] $mos [lsort -unique [lmap d $pexdevs { lindex $d 1 }]] \
        [lsearch -inline -index 0 $pexdevs xdut.X1] [lsearch -inline -index 0 $pexdevs xdut.X22]
} {8 8 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {xdut.X1 sky130_fd_pr__nfet_01v8 vout xdut.sw_G vin} {xdut.X22 sky130_fd_pr__nfet_01v8 xdut.sw_G xdut.inv2_A vss}}

test layout-pex-13 {the stress lines on the extracted netlist read nodes ngspice expressions can read; the worst device is named with its terminals' nets} {
    lassign [stress::lines $pexctx 0 1e-6] lines nodes
    set args [lsort -unique [regexp -all -inline {v\([^)]*\)} $lines]]
    set bad [lmap a $args { expr {[regexp {^v\([A-Za-z0-9_.]+\)$} $a] ? [continue] : $a} }]
    # A planted set of measures where X22's |Vds| is the largest.
    set meas {}
    set i 0
    foreach d $pexdevs { foreach p {gs gd ds} { dict set meas st${i}_$p [expr {[lindex $d 0] eq "xdut.X22" && $p eq "ds" ? 1.9 : 0.5}] }; incr i }
    list $bad [llength $nodes] [stress::worst $meas $pexctx /nowhere]
} {{} 7 {1.9 {X22 Vds (d sw_G, g inv2_A, s VSS)}}}

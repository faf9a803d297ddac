# pex.test: the extracted netlist that the pex benches run.

# The extracted netlist the pex benches run: the MiM units as drawn, and no second count of their plates.
set pexnet [kit::slurp [kit::bpath pex th_plain.spice]]
test layout-pex-1 {the extracted block holds the 16 MiM units of 15x15 um, 4 of them between VOUT and VSS} {
    set units [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 l=15 w=15$} $pexnet]
    set n 0; set active 0
    foreach {all a b} $units { incr n; if {[lsort [list $a $b]] eq {VOUT VSS}} { incr active } }
    list $n $active
} {16 4}

test layout-pex-2 {no parasitic capacitor is left between the MiM plate nets, and the removed amount is stated} {
    list [regexp -line {^C\S*\s+(VOUT\s+VSS|VSS\s+VOUT)\s} $pexnet] [regexp {Removed between MiM plate nets: \d+ parasitic capacitors} $pexnet]
} {0 1}

test layout-pex-3 {the extracted parasitics on VOUT add under 5% to the 1.84 pF sampling capacitor} {
    set c 0.0
    foreach {all a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $pexnet] {
        if {$a eq "VOUT" || $b eq "VOUT"} { set c [expr {$c + [pex::value $v]}] }
    }
    expr {$c > 0 && $c < 0.05 * [dict get [spec::block th_plain] ideal_c]}
} 1

# Just inside the wall rule, twin of the fault_ring_wall_* cases (a deliberate test edit that must pass):
# on each of the four walls, the same one-grid-step (5 nm) cut across the wall at the switch's mid-span,
# through all six layers of the ring (nwell, n-tap diffusion, n-tap contacts, li, mcon, m1), except one
# grid step on the wall's centre line, where every layer of the ring is drawn: each layer of each wall
# still runs the switch's span on that line. The four walls' cuts share one build: the rule only loses
# checks as paint goes, so the four passing together pass each alone.
# Geometry (wall_cut, wall_line, erase_except): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
foreach side {left right bottom top} {
    set cut [wall_cut $side]
    set c [wall_line $side]
    lassign $cut a b c2 d
    if {$side in {left right}} { set keep [list $c $b [expr {$c + 1}] $d] } else { set keep [list $a $c $c2 [expr {$c + 1}]] }
    erase_except $ring_layers $cut [list $keep]
}

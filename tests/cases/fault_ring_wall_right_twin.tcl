# Just inside the wall rule, twin of the fault_ring_wall_right_* cases (a deliberate test edit that must
# pass): the same one-grid-step cut across the right wall, through all six layers of the ring (nwell,
# n-tap diffusion, n-tap contacts, li, mcon, m1), except one grid step on the wall's centre line, where
# every layer of the ring is drawn: each layer still runs the switch's span on that line.
# Geometry (wall_cut, wall_line, erase_except): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set cut [wall_cut right]
set c [wall_line right]
erase_except $ring_layers $cut [list [list $c [lindex $cut 1] [expr {$c + 1}] [lindex $cut 3]]]

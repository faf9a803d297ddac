# Planted fault (a deliberate test bug): the guard ring's bottom wall broken in its li-to-m1 contacts (mcon)
# alone, by a one-grid-step (5 nm) cut across the whole wall level with the middle of the switch, inside
# the switch's span. Magic keeps an mcon stacked on the n-tap contact through `erase mcon` over so short a
# step (the saved cell shows the contact split, not cut), so the step's m1 is erased, which takes the
# mcon (it holds m1) and leaves its li, and the m1 is painted back: li and m1 stay, the mcon is cut.
# Geometry (wall_cut): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[wall_cut bottom]
erase m1
paint m1

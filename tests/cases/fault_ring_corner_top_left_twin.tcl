# Just inside the ring's closure, twin of the fault_ring_corner_top_left_* cases (a deliberate test edit that
# must pass): the top-left corner's box cleared of all six layers of the ring (nwell, n-tap diffusion,
# n-tap contacts, li, mcon, m1) except a path one grid step (5 nm) wide along the two walls' centre
# lines, where every layer of the ring is drawn: each layer still joins the two walls.
# Geometry (corner_box, corner_path, erase_except): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
erase_except $ring_layers [corner_box top-left] [corner_path top-left]

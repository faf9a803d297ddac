# Just inside the ring's closure, twin of the fault_ring_corner_* cases (a deliberate test edit that must
# pass): each of the four corners' boxes cleared of all six layers of the ring (nwell, n-tap diffusion,
# n-tap contacts, li, mcon, m1) except a path one grid step (5 nm) wide along the two walls' centre lines,
# where every layer of the ring is drawn: each layer still joins the two walls at every corner. The four
# corners share one build: the rule only loses checks as paint goes, so the four passing together pass
# each alone.
# Geometry (corner_box, corner_path, erase_except): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
foreach corner {top-left top-right bottom-left bottom-right} {
    erase_except $ring_layers [corner_box $corner] [corner_path $corner]
}

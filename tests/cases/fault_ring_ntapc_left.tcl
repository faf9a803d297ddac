# Planted fault: the guard ring's left wall without n-tap contacts (nsubdiffcont erased along the
# whole wall; the n-tap diffusion beside the contacts stays). The top and bottom walls keep theirs,
# which is what let a bounding-box rule pass this.
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[dict get $walls left]
erase nsc

# Planted fault (a deliberate test bug): the block's VSS port label erased (its paint stays): the rule has no
# label to find the substrate tap under, and must say so rather than pass.
# Geometry (vss): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
box values {*}$vss
erase labels

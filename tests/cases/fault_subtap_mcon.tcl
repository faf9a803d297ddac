# Planted fault (a deliberate test bug): the labelled substrate tap's li-to-m1 contacts (mcon) removed. The
# tap, its contact strip and its li stay under the VSS port label, and so does the label's m1, but the two no
# longer meet: the contact under the label is not on VSS. `erase mcon` here also takes the tap contact
# stacked under it (seen in the saved cell), so the strip's m1 is erased instead, which takes the mcon (it
# holds m1) and leaves its li, and the m1 is painted back.
# Geometry (psc): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
box values {*}$psc
erase m1
paint m1

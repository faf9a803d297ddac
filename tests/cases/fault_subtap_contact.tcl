# Planted fault (a deliberate test bug): the labelled substrate tap's contact removed. The p-tap contact
# strip (licon) under the block's VSS port label is erased: the tap diffusion and its li, mcon and m1 stay,
# the label still sits on m1 on the VSS net, but that m1 no longer reaches the substrate there. LVS matches
# it (run on this edit, th_plain and th_boot): the inverters' own taps still tie the substrate node to VSS.
# Geometry (psc): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
box values {*}$psc
erase psc

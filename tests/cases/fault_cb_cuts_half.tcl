# Planted fault (a deliberate test bug): half the bootstrap capacitor's top-plate cuts removed. In
# mim_cb_unit (the unit of cb_array, th_boot's Cb) the top-plate contact field (mimcc, from which Magic
# arrays 2 x 2 via3 cuts) is cut to its right half, 0.5 x 1.0 um (still wider than mimcc's 0.32 minimum):
# one column of cuts, 2 of 4 in each unit, 8 of 16 in Cb (counted in the written GDS). Every plate stays
# connected and whole: on this edit th_boot is clean in both DRC decks, LVS matches and the layout rule
# passes it (a listed miss: no check counts a MiM top plate's cuts).
load mim_cb_unit
select top cell
select clear
select area mimcc
lassign [select bbox] x0 y0 x1 y1
select clear
if {$x1 <= $x0} { error "fault_cb_cuts_half: no mimcc in mim_cb_unit" }
box values $x0 $y0 [expr {($x0 + $x1) / 2}] $y1
erase mimcc
# Magic erases the contact with the top plate and the m4 under the box (a hole in the plate, which DRC
# reads as capm.2a and capm.7): paint both back, so that only the cuts go.
paint mimcap
paint m4

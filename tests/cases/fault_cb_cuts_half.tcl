# Planted fault (a deliberate test bug): half the bootstrap capacitor's top-plate cuts removed. In
# mim_cb_unit (the unit of cb_array, th_boot's Cb) the top-plate contact field (mimcc, from which Magic
# arrays 2 x 2 via3 cuts) is cut to its right half, 0.5 x 1.0 um (still wider than mimcc's 0.32 minimum):
# one column of cuts, 2 of 4 in each unit, 8 of 16 in Cb. Every plate stays connected, so LVS matches.
load mim_cb_unit
select top cell
select clear
select area mimcc
lassign [select bbox] x0 y0 x1 y1
select clear
if {$x1 <= $x0} { error "fault_cb_cuts_half: no mimcc in mim_cb_unit" }
box values $x0 $y0 [expr {($x0 + $x1) / 2}] $y1
erase mimcc

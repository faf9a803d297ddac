# The bootstrap capacitor cut to a hundredth: its four units' (W + 0.15)(L + 0.15) each a hundredth of
# 10.15 x 10.15 um, so W = L = 0.86 um (1.01^2 = 1.020, 103.02 / 100 = 1.030). The cb_array instance is
# replaced by four such units. (A tenth, 82 fF, is about the first milestone's 107 fF, which met every row
# on the schematic: on the schematic a tenth passes; the extracted layout's load is what a tenth cannot
# carry, and the layout case cb_tenth_pex catches it there.)
set units [join [lmap i {1 2 3 4} { format "XCB%d Y X sky130_fd_pr__cap_mim_m3_1 w=0.86 l=0.86" $i }] \n]
set n [regsub {XCB Y X cb_array} $text $units text]
if {$n != 1} { error "sch_cb_hundredth: the bootstrap capacitor instance was not found" }

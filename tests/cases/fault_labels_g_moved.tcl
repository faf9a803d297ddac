# The twin of fault_labels_g_x_swapped, not a fault: th_boot's label G moved 5 um right along its own m2
# route from boot_net's edge towards the switch's G pad. The label stays on the same net (the route is one
# piece of th_boot's m2 from boot_net's edge to the pad), so the extracted gate keeps its name G.
load th_boot
select top cell
select clear
findlabel G
select clear
select area labels
set got [lmap s [lindex [what -list] 1] { lindex $s 0 }]
if {$got ne {G}} { error "fault_labels_g_moved: the box of label G selects the labels `$got`" }
# 1000 internal units of 5 nm: 5 um (edit.tcl sets `units internal`)
move e 1000
select clear

# Deliberate test bug: th_boot's labels G and X swapped. It breaks the names of the extracted netlist: the
# switch's gate net is then called X and the bootstrap capacitor's bottom plate G, so a bench that probes
# v(xdut.G) reads the bottom plate. The circuit is unchanged (LVS does not compare internal labels).
# Each label keeps its place, its layer and its size; only the two texts trade places.
load th_boot
select top cell
select clear
# findlabel puts the box on a label of the cell (it needs the box tool, which `select top cell` starts)
foreach name {G X} {
    findlabel $name
    set at($name) [box values]
}
foreach {from to} {G X X G} {
    box values {*}$at($from)
    select clear
    select area labels
    set got [lmap s [lindex [what -list] 1] { lindex $s 0 }]
    if {$got ne [list $from]} { error "fault_labels_g_x_swapped: the box of label $from selects the labels `$got`" }
    setlabel text $to
}
select clear

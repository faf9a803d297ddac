# drc.test: the built layout is clean in both DRC decks on every cell; the DRC gate fails on a count
# just past zero. Planted DRC faults: tests/faults.test.

set bdir $::kit::build

test layout-drc-1 {every cell of the build is 0 in Magic drc(full) and in the KLayout deck} {
    set rows [kit::read_tsv [kit::bpath drc summary.tsv]]
    list [lsort [lmap r $rows { dict get $r cell }]] [lsort -unique [concat {*}[lmap r $rows { list [dict get $r magic] [dict get $r klayout] }]]]
} [list [lsort {mim_unit cs_array sw_nmos clk_inv dnw_ring th_plain}] 0]


# cb_array.test: th_boot's bootstrap capacitor (cells/cb_array.tcl, four mim_cb_unit leaves): LVS
# against cells/cb_array.spice, and its unit is a MiM leaf that kit/pex.tcl takes a per-unit figure from.
# (DRC of both cells: drc.test, which covers every cell of the build.)

test cb_array-lvs {cb_array matches its schematic: four 10 x 10 um units between TOP and BOT} {
    lvs::run cb_array $::kit::build
} {pass {unique match, no property errors, pins TOP BOT matched}}

test cb_array-unit-leaf {mim_cb_unit is a MiM leaf: a mimcap, no subcells, one figure for w=10 l=10} {
    set mag [kit::slurp [kit::bpath mag mim_cb_unit.mag]]
    set figures [pex::unit_figures $::kit::build]
    list [regexp -line {^<< mimcap >>$} $mag] [regexp -line {^use } $mag] \
        [lindex [dict get $figures {10 10}] 1] [expr {[lindex [dict get $figures {10 10}] 0] > 0}]
} {1 0 mim_cb_unit 1}

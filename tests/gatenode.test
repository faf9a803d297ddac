# gatenode.test: the switch's gate that the benches probe, found in the circuit and not taken from a label.
# th_boot's benches read v(xdut.G) (spec/blocks.tsv `gate`): the vgs row, the stress row's names, the .ac/.noise
# hold. On the extracted view G is a layout label, and LVS does not compare internal labels. The kit
# (netlist::switch_gate, bench::gate_check, called by the sim stage's inputs before any deck is written) and
# numpy (checker/switch_gate.py, called by recheck.py where a figure's gate is set) each find the switch, the
# MOS device between the block's VIN and VOUT pins through the hierarchy, and hold the named gate against its
# gate net.
# Cases: the built views (found, named G on both); th_boot's layout with its labels G and X swapped
# (tests/cases/fault_labels_g_x_swapped.tcl: LVS passes it, the kit refuses the view before any run, numpy
# refuses a deck written against it) and its twin, the label G moved 5 um along its own net (passes both);
# a copy of cells/ with G and X traded in th_boot's schematic (tests/cases/gatenode_sch_swap.tcl), and the
# schematic fault whose switch gate is tied to VDD (tests/cases/sch_gate_vdd.tcl, a planted fault of
# sch_faults.test): both refused; a user's block naming a node of its own that is not the switch's gate
# (refused by the sim stage) and the same row naming the gate (found); and each lookup's removed and garbled
# inputs: the netlist missing, no device between VIN and VOUT (two in series), two devices on two gates (a
# transmission gate). No ngspice run: two layout builds with their extraction, one LVS, child processes of the
# kit and of numpy (about 20 s on one core).

set gn_dir [scratch gatenode]
set gn_nets {vdd vss clk vin vout}

# numpy's switch_gate.py in a child: {exit-code output}.
proc gn_numpy {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py [kit::path checker switch_gate.py] {*}$args
}
# A Python line run beside the checker (its folder on the path): {exit-code output}.
proc gn_python {code} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    run_child $py -c "import sys; sys.path.insert(0, '[kit::path checker]'); $code"
}
# The tran deck of th_boot VIEW at tt, written (not run) into DIR/runs against the build BDIR (its pex/) and,
# when CELLS is given, the schematics of that copy of cells/. Returns the run's folder.
proc gn_deck {view bdir {cells {}}} {
    set keep $::kit::build
    set ::kit::build $bdir
    if {$cells ne ""} { set ::kit::cells_dir $cells }
    try {
        return [bench::put [bench::prepare th_boot $view tt tran]]
    } finally {
        set ::kit::build $keep
        unset -nocomplain ::kit::cells_dir
    }
}
# The sim stage's inputs (inputs::sim, which cmd_sim calls before any deck is written), in this process, on the
# build BDIR (and the copy of cells/ CELLS): the line it refuses with, and whether any run folder was made.
proc gn_sim {bdir view {cells {}}} {
    set keep $::kit::build
    set ::kit::build $bdir
    if {$cells ne ""} { set ::kit::cells_dir $cells }
    try {
        set r [failure { inputs::sim th_boot [list $view] }]
    } finally {
        set ::kit::build $keep
        unset -nocomplain ::kit::cells_dir
    }
    list $r [file exists [file join $bdir runs]]
}
# The kit's command line in a child, with the environment's BUILD (and SPEC, when given) set; CORNERS=tt and
# JOBS=1, so that a check that let a bad view through would cost one corner's runs on one core, not the
# pool's. {exit-code output}.
proc gn_scbench {build spec args} {
    set e [list BUILD=$build CORNERS=tt JOBS=1]
    if {$spec ne ""} { lappend e SPEC=$spec }
    run_child env {*}$e [info nameofexecutable] [kit::path kit scbench.tcl] {*}$args
}
# Label NAME of CELL's .mag in the build BDIR: {layer x1 y1 x2 y2} of its flabel (or rlabel) line.
proc gn_label {bdir cell name} {
    foreach l [split [kit::slurp [file join $bdir mag $cell.mag]] \n] {
        if {[regexp {^[fr]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $l -> layer a b c d n] && $n eq $name} { return [list $layer $a $b $c $d] }
    }
    return "no label $name"
}
# A copy of cells/ with th_boot.spice edited by the Tcl script tests/cases/EDIT.tcl (which rewrites `text`).
proc gn_cells {name edit} {
    set cdir [file join $::gn_dir $name cells]
    file mkdir $cdir
    foreach f [glob [kit::path cells *.spice]] { file copy -force $f $cdir }
    set f [file join $cdir th_boot.spice]
    set text [kit::slurp $f]
    source [kit::path tests cases $edit.tcl]
    kit::spit $f $text
    return $cdir
}

# ---- the built views -----------------------------------------------------------------------------------
test gatenode-views {th_boot's schematic (cells/, its subcircuits flattened) and its extraction: the switch is the two fingers between VIN and VOUT, and its gate is G, the net blocks.tsv names; the ideal reference and th_plain (no gate) are not looked at} {
    set sch [netlist::switch_gate [netlist::read [spec::netlist th_boot sch]] th_boot $gn_nets]
    set pex [netlist::switch_gate [netlist::read [spec::netlist th_boot pex]] th_boot $gn_nets]
    list [dict get $sch gate] [lmap d [dict get $sch devices] { lindex $d 0 }] [dict get $pex gate] [llength [dict get $pex devices]] \
        [bench::gate_check th_boot {sch pex ideal}] [bench::gate_check th_plain {sch pex}]
} {xdut.G {xdut.XSW.XS1 xdut.XSW.XS2} xdut.G 2 {sch xdut.G pex xdut.G} {}}

test gatenode-numpy-views {numpy finds the same switch and gate in the decks of the sign-off (tran on both views, ac's hold on the extraction), and recheck's hook hands the gate it found (lower case, as the raw names it) where the figure's gate is set; the ideal keeps its own G} {
    set runs [lmap v {sch pex} { kit::bpath runs th_boot $v tt tran }]
    lassign [gn_numpy {*}$runs [kit::bpath runs th_boot pex tt ac] --gate G] rc out
    set ideal [kit::bpath runs th_boot ideal nom tran]
    lassign [gn_python "import switch_gate; print(switch_gate.hook(\['[lindex $runs 1]'\], 'pex', 'G', {})); print(switch_gate.hook(\['$ideal'\], 'ideal', 'G', {}))"] prc pout
    list $rc [regsub -all -line {^\S+: } $out {}] $prc $pout
} {0 {switch gate g
switch gate g
switch gate g} 0 {('g', None)
('G', None)}}

# ---- the layout: labels G and X swapped, and the twin ---------------------------------------------------
set gn_swapped [file join $gn_dir swapped]
set gn_moved [file join $gn_dir moved]
set ::kit::planted labels_g_x_swapped
fault_build labels_g_x_swapped - fault_labels_g_x_swapped th_boot $gn_swapped
pex::run th_boot $gn_swapped
set ::kit::planted ""
fault_build labels_g_moved - fault_labels_g_moved th_boot $gn_moved
pex::run th_boot $gn_moved

test gatenode-swapped-lvs-blind {with th_boot's labels G and X swapped the circuit is unchanged: LVS passes it (netgen does not compare internal labels), and the extraction names the switch's gate X} {
    set ::kit::planted labels_g_x_swapped
    try { set v [lindex [lvs::run th_boot $gn_swapped] 0] } finally { set ::kit::planted "" }
    set sw [netlist::switch_gate [netlist::read [file join $gn_swapped pex th_boot.spice]] th_boot $gn_nets]
    set g0 [gn_label $::kit::build th_boot G]
    set x0 [gn_label $::kit::build th_boot X]
    list $v [dict get $sw gate] [llength $g0] [llength $x0] [expr {$g0 ne $x0}] \
        [expr {[gn_label $gn_swapped th_boot G] eq $x0}] [expr {[gn_label $gn_swapped th_boot X] eq $g0}]
} {pass xdut.X 5 5 1 1 1}

test gatenode-swapped-kit {the kit's sim on the swapped layout's extraction refuses the view before any run, in one line naming the gate G, the net it names (the bootstrap capacitor's bottom plate, on XM12's drain: X4), the switch X1, X2 and its gate net X} {
    lassign [gn_scbench $gn_swapped {} sim th_boot pex] rc out
    list $rc [llength [split [string trim $out] \n]] \
        [string match "gate th_boot pex (*/pex/th_boot.spice): the gate `G` (spec/blocks.tsv) names net G, probed as v(xdut.G), on X4 d, *; the switch between VIN and VOUT is X1, X2 (sky130_fd_pr__nfet_01v8), its gate on net X (v(xdut.X))" [string trim $out]] \
        [file exists [file join $gn_swapped runs]]
} {1 1 1 0}

test gatenode-swapped-numpy {numpy refuses a tran deck written against the swapped extraction: the deck probes v(xdut.g), numpy's own flattening finds the switch's gate on xdut.x; recheck's hook fails the figure with that line} {
    set run [gn_deck pex $gn_swapped]
    lassign [gn_numpy $run --gate G] rc out
    lassign [gn_python "import switch_gate; g, why = switch_gate.hook(\['$run'\], 'pex', 'G', {}); print(g); print(why)"] prc pout
    set want "switch gate: spec's gate G is v(xdut.g); the deck probes v(xdut.g), but numpy's flattening of */pex/th_boot.spice finds the switch between VIN and VOUT, x1, x2 (sky130_fd_pr__nfet_01v8), with its gate on xdut.x"
    list $rc [string match "*: $want" $out] $prc [lindex [split $pout \n] 0] [string match $want [lindex [split $pout \n] 1]]
} {1 1 0 G 1}

test gatenode-moved-twin {the twin: the label G moved 5 um (1000 internal units) along its own route stays on the gate's net: the kit finds the switch's gate named G, and numpy agrees on a deck written against it} {
    set was [gn_label $::kit::build th_boot G]
    set now [gn_label $gn_moved th_boot G]
    set keep $::kit::build
    set ::kit::build $gn_moved
    try { set kit [bench::gate_check th_boot pex] } finally { set ::kit::build $keep }
    lassign [gn_numpy [gn_deck pex $gn_moved] --gate G] rc out
    list [lindex $now 0] [expr {[lindex $now 1] - [lindex $was 1]}] [expr {[lindex $now 2] - [lindex $was 2]}] $kit $rc [regsub {^\S+: } [string trim $out] {}]
} {metal2 1000 0 {pex xdut.G} 0 {switch gate g}}

# ---- the schematic: G and X traded, and the switch's gate tied to VDD ----------------------------------
test gatenode-sch-swapped {a copy of cells/ whose th_boot trades the names G and X: the sim stage's inputs refuse the schematic view before any run, naming G, the net it names (boot_net's X side: XM12's drain) and the switch XSW.XS1, XSW.XS2 with its gate net X; numpy refuses a deck written against it} {
    set cells [gn_cells sch_swapped gatenode_sch_swap]
    lassign [gn_sim [file join $gn_dir sch_swapped build] sch $cells] line runs
    lassign [gn_numpy [gn_deck sch [file join $gn_dir sch_swapped build] $cells] --gate G] rc out
    list [string match "gate th_boot sch (*/sch_swapped/cells/th_boot.spice): the gate `G` (spec/blocks.tsv) names net G, probed as v(xdut.G), on XBN.XM12 d, *; the switch between VIN and VOUT is XSW.XS1, XSW.XS2 (sky130_fd_pr__nfet_01v8), its gate on net X (v(xdut.X))" $line] $runs \
        $rc [string match "*the deck probes v(xdut.g), but numpy's flattening of */sch_swapped/cells/th_boot.spice* finds the switch between VIN and VOUT, xsw.xs1, xsw.xs2 (sky130_fd_pr__nfet_01v8), with its gate on xdut.x" $out]
} {1 0 1 1}

test gatenode-sch-gate-vdd {the schematic fault of sch_faults.test whose switch gate is tied to VDD: the named gate G is no longer the switch's gate, and the sim stage's inputs refuse the view, naming the pin VDD as the switch's gate} {
    set cells [gn_cells gate_vdd sch_gate_vdd]
    lassign [gn_sim [file join $gn_dir gate_vdd build] sch $cells] line runs
    list [string match "gate th_boot sch (*): the gate `G` (spec/blocks.tsv) names net G, probed as v(xdut.G), on *; the switch between VIN and VOUT is XSW.XS1, XSW.XS2 (sky130_fd_pr__nfet_01v8), its gate on the pin VDD" $line] $runs
} {1 0}

# ---- a user's block ------------------------------------------------------------------------------------
# A copy of spec/ whose user_blocks.tsv holds the row of tests/cases/gatenode_user.spice naming GATE.
proc gn_user_spec {name gate} {
    set row [join [list gn_user tests/cases/gatenode_user.spice sampler2 - - "VDDA=VDD GNDA=VSS PHI=CLK IN=VIN OUT=VOUT" high 1.836p $gate no] \t]
    set head "# block\tnetlist\tsubckt\tgds\ttop\tpins\tclock\tload\tgate\thold"
    spec_with $name user_blocks.tsv [list $head "$head\n$row"]
}

test gatenode-user-wrong {a user's block whose row names PHIB, a node inside it between its two clock inverters: the kit's sim refuses it before any run, naming PHIB, the switch x3.XM1, x3.XM2 and its gate net XU.G} {
    set spec [gn_user_spec gn-user-phib PHIB]
    set b [scratch gatenode-user-phib]
    lassign [gn_scbench $b $spec sim gn_user] rc out
    list $rc [llength [split [string trim $out] \n]] \
        [string match "gate gn_user sch (*/user/gn_user/gn_user.sch.spice): the gate `XU.PHIB` (spec/user_blocks.tsv) names net XU.PHIB, probed as v(xdut.XU.PHIB), on XU.x1.XM1 d, XU.x1.XM2 d, XU.x2.XM1 g, XU.x2.XM2 g; the switch between VIN and VOUT is XU.x3.XM1, XU.x3.XM2 (sky130_fd_pr__nfet_01v8), its gate on net XU.G (v(xdut.XU.G))" [string trim $out]] \
        [file exists [file join $b runs]]
} {1 1 1 0}

test gatenode-user-found {the same user's block with its row naming G: the sim stage's inputs (user::sim_inputs, which writes the adapter and calls the check) find the switch's gate where the row says} {
    set spec [gn_user_spec gn-user-g G]
    set b [scratch gatenode-user-g]
    set f [file join $b check.tcl]
    kit::spit $f "set ::scbench_no_main 1\nsource [list [kit::path kit scbench.tcl]]\nspec::load\nputs \[user::sim_inputs gn_user {}\]\n"
    set ::env(SPEC) $spec
    try { with_build $b { set r [run_child [info nameofexecutable] $f] } } finally { unset ::env(SPEC) }
    set r
} {0 {sch xdut.XU.G}}

# ---- each lookup's removed and garbled inputs -----------------------------------------------------------
test gatenode-kit-missing {the kit's lookup on a build without the extraction (netlist removed): refused, naming the file} {
    set b [scratch gatenode-empty]
    set keep $::kit::build
    set ::kit::build $b
    try { set r [failure { bench::gate_check th_boot pex }] } finally { set ::kit::build $keep }
    string match "gate th_boot pex (*/gatenode-empty/pex/th_boot.spice): cannot read */gatenode-empty/pex/th_boot.spice" $r
} 1

test gatenode-kit-none {the kit's lookup on a block whose switch is two devices in series (no device between VIN and VOUT): refused} {
    failure { netlist::switch_gate [netlist::read [kit::path tests cases gatenode_series.spice]] gn_series $gn_nets }
} {netlist: no MOS device of `gn_series` has one source/drain on VIN (vin) and the other on VOUT (vout): no switch to find the gate of}

test gatenode-kit-two {the kit's lookup on a transmission gate (an nfet on G, a pfet on GB inside a subcircuit, both between VIN and VOUT): refused, naming both devices and both gates} {
    failure { netlist::switch_gate [netlist::read [kit::path tests cases gatenode_tgate.spice]] gn_tgate $gn_nets }
} {netlist: 2 MOS devices of `gn_tgate` join VIN and VOUT on 2 different gates, not one switch: XN (gate xdut.G); XPS.XP (gate xdut.GB)}

test gatenode-kit-no-vin {the kit's lookup on a subcircuit without a VIN pin (cells/clk_inv.spice): refused} {
    failure { netlist::switch_gate [netlist::read [kit::path cells clk_inv.spice]] clk_inv {a y vdd vss} }
} {netlist: subcircuit `clk_inv` has no VIN pin: no switch to find}

test gatenode-numpy-missing {numpy's lookup with its input removed: a netlist that is not there, a run folder without its deck, and a deck whose included netlist is not there: each a problem, never a pass} {
    lassign [gn_numpy --netlist [file join $gn_dir nothere.spice] --subckt th_boot] rc1 out1
    set empty [file join $gn_dir nodeck]
    file mkdir $empty
    lassign [gn_numpy $empty --gate G] rc2 out2
    set run [file join $gn_dir lostnet]
    file copy -force [kit::bpath runs th_boot pex tt tran] $run
    set d [file join $run deck.cir]
    if {[regsub -line {^\.include\s+\S+$} [kit::slurp $d] ".include \"[file join $gn_dir nothere.spice]\"" text] != 1} { error "no one .include line in $d" }
    kit::spit $d $text
    lassign [gn_numpy $run --gate G] rc3 out3
    list $rc1 [string match "*: switch gate: cannot read the netlist */nothere.spice" $out1] \
        $rc2 [string match "*: switch gate: no deck */nodeck/deck.cir" $out2] \
        $rc3 [string match "*: switch gate: cannot read the netlist */nothere.spice" $out3]
} {1 1 1 1 1 1}

test gatenode-numpy-none {numpy's lookup on two devices in series: no switch, a problem} {
    lassign [gn_numpy --netlist [kit::path tests cases gatenode_series.spice] --subckt gn_series] rc out
    list $rc [regsub {^\S+: } $out {}]
} {1 {switch gate: no MOS device of `gn_series` has one source/drain on VIN (vin) and the other on VOUT (vout): no switch to find the gate of}}

test gatenode-numpy-two {numpy's lookup on the transmission gate: two gates, a problem naming both devices} {
    lassign [gn_numpy --netlist [kit::path tests cases gatenode_tgate.spice] --subckt gn_tgate] rc out
    list $rc [regsub {^\S+: } $out {}]
} {1 {switch gate: 2 MOS devices of `gn_tgate` join VIN and VOUT on 2 different gates, not one switch: xdut.xn (gate xdut.g); xdut.xps.xp (gate xdut.gb)}}

test gatenode-numpy-second-run {recheck's hook holds a figure's other run (vramp beside tran) to the gate it found for the first: a vramp deck whose gate-source line probes v(xdut.X) fails, naming it; the same deck unedited passes} {
    set tran [kit::bpath runs th_boot pex tt tran]
    set runs {}
    foreach name {vramp_x vramp_g} {
        set run [file join $gn_dir $name]
        file delete -force $run
        file copy [kit::bpath runs th_boot pex tt vramp] $run
        lappend runs $run
    }
    set d [file join [lindex $runs 0] deck.cir]
    if {[regsub -all -line {^(let vg = v\(xdut\.)G\)} [kit::slurp $d] {\1X)} text] < 1} { error "no gate-source line in $d" }
    kit::spit $d $text
    lmap run $runs {
        lassign [gn_python "import switch_gate; g, why = switch_gate.hook(\['$tran', '$run'\], 'pex', 'G', {}); print(g); print(why)"] rc out
        lassign [split $out \n] g why
        list $rc $g [expr {$why eq "None" ? "None" : [string match "switch gate: $run/deck.cir probes v(xdut.x), not the switch's gate xdut.g that numpy finds for $tran" $why]}]
    }
} {{0 G 1} {0 g None}}

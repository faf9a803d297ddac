# byob.test: a user's own block (spec/user_blocks.tsv, kit/user.tcl), proved from its netlist and its GDS as a
# user proves it: `make BLOCK=<block>` on a spec/ whose user_blocks.tsv holds the block's row. The fixtures are
# the kit's own (tests/cases/byob/):
#   ext_plain   th_plain written out flat in xschem style, other pin names and order, other instance and net
#               names, with th_plain's GDS of this run written here with its top cell renamed tah_flat (GDS is
#               never committed): both DRC decks, LVS through the pin map, PEX, every bench at tt/ss/ff on both
#               views and the ideal, the numpy recheck. Its figures must equal th_plain's own within the
#               recheck's tolerance (checker/recheck.py, TOL).
#   ext_idealc  a hierarchical sampler with its testbench, a switch without its capacitor (the row names the
#               load), one ideal capacitor inside, clock sense low, a pin tied and a pin left open, no GDS:
#               measured on every bench, its ideal capacitor named, the layout steps not run, refused sign-off.
# The bad inputs of a row are cases of tests/cases/bad_inputs.tsv (byob-*, tests/bad_inputs.test).
# Cost: the two main jobs, 88 + 54 ngspice runs at the five corners (55 + 36 before the second simulations tran2, ripple2, snr2), and DRC, LVS and PEX of one small block (about 4 min on 2
# workers; th_plain's own runs are not rerun: its figures are this run's sign-off's).

set byob_dir [scratch byob]
set byob_gds [file join $byob_dir in tah_flat.gds]
set byob_plain [file join $byob_dir plain]
set byob_idealc [file join $byob_dir idealc]

# A row of user_blocks.tsv, its fields in the table's order.
proc byob_row {args} { join $args \t }
proc byob_plain_row {{pins "AVDD=VDD AVSS=VSS CK=CLK VI=VIN VO1=VOUT"}} {
    byob_row ext_plain tests/cases/byob/ext_plain.spice tah_flat $::byob_gds tah_flat $pins high - - no
}
proc byob_idealc_row {} {
    byob_row ext_idealc tests/cases/byob/ext_idealc.spice sampler - - "VDDA=VDD GNDA=VSS PHI=CLK IN=VIN OUT=VOUT SUB=tie:VSS TP=open" low 1.836p g no
}

# A copy of spec/ (in DIR) whose user_blocks.tsv holds ROWS after its comments.
proc byob_spec {dir rows} {
    file delete -force $dir
    file mkdir $dir
    foreach f [glob [kit::path spec *.tsv]] { file copy $f $dir }
    foreach f [glob -nocomplain -type d [kit::path spec *]] { file copy $f $dir }
    kit::spit [file join $dir user_blocks.tsv] "[kit::slurp [kit::path spec user_blocks.tsv]][join $rows \n]\n"
    return $dir
}
set byob_spec [byob_spec [file join $byob_dir spec] [list [byob_plain_row] [byob_idealc_row]]]

# make in the repository as a user runs it, on SPEC and BUILD, in an environment cleared of what `make test`
# hands its children (JOBS and PYTHON stay); its output also goes to BUILD/make.log. {exit-code output}.
proc byob_make {spec build args} {
    set e {}
    foreach v {MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES GNUMAKEFLAGS BLOCK BLOCKS BUILD SPEC FORM RERUN SCBENCH_TRACE} { lappend e -u $v }
    set r [run_child env {*}$e make --no-print-directory -C $::kit::root SPEC=$spec BUILD=$build {*}$args]
    kit::spit [file join $build make.log] [lindex $r 1]
    return $r
}

# A results.tsv as {block view corner row} -> value.
proc byob_results {file} {
    set out {}
    foreach r [kit::read_tsv $file] { dict set out [list [dict get $r block] [dict get $r view] [dict get $r corner] [dict get $r row]] [dict get $r value] }
    return $out
}

# ---- ext_plain: th_plain as a user brings it --------------------------------------------------------------
test byob-fixture-gds {the fixture's GDS: this run's th_plain.gds with its top cell renamed tah_flat, every other cell as built} {
    gds::rename [kit::bpath gds th_plain.gds] $byob_gds {th_plain tah_flat}
    set a [gds::cells [kit::bpath gds th_plain.gds]]
    set b [gds::cells $byob_gds]
    list [lsearch -all -inline -not -exact $a th_plain] [lsearch -all -inline -not -exact $b tah_flat] [expr {"th_plain" in $b}] [expr {"tah_flat" in $b}]
} [list {clk_inv sw_nmos dnw_ring mim_unit cs_array} {clk_inv sw_nmos dnw_ring mim_unit cs_array} 0 1]

lassign [byob_make $byob_spec $byob_plain BLOCK=ext_plain] byob_plain_rc byob_plain_out
test byob-plain-signoff {make BLOCK=ext_plain runs the main job on the user's block: both DRC decks clean on its GDS, LVS through the map, PEX, every bench, the recheck, the report, the gate; signed off} {
    set p {}
    if {$byob_plain_rc} { lappend p "make exit $byob_plain_rc: [lrange [split [string trim $byob_plain_out] \n] end-3 end]" }
    foreach re {
        {^gds ext_plain: .*tah_flat\.gds read into Magic's cells: clk_inv .* tah_flat$}
        {^drc ext_plain: .*tah_flat\.gds top cell tah_flat: magic 0 klayout 0$}
        {^rule ext_plain: not run: }
        {^lvs ext_plain: .* tah_flat against tests/cases/byob/ext_plain\.spice tah_flat: pass unique match, no property errors, pins AVDD=VDD AVSS=VSS CK=CLK VI=VIN VO1=VOUT matched through the map$}
        {^pex ext_plain: .*/pex/ext_plain\.spice: 24 devices, .* ports VDD=AVDD VSS=AVSS CLK=CK VIN=VI VOUT=VO1$}
        {^sim ext_plain: @RUNS@ ngspice runs on \d+ workers}
        {^recheck: \d+ agree, 0 disagree$}
        {^gate: the measured figures and the ledger \(spec/requirements.tsv\) agree$}
    } {
        # Eight benches (five, and the second simulations tran2, ripple2, snr2) at each corner on both views, and on the ideal.
        set re [string map [list @RUNS@ [expr {8 * (2 * [llength [spec::corner_names]] + 1)}]] $re]
        if {![regexp -line $re $byob_plain_out]} { lappend p "no line matching $re" }
    }
    set md [kit::slurp [file join $byob_plain report report.md]]
    foreach s {{## ext_plain (user, built)} {- Verdict: signed off: both DRC decks clean on its GDS, LVS matched through the map, its extraction measured, no ideal element.}
        {- Ideal elements in its netlist: none; every leaf is a device of sky130A.} {- Pin map: AVDD=VDD AVSS=VSS CK=CLK VI=VIN VO1=VOUT.}} {
        if {[string first $s $md] < 0} { lappend p "report.md lacks: $s" }
    }
    set p
} {}

# th_plain's own figures are this run's sign-off's (make test signs th_plain off before the tests).
proc byob_tol {} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    set t [exec $py -c "import sys; sys.path.insert(0, '[kit::path checker]'); import recheck; print(' '.join(f'{k} {v\[0\]} {v\[1\]}' for k, v in recheck.TOL.items()))"]
    set out {}
    foreach {row kind v} $t { dict set out $row [list $kind $v] }
    return $out
}
test byob-plain-figures {ext_plain's figures equal th_plain's own, row by row, view by view, corner by corner and on the ideal, within the recheck's tolerance} {
    set tol [byob_tol]
    set mine [byob_results [file join $byob_plain report results.tsv]]
    set native [byob_results [kit::bpath report results.tsv]]
    set p {}
    set rows {}
    set n 0
    dict for {k v} $native {
        lassign $k block view corner row
        if {$block ne "th_plain"} continue
        set k2 [list ext_plain $view $corner $row]
        if {![dict exists $mine $k2]} { lappend p "no figure of ext_plain $view $corner $row"; continue }
        set w [dict get $mine $k2]
        lassign [dict get $tol $row] kind t
        set d [expr {$kind eq "abs" ? abs($w - $v) : abs($w - $v) / max(abs($v), 1e-300)}]
        if {$d > $t && !($row eq "ripple" && $v > 120 && $w > 120)} { lappend p "$view $corner $row: th_plain $v, ext_plain $w ($kind diff $d > $t)" }
        lappend rows [dict create view $view corner $corner row $row th_plain $v ext_plain $w diff [format %.3g $d] tol "$kind $t"]
        incr n
    }
    kit::write_tsv [file join $byob_dir figures.tsv] {row view corner th_plain ext_plain diff tol} $rows
    list [expr {$n >= 31}] $p
} {1 {}}

# The map is what LVS reads the layout's pins through: CLK and VIN swapped in the map are caught. (VIN and VOUT
# swapped are refused before: the pin on VOUT would hold no capacitance.)
test byob-lvs-swapped-map {LVS of the GDS against the user's netlist fails when the map swaps CLK and VIN} -body {
    set spec [byob_spec [file join $byob_dir spec-swap] [list [byob_plain_row "AVDD=VDD AVSS=VSS CK=VIN VI=CLK VO1=VOUT"]]]
    set b [file join $byob_dir swap]
    file delete -force $b
    set ::env(SPEC) $spec
    with_build $b { lassign [scbench user lvs ext_plain] rc out }
    unset ::env(SPEC)
    list $rc [regexp -line {^lvs ext_plain: .*: fail } $out] [lindex [split [string trim $out] \n] end]
} -match glob -result {1 1 *}

# ---- ext_idealc: an ideal capacitor inside, no GDS --------------------------------------------------------
lassign [byob_make $byob_spec $byob_idealc BLOCK=ext_idealc] byob_idealc_rc byob_idealc_out
set byob_idealc_md [expr {[file exists [file join $byob_idealc report report.md]] ? [kit::slurp [file join $byob_idealc report report.md]] : ""}]
test byob-idealc-refused {make BLOCK=ext_idealc measures the block on every bench and ends in the gate's one line: it cannot be signed off while its ideal capacitor stays, nor without a GDS} {
    set p {}
    foreach step {drc rule lvs pex} {
        if {![regexp -line "^ext_idealc: no GDS \\(spec/user_blocks.tsv:\\d+\\): $step not run; the block cannot be signed off\$" $byob_idealc_out]} { lappend p "no not-run line for $step" }
    }
    # Nine benches (the second simulations vramp, tran2, ripple2, snr2 too) at each corner on the schematic, and on the ideal.
    foreach re [list "^sim ext_idealc: [expr {9 * ([llength [spec::corner_names]] + 1)}] ngspice runs on \\d+ workers" {^recheck: \d+ agree, 0 disagree$}] {
        if {![regexp -line $re $byob_idealc_out]} { lappend p "no line matching $re" }
    }
    set gate [lsearch -all -inline -glob [split $byob_idealc_out \n] "gate: ext_idealc*"]
    list $byob_idealc_rc $gate $p
} [list 2 [list "gate: ext_idealc cannot be signed off: no GDS given (spec/user_blocks.tsv:[expr {[llength [split [kit::slurp [kit::path spec user_blocks.tsv]] \n]] + 1}]): DRC, layout rule, LVS and PEX were not run; 1 ideal element in its netlist: x1.C1 (capacitor 20f, in subcircuit inv1, tests/cases/byob/ext_idealc.spice:37)"] {}]

test byob-idealc-named {the report names the ideal capacitor by instance and subcircuit, says the layout steps did not run, and gives every row's figure at every corner beside the ideal} {
    set p {}
    foreach s {{## ext_idealc (user, schematic)}
        {- Ideal elements in its netlist (1), not devices of sky130A:}
        {  - x1.C1 (capacitor 20f, in subcircuit inv1, tests/cases/byob/ext_idealc.spice:37)}
        {- Layout: no GDS given: DRC, the layout rule, LVS and PEX were not run, and the extracted view was not measured.}
        {- Verdict: **cannot be signed off**: no GDS given}} {
        if {[string first $s $byob_idealc_md] < 0} { lappend p "report.md lacks: $s" }
    }
    set res [byob_results [file join $byob_idealc report results.tsv]]
    foreach row {sfdr snr bw vgs ripple idd stress} {
        foreach vc [concat [lmap c [spec::corner_names] { list sch $c }] {{ideal nom}}] {
            if {![dict exists $res [list ext_idealc {*}$vc $row]]} { lappend p "no figure $vc $row" }
        }
    }
    if {[dict exists $res {ext_idealc pex tt sfdr}] || [dict exists $res {ext_idealc lay - area}]} { lappend p "an extracted or layout figure without a GDS" }
    set p
} {}

test byob-idealc-bench-side {what the adapter adds is bench-side and reported so: the inverter of clock sense low, the load on VOUT; a tied pin and an open one} {
    set a [kit::slurp [file join $byob_idealc user ext_idealc ext_idealc.sch.spice]]
    list [regexp -line {^XU VDD VSS clk_inv VIN VOUT VSS open_TP sampler$} $a] [regexp -line {^Bclk_inv clk_inv VSS V = } $a] \
        [regexp -line {^Cload VOUT VSS 1.836p$} $a] \
        [string match "*through an ideal inverter (a behavioural source, bench-side, not part of the block)*" $byob_idealc_md] \
        [string match "*the load of 1.836 pF on VOUT is an ideal capacitor in the adapter (bench-side, not part of the block)*" $byob_idealc_md] \
        [regexp {\| sfdr \| tt \| [0-9.]+ dB[^|]*\| [0-9.]+ dB \| [-+0-9.]+ dB \| no layout \|} $byob_idealc_md]
} {1 1 1 1 1 1}

# ---- The scan, on a netlist of every kind of element ------------------------------------------------------
test byob-scan {the netlist is read through its hierarchy and includes: each element that is not a device of the process kit is named by its path and subcircuit; testbench lines are not read} {
    set d [scratch byob-scan]
    kit::spit [file join $d inc.spice] ".subckt leaf A B\nRleak A B 1meg\nXD A B sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends\n"
    kit::spit [file join $d top.spice] [join {
        "* a testbench around the block: none of it is read"
        ".lib /nowhere/sky130.lib.spice tt"
        "Vsup vdd 0 1.8"
        ".control" "run" ".endc"
        ".include inc.spice"
        ".model swm sw vt=0.9 vh=0.1"
        ".subckt top P1 P2 P3"
        "X1 P1 P2 leaf"
        "S1 P1 n1 P3 0 swm"
        "L1 n1 P2 1n"
        "B1 n2 0 V = V(P1) * 2"
        "E1 n3 0 P1 0 2"
        "Vb n4 0 0.9"
        "XM1 P2 P3 n4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "XC1 P2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
        "C2 P2 0 c=1p"
        ".ends" ".end"} \n]\n
    set scan [user::scan [file join $d top.spice]]
    lassign [user::walk $scan top {P1 {pin VIN} P2 {pin VOUT} P3 {pin CLK}}] leaves reached
    set known [user::pdk_names]
    set out {}
    foreach l $leaves {
        set c [user::classify $l $scan $known]
        lappend out "[string range [dict get $l path] 3 end] [dict get $l subckt] [lindex $c 0] [lindex $c 1]"
    }
    list $reached [dict keys [dict get $scan subckts]] $out [user::cap_on_vout $leaves]
} [list {top leaf} {leaf top} [list \
    {X1.Rleak leaf ideal resistor 1meg} {X1.XD leaf device sky130_fd_pr__diode_pw2nd_05v5} \
    {S1 top ideal voltage-controlled switch} {L1 top ideal inductor 1n} {B1 top ideal behavioural source} \
    {E1 top ideal voltage-controlled voltage source} {Vb top ideal voltage source} {XM1 top device sky130_fd_pr__nfet_01v8} \
    {XC1 top device sky130_fd_pr__cap_mim_m3_1} {C2 top ideal capacitor 1p}] [list [expr {2e-15 * 10.15 * 10.15 + 1e-12}] {1 MiM unit + 1 C element}]]

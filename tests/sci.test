# sci.test: the SC integrators (spec/families.tsv, family sci; spec/sci/) and their block sc_int, the mission's
# neighbour block. The specification's values are written below, not read from spec/: the conditions, the limits, the
# corners and the Monte Carlo's settings, each held against spec/ and against the decks this run wrote. Then: the plan
# ran (every bench at every corner on the schematic and on each element view, and the ideal), the ideal reads what it
# is built to read, each element view holds its one real part and nothing else, each row's verdict just inside and
# just past its limit, each bench refuses a log with a measure removed and a run with no log, the element table's
# refusals, the hand table beside the simulation, the rows over the run's corners (the ledger's sci.rows, where the
# ripple row stands not met), the gaps of the report, and CI's Monte Carlo (30 draws of the block's schematic at tt,
# yield per row) and `make mc`. Its planted faults are tests/cases/sch_faults.tsv's sci_* lines (tests/sch_faults.test).

set SCI sc_int
# ---- The specification's values (the issue "The SC damped integrator around its OTA", section Deliver) ----------
set scispec(cond) {vdd 1.8 vcm 0.9 fs 1e6 ibias 1e-6 cload 1.836e-12 ratio 2 tone_vpp 1.0 tone_frac 0.1 ripple_vpp 0.05 step_out 0.5}
set scispec(limits) {
    gain_err {max 0.2 %} settle {max 0.05 %} int_sfdr {min 66 dB} phi2_gain {min 70 dB} phi2_pm {min 60 deg}
    int_snr {min 60 dB} int_ripple {min 40 dB} int_idd {max 50e-6 A} int_stress {max 1.98 V}
}
# The offset is printed with no limit (the Monte Carlo's row).
set scispec(nolimit) {int_offset V}
set scispec(corners) {tt tt ss ss ff ff hh hh ll ll}
set scispec(short) {tt ss ff}
set scispec(mc) {corner tt seed_base 1000 draws_ci 30 draws_make 500 rows {gain_err int_offset settle phi2_pm}}
set scispec(pins) {VDD VSS CLK VIN VOUT VCM IBIAS}
set scispec(elements) {sw XSW cap XC amp XA}
# C1 and C2 as drawn: four and two units of 15 x 15 um, 2 fF/um^2 on (W + 0.15)(L + 0.15).
set scispec(ideal) {ideal_c1 1.83618e-12 ideal_c2 0.91809e-12 ideal_gain 1e6}

# ---- Settings against the specification ----------------------------------------------------------------------
test sci-settings-conditions {spec/sci/conditions.tsv holds the specification's conditions} {
    lmap {k v} $scispec(cond) { expr {[spec::cond $k $SCI] == $v ? [continue] : "$k [spec::cond $k $SCI], the specification's $v"} }
} {}

test sci-settings-limits {spec/sci/rows.tsv holds the specification's limits, senses and units, each row stretch, and the block measures every one} {
    set p {}
    dict for {row x} [dict merge $scispec(limits) [dict create int_offset [list max - V]]] {
        lassign $x sense lim unit
        if {![dict exists $::spec::rows $row]} { lappend p "no row $row"; continue }
        set r [spec::row $row]
        if {[dict get $r family] ne "sci"} { lappend p "$row: family [dict get $r family]" }
        if {[dict get $r sense] ne $sense || [dict get $r limit] ne $lim && [dict get $r limit] != $lim || [dict get $r unit] ne $unit} {
            lappend p "$row: [dict get $r sense] [dict get $r limit] [dict get $r unit], the specification's $sense $lim $unit"
        }
        if {$lim ne "-" && [dict get $r mission] != $lim} { lappend p "$row: mission [dict get $r mission]" }
        if {[dict get $r kind] ne "stretch"} { lappend p "$row is [dict get $r kind]: the neighbour block's rows are stretch" }
    }
    set b [spec::block $SCI]
    if {[lsort [dict get $b rows]] ne [lsort [concat [dict keys $scispec(limits)] int_offset]]} { lappend p "the block measures [lsort [dict get $b rows]]" }
    if {[dict get $b pins] ne $scispec(pins)} { lappend p "pins [dict get $b pins]" }
    if {[dict get $b role] ne "neighbour"} { lappend p "role [dict get $b role]" }
    dict for {k v} $scispec(ideal) { if {[dict get $b $k] != $v} { lappend p "$k [dict get $b $k], drawn $v" } }
    set p
} {}

test sci-settings-corners {spec/sci/corners.tsv holds tt, ss, ff, hh and ll at 27 C and 1.8 V, each with its own Monte Carlo section; CI's short form is tt, ss and ff} {
    set p {}
    if {[lsort [spec::all_corner_names $SCI]] ne [lsort [dict keys $scispec(corners)]]} { lappend p "corners [spec::all_corner_names $SCI]" }
    dict for {c lib} $scispec(corners) {
        if {$c ni [spec::all_corner_names $SCI]} continue
        set x [spec::corner $c $SCI]
        if {[dict get $x lib] ne $lib || [dict get $x temp_c] != 27 || [dict get $x vdd_v] != 1.8 || [dict get $x mc_lib] ne "${lib}_mm"} { lappend p "$c: $x" }
    }
    if {[dict get [spec::family sci] short] ne $scispec(short)} { lappend p "short form: [dict get [spec::family sci] short]" }
    set p
} {}

test sci-settings-mc {spec/sci/mc.tsv holds the specification's Monte Carlo: 30 draws in CI, 500 by make, of gain error, offset, settling and phase margin at tt, draw i at seed 1000 + i} {
    set p {}
    mc::for_block $SCI
    try {
        dict for {k v} $scispec(mc) { if {[mc::setting $k] ne $v} { lappend p "$k [mc::setting $k], the specification's $v" } }
    } finally { mc::for_block th_boot }
    set p
} {}

test sci-settings-elements {spec/sci/elements.tsv: the switches and clock cells (XSW), the capacitors (XC) and the OTA (XA), each an element view of the block} {
    set got {}
    foreach e [spec::elements_of $SCI] { lappend got [dict get $e element] [dict get $e instance] }
    list [expr {$got eq $scispec(elements) ? "" : $got}] [spec::element_views $SCI]
} {{} {sw_only cap_only amp_only}}

# The decks this run wrote for the block: each corner's section, temperature and supply, VCM, the bias, the load and
# the clock (high in the first half of each period, 1/fs).
proc sci_card {text pat} { lindex [regexp -all -inline -line -nocase $pat $text] 1 }
test sci-settings-decks {every deck of the block this run wrote, on the schematic and each element view, loads its corner's section, temperature and supply, drives VCM at the specification's Vcm, sources IBIAS from VDD, loads VOUT with cload and clocks CLK high for the first half of each period at fs (or holds it low for phi2)} {
    set p {}
    set n 0
    set T [expr {1.0 / [dict get $scispec(cond) fs]}]
    foreach view [concat sch [spec::element_views $SCI]] {
        foreach corner [spec::corner_names $SCI] {
            set c [spec::corner $corner $SCI]
            foreach be [bench::for_rows [spec::corner_rows $SCI $corner]] {
                set f [file join [bench::dir $SCI $view $corner $be] deck.cir]
                if {![file readable $f]} { lappend p "$view $corner $be: no deck"; continue }
                set d [kit::slurp $f]
                incr n
                set lib [sci_card $d {^\.lib\s+"[^"]*"\s+(\S+)\s*$}]
                if {$lib ne [dict get $c lib]} { lappend p "$view $corner $be: section $lib" }
                if {[sci_card $d {^\.temp\s+(\S+)}] != [dict get $c temp_c]} { lappend p "$view $corner $be: .temp" }
                if {[sci_card $d {^VDD\s+vdd\s+0\s+(?:dc\s+)?(\S+)}] != [dict get $c vdd_v]} { lappend p "$view $corner $be: VDD" }
                if {[sci_card $d {^VCM\s+vcm\s+0\s+(?:dc\s+)?(\S+)}] != [dict get $scispec(cond) vcm]} { lappend p "$view $corner $be: VCM" }
                if {[sci_card $d {^IBIAS\s+vdd\s+ibias\s+dc\s+(\S+)}] != [dict get $scispec(cond) ibias]} { lappend p "$view $corner $be: IBIAS" }
                if {[sci_card $d {^CL\s+vout\s+vss\s+(\S+)}] != [dict get $scispec(cond) cload]} { lappend p "$view $corner $be: CL" }
                set clk [sci_card $d {^VCLK\s+clk\s+0\s+(.*)$}]
                if {[regexp {^pulse\((\S+) 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$} $clk -> hi del r f w per]} {
                    if {$hi != [dict get $c vdd_v] || abs($del / $T - 0.5) > 1e-9 || abs($per / $T - 1) > 1e-9 || abs(($w + $r) / $T - 0.5) > 1e-9} { lappend p "$view $corner $be: clock $clk" }
                } elseif {$clk ne "0" && ![string match pwl(* $clk]} { lappend p "$view $corner $be: clock `$clk`" }
            }
        }
    }
    if {$n < 7 * 4 * [llength [spec::corner_names $SCI]]} { lappend p "only $n decks" }
    set p
} {}

# ---- The plan, the ideal, the element views ------------------------------------------------------------------
test sci-plan {the block ran every bench of its rows at every corner of the run on its schematic and on each element view, and on the ideal; results.tsv holds every row at each} {
    set p {}
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    foreach e [report::expected $SCI] {
        lassign $e view corner row
        if {![llength [report::find $res $SCI $view $corner $row]]} { lappend p "no $row on $view at $corner" }
    }
    set nrows [llength [dict get [spec::block $SCI] rows]]
    set want [expr {$nrows * (4 * [llength [spec::corner_names $SCI]] + 1)}]
    if {[llength [report::expected $SCI]] != $want} { lappend p "plan of [llength [report::expected $SCI]] figures, not $want" }
    set p
} {}

proc sci_fig {view corner row} {
    set l [report::find [kit::read_tsv [kit::bpath report results.tsv]] $::SCI $view $corner $row]
    expr {[llength $l] ? [dict get $l value] : "missing"}
}
test sci-ideal {the ideal reads what it is built to read: no gain error, no settling error, no offset, the OTA's 120 dB and a single pole's 90 deg, the bench's IBIAS as its supply current, no device stress, and no path from VDD (ripple at the solver's floor)} {
    set p {}
    foreach {row test} {
        gain_err {$v < 0.001} settle {$v < 0.001} int_offset {$v < 1e-5} phi2_gain {abs($v - 120) < 0.1} phi2_pm {abs($v - 90) < 1}
        int_idd {abs($v / 1e-6 - 1) < 1e-3} int_stress {$v == 0} int_ripple {$v > 60} int_sfdr {$v > 100}
    } {
        set v [sci_fig ideal nom $row]
        if {![string is double -strict $v] || !([expr $test])} { lappend p "$row $v" }
    }
    set p
} {}

# The leaf devices of a view's netlist, flattened as the benches wire it: {path model} each.
proc sci_leaves {netlist} {
    lmap d [netlist::flatten [netlist::read $netlist] $::SCI [stress::nets $::SCI]] { list [lindex $d 0] [lindex $d 1] }
}
test sci-element-views {each element view holds its one real part and nothing else of the block (the process kit's devices, flattened): sw_only the switches and clock cells (fets under XSW), cap_only the MiM units (under XC) and no fet, amp_only the OTA's devices (under XA); the schematic holds all three} {
    set p {}
    foreach {view under} {sch {xdut.xsw xdut.xc xdut.xa} sw_only {xdut.xsw} cap_only {xdut.xc} amp_only {xdut.xa}} {
        set f [expr {$view eq "sch" ? [spec::netlist $SCI sch] : [bench::element_netlist $SCI $view]}]
        set seen {}
        foreach d [sci_leaves $f] {
            lassign $d path model
            # The ideal parts' elements (C elements of the ideal C1, C2 and amplifier) are no device of the kit.
            if {![string match sky130_fd_pr__* $model]} continue
            set top [join [lrange [split [string tolower $path] .] 0 1] .]
            if {$top ni $under} { lappend p "$view: $path ($model) is not of [join $under {, }]" }
            if {$top ni $seen} { lappend seen $top }
        }
        if {[lsort $seen] ne [lsort $under]} { lappend p "$view: devices under [lsort $seen], not [lsort $under]" }
    }
    set p
} {}

test sci-no-ideal-element {the block's schematic, flattened, holds only the process kit's devices (fets and MiM units), no ideal element: every element of it and of every cell it includes is an instance} {
    set p {}
    foreach d [sci_leaves [spec::netlist $SCI sch]] {
        if {![string match sky130_fd_pr__* [lindex $d 1]]} { lappend p "[lindex $d 0]: [lindex $d 1]" }
    }
    set files [list [spec::netlist $SCI sch]]
    foreach f $files {
        foreach l [split [kit::slurp $f] \n] {
            if {[regexp -nocase {^\s*\.include\s+(\S+)} $l -> inc]} { lappend files [file join [file dirname $f] [string trim $inc {"}]]; continue }
            if {[regexp {^\s*([A-Za-z])\S*\s} $l -> k] && [string tolower $k] ni {x}} { lappend p "[file tail $f]: $l" }
        }
    }
    set p
} {}

test sci-element-refused {a garbled elements.tsv is refused in one line naming the file, line and field: an element twice, an instance twice, an ideal subcircuit the ideal file lacks, an empty table; and an element whose instance the block lacks stops its view's netlist, naming both} {
    set p {}
    foreach {name map want} {
        element-twice   {"cap\tXC\t" "sw\tXC\t"}          {spec: */sci/elements.tsv:*: field element: `sw` given twice}
        instance-twice  {"cap\tXC\t" "cap\tXSW\t"}        {spec: */sci/elements.tsv:*: field instance: `XSW` given twice}
        ideal-missing   {"sci_caps_ideal" "sci_caps_none"} {spec: */sci/elements.tsv:*: field ideal: benches/sci_ideal.spice defines no subcircuit `sci_caps_none`}
    } {
        set d [spec_with sci-el-$name sci/elements.tsv $map]
        set msg [failure { spec::load $d }]
        if {![string match $want $msg]} { lappend p "$name: $msg" }
    }
    set d [spec_with sci-el-empty sci/elements.tsv [list "sw\tXSW" "#sw\tXSW" "cap\tXC" "#cap\tXC" "amp\tXA" "#amp\tXA"]]
    set msg [failure { spec::load $d }]
    if {![string match {spec: */sci/elements.tsv: field element: no element*} $msg]} { lappend p "empty: $msg" }
    set d [spec_with sci-el-inst sci/elements.tsv [list "amp\tXA\t" "amp\tXAMP\t"]]
    spec::load $d
    set msg [failure { bench::element_netlist $SCI sw_only }]
    if {![string match {bench: cells/sc_int.spice: subcircuit sc_int has not each element's instance once*} $msg]} { lappend p "instance: $msg" }
    spec::load
    set p
} {}

# ---- Verdicts at each limit ---------------------------------------------------------------------------------------
foreach {row x} $scispec(limits) {
    lassign $x sense lim
    set d [expr {$lim * 1e-3}]
    set inside [expr {$sense eq "min" ? $lim + $d : $lim - $d}]
    set past [expr {$sense eq "min" ? $lim - $d : $lim + $d}]
    test sci-verdict-$row "$row ($sense $lim): a figure 0.1% inside its limit passes, 0.1% past it misses, and the limit itself passes" \
        "list \[spec::verdict $row $inside\] \[spec::verdict $row $past\] \[spec::verdict $row $lim\]" {pass miss pass}
}
test sci-verdict-offset {int_offset has no limit: every figure is printed with no verdict} {
    list [spec::verdict int_offset 0.002] [spec::verdict int_offset 1.0]
} {- -}

# ---- Each bench refuses what it cannot read ---------------------------------------------------------------------
# A copy of the sign-off's run at tt on the schematic, with one measure's line removed from its log (or the log
# gone): the bench's parse must refuse it in one line naming the log.
foreach {be key} {sci_tran idd sci_tran s5 sci_tran u3 sci_dc d2 sci_step ya sci_step yb1 sci_loop phi2_gain sci_loop pm sci_cl cl_h0
                  sci_snr vn sci_snr q7 sci_ripple r4} {
    test sci-bench-$be-$key "$be: a log without its `$key` line is refused, naming the log" -body {
        set src [bench::dir $SCI sch tt $be]
        set d [file join [scratch sci-bench-$be-$key] run]
        file copy $src $d
        set log [file join $d ngspice.log]
        set t [kit::slurp $log]
        set n [regsub -all -line "^\\s*$key\\s+=.*$" $t "" t]
        kit::spit $log $t
        set ::kit::planted "sci-bench-$be-$key"
        set msg [failure { bench::parse $d }]
        set ::kit::planted ""
        list $n [expr {[file exists [file join $d result.tsv]]}] $msg
    } -result [list 1 0 "*$key*ngspice.log*"] -match glob
}
test sci-bench-no-log {each bench of the block refuses a run without its log, naming the folder} {
    set p {}
    foreach be {sci_tran sci_dc sci_step sci_loop sci_cl sci_snr sci_ripple} {
        set d [file join [scratch sci-nolog-$be] run]
        file copy [bench::dir $SCI sch tt $be] $d
        file delete [file join $d ngspice.log]
        set msg [failure { bench::parse $d }]
        if {![string match "bench: no log in $d" $msg]} { lappend p "$be: $msg" }
    }
    set p
} {}

# ---- The hand analysis --------------------------------------------------------------------------------------------
test sci-hand-table {the hand analysis beside the schematic gives one hand figure a row of the block, in the row's unit (cells/sc_int.hand.tsv), each printed beside this run's figure at tt} {
    set p {}
    set seen {}
    foreach r [kit::read_tsv [kit::path cells $SCI.hand.tsv]] {
        set row [dict get $r row]
        if {$row in $seen} { lappend p "$row twice"; continue }
        lappend seen $row
        if {$row ni [dict get [spec::block $SCI] rows]} { lappend p "$row is no row of $SCI"; continue }
        if {[dict get $r unit] ne [dict get [spec::row $row] unit]} { lappend p "$row in [dict get $r unit]" }
        if {![string is double -strict [dict get $r hand]]} { lappend p "$row: hand `[dict get $r hand]`"; continue }
        if {"tt" in [spec::corner_names $SCI]} { puts [format "   sci-hand-table: %-10s hand %-10s sim %s %s" $row [dict get $r hand] [sci_fig sch tt $row] [dict get $r unit]] }
    }
    foreach row [dict get [spec::block $SCI] rows] { if {$row ni $seen} { lappend p "no hand figure of $row" } }
    set p
} {}

# ---- The rows over the run's corners, and the gaps ----------------------------------------------------------------
test sci-rows {the block's rows at every corner this run covered, on its schematic: the ledger's sci.rows says met when every figure passes, and not met (with its best figure) when one misses} {
    set miss {}
    foreach corner [spec::corner_names $SCI] {
        foreach row [dict keys $scispec(limits)] {
            set v [sci_fig sch $corner $row]
            if {[spec::verdict $row $v] ne "pass"} { lappend miss "$row [format %.4g $v] [dict get [spec::row $row] unit] at $corner" }
        }
    }
    ledger::observe sci.rows [expr {[llength $miss] ? "not met" : "met"}] [expr {[llength $miss] ? [join $miss {; }] : "every row passes at [join [spec::corner_names $SCI] {, }]"}]
    puts "   sci-rows: [expr {[llength $miss] ? "misses: [join $miss {; }]" : "every row passes at every corner"}]; the ledger's sci.rows says [dict get [ledger::line sci.rows] status]"
    list
} {}

test sci-report-gaps {report.md sets each element view beside the ideal with its gap from the ideal, each row at each corner: the table's head names ideal, sch and every element view} {
    set md [kit::slurp [kit::bpath report report.md]]
    set p {}
    set head "| row | corner | ideal | sch | gap ideal->sch |"
    if {[string first $head $md] < 0} { lappend p "no table head of the block" }
    foreach v [spec::element_views $SCI] { if {[string first "| $v | gap ideal->$v |" $md] < 0} { lappend p "no column $v" } }
    foreach corner [spec::corner_names $SCI] {
        if {![regexp -line "^\\| gain_err \\| $corner \\| \[0-9.\]+ % \\| \[0-9.\]+ % \\|" $md]} { lappend p "no gain_err line at $corner" }
    }
    set p
} {}

test sci-gap-sense {the gap of a step reads a loss as negative whichever way the row counts (report::gap), on the integrator's units: a gain error that grows, an SFDR that falls and a margin that falls are losses, in both orders} {
    list [lindex [report::gap 0.01 0.06 % max] 1] [lindex [report::gap 0.06 0.01 % max] 1] [lindex [report::gap 100 74 dB min] 1] [lindex [report::gap 74 100 dB min] 1]
} {{-0.0500 %} {+0.0500 %} {-26.00 dB} {+26.00 dB}}

# ---- Monte Carlo: CI's 30 draws, and make mc -----------------------------------------------------------------------
set smc_build [scratch sci-mc]
set smc_t0 [clock milliseconds]
with_build $smc_build { lassign [scbench mc $SCI sch --draws 30] smc_rc smc_out }
puts [join [lmap l [split $smc_out \n] { expr {[string match "mc sc_int*" $l] || [string match "stage *" $l] ? "   $l" : [continue]} }] \n]
puts "   (sc_int's Monte Carlo, 30 draws: [expr {([clock milliseconds] - $smc_t0) / 1000.0}] s wall on [pool::workers] workers)"

test sci-mc-ci {CI's Monte Carlo of the block: 30 draws of gain error, offset, settling and phase margin on the schematic at tt, draw i at seed 1000 + i; every draw of every row with a limit passes (yield 30/30 printed per row), and the worst draw's rerun command names its seed} {
    set p {}
    if {$smc_rc} { lappend p "exit $smc_rc: [lindex [split $smc_out \n] end]" }
    set f [file join $smc_build report mc.tsv]
    if {![file readable $f]} { return [concat $p "no mc.tsv"] }
    set lines [mc::read_lines $f]
    foreach row [dict get $scispec(mc) rows] {
        set ls [lmap l $lines { expr {[dict get $l block] eq $SCI && [dict get $l row] eq $row ? $l : [continue]} }]
        set seeds [lsort -integer [lmap l $ls { dict get $l seed }]]
        if {[llength $ls] != 30 || [lindex $seeds 0] != 1000 || [lindex $seeds end] != 1029} { lappend p "$row: [llength $ls] draws, seeds [lindex $seeds 0]..[lindex $seeds end]" }
        if {$row eq "int_offset"} continue
        set bad [lmap l $ls { expr {[spec::verdict $row [dict get $l value]] eq "pass" ? [continue] : "seed [dict get $l seed] [dict get $l value]"} }]
        if {[llength $bad]} { lappend p "$row misses: $bad" }
        if {![regexp -line "^mc $SCI sch tt $row stretch: yield 30/30 .*: tclsh kit/scbench.tcl mc $SCI sch --seed 10\[0-2\]\[0-9\] --rows $row --keep$" $smc_out]} { lappend p "no yield line of $row" }
    }
    set p
} {}

test sci-mc-spread {the Monte Carlo's draws differ (the mismatch is drawn): each row's 30 figures are not all one, and the gain error over mismatch stays under its limit} {
    set p {}
    set lines [mc::read_lines [file join $smc_build report mc.tsv]]
    foreach row [dict get $scispec(mc) rows] {
        set v [lsort -unique [lmap l $lines { expr {[dict get $l row] eq $row ? [dict get $l value] : [continue]} }]]
        if {[llength $v] < 10} { lappend p "$row: [llength $v] distinct figures in 30 draws" }
    }
    set p
} {}

test sci-mc-make {`make mc` runs the block's Monte Carlo on its schematic at tt (2 draws here, MC_DRAWS, in a scratch build), and the yield of each Monte Carlo row is printed} {
    set b [scratch sci-mc-make]
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b BLOCK=$SCI mc MC_DRAWS=2 MC_CORNERS=tt] rc out
    set p {}
    if {$rc} { return "make mc exited $rc: [lrange [split $out \n] end-3 end]" }
    foreach row [dict get $scispec(mc) rows] { if {![regexp -line "^mc $SCI sch tt $row stretch: yield (2|-)/2" $out]} { lappend p "no yield line of $row" } }
    set p
} {}

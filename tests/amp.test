# amp.test: the amplifier family (spec/families.tsv, family amp; spec/amp/) and its block, the integrator's OTA.
# The specification's values are written below, not read from spec/: the conditions, the limits, the corners, the
# grid and the Monte Carlo's settings, each held against spec/ and against the decks this run wrote. Then: the plan
# ran (every bench at every corner of the run and the ideal), the ideal reads what it is built to read, each row's
# verdict just inside and just past its limit, each bench refuses a log with a measure removed or garbled and a run
# with no log, the grid's worst points are named in spec/amp/corners.tsv and found by min for a min row and max for a
# max row whatever the order, the rows over the run's corners (the ledger's amp.rows), `make mc` and `make pvt` on the
# block, and spec/families.tsv's and the family tables' refusals. CI's Monte Carlo of the block (30 draws, numpy over
# every draw, the offset's |mean| + 3 sigma) is tests/amp_mc.test; its planted faults are tests/cases/sch_faults.tsv's
# ota_* lines (tests/sch_faults.test); numpy's routes over its runs, tests/amp_recheck.test.

set AMP ota
# ---- The specification's values (the issue "The integrator's OTA", section Deliver) ---------------------------
set ampspec(cond) {vdd 1.8 vcm 0.9 ibias 1e-6 cload 1.836e-12 step_lo 0.65 step_hi 1.15 noise_f 1e6}
set ampspec(limits) {
    gain {min 70 dB} ugf {min 12e6 Hz} pm {min 60 deg} swing_lo {max 0.4 V} swing_hi {min 1.4 V}
    slew_rise {min 5e6 V/s} slew_fall {min 5e6 V/s} noise {max 30e-9 V/rtHz} offset {max 5e-3 V}
    psrr {min 60 dB} isupply {max 40e-6 A} vterm {max 1.98 V}
}
# The five fet corners at 27 C and 1.8 V: corner -> library section (sf: fast NMOS, slow PMOS, measured).
set ampspec(fet) {tt tt ss ss ff ff sf sf fs fs}
set ampspec(grid) {
    lib {tt ss ff sf fs tt/hh ss/hh ff/hh sf/hh fs/hh tt/ll ss/ll ff/ll sf/ll fs/ll}
    temp_c {-40 27 125}
    vdd_v {1.62 1.8 1.98}
}
set ampspec(mc) {corner tt seed_base 1000 draws_ci 30 draws_make 500 rows {offset gain ugf pm}}
set ampspec(pins) {VDD VSS INP INN OUT IBIAS}
set ampspec(ideal) {ideal_gain 1e6}

# ---- Settings against the specification ----------------------------------------------------------------------
test amp-settings-conditions {spec/amp/conditions.tsv holds the specification's conditions} {
    lmap {k v} $ampspec(cond) { expr {[spec::cond $k $AMP] == $v ? [continue] : "$k [spec::cond $k $AMP], the specification's $v"} }
} {}

test amp-settings-limits {spec/amp/rows.tsv holds the specification's limits, senses and units, each row stretch, and the block measures every one} {
    set p {}
    dict for {row x} $ampspec(limits) {
        lassign $x sense lim unit
        if {![dict exists $::spec::rows $row]} { lappend p "no row $row"; continue }
        set r [spec::row $row]
        if {[dict get $r family] ne "amp"} { lappend p "$row: family [dict get $r family]" }
        if {[dict get $r sense] ne $sense || [dict get $r limit] != $lim || [dict get $r mission] != $lim || [dict get $r unit] ne $unit} {
            lappend p "$row: [dict get $r sense] [dict get $r limit] (mission [dict get $r mission]) [dict get $r unit], the specification's $sense $lim $unit"
        }
        if {[dict get $r kind] ne "stretch"} { lappend p "$row is [dict get $r kind]: the integrator's rows are stretch" }
    }
    set rows [dict get [spec::block $AMP] rows]
    if {[lsort $rows] ne [lsort [dict keys $ampspec(limits)]]} { lappend p "the block measures [lsort $rows]" }
    if {[dict get [spec::block $AMP] pins] ne $ampspec(pins)} { lappend p "pins [dict get [spec::block $AMP] pins]" }
    if {[dict get [spec::block $AMP] role] ne "neighbour"} { lappend p "role [dict get [spec::block $AMP] role]" }
    set p
} {}

test amp-settings-corners {spec/amp/corners.tsv holds the five fet corners at 27 C and 1.8 V, each with its own Monte Carlo section, and every other line is a point of the grid; CI's short form runs them all} {
    set p {}
    dict for {c lib} $ampspec(fet) {
        if {$c ni [spec::all_corner_names $AMP]} { lappend p "no corner $c"; continue }
        set x [spec::corner $c $AMP]
        if {[dict get $x lib] ne $lib || [dict get $x temp_c] != 27 || [dict get $x vdd_v] != 1.8 || [dict get $x mc_lib] ne "${lib}_mm"} { lappend p "$c: $x" }
    }
    foreach c [spec::all_corner_names $AMP] {
        if {[dict exists $ampspec(fet) $c]} continue
        if {$c ni [spec::grid_names $AMP]} { lappend p "$c is neither a fet corner nor a point of the grid" }
    }
    if {[dict get [spec::family amp] short] ne "*"} { lappend p "short form: [dict get [spec::family amp] short]" }
    set p
} {}

test amp-settings-grid {spec/amp/grid.tsv spans the specification's grid: fet corners tt ss ff sf fs, each with the nominal, high and low capacitors, at -40, 27 and 125 C and VDD 1.62, 1.8 and 1.98 V} {
    set p {}
    set got [kit::read_tsv [file join [dict get [spec::family amp] dir] grid.tsv]]
    set have {}
    foreach r $got { dict set have [dict get $r axis] [regexp -all -inline {\S+} [dict get $r values]] }
    dict for {axis vals} $ampspec(grid) {
        if {![dict exists $have $axis] || [lsort [dict get $have $axis]] ne [lsort $vals]} { lappend p "$axis: [expr {[dict exists $have $axis] ? [dict get $have $axis] : {none}}]" }
    }
    set n [expr {[llength [dict get $ampspec(grid) lib]] * [llength [dict get $ampspec(grid) temp_c]] * [llength [dict get $ampspec(grid) vdd_v]]}]
    if {[llength [spec::grid_names $AMP]] != $n} { lappend p "[llength [spec::grid_names $AMP]] points, not $n" }
    set x [spec::corner ss-hh_m40C_1v62 $AMP]
    if {[dict get $x lib] ne "ss/hh" || [dict get $x temp_c] != -40 || [dict get $x vdd_v] != 1.62} { lappend p "ss-hh_m40C_1v62: $x" }
    set p
} {}

test amp-settings-mc {spec/amp/mc.tsv holds the specification's Monte Carlo: 30 draws in CI, 500 by make, of offset, gain, ugf and pm at tt, draw i at seed 1000 + i} {
    set p {}
    mc::for_block $AMP
    try {
        dict for {k v} $ampspec(mc) { if {[mc::setting $k] ne $v} { lappend p "$k [mc::setting $k], the specification's $v" } }
    } finally { mc::for_block th_boot }
    set p
} {}

test amp-settings-ideal {the ideal reference: a 1e6-gain source with one pole at the designed unity-gain frequency, the schematic's at tt, 27 C and 1.8 V (ideal_ugf within 2% of this run's figure there)} {
    set b [spec::block $AMP]
    set p {}
    if {[dict get $b ideal_gain] != 1e6} { lappend p "ideal_gain [dict get $b ideal_gain]" }
    set l [report::find [kit::read_tsv [kit::bpath report results.tsv]] $AMP sch tt ugf]
    if {![llength $l]} { lappend p "no ugf at tt in this run" } elseif {abs([dict get $b ideal_ugf] / [dict get $l value] - 1) > 0.02} {
        lappend p "ideal_ugf [dict get $b ideal_ugf], the schematic's [dict get $l value] at tt"
    }
    set p
} {}

test amp-hand-table {the hand analysis beside the schematic gives one hand figure a row of the block, in the row's unit (cells/ota.hand.tsv), each printed beside this run's figure at tt} {
    set p {}
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    set seen {}
    foreach r [kit::read_tsv [kit::path cells $AMP.hand.tsv]] {
        set row [dict get $r row]
        if {$row in $seen} { lappend p "$row twice"; continue }
        lappend seen $row
        if {$row ni [dict get [spec::block $AMP] rows]} { lappend p "$row is no row of $AMP"; continue }
        if {[dict get $r unit] ne [dict get [spec::row $row] unit]} { lappend p "$row in [dict get $r unit]" }
        if {![string is double -strict [dict get $r hand]]} { lappend p "$row: hand `[dict get $r hand]`"; continue }
        set l [report::find $res $AMP sch tt $row]
        if {[llength $l]} { puts [format "   amp-hand-table: %-9s hand %-10s sim %s %s" $row [dict get $r hand] [dict get $l value] [dict get $r unit]] }
    }
    foreach row [dict get [spec::block $AMP] rows] { if {$row ni $seen} { lappend p "no hand figure of $row" } }
    set p
} {}

# The decks this run wrote for the block: each corner's section, temperature and supply, the bias, the load, Vcm.
proc amp_deck_card {text pat} { lindex [regexp -all -inline -line -nocase $pat $text] 1 }
test amp-settings-decks {every deck of the block this run wrote loads its corner's section (a FET/RC pair through the kit's composed library), temperature and supply, sources the specification's IBIAS from VDD, loads OUT with cload and holds INP at Vcm (or steps it between step_lo and step_hi)} {
    set p {}
    set n 0
    foreach corner [spec::corner_names $AMP] {
        set c [spec::corner $corner $AMP]
        foreach be [bench::for_rows [spec::corner_rows $AMP $corner]] {
            set f [file join [bench::dir $AMP sch $corner $be] deck.cir]
            if {![file readable $f]} { lappend p "$corner $be: no deck"; continue }
            set d [kit::slurp $f]
            incr n
            set lib [amp_deck_card $d {^\.lib\s+"[^"]*"\s+(\S+)\s*$}]
            if {$lib ne [string map {/ _} [dict get $c lib]]} { lappend p "$corner $be: section $lib" }
            if {[amp_deck_card $d {^\.temp\s+(\S+)}] != [dict get $c temp_c]} { lappend p "$corner $be: .temp [amp_deck_card $d {^\.temp\s+(\S+)}]" }
            if {[amp_deck_card $d {^VDD\s+vdd\s+0\s+(?:dc\s+)?(\S+)}] != [dict get $c vdd_v]} { lappend p "$corner $be: VDD [amp_deck_card $d {^VDD\s+vdd\s+0\s+(?:dc\s+)?(\S+)}]" }
            foreach {all v} [regexp -all -inline -line -nocase {^IB\S*\s+vdd\s+\S+\s+dc\s+(\S+)} $d] { if {$v != [dict get $ampspec(cond) ibias]} { lappend p "$corner $be: IBIAS $v" } }
            if {![regexp -line -nocase {^IB\S*\s+vdd\s} $d]} { lappend p "$corner $be: no IBIAS from VDD" }
            foreach {all v} [regexp -all -inline -line -nocase {^CL\S*\s+out\S*\s+vss\s+(\S+)} $d] { if {$v != [dict get $ampspec(cond) cload]} { lappend p "$corner $be: load $v" } }
            if {$be ne "slew" && [amp_deck_card $d {^VINP\s+inp\s+0\s+dc\s+(\S+)}] != [dict get $ampspec(cond) vcm]} { lappend p "$corner $be: INP [amp_deck_card $d {^VINP\s+inp\s+0\s+dc\s+(\S+)}]" }
            if {$be eq "slew"} {
                set pwl [amp_deck_card $d {^VINP\s+inp\s+0\s+pwl\(([^)]*)\)}]
                set lv [lsort -real -unique [lmap {t v} $pwl { set v }]]
                if {$lv ne [lsort -real [list [dict get $ampspec(cond) step_lo] [dict get $ampspec(cond) vcm] [dict get $ampspec(cond) step_hi]]]} { lappend p "$corner slew: levels $lv" }
            }
        }
    }
    if {!$n} { lappend p "no deck of $AMP in this run" }
    set p
} {}

# ---- The plan and the ideal -----------------------------------------------------------------------------------
test amp-plan {the block ran every bench of its rows on its schematic at every corner of the run, and on the ideal; results.tsv holds every row at each} {
    set p {}
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    foreach e [report::expected $AMP] {
        lassign $e view corner row
        if {![llength [report::find $res $AMP $view $corner $row]]} { lappend p "no $row on $view at $corner" }
    }
    # Every row at each fet corner and on the ideal; at each worst point of the grid the rows it is worst for, one a row.
    set nrows [llength [dict keys $ampspec(limits)]]
    set want [expr {$nrows * ([llength [lmap c [spec::corner_names $AMP] { expr {[dict exists $ampspec(fet) $c] ? $c : [continue]} }]] + 1) + $nrows}]
    if {[llength [report::expected $AMP]] != $want} { lappend p "plan of [llength [report::expected $AMP]] figures, not $want" }
    set p
} {}

test amp-ideal {the ideal reads what it is built to read: gain 120 dB, ugf ideal_ugf, pm 90 deg, no offset, no noise, psrr at its 300 dB floor, the bench's IBIAS as its supply current, no device stress, and the swing's ends at the openloop bench's outermost levels} {
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    set v {}
    foreach row {gain ugf pm offset noise psrr isupply vterm swing_lo swing_hi} { dict set v $row [dict get [report::find $res $AMP ideal nom $row] value] }
    set b [spec::block $AMP]
    set p {}
    if {abs([dict get $v gain] - 120) > 0.1} { lappend p "gain [dict get $v gain]" }
    if {abs([dict get $v ugf] / [dict get $b ideal_ugf] - 1) > 0.01} { lappend p "ugf [dict get $v ugf]" }
    if {abs([dict get $v pm] - 90) > 0.5} { lappend p "pm [dict get $v pm]" }
    if {[dict get $v offset] > 1e-5} { lappend p "offset [dict get $v offset]" }
    if {[dict get $v noise] != 0} { lappend p "noise [dict get $v noise]" }
    if {abs([dict get $v psrr] - 300) > 1} { lappend p "psrr [dict get $v psrr]" }
    if {abs([dict get $v isupply] / [dict get $ampspec(cond) ibias] - 1) > 1e-3} { lappend p "isupply [dict get $v isupply]" }
    if {[dict get $v vterm] != 0} { lappend p "vterm [dict get $v vterm]" }
    if {abs([dict get $v swing_lo] - 0.1) > 0.01 || abs([dict get $v swing_hi] - ([dict get $ampspec(cond) vdd] - 0.1)) > 0.01} { lappend p "swing [dict get $v swing_lo]..[dict get $v swing_hi]" }
    set p
} {}

test amp-limits-results {results.tsv: each figure of the block, its limit and verdict recomputed here from the specification's limits} {
    set p {}
    set n 0
    foreach r [kit::read_tsv [kit::bpath report results.tsv]] {
        if {[dict get $r block] ne $AMP} continue
        incr n
        lassign [dict get $ampspec(limits) [dict get $r row]] sense limit
        set x [dict get $r value]
        set v [expr {![string is double -strict $x] ? "-" : (($sense eq "min" ? $x >= $limit : $x <= $limit) ? "pass" : "miss")}]
        if {[dict get $r limit] != $limit} { lappend p "[dict get $r row] limit [dict get $r limit]" }
        if {[dict get $r verdict] ne $v} { lappend p "[dict get $r view] [dict get $r corner] [dict get $r row] [dict get $r value]: verdict [dict get $r verdict], the specification's $v" }
    }
    if {!$n} { lappend p "no figure of $AMP in results.tsv" }
    set p
} {}

# ---- Each row's verdict just inside and just past its limit ---------------------------------------------------
dict for {row x} $ampspec(limits) {
    lassign $x sense lim unit
    set d [expr {abs($lim) * 1e-3}]
    set inside [expr {$sense eq "min" ? $lim + $d : $lim - $d}]
    set past [expr {$sense eq "min" ? $lim - $d : $lim + $d}]
    test amp-verdict-$row "row $row ($sense $lim $unit): a figure 0.1% inside passes, one 0.1% past misses, the limit itself passes" \
        "list \[spec::verdict $row $inside\] \[spec::verdict $row $past\] \[spec::verdict $row $lim\]" {pass miss pass}
}

# ---- The benches' inputs removed or garbled ------------------------------------------------------------------
# Each bench's run at tt copied into a scratch folder: its log with one measure removed, with the measure's value
# garbled, and the log gone; the parse must refuse each, naming what is missing, and never give a figure.
set amp_measures {loopgain {gain ugf pm} openloop {gdb0 lvl0 gain_ol} slew {tr20 tf80 vhi} noise {noise} dc {vos vos_signed psrr idd}}
dict for {be keys} $amp_measures {
    test amp-bench-$be-garbled "bench $be refuses a log with a measure removed ([join $keys {, }]), one whose value is garbled, and a run with no log" {
        set src [bench::dir $AMP sch tt $be]
        set p {}
        if {![file readable [file join $src ngspice.log]]} { return "no run of $be at tt" }
        set log [kit::slurp [file join $src ngspice.log]]
        set i 0
        foreach k $keys {
            foreach how {removed garbled} {
                set d [scratch amp-garbled-$be-[incr i]]
                foreach f [glob -nocomplain -directory $src -tails *] { file copy [file join $src $f] $d }
                file copy -force [file join $src meta.tsv] $d
                set re [expr {$how eq "removed" ? "(?n)^\\s*$k\\s+=\\s+\\S+.*\$" : "(?n)^(\\s*$k\\s+=\\s+)\\S+"}]
                set by [expr {$how eq "removed" ? "" : "\\1nan"}]
                set n [regsub -all $re $log $by t]
                if {!$n} { lappend p "$k: not in the log"; continue }
                kit::spit [file join $d ngspice.log] $t
                set msg [failure { bench::parse $d }]
                if {$msg eq "did not fail"} { lappend p "$k $how: parsed" } elseif {![string match "*$k*" $msg] && ![string match "*nan*" $msg]} { lappend p "$k $how: refused for another reason: $msg" }
            }
        }
        set d [scratch amp-garbled-$be-nolog]
        foreach f [glob -nocomplain -directory $src -tails *] { if {$f ne "ngspice.log"} { file copy [file join $src $f] $d } }
        file copy -force [file join $src meta.tsv] $d
        if {![string match "bench: no log in *" [failure { bench::parse $d }]]} { lappend p "no log: [failure { bench::parse $d }]" }
        set p
    } {}
}

# ---- The grid: worst points found both ways, and named in spec/ --------------------------------------------------
test amp-pvt-worst-order {pvt::worst takes the lowest figure of a min row and the highest of a max row as its worst, on unequal inputs in both orders (a min for max swap fails it)} {
    set l1 [list [dict create corner a row gain value 71 verdict pass] [dict create corner b row gain value 75 verdict pass] \
        [dict create corner a row isupply value 3e-5 verdict pass] [dict create corner b row isupply value 3.9e-5 verdict pass]]
    set out {}
    foreach lines [list $l1 [lreverse $l1]] {
        set w [pvt::worst [lmap l $lines { dict set l unit x }]]
        lappend out [lrange [dict get $w gain] 0 2] [lrange [dict get $w isupply] 0 2]
    }
    set out
} {{a 71 75} {b 3.9e-5 3e-5} {a 71 75} {b 3.9e-5 3e-5}}

test amp-pvt-named {each row of the block has its worst point of the grid as a corner of spec/amp/corners.tsv (its line names the row in `why`, with the figure make pvt read), so CI runs it} {
    set p {}
    set lines [kit::read_tsv [file join [dict get [spec::family amp] dir] corners.tsv]]
    foreach row [dict get [spec::block $AMP] rows] {
        set hit [lmap l $lines { expr {[regexp "\\mworst of $row\\M" [dict get $l why]] ? [dict get $l corner] : [continue]} }]
        if {[llength $hit] != 1} { lappend p "$row: worst point named on [llength $hit] lines" }
    }
    set p
} {}

# ---- The rows over the run's corners (the ledger's amp.rows) -----------------------------------------------------
test amp-rows {the block's rows at every corner this run covered: the ledger's amp.rows says met when every figure passes, and not met (with its best figure) when one misses} {
    set res [kit::read_tsv [kit::bpath report results.tsv]]
    set miss {}
    set seen {}
    foreach corner [spec::corner_names $AMP] {
        foreach row [spec::corner_rows $AMP $corner] {
            set l [report::find $res $AMP sch $corner $row]
            if {![llength $l]} { lappend miss "$row $corner: missing"; continue }
            if {[dict get $l verdict] ne "pass"} { lappend miss "$row $corner [dict get $l value]" }
        }
    }
    set st [dict get [ledger::line amp.rows] status]
    ledger::observe amp.rows [expr {[llength $miss] ? "not met" : "met"}] [expr {[llength $miss] ? [join $miss {; }] : "every row passes at every corner that measures it: [join [spec::corner_names $AMP] {, }]"}]
    puts "   amp-rows: [expr {[llength $miss] ? "misses: [join $miss {; }]" : "every row passes at every corner"}]; the ledger's amp.rows says $st"
    expr {([llength $miss] == 0) == ($st eq "met") ? {} : "[llength $miss] misses, the ledger says $st"}
} {}

test amp-mc-make {`make mc` runs the block's Monte Carlo on its schematic (MC_VIEWS' default `last`: its last view) at tt (2 draws here, MC_DRAWS, in a scratch build), and the yield of each Monte Carlo row is printed} {
    set b [scratch amp-mc-make]
    lassign [run_child env -u BLOCKS make -C $::kit::root BUILD=$b BLOCK=$AMP mc MC_DRAWS=2 MC_CORNERS=tt] rc out
    set p {}
    if {$rc} { return "make mc exited $rc: [lrange [split $out \n] end-3 end]" }
    foreach row [dict get $ampspec(mc) rows] { if {![regexp -line "^mc $AMP sch tt +$row +stretch: yield 2/2|^mc $AMP sch tt +$row +stretch: yield \\d/2" $out]} { lappend p "no yield line of $row" } }
    set p
} {}

# `make pvt` on a grid of two points (a copy of spec/ whose grid.tsv holds tt at 27 C and at 125 C, both at 1.8 V): every
# bench runs at both, pvt-ota.tsv and .md name each row's worst point, and the run fails, naming the rows whose worst
# point is tt at 125 C, which the corners table lacks; the same figures against a table that names that point too
# (tt at 27 C is the table's tt, the same point under another name) leave no row unnamed.
test amp-pvt-target {`make pvt` runs the block over its family's grid, writes each row's worst point, and fails naming each row whose worst point the corners table lacks (a grid of two points); a table that names every worst point leaves none} {
    set p {}
    set d [spec_with pvt-two amp/grid.tsv [list "lib\ttt ss ff sf fs tt/hh ss/hh ff/hh sf/hh fs/hh tt/ll ss/ll ff/ll sf/ll fs/ll" "lib\ttt" "temp_c\t-40 27 125" "temp_c\t27 125" "vdd_v\t1.62 1.8 1.98" "vdd_v\t1.8"]]
    set b [scratch amp-pvt-two]
    lassign [run_child env -u BLOCKS make -C $::kit::root SPEC=$d BUILD=$b BLOCK=$AMP pvt] rc out
    if {$rc != 2} { lappend p "exit $rc, not 2: [lrange [split $out \n] end-2 end]" }
    set f [file join $b report pvt-$AMP.tsv]
    if {![file readable $f] || ![file readable [file join $b report pvt-$AMP.md]]} { return [concat $p "no pvt-$AMP.tsv or .md"] }
    set lines [kit::read_tsv $f]
    if {[llength $lines] != 2 * [llength [dict keys $ampspec(limits)]]} { lappend p "[llength $lines] figures" }
    set worst [pvt::worst $lines]
    set hot [lmap row [dict keys $worst] { expr {[lindex [dict get $worst $row] 0] eq "tt_125C_1v8" ? $row : [continue]} }]
    if {![llength $hot]} { lappend p "no row worst at tt_125C_1v8" }
    foreach row $hot { if {![regexp "$row: worst at tt_125C_1v8 \\(\[^)\]*\\), not a corner of the family's corners table" $out]} { lappend p "$row not named" } }
    set table [spec::all_corner_names $AMP]
    if {[llength [pvt::unnamed $AMP $worst $table]] != [llength $hot]} { lappend p "unnamed: [pvt::unnamed $AMP $worst $table]" }
    if {[llength [pvt::unnamed $AMP $worst [concat $table tt_125C_1v8]]]} { lappend p "with the point named: [pvt::unnamed $AMP $worst [concat $table tt_125C_1v8]]" }
    set p
} {}

# ---- spec/families.tsv and a family's tables, refused line by line ------------------------------------------------
# Each case: a copy of spec/ with one edit; spec::load on it must refuse in one line naming the file, line and field.
foreach {name file map want} {
    family-twice     families.tsv    {"amp\tamp\t" "th\tamp\t"}                                    {spec: */families.tsv:*: field family: family `th` given twice}
    dir-missing      families.tsv    {"amp\tamp\t" "amp\tamplifiers\t"}                           {spec: */families.tsv:*: field dir: no folder spec/amplifiers}
    first-not-spec   families.tsv    {"th\t.\t" "th\tth\t"}                                        {spec: */families.tsv:*: field dir: the first family's tables are spec/'s own: its dir is `.`, not `th`}
    ideal-missing    families.tsv    {"amp_ideal.spice" "amp_nothing.spice"}                      {spec: */families.tsv:*: field ideal: no benches/amp_nothing.spice}
    need-missing     amp/conditions.tsv {"noise_f\t1e6" "noise_fx\t1e6"}                          {spec: */amp/conditions.tsv: field name: no condition `noise_f`}
    short-unknown    families.tsv    {"\tvdd vcm fs track_when tone_vpp tone_frac ripple_vpp\ttt ss ff\t" "\tvdd vcm fs track_when tone_vpp tone_frac ripple_vpp\ttt ss xx\t"} {spec: */families.tsv: field short: family th: `xx` is not a corner of */corners.tsv}
    row-twice        amp/rows.tsv    {"vterm\tmax" "idd\tmax"}                                     {spec: */amp/rows.tsv:*: field row: row `idd` given twice (family th has it: a row's name is the kit's)}
    pins-other       amp/blocks.tsv  {"\tVDD VSS INP INN OUT IBIAS\t" "\tVDD VSS INP INN OUT\t"}   {spec: */amp/blocks.tsv:*: field pins: `VDD VSS INP INN OUT` is not the pin order `VDD VSS INP INN OUT IBIAS`}
    row-of-other     amp/blocks.tsv  {",vterm\t" ",vterm,idd\t"}                                   {spec: */amp/blocks.tsv:*: field rows: row `idd` is a row of family th, not of amp}
    grid-axis        amp/grid.tsv    {"temp_c\t" "temp\t"}                                         {spec: */amp/grid.tsv:*: field axis: `temp` is none of lib, temp_c, vdd_v}
    grid-lib         amp/grid.tsv    {"tt ss ff sf fs tt/hh" "tt ss ff sf fs tt/hh/x"}             {spec: */amp/grid.tsv:*: field lib: corner tt/hh/x names no library section (a section, or FET/RC)}
    corner-lib       amp/corners.tsv {"sf\tsf\tsf_mm" "sf\t\tsf_mm"}                               {spec: */amp/corners.tsv:*: field lib: corner sf names no library section (a section, or FET/RC)}
    corner-rows      amp/corners.tsv {"\t1.62\tgain,offset\t" "\t1.62\tgain,offsets\t"}                {spec: */amp/corners.tsv:*: field rows: corner fs_125C_1v62: `offsets` is not a row of */amp/rows.tsv}
    ideal-field      amp/blocks.tsv  {"\t1e6\t20.6e6" "\t1e6\tfast"}                                 {spec: */amp/blocks.tsv:*: field ideal_ugf: `fast` is not a number}
} {
    lappend amp_refused spec-family-$name
    test spec-family-$name "spec/ with $name ([string map {\t { }} [lindex $map 1]] in $file) is refused in one line naming the file, line and field" -body {
        set d [spec_with family-$name $file $map]
        set msg [failure { spec::load $d }]
        spec::load
        list [string match $want $msg] $msg
    } -result {1 *} -match glob
}
test spec-family-refused "every refusal case of spec/families.tsv and the family tables ran and was refused as it must be ([llength $amp_refused] cases)" {
    lmap t $amp_refused { expr {[dict exists $::ledger::outcomes $t] && [dict get $::ledger::outcomes $t] eq "passed" ? [continue] : "$t did not pass"} }
} {}

# ---- The datasheet's worst corner, both ways ----------------------------------------------------------------------
test amp-ds-worst-order {the datasheet's worst corner of a row (datasheet/amp.tcl) is the lowest figure of a min row and the highest of a max row, on unequal inputs in both orders (a min for max swap fails it)} {
    ds::form $AMP
    set out {}
    set mk {{c row v} { dict create block ota view sch corner $c row $row value $v unit x note - limit - verdict pass }}
    foreach order {0 1} {
        set lines [list [apply $mk tt gain 71] [apply $mk ss gain 75] [apply $mk tt isupply 3e-5] [apply $mk ss isupply 3.9e-5]]
        if {$order} { set lines [lreverse $lines] }
        lappend out [ds::family::amp::worst $lines $AMP sch gain] [ds::family::amp::worst $lines $AMP sch isupply]
    }
    set out
} {{tt 71} {ss 3.9e-5} {tt 71} {ss 3.9e-5}}

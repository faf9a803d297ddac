# bench.tcl: writes the ngspice decks of a block's benches and reads their results back.
# A bench is its files: benches/NAME.cir (the deck, with @KEY@ fields) and benches/NAME.tcl (what it
# fills in and what it measures, procs `deck` and `parse` in namespace ::benches::NAME). Which bench
# measures a row, and which second bench numpy reads it again from, are the `bench` and `route2`
# columns of spec/rows.tsv: a bench is added by adding its two files and naming it there.
# One run = one folder:
#   build/runs/<block>/<view>/<corner>/<bench>/  deck.cir .spiceinit meta.tsv ngspice.log out.raw result.tsv
#   and inputs.tsv, inputs.sha256 (what the run depends on, bench::inputs), time.tsv (wall time, exit, hash)
# A folder whose finished run has the same inputs is reused, not rerun (bench::finished, cmd_sim).
# The view `ideal` is the ideal reference (benches/th_ideal.spice) at the nominal corner `nom`.

namespace eval bench {
    variable form short
    # Settings that are counts: whole numbers.
    variable counts {fft_points settle_periods harmonics snr_harmonics ac_ppd snr_points noise_ppd noise_seed vramp_periods tran2_points}
    # Bench knobs: a planted fault of a bench (tests set them, e.g. snr.noise_scale 2). Empty in use.
    variable knobs {}
    # J/K, for kT/C (SI 2019, exact).
    variable boltzmann 1.380649e-23
}
namespace eval benches {}

# Bench settings (benches/settings.tsv), read and checked once: every value a positive number, and
# the counts whole numbers. A refusal names file, line and field, as the spec's do.
proc bench::setting {name} {
    variable settings
    variable form
    if {![info exists settings]} {
        set f [expr {[info exists ::bench::settings_file] ? $::bench::settings_file : [kit::path benches settings.tsv]}]
        set settings {}
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set k [dict get $x name]
            if {[dict exists $settings $k]} { spec::refuse $f $n name "setting `$k` given twice" }
            foreach fm {short long} {
                set v [dict get $x $fm]
                if {![string is double -strict $v] || $v <= 0} { spec::refuse $f $n $fm "$k `$v` is not a positive number" }
                if {$k in $::bench::counts && ![string is integer -strict $v]} {
                    spec::refuse $f $n $fm "$k `$v` is not a whole number[expr {$k in {fft_points snr_points} ? { (non-integer FFT size)} : {}}]"
                }
            }
            dict set settings $k $x
        }
    }
    if {$form ni {short long}} { kit::die "bench: FORM `$form` is neither short nor long" }
    if {![dict exists $settings $name]} { kit::die "bench: no setting `$name` in benches/settings.tsv" }
    dict get $settings $name $form
}

proc bench::has_setting {name} {
    bench::setting reltol
    dict exists $::bench::settings $name
}
proc bench::setting_names {pattern} {
    bench::setting reltol
    lsort [lmap k [dict keys $::bench::settings] { expr {[string match $pattern $k] ? $k : [continue]} }]
}
proc bench::setting_why {name} {
    bench::setting $name
    dict get $::bench::settings $name why
}

# A bench knob (planted faults only): its value, or the default.
proc bench::knob {name default} {
    variable knobs
    expr {[dict exists $knobs $name] ? [dict get $knobs $name] : $default}
}

# Load benches/NAME.tcl once; it must define `deck` and `parse` in ::benches::NAME.
proc bench::load {be} {
    if {[namespace exists ::benches::$be]} return
    foreach ext {cir tcl} {
        if {![file readable [kit::path benches $be.$ext]]} { kit::die "bench: no benches/$be.$ext for bench `$be`" }
    }
    namespace eval ::benches::$be [list source [kit::path benches $be.tcl]]
    foreach p {deck parse} {
        if {[info commands ::benches::${be}::$p] eq ""} { kit::die "bench: benches/$be.tcl defines no `$p`" }
    }
}

# The benches a block needs for its rows: each row's bench, then its second route (a bench numpy reads).
proc bench::for_rows {rows} {
    set out {}
    foreach r $rows {
        set x [spec::row $r]
        foreach be [list [dict get $x bench] [dict get $x route2]] {
            if {$be in {layout -} || $be in $out} continue
            lappend out $be
        }
    }
    return $out
}

# Every run of a block: each view it has at each corner, plus the ideal reference once.
proc bench::plan {block} {
    set b [spec::built $block]
    set benches [bench::for_rows [dict get $b rows]]
    set runs {}
    foreach view [spec::block_views $block] {
        foreach corner [spec::corner_names $block] {
            # A corner that measures some rows only (spec::corner_rows) runs their benches only.
            foreach be [bench::for_rows [spec::corner_rows $block $corner]] { lappend runs [list $block $view $corner $be] }
        }
    }
    # The element views (a family's elements.tsv): each part of the block alone in the ideal, at every corner.
    foreach view [spec::element_views $block] {
        foreach corner [spec::corner_names $block] {
            foreach be [bench::for_rows [spec::corner_rows $block $corner]] { lappend runs [list $block $view $corner $be] }
        }
    }
    foreach be $benches { lappend runs [list $block ideal nom $be] }
    return $runs
}

proc bench::dir {block view corner be} { kit::bpath runs $block $view $corner $be }

# Timing of a clocked record of N periods after the settling ones; sample n at mid-hold of period n.
proc bench::timing {{N {}}} {
    set fs [spec::cond fs]
    set T [expr {1.0 / $fs}]
    if {$N eq ""} { set N [bench::setting fft_points] }
    set S [bench::setting settle_periods]
    set t0 [expr {$S * $T}]
    set t1 [expr {($S + $N) * $T}]
    # Track while CLK is high: CLK high in the first half of the period, hold in the second.
    if {[spec::cond track_when] ne "high"} { kit::die "bench: only track_when=high is drawn" }
    set samples {}
    for {set n 0} {$n < $N} {incr n} { lappend samples [expr {($S + $n + 0.75) * $T}] }
    return [dict create T $T N $N S $S t0 $t0 t1 $t1 samples $samples]
}

# A clocked record of a block whose CLK is high in the first half of each period and whose output is read at the end
# of the low half (the SC integrators: phi1 high, phi2 low, the held output at the end of phi2): N periods after S
# settling ones (S: settle_periods). `out`: the instants of the held outputs, the end of each period (CLK rising);
# `in`: the input's sampling instants, the end of each high half (CLK falling, where phi1 ends). Also the clock's
# source: high from t = 0 (the operating point is found in the first phase), falling at T/2, a period T.
proc bench::two_phase {block N {S {}}} {
    set T [expr {1.0 / [spec::cond fs $block]}]
    if {$S eq ""} { set S [bench::setting settle_periods] }
    set edge [bench::setting clk_edge]
    set out {}
    set in {}
    for {set n 0} {$n < $N} {incr n} {
        lappend out [expr {($S + $n + 1) * $T}]
        lappend in [expr {($S + $n + 0.5) * $T}]
    }
    set vdd [spec::cond vdd $block]
    dict create T $T N $N S $S t0 [expr {$S * $T}] t1 [expr {($S + $N) * $T}] out $out in $in \
        clk "pulse($vdd 0 [expr {$T / 2.0}] $edge $edge [expr {$T / 2.0 - $edge}] $T)"
}

# The coherent tone of an N-sample record of a block's family (its fs and tone_frac): {k fin}.
proc bench::tone_of {block N {H {}}} {
    if {$H eq ""} { set H [bench::setting harmonics] }
    fft::tone [spec::cond fs $block] $N [spec::cond tone_frac $block] $H
}

# The clock fields of a deck: CLK high (track) for the first half of each period.
proc bench::clock_map {vdd} {
    set T [expr {1.0 / [spec::cond fs]}]
    set edge [bench::setting clk_edge]
    list @EDGE@ $edge @THIGH@ [expr {$T / 2.0 - $edge}] @PERIOD@ $T
}

# The coherent tone of an N-sample record: {k fin amplitude}.
proc bench::tone {N {H {}}} {
    if {$H eq ""} { set H [bench::setting harmonics] }
    lassign [fft::tone [spec::cond fs] $N [spec::cond tone_frac] $H] k fin
    list $k $fin [expr {[spec::cond tone_vpp] / 2.0}]
}

# `meas` lines reading NODE at each instant, named PREFIX0.. .
proc bench::sample_lines {times node prefix} {
    set i 0
    join [lmap t $times { set l "meas tran $prefix$i find v($node) at=$t"; incr i; set l }] \n
}

# `meas` lines of the gate-source voltage over the settled part of each track phase (vgs_from..vgs_to
# of the period, CLK high in 0..0.5), periods S..S+N-1: the max and min in each, gmax<n> and gmin<n>.
proc bench::vgs_lines {ctx S N} {
    set g [dict get $ctx gate]
    if {$g eq "-"} { return "* no gate probe for this block" }
    set T [expr {1.0 / [spec::cond fs]}]
    set a [bench::setting vgs_from]
    set b [bench::setting vgs_to]
    if {!($a > 0 && $a < $b && $b < 0.5)} { kit::die "bench: vgs window $a..$b of a period is not inside the track phase 0..0.5" }
    set lines [list "let vg = v(xdut.$g) - v(vin)"]
    for {set n 0} {$n < $N} {incr n} {
        set from [expr {($S + $n + $a) * $T}]
        set to [expr {($S + $n + $b) * $T}]
        lappend lines "meas tran gmax$n max vg from=$from to=$to" "meas tran gmin$n min vg from=$from to=$to"
    }
    join $lines \n
}

# The gate the benches probe, v(xdut.<gate>) (spec/blocks.tsv `gate`, a user's block's XU.<node>), found in the
# circuit of each view's netlist: it must be the gate net of the switch, the MOS device between the block's VIN
# and VOUT pins (netlist::switch_gate, through the hierarchy). An extracted net takes its name from a layout
# label, and LVS does not compare internal labels: a label on another net would have the vgs row, the stress
# row's names and the .ac/.noise hold read that net. Refused before any run, in one line naming the gate, the
# net it names and the devices on it, and the switch with its gate net. The ideal reference keeps its own gate
# (benches/th_ideal.spice) and is not looked at; a block with no gate (`-`) neither. Returns {view gate ...}.
proc bench::gate_check {block views} {
    set g [dict get [spec::block $block] gate]
    set table [expr {[user::is $block] ? "spec/user_blocks.tsv" : "spec/blocks.tsv"}]
    set out {}
    if {$g eq "-"} { return $out }
    if {![llength $views]} { set views [spec::block_views $block] }
    set nets [stress::nets $block]
    foreach view $views {
        if {$view eq "ideal"} continue
        set file [spec::netlist $block $view]
        set where "gate $block $view ([kit::rel $file])"
        if {[catch {kit::raising {
            set defs [netlist::read $file]
            set sw [netlist::switch_gate $defs $block $nets]
        }} msg]} { kit::die "$where: [regsub {^netlist: } $msg {}]" }
        set probe xdut.$g
        set gate [dict get $sw gate]
        if {![string equal -nocase $gate $probe]} {
            set on [lmap t [netlist::on_net $defs $block $nets $probe] { expr {$t eq "..." ? $t : "[string range [lindex $t 0] 5 end] [lindex $t 1]"} }]
            set devs [join [lmap d [dict get $sw devices] { string range [lindex $d 0] 5 end }] ", "]
            set at [expr {[string match -nocase xdut.* $gate] ? "net [string range $gate 5 end] (v($gate))" : "the pin [stress::net_name $gate $block]"}]
            kit::die "$where: the gate `$g` ($table) names net $g, probed as v($probe), [expr {[llength $on] ? "on [join $on {, }]" : "on no device"}];\
                the switch between VIN and VOUT is $devs ([lindex [dict get $sw devices] 0 1]), its gate on $at"
        }
        lappend out $view $gate
    }
    return $out
}

# Peak-to-peak of the gate-source voltage over all windows of a run's log (see vgs_lines).
proc bench::vgs_pp {meas N log} {
    set hi -1e9; set lo 1e9
    for {set n 0} {$n < $N} {incr n} {
        foreach k [list gmax$n gmin$n] { if {![dict exists $meas $k]} { kit::die "bench: $k missing from $log" } }
        set hi [expr {max($hi, [dict get $meas gmax$n])}]
        set lo [expr {min($lo, [dict get $meas gmin$n])}]
    }
    expr {$hi - $lo}
}

# A block whose gate floats at DC (a bootstrapped switch) has no operating point in track: .ac and
# .noise need the gate held by a bench-side source. Netlist lines: a source from the gate to VIN
# behind a resistor that is open (1e15 ohm) until the deck closes it (1 milliohm) with `alterparam`.
# INSTS: {instance its-input-net ...} of the deck (XDUT on vin by default).
proc bench::hold_lines {ctx {insts {xdut vin}}} {
    if {[dict get $ctx hold] ne "yes"} { return "* the gate is driven at DC by the block itself: no bench-side hold" }
    set g [dict get $ctx gate]
    set lines [list "* bench-side hold of the bootstrapped gate for .ac/.noise (open during the transients)"]
    foreach {i in} $insts {
        lappend lines "Rhold_$i $i.$g nhold_$i {hold_r}" "Vhold_$i nhold_$i $in dc {hold_v}"
    }
    join $lines \n
}

# Control lines that put the block in track at DC: for a held gate, a short clocked transient first
# reads the tracking gate-source voltage at the end of a track phase (vgs_track), and the hold is set
# to it; then CLK is held high. The deck must declare `.param hold_r hold_v clk_lo` and use them.
proc bench::track_lines {ctx} {
    set vdd [dict get $ctx vdd]
    set lines {}
    if {[dict get $ctx hold] eq "yes"} {
        set T [expr {1.0 / [spec::cond fs]}]
        set P [bench::setting hold_periods]
        set at [expr {($P - 1 + 0.45) * $T}]
        lappend lines "* the tracking gate-source voltage, read from $P clocked periods at Vcm" \
            "tran [expr {$T / 1000.0}] [expr {($P - 0.5) * $T}] 0 [bench::setting maxstep]" \
            "let vg = v(xdut.[dict get $ctx gate]) - v(vin)" \
            "meas tran vgs_track find vg at=$at" \
            "alterparam hold_v = \$&vgs_track" "alterparam hold_r = 1e-3"
    }
    lappend lines "alterparam clk_lo = $vdd" "reset"
    join $lines \n
}

# N white Gaussian draws of unit variance from SEED: Tcl's own generator (srand/rand, the same on
# every machine) through Box-Muller. The kit's noise source, repeatable by its seed.
proc bench::gauss_draws {seed n} {
    expr {srand($seed)}
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$r * cos(2 * 3.14159265358979 * $u2)}] [expr {$r * sin(2 * 3.14159265358979 * $u2)}]
    }
    lrange $out 0 [expr {$n - 1}]
}

# The ideal reference of a block's family (spec/families.tsv `ideal`, a file of benches/), its fields filled from
# the block's row: each `@IDEAL_<FIELD>@` from its `ideal_<field>`, `@VT@` half the family's VDD (a clock's
# threshold). Its subcircuit is named as its file.
proc bench::ideal_netlist {block} {
    set tpl [dict get [spec::family [spec::family_of $block]] ideal]
    set f [kit::bpath runs $block ideal $tpl]
    kit::spit_changed $f [bench::ideal_filled $block]
    return $f
}
# The text of the ideal reference of a block's family with its fields filled from the block's row (above).
proc bench::ideal_filled {block} {
    set b [spec::block $block]
    set tpl [dict get [spec::family [spec::family_of $block]] ideal]
    set map [list @VT@ [expr {[spec::cond vdd $block] / 2.0}]]
    dict for {k v} $b { if {[string match ideal_* $k]} { lappend map @[string toupper $k]@ $v } }
    set text [string map $map [bench::ideal_text $tpl]]
    if {[regexp {@[A-Z0-9_]+@} $text tok]} { kit::die "bench: benches/$tpl keeps an unfilled $tok (no such ideal_ column for $block)" }
    return $text
}
# An ideal file of benches/ as text, each `.include NAME` of another file of benches/ put in its place (the SC
# integrators' ideal reference takes the amplifiers' ideal amplifier so), before any field is filled.
proc bench::ideal_text {tpl} {
    set out {}
    foreach l [split [kit::slurp [kit::path benches $tpl]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([A-Za-z0-9_.]+)"?\s*$} $l -> inc]} {
            if {![file readable [kit::path benches $inc]]} { kit::die "bench: benches/$tpl includes benches/$inc, which is not there" }
            lappend out "* benches/$inc, put in place by the kit:" [string trimright [kit::slurp [kit::path benches $inc]] \n]
            continue
        }
        lappend out $l
    }
    join $out \n
}

# The netlist of an element view of a block (spec/<family>/elements.tsv): the block's own subcircuit with every
# part but ELEMENT's replaced by its ideal subcircuit of the family's ideal file (filled as the ideal reference is);
# the block's schematic file and the files it includes give the real part, the ideal file the others. Written in
# the runs' folder of the view, each relative .include of the schematic made absolute. The subcircuit keeps the
# block's name and pins.
proc bench::element_netlist {block view} {
    set el [spec::element_of $block $view]
    if {$el eq ""} { kit::die "bench: `$view` is no element view of $block" }
    set sch [spec::netlist $block sch]
    if {![file readable $sch]} { kit::die "bench: no schematic of $block at $sch" }
    set out [list "* $view: the element view of $block: [dict get $el what] ([dict get $el instance]) real, every other part ideal" \
        "* (spec/[file tail [dict get [spec::family [spec::family_of $block]] dir]]/elements.tsv; the ideal parts below, then the block's subcircuit)" [bench::ideal_filled $block]]
    set inside 0
    set swapped {}
    foreach l [split [kit::slurp $sch] \n] {
        if {[regexp -nocase {^\s*\.(include|inc)\s+("[^"]*"|\S+)} $l -> key p]} {
            set p [string trim $p {"'}]
            if {[file pathtype $p] ne "absolute"} { set p [file join [file dirname [file normalize $sch]] $p] }
            lappend out ".include \"$p\""
            continue
        }
        if {[regexp -nocase "^\\s*\\.subckt\\s+$block\\s" $l]} { set inside 1 }
        if {$inside && [regexp -nocase {^\s*\.ends} $l]} { set inside 0 }
        if {$inside && [regexp {^\s*(X\S+)\s} $l -> inst]} {
            foreach e [spec::elements_of $block] {
                if {![string equal -nocase $inst [dict get $e instance]] || [dict get $e element] eq [dict get $el element]} continue
                set w [regexp -all -inline {\S+} $l]
                set l [join [lreplace $w end end [dict get $e ideal]]]
                lappend swapped [dict get $e element]
            }
        }
        lappend out $l
    }
    set want [lmap e [spec::elements_of $block] { expr {[dict get $e element] eq [dict get $el element] ? [continue] : [dict get $e element]} }]
    if {[lsort $swapped] ne [lsort $want]} {
        kit::die "bench: [kit::rel $sch]: subcircuit $block has not each element's instance once ([join [lmap e [spec::elements_of $block] { dict get $e instance }] {, }]): swapped [join $swapped {, }]"
    }
    set f [kit::bpath runs $block $view $block.$view.spice]
    kit::spit_changed $f "[join $out \n]\n"
    return $f
}

# The sampling capacitance of a run's netlist, read from the netlist itself (kit/netlist.tcl: the MiM
# units and C elements with a terminal on VOUT once the block is flattened as XDUT on the bench's nets),
# and kT/C at the run's temperature: the noise a sampler in equilibrium holds on each sample. Returns
# netlist::cap_on's dict with temp_k (K) and ktc (V rms).
# What a noise bench records of its kT/C in meta.tsv (the report and the checker read it): C on VOUT, how it
# was read, the temperature and kT/C, from a bench::ktc result.
proc bench::ktc_meta {c} {
    dict create c_vout [dict get $c c] c_how [dict get $c how] temp_k [dict get $c temp_k] ktc [dict get $c ktc]
}

proc bench::ktc {ctx} {
    set c [netlist::cap_on [dict get $ctx netlist] [dict get $ctx subckt] $::stress::bench_nets vout [expr {[dict exists $ctx lib] ? [dict get $ctx lib] : ""}]]
    if {[dict get $c c] <= 0} { kit::die "bench: no capacitance on VOUT in [dict get $ctx netlist] (subcircuit [dict get $ctx subckt])" }
    dict set c temp_k [expr {[dict get $ctx temp] + 273.15}]
    dict set c ktc [expr {sqrt($::bench::boltzmann * [dict get $c temp_k] / [dict get $c c])}]
    return $c
}

# The fields of a noise record (benches snr and noise_fit): the coherent tone of snr_points held
# samples, the kit's Gaussian draws (unit rms, seed noise_seed) as a PWL, one every half period on the
# clock's edges so each hold starts just after a fresh draw, the .noise sweep, the transient, and the
# held samples of XDUT (s) and of its noiseless twin XQ (q). Returns {map meta}.
proc bench::noise_record {ctx} {
    set N [bench::setting snr_points]
    set tm [bench::timing $N]
    set T [dict get $tm T]
    lassign [bench::tone $N [bench::setting snr_harmonics]] k fin amp
    set tstop [expr {[dict get $tm t1] + $T / 2.0}]
    set draws [bench::gauss_draws [bench::setting noise_seed] [expr {int(ceil($tstop / ($T / 2.0))) + 1}]]
    set pwl {}
    set i 0
    foreach g $draws { lappend pwl [format "%.9g %.6f" [expr {$i * $T / 2.0}] $g]; incr i }
    set map [list @AMP@ $amp @FIN@ $fin @DRAWS@ [join $pwl "\n+ "] \
        @NPPD@ [bench::setting noise_ppd] @FSTART@ [bench::setting ac_fstart] @NSTOP@ [bench::setting noise_fstop] \
        @TSTEP@ [expr {$T / 1000.0}] @TSTOP@ $tstop \
        @SAMPLES@ [bench::sample_lines [dict get $tm samples] vout s] \
        @QSAMPLES@ [bench::sample_lines [dict get $tm samples] voutq q] @HOLD@ [bench::hold_lines $ctx {xdut vin xq vsig}]]
    list $map [dict create N $N k $k fin $fin amp $amp]
}

# The window of a noise bench (benches/noise_tol.tsv): {below above row why}: how far (dB) the held noise may
# sit from what bench BE sized its source to, on BLOCK in VIEW, and the row it comes from (`BE BLOCK` or `BE *`).
# A block takes its own row, else the bench's `*` row; the ideal reference (view `ideal`, the kit's ideal switch
# and capacitor beside every block) takes the `*` row.
proc bench::noise_window {be block view} {
    set tol [bench::noise_tol]
    foreach k [list [list $be [expr {$view eq "ideal" ? "*" : $block}]] [list $be *]] {
        if {[dict exists $tol $k]} { return [dict get $tol $k] }
    }
    kit::die "bench: no row of bench `$be` in [kit::rel [bench::noise_tol_path]]"
}

# The table itself, read and checked once (spec::load reads it, so a bad table stops a run before any stage; a
# test may point ::bench::noise_tol_file at a copy and unset ::bench::noise_tol): below and above numbers, below
# under above, no pair twice, each bench with its `*` row. A refusal names file, line and field, as the spec's do.
proc bench::noise_tol {} {
    variable noise_tol
    if {[info exists noise_tol]} { return $noise_tol }
    set f [bench::noise_tol_path]
    set tol {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set k [list [dict get $x bench] [dict get $x block]]
        if {[dict exists $tol $k]} { spec::refuse $f $n block "bench `[lindex $k 0]` on block `[lindex $k 1]` given twice" }
        foreach side {below above} { spec::number $f $n $side $x }
        if {[dict get $x below] >= [dict get $x above]} {
            spec::refuse $f $n above "`[dict get $x above]` is not above `below` ([dict get $x below])"
        }
        dict set tol $k [list [dict get $x below] [dict get $x above] [join $k] [dict get $x why]]
    }
    foreach be [lsort -unique [lmap k [dict keys $tol] { lindex $k 0 }]] {
        if {![dict exists $tol [list $be *]]} { spec::refuse $f - block "bench `$be` has no `*` row, the window of a block it does not name" }
    }
    set noise_tol $tol
}
proc bench::noise_tol_path {} {
    expr {[info exists ::bench::noise_tol_file] ? $::bench::noise_tol_file : [kit::path benches noise_tol.tsv]}
}

# The held samples of a noise record's run (s and q, see noise_record) and the noise alone: the rms
# about its mean of XDUT's held samples minus the noiseless twin's, which takes the tone and the
# block's distortion out. Returns {x q rms}.
proc bench::held_noise {meas N log} {
    set x [bench::samples $meas s $N $log]
    set q [bench::samples $meas q $N $log]
    set d [lmap u $x v $q { expr {$u - $v} }]
    set mean [expr {[tcl::mathop::+ {*}$d] / double($N)}]
    list $x $q [expr {sqrt([tcl::mathop::+ {*}[lmap u $d { expr {($u - $mean) ** 2} }]] / double($N - 1))}]
}

# The .noise integral a run's log printed under NAME (V rms), or a refusal naming the log.
proc bench::noise_total {meas name log} {
    if {![dict exists $meas $name]} { kit::die "bench: no .noise total ($name) in $log" }
    dict get $meas $name
}

# Write the deck of one run; return its folder. The folder is cleared first (bench::put).
proc bench::write {block view corner be} { bench::put [bench::prepare $block $view $corner $be] }

# The files of one run, made in memory and nothing written in its folder: a dict of dir, files
# (name -> text: deck.cir, .spiceinit, meta.tsv), inputs (the manifest of everything the run depends on,
# bench::inputs) and hash (its sha256). The caller decides from it whether the folder's finished run
# still holds (bench::finished) before anything is deleted.
# TEMPLATE: another deck for the same fields (a bench's Monte Carlo form, kit/mc.tcl), else benches/BE.cir.
proc bench::prepare {block view corner be {template {}}} {
    bench::load $be
    set dir [bench::dir $block $view $corner $be]
    set b [spec::block $block]
    set fam [spec::family_of $block]
    if {$view eq "ideal"} {
        set netlist [bench::ideal_netlist $block]
        set subckt [file rootname [dict get [spec::family $fam] ideal]]
        set libline "* ideal reference: no device models"
        set lib {}
        set temp 27
        set vdd [spec::cond vdd $block]
        # The ideal's gate is a behavioural node at VIN + VDD in track; it never floats.
        set gate [expr {[dict get $b gate] eq "-" ? "-" : "G"}]
        set hold no
    } else {
        if {$view in [spec::element_views $block]} {
            set netlist [bench::element_netlist $block $view]
        } else {
            set netlist [spec::netlist $block $view]
        }
        if {![file readable $netlist]} { kit::die "bench: no $view netlist of $block at $netlist (run make [expr {$view eq {pex} ? {pex} : {gds}}])" }
        set subckt $block
        set c [spec::corner $corner $block]
        set lib [dict get $c lib]
        # The .lib line is filled in once the deck is written: its library is the mirror of the fets the deck names.
        set libline @MODELS@
        set temp [dict get $c temp_c]
        set vdd [dict get $c vdd_v]
        set gate [dict get $b gate]
        set hold [dict get $b hold]
    }
    set vcm [spec::cond vcm $block]
    set nets [stress::nets $block]
    set ctx [dict create block $block family $fam view $view corner $corner lib $lib bench $be dir $dir netlist $netlist subckt $subckt \
        vdd $vdd vcm $vcm temp $temp gate $gate hold $hold rows [join [dict get $b rows] ,] nets $nets]
    set map [list @LIBLINE@ $libline @NETLIST@ $netlist @SUBCKT@ $subckt @TEMP@ $temp @VDD@ $vdd @VCM@ $vcm @NETS@ [join $nets] \
        @RELTOL@ [bench::setting reltol] @MAXSTEP@ [bench::setting maxstep] {*}[bench::clock_map $vdd] \
        @HOLD@ [bench::hold_lines $ctx] @TRACK@ [bench::track_lines $ctx]]
    set meta [dict create block $block view $view corner $corner bench $be netlist $netlist vdd $vdd vcm $vcm temp $temp gate $gate hold $hold rows [join [dict get $b rows] ,]]
    lassign [::benches::${be}::deck $ctx] more moremeta
    # The bench's own fields come last, so a bench may set one of the common ones its own way.
    foreach {k v} $more { set i [lsearch -exact $map $k]; if {$i >= 0 && $i % 2 == 0} { lset map [expr {$i + 1}] $v } else { lappend map $k $v } }
    set meta [dict merge $meta $moremeta]
    if {$template eq ""} { set template [kit::path benches $be.cir] }
    set deck [string map $map [kit::slurp $template]]
    if {$libline eq "@MODELS@"} {
        # The model library: the PDK's, with the fets of the netlist and of the deck itself (pdk::models_for).
        lassign [pdk::lib_of $lib [pdk::models_for [list $netlist] [list [string map {@MODELS@ {}} $deck]] $dir]] libfile section
        set deck [string map [list @MODELS@ ".lib \"$libfile\" $section"] $deck]
    }
    if {[regexp {@[A-Z0-9_]+@} $deck tok]} { kit::die "bench: [file tail $template] keeps an unfilled $tok" }
    set mtext "# key\tvalue\n"
    dict for {k v} $meta { append mtext "$k\t$v\n" }
    # hsa must be set before the deck is parsed (TOOL-FACTS); one thread a run.
    set files [dict create deck.cir $deck .spiceinit "set ngbehavior=hsa\nset num_threads=1\n" meta.tsv $mtext]
    set inputs [bench::inputs $dir $files]
    dict create dir $dir files $files inputs $inputs hash [bench::sha256 $inputs]
}

# Write a prepared run (bench::prepare) into its folder, cleared first: every file of an earlier run goes
# but time.tsv, the last run's wall time, which the pool orders its queue by. Beside the deck:
# inputs.tsv (the manifest) and inputs.sha256 (its hash), which the pool copies into time.tsv when the
# run ends. Returns the folder.
proc bench::put {prep} {
    set dir [dict get $prep dir]
    if {[file isdirectory $dir]} {
        foreach f [glob -nocomplain -directory $dir -tails * .*] {
            if {$f ni {. .. time.tsv}} { file delete -force [file join $dir $f] }
        }
    } else {
        file delete -force $dir
    }
    file mkdir $dir
    dict for {name text} [dict get $prep files] { kit::spit [file join $dir $name] $text }
    kit::spit [file join $dir inputs.tsv] [dict get $prep inputs]
    kit::spit [file join $dir inputs.sha256] "[dict get $prep hash]\n"
    return $dir
}

# Everything a run depends on, one line each, as text: the hash of each file the kit writes into the
# folder (the deck as written, with every setting, knob, corner and path filled in; .spiceinit; meta.tsv,
# what parse reads beside the log); the content hash of every file the deck includes and of every file
# those include, recursively; for each model library (.lib) its path, section, size and mtime (the PDK
# is installed, not edited: its size and mtime stand for its text), and for a mirror of it (pdk::models_for)
# the content hash of the mirror's models_fet.spice, the one file of it the kit writes; and the ngspice binary's path, size
# and mtime. The working folder is the run's own, so a relative path is resolved from the including
# file's folder, as ngspice does.
proc bench::inputs {dir files} {
    set lines [list "# what\tname\tsha256 or size mtime"]
    dict for {name text} $files { lappend lines "file\t$name\t[bench::sha256 $text]" }
    set seen {}
    set todo [list [list $dir [dict get $files deck.cir]]]
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item from text
        foreach ref [bench::refs $text] {
            lassign $ref kind path section
            if {[file pathtype $path] ne "absolute"} { set path [file join $from $path] }
            set path [file normalize $path]
            if {[dict exists $seen [list $kind $path $section]]} continue
            dict set seen [list $kind $path $section] 1
            if {![file readable $path]} { lappend lines "$kind\t$path\tmissing"; continue }
            if {$kind eq "lib"} {
                lappend lines "lib\t$path $section\t[file size $path] [file mtime $path]"
                # A mirror of the PDK's library (pdk::models_for), or a library composed beside one: its
                # models_fet.spice is the kit's own text, hashed as an include is.
                foreach mf [list [file join [file dirname $path] continuous models_fet.spice] [file join [file dirname $path] combined continuous models_fet.spice]] {
                    if {[string match [file normalize [kit::bpath models]]/fets-* $mf] && ![catch {file type $mf} t] && $t eq "file"
                        && ![dict exists $seen [list models $mf {}]]} {
                        dict set seen [list models $mf {}] 1
                        lappend lines "models\t$mf\t[bench::sha256 [kit::slurp $mf] 1]"
                    }
                }
            } else {
                set t [kit::slurp $path]
                lappend lines "include\t$path\t[bench::sha256 $t 1]"
                lappend todo [list [file dirname $path] $t]
            }
        }
    }
    set ng [auto_execok ngspice]
    if {$ng ne "" && [file exists [lindex $ng 0]]} {
        set ng [file normalize [lindex $ng 0]]
        lappend lines "tool\tngspice $ng\t[file size $ng] [file mtime $ng]"
    } else {
        lappend lines "tool\tngspice\tmissing"
    }
    return "[join $lines \n]\n"
}

# The files a SPICE text reads: {include PATH} for each .include/.inc, {lib PATH SECTION} for each .lib
# (a .lib with no section reads its file whole, as an include does).
proc bench::refs {text} {
    set out {}
    foreach l [split $text \n] {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)\s*(\S*)} $l -> key path section]} continue
        set path [string trim $path {"'}]
        if {[string tolower $key] eq "lib" && $section ne ""} {
            lappend out [list lib $path $section]
        } else {
            lappend out [list include $path {}]
        }
    }
    return $out
}

# sha256 of a text, hex: coreutils' sha256sum (about 3 ms a deck), else tcllib's sha256 (the same digest, 2 ms
# a kB: 1.6 s for th_boot's 42 decks). With MEMO, the text's hash is remembered for the process: a netlist
# that many runs include is read for each but hashed once.
proc bench::sha256 {text {memo 0}} {
    variable sha_memo
    variable sha_tool
    if {![info exists sha_memo]} {
        set sha_memo {}
        set sha_tool [expr {[auto_execok sha256sum] ne "" ? "sha256sum" : ""}]
        if {$sha_tool eq ""} { package require sha256 }
    }
    if {$memo && [dict exists $sha_memo $text]} { return [dict get $sha_memo $text] }
    set bytes [encoding convertto utf-8 $text]
    if {$sha_tool ne ""} {
        set fh [open |sha256sum r+]
        fconfigure $fh -translation binary
        puts -nonewline $fh $bytes
        chan close $fh write
        set h [lindex [read $fh] 0]
        close $fh
    } else {
        set h [sha2::sha256 -hex $bytes]
    }
    if {$memo} { dict set sha_memo $text $h }
    return $h
}

# True when DIR holds a finished run of the prepared inputs: its inputs.sha256 is the hash, and the files
# the kit wrote are there as written (deck.cir, .spiceinit, meta.tsv); its log, result.tsv and each file
# the deck writes (`write out.raw ...`) are there (result.tsv is written only by a parse that succeeded,
# and deleted when a parse starts); and its time.tsv says ngspice exited 0 on that very hash. A run that
# failed, or a folder edited since, is never reused. PARSED 0 leaves result.tsv out of what must be there:
# a run that ngspice ended well but whose parse refused it (a planted case) counts as finished too; the
# tests copy such a run rather than simulate the same inputs again (tests/helpers.tcl, shared_put), and
# parse the copy themselves.
proc bench::finished {prep {parsed 1}} {
    set dir [dict get $prep dir]
    set h [dict get $prep hash]
    set files [dict get $prep files]
    set need [list inputs.sha256 ngspice.log time.tsv {*}[dict keys $files]]
    if {$parsed} { lappend need result.tsv }
    foreach l [split [dict get $files deck.cir] \n] { if {[regexp {^\s*write\s+(\S+)} $l -> f]} { lappend need $f } }
    foreach f $need { if {![file isfile [file join $dir $f]]} { return 0 } }
    if {[string trim [kit::slurp [file join $dir inputs.sha256]]] ne $h} { return 0 }
    dict for {name text} $files { if {[kit::slurp [file join $dir $name]] ne $text} { return 0 } }
    if {[catch {kit::read_tsv [file join $dir time.tsv]} t] || [llength $t] != 1} { return 0 }
    set t [lindex $t 0]
    expr {[dict exists $t exit] && [dict get $t exit] eq "0" && [dict exists $t inputs] && [dict get $t inputs] eq $h}
}

# A run's expected wall time before it has ever run (the pool then reads its time.tsv), s: from
# benches/costs.tsv, its bench and view, else `*` and its view, else its bench and `*`, in the current
# form; a bench the table lacks costs its largest figure, so it starts early. Read and checked once:
# each figure a positive number, no pair twice; a refusal names file, line and field.
proc bench::estimate {dir} {
    variable costs
    variable form
    if {![info exists costs]} {
        set costs {}
        set f [kit::path benches costs.tsv]
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set k [list [dict get $x bench] [dict get $x view]]
            if {[dict exists $costs $k]} { spec::refuse $f $n view "bench `[lindex $k 0]` on view `[lindex $k 1]` given twice" }
            foreach fm {short long} {
                set v [dict get $x $fm]
                if {![string is double -strict $v] || $v <= 0} { spec::refuse $f $n $fm "`$v` is not a positive number" }
            }
            dict set costs $k $x
        }
    }
    set meta {}
    if {[file readable [file join $dir meta.tsv]]} {
        foreach r [kit::read_tsv [file join $dir meta.tsv]] { dict set meta [dict get $r key] [dict get $r value] }
    }
    # A run that says what it costs (a Monte Carlo chunk of many draws, kit/mc.tcl) is taken at its word.
    if {[dict exists $meta est_s]} { return [dict get $meta est_s] }
    set be [expr {[dict exists $meta bench] ? [dict get $meta bench] : "-"}]
    set view [expr {[dict exists $meta view] ? [dict get $meta view] : "-"}]
    foreach k [list [list $be $view] [list * $view] [list $be *]] {
        if {[dict exists $costs $k]} { return [dict get $costs $k $form] }
    }
    set m 0
    dict for {k r} $costs { set m [expr {max($m, [dict get $r $form])}] }
    return $m
}

# Run RUNS ({block view corner bench} each) under LABEL: each run's files are made in memory first; a
# folder that holds a finished run of the same inputs (bench::finished) is reused, unless the
# environment sets RERUN (to anything but 0 or empty); every other folder is rewritten and run on the
# pool. Every run that ended well, reused or not, is parsed again from its log (parse reads settings the
# deck does not hold, and result.tsv must be this kit's reading); a failed run is named with the reason
# its log gives, and the call fails after every other run was parsed. Returns a dict: todo (the folders
# run), reused, failed, wall (s).
proc bench::sim {label runs} {
    set force [expr {[info exists ::env(RERUN)] && $::env(RERUN) ni {"" 0}}]
    set todo {}
    set reused {}
    set all {}
    foreach r $runs {
        set prep [bench::prepare {*}$r]
        lappend all [dict get $prep dir]
        if {!$force && [bench::finished $prep]} {
            lappend reused [dict get $prep dir]
        } else {
            lappend todo [bench::put $prep]
        }
    }
    puts [format "sim %s: %d of %d ngspice runs to do (%s)" $label [llength $todo] [llength $all] \
        [expr {$force ? "RERUN set: every run forced" : "[llength $reused] unchanged"}]]
    flush stdout
    set t [clock milliseconds]
    set failed [pool::run $todo]
    set bad [lmap d $failed { bench::failure $d }]
    # A parse that refuses a run (kit::die) is caught here, so every good run is parsed before the call fails.
    set keep [expr {[info exists ::kit::raise_errors] ? $::kit::raise_errors : 0}]
    set ::kit::raise_errors 1
    try {
        foreach d $all {
            if {$d in $failed} continue
            if {[catch {bench::parse $d} msg opts]} {
                if {[dict get $opts -errorcode] ne "KIT"} { return -options $opts $msg }
                lappend failed $d
                lappend bad $msg
            }
        }
    } finally {
        set ::kit::raise_errors $keep
    }
    set wall [expr {([clock milliseconds] - $t) / 1000.0}]
    puts [format "sim %s: %d ngspice runs on %d workers in %.1f s, %d reused" $label [llength $todo] \
        [pool::workers] $wall [llength $reused]]
    if {[llength $failed]} {
        kit::die "sim $label: [llength $failed] of [llength $all] runs failed: [join $bad {; }]"
    }
    dict create todo $todo reused $reused failed $failed wall $wall
}

# Why a run failed, in one phrase: its folder and the first error line of its log.
proc bench::failure {dir} {
    set rel [string map [list [kit::bpath runs]/ ""] $dir]
    set log [file join $dir ngspice.log]
    if {![file readable $log]} { return "$rel: no log" }
    foreach line [split [kit::slurp $log] \n] {
        if {[regexp -nocase {error|fatal|could not|unknown|not found|no such} $line]} { return "$rel: [string trim $line]" }
    }
    return "$rel: ngspice exited non-zero (see [file join $rel ngspice.log])"
}

# Parse a finished run's log into result.tsv (row value unit note) through its bench's `parse`.
proc bench::parse {dir} {
    # result.tsv stands only for a parse that succeeded (bench::finished reads it so).
    file delete [file join $dir result.tsv]
    set log [file join $dir ngspice.log]
    if {![file readable $log]} { kit::die "bench: no log in $dir" }
    set text [kit::slurp $log]
    # ngspice -b exits 0 after an error in .control: the log tells.
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {\merror\M.*(line|unknown|singular|abort)} [string tolower $line]]} {
            kit::die "bench: ngspice reported `[string trim $line]` in $dir"
        }
    }
    set meas {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $line -> name val]} { dict set meas $name $val }
    }
    set meta {}
    foreach r [kit::read_tsv [file join $dir meta.tsv]] { dict set meta [dict get $r key] [dict get $r value] }
    set be [dict get $meta bench]
    bench::load $be
    set res [::benches::${be}::parse $meas $meta $dir]
    set fh [open [file join $dir result.tsv] w]
    puts $fh "# row\tvalue\tunit\tnote"
    foreach r $res { if {[llength $r] < 4} { lappend r - }; puts $fh [join $r \t] }
    close $fh
    return $res
}

# Held samples PREFIX0..N-1 from a run's measures, in order.
proc bench::samples {meas prefix N log} {
    set x {}
    for {set i 0} {$i < $N} {incr i} {
        if {![dict exists $meas $prefix$i]} { kit::die "bench: sample $prefix$i missing from $log" }
        lappend x [dict get $meas $prefix$i]
    }
    return $x
}

# The least-squares line through the points (X, Y), X taken about X0: {slope intercept}, the intercept at X = X0.
proc bench::line_fit {x y x0} {
    set n [llength $x]
    if {$n < 2 || $n != [llength $y]} { kit::die "bench: a line fit needs two points or more, and as many of each ($n, [llength $y])" }
    set sx 0.0; set sy 0.0
    foreach a $x b $y { set sx [expr {$sx + $a - $x0}]; set sy [expr {$sy + $b}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach a $x b $y { set d [expr {$a - $x0 - $mx}]; set sxx [expr {$sxx + $d * $d}]; set sxy [expr {$sxy + $d * ($b - $my)}] }
    if {$sxx == 0} { kit::die "bench: a line fit over points that all share one X" }
    set g [expr {$sxy / $sxx}]
    list $g [expr {$my - $g * $mx}]
}

proc bench::write_samples {dir cols} {
    set fh [open [file join $dir samples.tsv] w]
    puts $fh "# n\t[join [dict keys $cols] \t]"
    set N [llength [lindex [dict values $cols] 0]]
    for {set i 0} {$i < $N} {incr i} { puts $fh "$i\t[join [lmap c [dict values $cols] { lindex $c $i }] \t]" }
    close $fh
}

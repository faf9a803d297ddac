# settings.test: the settings of the benches that `make sim` ran, read back from the written decks,
# held against a table typed here from the mission (../shared/mission.md) and the specification, and against
# spec/. Nothing in the table comes from the kit's code or from spec/: a corner's library section
# changed, a view, a corner or a bench dropped, a limit moved, each fails a test below.

# ---- The table, from the mission -------------------------------------------------------------------
# Conditions: 1 MS/s, Vcm 0.9 V, 1.8 V, 1 Vpp near 0.45 fs, 50 mVpp ripple; track while CLK is high.
set M(cond) {fs 1e6 vcm 0.9 vdd 1.8 tone_vpp 1.0 tone_frac 0.45 ripple_vpp 0.05 track_when high}
# Corners tt, ss, ff (the mission's), and hh and ll, the library's resistor and capacitor corners (tt fets,
# resistors and MiM capacitors high or low: tt, ss and ff all load the nominal passives): library section
# of sky130.lib.spice, the section a Monte Carlo draw at the corner loads (the same process point with
# per-instance mismatch on), temperature (C), VDD (V). The mission names no temperature or supply spread:
# 27 C and 1.8 V at each (ss and ff move both devices alike).
set M(corners) {tt {tt tt_mm 27 1.8} ss {ss ss_mm 27 1.8} ff {ff ff_mm 27 1.8} hh {hh hh_mm 27 1.8} ll {ll ll_mm 27 1.8}}
# The mission's minimum, which every run covers, CI's short form too: the typical corner and two extremes.
set M(ci_corners) {tt ss ff}
# Views: before and after extraction.
set M(views) {sch pex}
# Rows: sense, the mission's figure, the limit in force, unit, kind. The first milestone (spec/milestone.md)
# moved two, each once and within 2x of the mission's: bw 10 -> 20 MHz, ripple 34 -> 40 dB; the table is fixed.
set M(rows) {
    sfdr   {min 66    66    dB  binding}
    snr    {min 73    73    dB  binding}
    bw     {min 10e6  20e6  Hz  binding}
    vgs    {max 0.05  0.05  V   binding}
    ripple {min 34    40    dB  binding}
    idd    {max 50e-6 50e-6 A   binding}
    area   {max -     -     um2 stretch}
    stress {max -     1.98  V   stretch}
}
# The stress row's limit is not the mission's: the devices' rating, VDD + 10% (1.8 V x 1.1).
# Benches of each block with a schematic, and the views each runs on (both drawn in full), and their
# solver settings in the short form: reltol, max step (s); the step bench's is the max step of its record,
# from the step to the end (its clocked periods before the step run at the transient benches' 10 ns).
# TOOL-FACTS: reltol 1e-4 with 10 ns steps for an honest SFDR; the step bench resolves a 2 mV step.
# The second simulations (spec/rows.tsv `route2`) run beside them: tran2 (sfdr, idd, stress), ripple2 (ripple, tran2's
# deck with the square on VDD) and snr2 (.noise of the track network, for snr); each a half-length record at half the
# max step, or a .noise sweep.
set M(benches) {th_plain {tran snr ac step ripple tran2 ripple2 snr2} th_boot {tran snr ac step ripple vramp tran2 ripple2 snr2}}
set M(block_views) {th_plain {sch pex} th_boot {sch pex}}
set M(solver) {tran {1e-4 10e-9} ac {1e-4 -} step {1e-6 20e-12} snr {1e-4 10e-9} ripple {1e-4 10e-9} vramp {1e-4 10e-9}
               tran2 {1e-4 5e-9} ripple2 {1e-4 5e-9} snr2 {1e-4 -}}
# Which node is each block's switch gate, and whether .ac and .noise hold it (a bootstrapped gate floats).
set M(gate) {th_plain {- no} th_boot {G yes}}
set M(nom) {27 1.8}   ;# the ideal reference: no models, 27 C, 1.8 V
# The SNR row's source carries kT/C of the sampling capacitance on VOUT (the specification: "a kT/C-sized trnoise
# source"): 4 MiM units of 2 fF/um2 x (15.15 um)^2 = 1.836 pF on each schematic and on the ideal; the
# extraction adds its C elements on VOUT (measured: th_plain 19.17 fF, th_boot 19.28 fF).
set M(c_vout) {th_plain {sch 1.836e-12 pex 1.8553e-12} th_boot {sch 1.836e-12 pex 1.8555e-12} ideal 1.836e-12}
# At hh and ll the 4 MiM units move with the library's capacitor corner (2.23e-15 F/um2 and dw 0.245 um, 1.78e-15
# and 0.055 um): 4 x 2.23e-15 x 15.245^2 = 2.0731 pF and 4 x 1.78e-15 x 15.055^2 = 1.6138 pF instead of 1.8362 pF;
# the extraction's C elements stay.
set M(c_mim) {tt 1.8362e-12 ss 1.8362e-12 ff 1.8362e-12 hh 2.0731e-12 ll 1.6138e-12}

proc deck_of {dir} { kit::slurp [file join $dir deck.cir] }
# The run folders that hold a deck, as block/view/corner/bench.
proc runs_of {block} {
    lsort [lmap d [glob -nocomplain -type f [kit::bpath runs $block * * * deck.cir]] { file join {*}[lrange [file split $d] end-4 end-1] }]
}
# First line of a deck that starts with a word; its fields.
proc card {deck word} {
    foreach l [split $deck \n] { if {[lindex [regexp -inline {\S+} $l] 0] eq $word} { return $l } }
    return {}
}
proc pulse_of {line} {
    regexp {pulse\(([^)]*)\)} $line -> p
    return $p
}
proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))} }
# A clocked deck: CLK from 0 to VDD with period T, high (track) for the first half of each period.
proc check_clock {d vdd T} {
    lassign [pulse_of [card $d VCLK]] v1 v2 td tr tf pw per
    if {![near $per $T]} { return "clock period $per, want $T" }
    # A deck that holds CLK high for .ac/.noise raises the low level by a parameter, 0 while clocked.
    if {$v1 eq "clk_lo"} {
        if {![regexp -line {^\.param .*\mclk_lo=0(\s|$)} $d]} { return "clock low level clk_lo not 0 at the start" }
        set at [string first "\nnoise " $d]
        if {$at >= 0 && [string first "alterparam clk_lo = 0\n" $d $at] < 0} { return "clock not back to 0 V low after .noise" }
        set v1 0
    }
    if {$v1 != 0 || ![near $v2 $vdd] || $td != 0 || abs($tr + $pw - $T / 2) > 1e-15} {
        return "clock [card $d VCLK] does not track while high for half a period"
    }
    return ""
}
# A deck that must hold a bootstrapped gate for .ac/.noise: a source from that gate to VIN, closed by alterparam.
proc hold_check {d ghold gnode pvar} {
    upvar $pvar p
    set has [regexp -line "^Rhold_xdut xdut\\.$gnode " $d]
    if {$ghold eq "yes" && (!$has || ![string match "*alterparam hold_r = 1e-3*" $d])} { lappend p "gate xdut.$gnode not held for the small-signal analysis" }
    if {$ghold eq "no" && [regexp -line {^Rhold} $d]} { lappend p "a gate held that the block drives itself" }
}

# ---- spec/ against the table -----------------------------------------------------------------------
test settings-spec-conditions {spec/conditions.tsv holds the mission's clock, Vcm, VDD, tone and ripple} {
    set p {}
    dict for {n v} $M(cond) {
        set s [spec::cond $n]
        if {$n eq "track_when" ? $s ne $v : ![near $s $v]} { lappend p "$n $s, mission $v" }
    }
    set p
} {}

test settings-spec-corners {spec/corners.tsv is the mission's tt, ss, ff and the passives' hh, ll, with their sections, their Monte Carlo sections, 27 C and 1.8 V} {
    set got {}
    foreach c $::spec::corners { lappend got [dict get $c corner] [list [dict get $c lib] [dict get $c mc_lib] [dict get $c temp_c] [dict get $c vdd_v]] }
    set p {}
    if {[dict keys $got] ne [dict keys $M(corners)]} { lappend p "corners [dict keys $got]" }
    dict for {c w} $M(corners) {
        if {![dict exists $got $c]} continue
        lassign [dict get $got $c] lib mclib t v
        if {$lib ne [lindex $w 0] || $mclib ne [lindex $w 1] || ![near $t [lindex $w 2]] || ![near $v [lindex $w 3]]} { lappend p "$c [dict get $got $c], specification $w" }
    }
    set p
} {}

test settings-spec-views {spec/views.tsv is the schematic and the extracted netlist} {
    spec::view_names
} $M(views)

test settings-spec-rows {spec/rows.tsv: each row's sense, figure, limit in force, unit and kind are the mission's} {
    set p {}
    dict for {row w} $M(rows) {
        lassign $w sense mission limit unit kind
        if {[catch {spec::row $row} r]} { lappend p "no row $row"; continue }
        foreach f {sense unit kind} { if {[dict get $r $f] ne [set $f]} { lappend p "$row $f [dict get $r $f], mission [set $f]" } }
        foreach f {mission limit} {
            set v [dict get $r $f]
            if {[set $f] eq "-" ? $v ne "-" : (![string is double -strict $v] || ![near $v [set $f]])} { lappend p "$row $f $v, mission [set $f]" }
        }
    }
    set p
} {}

test settings-spec-limits-2x {a limit in force stands within a factor of 2 (6 dB) of the mission's figure} {
    set p {}
    dict for {row r} $::spec::rows {
        if {[dict get $r kind] ne "binding"} continue
        set lim [dict get $r limit]; set fig [dict get $r mission]
        set ok [expr {[dict get $r unit] eq "dB" ? abs($lim - $fig) <= 6.0206 : ($lim / $fig <= 2.0 && $fig / $lim <= 2.0)}]
        if {!$ok} { lappend p "$row limit $lim moved more than a factor of 2 from $fig" }
        # A limit that moved says why, and where the hand analysis stands.
        if {$lim != $fig && ![string match "*Milestone 1 (spec/milestone.md section *): revised*because*" [dict get $r note]]} {
            lappend p "$row limit $lim differs from the mission's $fig without the milestone's reason"
        }
    }
    set p
} {}

test settings-ci-corners {every run covers at least the mission's minimum, tt, ss and ff (CORNERS may leave out the passives' hh and ll, which a run without it covers)} {
    lmap c $M(ci_corners) { expr {$c in [spec::corner_names] ? [continue] : "no $c in this run"} }
} {}

# ---- The decks that ran, against the table -----------------------------------------------------------
dict for {block benches} $M(benches) {
    set want {}
    # Every corner of the table that this run covers (CORNERS: CI's short form runs M(ci_corners)).
    foreach view [dict get $M(block_views) $block] { foreach corner [lmap c [dict keys $M(corners)] { expr {$c in [spec::corner_names] ? $c : [continue]} }] { foreach be $benches { lappend want [file join $block $view $corner $be] } } }
    foreach be $benches { lappend want [file join $block ideal nom $be] }
    test settings-plan-$block "$block ran every bench on every view at every corner of the mission, and the ideal" {
        set got [runs_of $block]
        list [lmap w $want { expr {$w in $got ? [continue] : $w} }] [lmap g $got { expr {$g in $want ? [continue] : $g} }]
    } {{} {}}

    foreach run $want {
        lassign [file split $run] b view corner be
        set dir [kit::bpath runs $run]
        test settings-deck-$b-$view-$corner-$be "deck $run: the mission's corner, temperature, VDD, clock, Vcm, tone and solver" {
            if {![file exists [file join $dir deck.cir]]} { return "no deck" }
            set d [deck_of $dir]
            set p {}
            set vdd [dict get $M(cond) vdd]
            if {$view eq "ideal"} {
                if {[card $d .lib] ne ""} { lappend p "ideal loads device models" }
                if {![string match *th_ideal.spice* [card $d .include]]} { lappend p "ideal runs [card $d .include]" }
                lassign $M(nom) temp vdd
            } else {
                lassign [dict get $M(corners) $corner] lib mclib temp vdd
                if {[lindex [card $d .lib] end] ne $lib} { lappend p "library section [lindex [card $d .lib] end], mission $lib" }
                # The model library: the PDK's section, written beside the mirror of the PDK's combined/ folder that
                # keeps the netlist's fets (pdk::models_for, pdk::lib_of), whose sky130.lib.spice is the PDK's own.
                set from [pdk::library_of [string trim [lindex [card $d .lib] 1] \"] [lindex [card $d .lib] end]]
                if {$from eq "" || [catch {file readlink $from} to] || $to ne [pdk::models]} { lappend p "models [card $d .lib]" }
                set inc [string trim [lindex [card $d .include] 1] \"]
                set want_net [expr {$view eq "sch" ? [kit::path cells $b.spice] : [kit::bpath pex $b.spice]}]
                if {$inc ne $want_net} { lappend p "netlist $inc" }
            }
            if {![near [lindex [card $d .temp] 1] $temp]} { lappend p "temp [card $d .temp], want $temp" }
            if {$be eq "ripple2"} {
                # The square rides on VDD itself: ripple_vpp about VDD.
                lassign [pulse_of [card $d VDD]] lo hi
                if {![near [expr {$hi - $lo}] [dict get $M(cond) ripple_vpp]] || ![near [expr {($hi + $lo) / 2}] $vdd]} { lappend p "ripple [card $d VDD]" }
            } elseif {![near [lindex [card $d VDD] 3] $vdd]} { lappend p "VDD [card $d VDD], want $vdd" }
            if {[lrange [card $d XDUT] 1 5] ne {vdd vss clk vin vout}} { lappend p "pin order [card $d XDUT]" }
            lassign [dict get $M(solver) $be] reltol maxstep
            if {![regexp {reltol=(\S+)} [card $d .options] -> rt] || ![near $rt $reltol]} { lappend p "[card $d .options], want reltol $reltol" }
            set si [kit::slurp [file join $dir .spiceinit]]
            if {![string match "*set num_threads=1*" $si] || ![string match "*set ngbehavior=hsa*" $si]} { lappend p ".spiceinit: [string map {\n ;} $si]" }
            set vcm [dict get $M(cond) vcm]
            set T [expr {1.0 / [dict get $M(cond) fs]}]
            lassign [dict get $M(gate) $b] gnode ghold
            if {$view eq "ideal"} { set ghold no }
            switch -- $be {
                tran - snr - ripple - tran2 - ripple2 {
                    if {![near [lindex [card $d tran] 4] $maxstep]} { lappend p "max step [card $d tran], want $maxstep" }
                    if {[check_clock $d $vdd $T] ne ""} { lappend p [check_clock $d $vdd $T] }
                    set src [expr {$be eq "snr" ? "VSIG" : "VIN"}]
                    regexp {sin\(([^)]*)\)} [card $d $src] -> s
                    lassign $s off amp fin
                    if {$be eq "snr"} {
                        # The amplitude is a parameter, zero while the hold reads Vgs, the tone's after.
                        if {![regexp -line "^alterparam amp = (\\S+)" $d -> amp]} { lappend p "no amplitude set before the SNR record" }
                    }
                    if {![near $off $vcm]} { lappend p "$src offset $off" }
                    if {![near [expr {2 * $amp}] [dict get $M(cond) tone_vpp]]} { lappend p "tone $amp V peak" }
                    set times {}
                    foreach l [split $d \n] { if {[regexp {^meas tran s\d+ find v\(vout\) at=(\S+)} $l -> at]} { lappend times $at } }
                    set N [llength $times]
                    set t0 [expr {[lindex $times 0] - 0.75 * $T}]
                    set t1 [expr {$t0 + $N * $T}]
                    if {$be in {tran tran2 ripple2}} {
                        regexp {from=(\S+) to=(\S+)} [card $d meas] -> t0 t1
                        if {![near [expr {($t1 - $t0) / $T}] $N]} { lappend p "idd over [expr {($t1 - $t0) / $T}] periods, $N samples" }
                    }
                    set k [expr {$fin * $N * $T}]
                    if {$N < 8 || abs($k - round($k)) > 1e-9 || abs($fin * $T - [dict get $M(cond) tone_frac]) > 1.0 / $N} {
                        lappend p "tone $fin Hz not coherent near [dict get $M(cond) tone_frac] fs in $N samples"
                    }
                    foreach at $times {
                        set ph [expr {fmod($at, $T) / $T}]
                        if {$ph <= 0.5 || $at < $t0 || $at > $t1} { lappend p "sample at $at is not in a hold phase of the record" }
                    }
                    if {$be eq "tran" && $b eq "th_boot" && $view ne "ideal" && ![string match "*let vg = v(xdut.$gnode) - v(vin)*" $d]} {
                        lappend p "no gate-source probe on xdut.$gnode"
                    }
                    if {$be eq "snr"} {
                        # .noise from the signal source (printed beside kT/C), then the noise source sized
                        # to kT/C of the capacitance on VOUT at the corner's temperature, drawn every half
                        # period on the clock's edges.
                        if {![regexp -line {^noise v\(vout\) vsig } $d]} { lappend p "no .noise of v(vout) from vsig" }
                        set c [expr {$view eq "ideal" ? [dict get $M(c_vout) ideal] : [dict get $M(c_vout) $b $view] + [dict get $M(c_mim) $corner] - [dict get $M(c_mim) tt]}]
                        set want [expr {sqrt(1.380649e-23 * ($temp + 273.15) / $c)}]
                        set na "not set"
                        if {![regexp -line {^alterparam na = (\S+)$} $d -> na] || abs($na / $want - 1) > 1e-3} {
                            lappend p "noise source $na, not kT/C of [expr {$c * 1e12}] pF at $temp C ($want V)"
                        }
                        if {[lrange [card $d ENOISE] 1 end] ne {vin vsig nunit 0 na}} { lappend p "noise source [card $d ENOISE]" }
                        set pts [regexp -all -inline {([-0-9.e]+) [-0-9.e]+\n\+?} [string range $d [string first "pwl(" $d] end]]
                        regexp {pwl\(([-0-9.e]+) ([-0-9.e]+)\n\+ ([-0-9.e]+)} $d -> ta va tb
                        if {![near [expr {$tb - $ta}] [expr {$T / 2}]] || $ta != 0} { lappend p "noise draws not every half period from 0" }
                        if {[lrange [card $d XQ] 1 5] ne {vdd vss clk vsig voutq}} { lappend p "noiseless twin [card $d XQ]" }
                        hold_check $d $ghold $gnode p
                    }
                    if {$be eq "ripple"} {
                        lassign [pulse_of [card $d VDDR]] lo hi td tr tf pw per
                        if {![near [expr {$hi - $lo}] [dict get $M(cond) ripple_vpp]] || ![near [expr {($hi + $lo) / 2}] $vdd]} { lappend p "ripple [card $d VDDR]" }
                        # Not commensurate with fs within the record: no whole number of ripple periods in up to N clock periods.
                        for {set m 1} {$m <= $N} {incr m} { set r [expr {$m * $T / $per}]; if {abs($r - round($r)) < 1e-6} { lappend p "ripple period $per repeats after $m clock periods"; break } }
                        if {[lrange [card $d XRIP] 1 5] ne {vddr vss clk vin voutr}} { lappend p "rippled copy [card $d XRIP]" }
                    }
                }
                ac - snr2 {
                    # CLK is held high (track) for .ac: the pulse's low level is raised to VDD before it.
                    if {$be eq "snr2" && ![regexp -line {^noise v\(vout\) vin } $d]} { lappend p "no .noise of v(vout) from vin" }
                    if {![regexp -line "^alterparam clk_lo = (\\S+)" $d -> lo] || ![near $lo $vdd]} { lappend p "switch not on in .ac" }
                    lassign [lrange [card $d VIN] 3 6] dc v ac one
                    if {$dc ne "dc" || ![near $v $vcm] || $ac ne "ac" || $one != 1} { lappend p "VIN [card $d VIN]" }
                    hold_check $d $ghold $gnode p
                }
                step - vramp {
                    set settle [expr {$be eq "step" ? [lindex [dict get $M(solver) tran] 1] : $maxstep}]
                    if {![near [lindex [card $d tran] 4] $settle]} { lappend p "max step [card $d tran], want $settle" }
                    if {[check_clock $d $vdd $T] ne ""} { lappend p [check_clock $d $vdd $T] }
                    if {$be eq "step"} {
                        lassign [pulse_of [card $d VIN]] lo hi td
                        if {abs(($lo + $hi) / 2.0 - $vcm) > 1e-12} { lappend p "step not centred on Vcm" }
                        # The record's max step: a flat PWL segment of that length repeated from the step on
                        # (a breakpoint at each of its ends), on a node of its own.
                        if {![regexp {^VBRK (\S+) 0 pwl\(0 0 (\S+) 0\) r=0 td=(\S+)$} [card $d VBRK] -> bn rec rtd] || $bn in {vdd vss clk vin vout}
                            || ![near $rec $maxstep] || ![near $rtd $td]} { lappend p "record's max step: [card $d VBRK], want a breakpoint every $maxstep s from $td s" }
                        # The step and the record after it lie inside one track phase (CLK high: 0..T/2).
                        set ph [expr {fmod($td, $T) / $T}]
                        set tend [lindex [card $d tran] 2]
                        if {$ph <= 0 || $ph >= 0.5 || ($tend - $td) / $T + $ph >= 0.5} { lappend p "step at $td s, record to $tend s: not inside a track phase" }
                    } else {
                        regexp {pwl\(([^)]*)\)} [card $d VIN] -> w
                        lassign $w ta va tb vb tc vc
                        set A [expr {[dict get $M(cond) tone_vpp] / 2}]
                        if {![near $va [expr {$vcm - $A}]] || ![near $vc [expr {$vcm + $A}]]} { lappend p "ramp $va to $vc, want the tone's range" }
                    }
                }
            }
            set p
        } {}
    }
}

# ---- The figures, against the table and physics --------------------------------------------------
set results [kit::read_tsv [kit::bpath report results.tsv]]
test settings-limits-results {results.tsv: each figure of a track-and-hold: its limit and verdict are the mission's, recomputed here (the amplifiers' figures: tests/amp.test, amp-limits-results)} {
    set p {}
    foreach r $results {
        if {[spec::family_of [dict get $r block]] ne [spec::first_family]} continue
        lassign [dict get $M(rows) [dict get $r row]] sense mission limit
        if {$limit eq "-"} { set v - } elseif {![string is double -strict [dict get $r value]]} { set v - } else {
            set x [dict get $r value]
            set v [expr {($sense eq "min" ? $x >= $limit : $x <= $limit) ? "pass" : "miss"}]
        }
        if {[dict get $r limit] ne "-" && $limit ne "-" && ![near [dict get $r limit] $limit]} { lappend p "[dict get $r row] limit [dict get $r limit]" }
        if {[dict get $r verdict] ne $v} { lappend p "[join [lrange $r 0 7] { }]: verdict [dict get $r verdict], mission's $v" }
    }
    set p
} {}

# Physics: a slow corner's switch conducts less, a fast one's more, and a high corner's capacitor is larger; the
# track bandwidth must follow.
dict for {block benches} $M(benches) {
    foreach view [dict get $M(block_views) $block] {
        test settings-order-bw-$block-$view "$block $view: track bandwidth at ss < tt < ff, and at hh < tt < ll (the sampling capacitor high, low)" {
            set bw {}
            foreach r $results {
                if {[dict get $r block] eq $block && [dict get $r view] eq $view && [dict get $r row] eq "bw"} { dict set bw [dict get $r corner] [dict get $r value] }
            }
            expr {[dict size $bw] == [llength [spec::corner_names]] && [dict get $bw ss] < [dict get $bw tt] && [dict get $bw tt] < [dict get $bw ff] \
                && (![dict exists $bw hh] || [dict get $bw hh] < [dict get $bw tt]) && (![dict exists $bw ll] || [dict get $bw tt] < [dict get $bw ll])}
        } 1
    }
}

# Flatten a schematic: every device of SUBCKT as {name model nets params}, nets named at the top.
proc flat_devices {file subckt} {
    set defs {}
    set todo [list $file]
    while {[llength $todo]} {
        set f [lindex $todo 0]; set todo [lrange $todo 1 end]
        set cur {}
        foreach line [split [kit::slurp $f] \n] {
            set w [regexp -all -inline {\S+} $line]
            switch -nocase -- [lindex $w 0] {
                .include { lappend todo [file join [file dirname $f] [string trim [lindex $w 1] \"]] }
                .subckt { set cur [lindex $w 1]; dict set defs $cur pins [lrange $w 2 end]; dict set defs $cur body {} }
                .ends { set cur {} }
                default { if {$cur ne "" && [string match -nocase x* [lindex $w 0]]} { dict with defs $cur { lappend body $w } } }
            }
        }
    }
    proc expand {defs sub map} {
        set out {}
        foreach w [dict get $defs $sub body] {
            set nets {}; set model {}; set params {}
            foreach t [lrange $w 1 end] {
                if {[string first = $t] >= 0} { lappend params $t } elseif {$model eq "" && [dict exists $defs $t]} { set model $t } else { lappend nets $t }
            }
            if {$model ne ""} {
                set m {}
                foreach p [dict get $defs $model pins] n $nets { dict set m $p [expr {[dict exists $map $n] ? [dict get $map $n] : $n}] }
                lappend out {*}[expand $defs $model $m]
            } else {
                set model [lindex $nets end]
                lappend out [list [lindex $w 0] $model [lmap n [lrange $nets 0 end-1] { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }] $params]
            }
        }
        return $out
    }
    set map {}
    foreach p [dict get $defs $subckt pins] { dict set map $p $p }
    expand $defs $subckt $map
}

foreach block [dict keys $M(benches)] {
    test settings-ideal-c-$block "the ideal reference's capacitor is $block's MiM units between VOUT and VSS" {
        set c 0.0
        foreach d [flat_devices [spec::netlist $block sch] $block] {
            lassign $d name model nets params
            if {$model ne "sky130_fd_pr__cap_mim_m3_1" || [lsort $nets] ne {VOUT VSS}} continue
            array unset par
            array set par [string map {= " "} [join $params]]
            # cap_mim_m3_1's model: 2 fF/um2 over (W + 0.15) x (L + 0.15) (TOOL-FACTS).
            set c [expr {$c + 2e-15 * ($par(w) + 0.15) * ($par(l) + 0.15)}]
        }
        expr {abs($c - [dict get [spec::block $block] ideal_c]) / $c < 1e-3}
    } 1
}

# settings.test: the decks that `make sim` ran hold the spec's clock, Vcm, VDD, tone, corners and
# temperatures, every corner/view pair, and the limits in force; read back from the decks themselves.

proc deck_of {dir} { kit::slurp [file join $dir deck.cir] }
proc runs_of {block} {
    lsort [lmap d [glob -nocomplain -type d [kit::bpath runs $block * * *]] { file join {*}[lrange [file split $d] end-3 end] }]
}
# First line of a deck that starts with a word; its fields.
proc card {deck word} {
    foreach l [split $deck \n] { if {[lindex $l 0] eq $word} { return $l } }
    return {}
}
proc pulse_of {line} {
    regexp {pulse\(([^)]*)\)} $line -> p
    return $p
}

foreach block [spec::block_names built] {
    test settings-plan-$block "every view of spec at every corner of spec, and the ideal reference, ran for $block" {
        set want {}
        foreach r [bench::plan $block] { lappend want [file join {*}$r] }
        expr {[runs_of $block] eq [lsort $want] && [llength $want] > 0}
    } 1

    foreach run [runs_of $block] {
        lassign [file split $run] b view corner be
        set dir [kit::bpath runs $run]
        test settings-deck-$b-$view-$corner-$be "deck $run holds spec's corner, temperature, VDD and netlist" {
            set d [deck_of $dir]
            set problems {}
            if {$view eq "ideal"} {
                if {[card $d .lib] ne ""} { lappend problems "ideal loads device models" }
                set vdd [spec::cond vdd]
                if {![string match *th_ideal.spice* [card $d .include]]} { lappend problems "ideal runs [card $d .include]" }
            } else {
                set c [spec::corner $corner]
                set vdd [dict get $c vdd_v]
                if {[lindex [card $d .lib] end] ne [dict get $c lib]} { lappend problems "lib section [card $d .lib]" }
                if {[lindex [card $d .temp] 1] != [dict get $c temp_c]} { lappend problems "temp [card $d .temp]" }
                if {[string trim [lindex [card $d .include] 1] \"] ne [spec::netlist $b $view]} { lappend problems "netlist [card $d .include]" }
            }
            if {[lindex [card $d VDD] 3] != $vdd || $vdd != [spec::cond vdd]} { lappend problems "VDD [card $d VDD]" }
            if {[lindex [card $d XDUT] 1] ne "vdd" || [lrange [card $d XDUT] 1 5] ne {vdd vss clk vin vout}} {
                lappend problems "pin order [card $d XDUT]"
            }
            set vcm [spec::cond vcm]
            switch -- $be {
                tran {
                    lassign [pulse_of [card $d VCLK]] v1 v2 td tr tf pw per
                    set T [expr {1.0 / [spec::cond fs]}]
                    if {abs($per - $T) > 1e-15} { lappend problems "clock period $per" }
                    # Track while CLK is high: low before 0, high from 0 to T/2.
                    if {$v1 != 0 || $v2 != $vdd || $td != 0 || abs($tr + $pw - $T / 2) > 1e-15} {
                        lappend problems "clock [card $d VCLK] does not track while high for half a period"
                    }
                    regexp {sin\(([^)]*)\)} [card $d VIN] -> s
                    lassign $s off amp fin
                    if {$off != $vcm} { lappend problems "VIN offset $off" }
                    if {abs(2 * $amp - [spec::cond tone_vpp]) > 1e-12} { lappend problems "tone $amp peak" }
                    set N [bench::setting fft_points]
                    set k [expr {$fin * $N * $T}]
                    if {abs($k - round($k)) > 1e-9 || abs($fin * $T - [spec::cond tone_frac]) > 1.0 / $N} {
                        lappend problems "tone $fin Hz not coherent near [spec::cond tone_frac] fs"
                    }
                    set m [card $d meas]
                    regexp {from=(\S+) to=(\S+)} $m -> t0 t1
                    set periods [expr {($t1 - $t0) / $T}]
                    if {abs($periods - round($periods)) > 1e-9 || round($periods) != $N} { lappend problems "idd over $periods periods" }
                    set n 0
                    foreach l [split $d \n] {
                        if {[regexp {^meas tran s\d+ find v\(vout\) at=(\S+)} $l -> at]} {
                            incr n
                            set ph [expr {fmod($at, $T) / $T}]
                            if {$ph <= 0.5 || $at < $t0 || $at > $t1} { lappend problems "sample at $at is not in a hold phase of the record" }
                        }
                    }
                    if {$n != $N} { lappend problems "$n samples, not $N" }
                    if {[lindex [card $d .options] 1] ne "reltol=[bench::setting reltol]"} { lappend problems "[card $d .options]" }
                }
                ac {
                    if {[lindex [card $d VCLK] 3] != $vdd} { lappend problems "switch not on in .ac" }
                    if {[lrange [card $d VIN] 3 6] ne [list dc $vcm ac 1]} { lappend problems "VIN [card $d VIN]" }
                }
                step {
                    if {[lindex [card $d VCLK] 3] != $vdd} { lappend problems "switch not on in the step" }
                    lassign [pulse_of [card $d VIN]] lo hi
                    if {abs(($lo + $hi) / 2.0 - $vcm) > 1e-12} { lappend problems "step not centred on Vcm" }
                }
            }
            set problems
        } {}
    }
}

test settings-corners-1 {the corners are the mission's tt, ss and ff, the views schematic and extracted} {
    list [spec::corner_names] [spec::view_names]
} {{tt ss ff} {sch pex}}

test settings-conditions-1 {the mission's clock, Vcm, VDD and tone} {
    lmap n {fs vcm vdd tone_vpp tone_frac ripple_vpp track_when} { spec::cond $n }
} {1e6 0.9 1.8 1.0 0.45 0.05 high}

test settings-limits-1 {the brief's figures stand beside the limits; a limit moves at most a factor of 2 (6 dB)} {
    set problems {}
    set brief {sfdr {min 66 dB} snr {min 73 dB} bw {min 10e6 Hz} vgs {max 0.05 V} ripple {min 34 dB} idd {max 50e-6 A}}
    dict for {row b} $brief {
        set r [spec::row $row]
        lassign $b sense fig unit
        if {[dict get $r sense] ne $sense || [dict get $r brief] != $fig || [dict get $r unit] ne $unit || [dict get $r kind] ne "binding"} {
            lappend problems "$row is not the brief's $b"
        }
        set lim [dict get $r limit]
        set ok [expr {$unit eq "dB" ? abs($lim - $fig) <= 6.0206 : ($lim / $fig <= 2.0 && $fig / $lim <= 2.0)}]
        if {!$ok} { lappend problems "$row limit $lim moved more than a factor of 2 from $fig" }
    }
    if {[dict get [spec::row area] kind] ne "stretch"} { lappend problems "area is not stretch" }
    set problems
} {}

test settings-limits-2 {the limits in results.tsv and in the unmet list are the spec's} {
    set problems {}
    foreach r [concat [kit::read_tsv [kit::bpath report results.tsv]] [gate::unmet]] {
        if {[dict get $r limit] ne [dict get [spec::row [dict get $r row]] limit]} { lappend problems $r }
    }
    set problems
} {}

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

foreach block [spec::block_names built] {
    test settings-ideal-c-$block "the ideal reference's capacitor is $block's MiM units between VOUT and VSS" {
        set c 0.0
        foreach d [flat_devices [spec::netlist $block sch] $block] {
            lassign $d name model nets params
            if {$model ne "sky130_fd_pr__cap_mim_m3_1" || [lsort $nets] ne {VOUT VSS}} continue
            array set p [string map {= " "} [join $params]]
            # cap_mim_m3_1's model: 2 fF/um2 over (W + 0.15) x (L + 0.15) (TOOL-FACTS).
            set c [expr {$c + 2e-15 * ($p(w) + 0.15) * ($p(l) + 0.15)}]
        }
        expr {abs($c - [dict get [spec::block $block] ideal_c]) / $c < 1e-3}
    } 1
}

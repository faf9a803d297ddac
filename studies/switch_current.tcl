#!/usr/bin/env tclsh
# switch_current.tcl -- the switch's HD3 against the current it carries, read by transient on the switch alone.
#
#   tclsh studies/switch_current.tcl ?-corners tt,ss,ff? ?-amps "0.5 0.25 0.125"? ?-cfactors "1 2 4 8"? ?-finfactors "0.25 1 4"?
#   make switchcurrent SWITCHCURRENT='-corners tt,ss,ff'
#
# A second route to rfit's current term (the two-dimensional .dc fit of R(v, i), kit/model.tcl): th_boot's
# switch cell alone (cells/sw_nmos.spice, its body on VSS as in the block), its gate an ideal source at VIN plus
# the tracking Vgs the rfit run read at the corner (vgs_track in its log), an ideal capacitor of F times the
# block's C on VOUT, tracking continuously a tone of amplitude A at the specification's tone times G (bench-side
# only: nothing here is the block). After 6 tone periods, the drop VIN - VOUT over 2 periods (2000 points a
# period, reltol 1e-7) is projected on cos 3wt: the record's r2 = -4 c3 / (C A^3 w). The lecture's model (VLSI
# Data Conversion Circuits, Lecture 7, Gate Boosted Switches - 1, slide 13:07) makes it r2 whatever A, C and w;
# the extended model makes it r2 - 32 / (15 pi) rho_abs C w / A. A least-squares line of the record's r2 against
# C w / A over every point of a corner gives the transient's rho_abs, set beside rfit's (BUILD/report/models.tsv).
# Runs under BUILD/studies/switch_current/<corner>/a<A>_c<F>_f<G>/, JOBS workers (nproc when unset). Writes
# table.md and table.tsv there. Needs `make models` (the rfit runs and models.tsv) first.

set ::scbench_no_main 1
source [file join [file dirname [file dirname [file normalize [info script]]]] kit scbench.tcl]
spec::load
model::load

set opts [dict create -corners tt -amps {0.5 0.25 0.125} -cfactors {1 2 4 8} -finfactors {0.25 1 4}]
if {[llength $argv] % 2} { kit::die "switch_current: options come in pairs: $argv" }
foreach {k v} $argv {
    if {![dict exists $opts $k]} { kit::die "switch_current: unknown option `$k` (one of [dict keys $opts])" }
    dict set opts $k $v
}
set corners [split [dict get $opts -corners] ,]
foreach c $corners { spec::corner $c }
foreach k {-amps -cfactors -finfactors} {
    foreach x [dict get $opts $k] { if {![string is double -strict $x] || $x <= 0} { kit::die "switch_current: $k holds `$x`, not a positive number" } }
}

set block th_boot
set mtsv [kit::bpath report models.tsv]
if {![file readable $mtsv]} { kit::die "switch_current: no $mtsv: run `make models` first" }
set mlines [kit::read_tsv $mtsv]
proc mget {c fig} {
    foreach r $::mlines {
        if {[dict get $r model] eq "rfit" && [dict get $r block] eq $::block && [dict get $r corner] eq $c && [dict get $r case] eq "dc" && [dict get $r figure] eq $fig} { return [dict get $r value] }
    }
    kit::die "switch_current: no rfit $::block $c dc $fig in $::mtsv"
}

set c0 [dict get [netlist::cap_on [spec::netlist $block sch] $block $::stress::bench_nets vout] c]
set sw [kit::path cells [dict get [model::block $block] sw_cell].spice]
set fin0 [lindex [bench::tone [bench::setting fft_points]] 1]
set vcm [spec::cond vcm]
set root [kit::bpath studies switch_current]
set runs {}
foreach c $corners {
    set log [kit::bpath models runs rfit $block sch $c dc ngspice.log]
    if {![file readable $log] || ![regexp -line {^\s*vgs_track\s+=\s+(\S+)} [kit::slurp $log] -> vgs]} { kit::die "switch_current: no vgs_track in $log: run `make models` first" }
    set co [spec::corner $c]
    foreach a [dict get $opts -amps] {
        foreach f [dict get $opts -cfactors] {
            foreach g [dict get $opts -finfactors] {
                # The full grid in A and C at the specification's tone; the tone moved at A = 0.25 V, C x1 and x4.
                if {$g != 1 && !($a == 0.25 && $f in {1 4})} continue
                set fin [expr {$fin0 * $g}]
                set T [expr {1.0 / $fin}]
                set d [file join $root $c [format "a%g_c%g_f%g" $a $f $g]]
                file delete -force $d
                file mkdir $d
                kit::spit [file join $d deck.cir] [join [list \
                    "* switch_current: th_boot's switch cell alone, gate an ideal source at VIN + $vgs V, ideal C of $f x [kit::eng $c0 4]F (bench-side)" \
                    ".lib \"[pdk::models]\" [dict get $co lib]" \
                    ".include \"$sw\"" \
                    ".temp [dict get $co temp_c]" \
                    ".options reltol=1e-7 abstol=1e-15 vntol=1e-9" \
                    "VIN vin 0 dc $vcm sin($vcm $a $fin)" \
                    "EG g0 0 vin 0 1" \
                    "VGB g g0 dc $vgs" \
                    "XSW vin vout g 0 [dict get [model::block $block] sw_cell]" \
                    "C1 vout 0 [format %.9g [expr {$f * $c0}]]" \
                    ".control" \
                    "tran [expr {$T / 2000.0}] [expr {8 * $T}] [expr {6 * $T}] [expr {$T / 2000.0}]" \
                    "let d = v(vin) - v(vout)" \
                    "linearize d" \
                    "set wr_singlescale" "set wr_vecnames" \
                    "wrdata drop.txt d" \
                    ".endc" ".end" ""] \n]
                kit::spit [file join $d .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
                kit::spit [file join $d meta.tsv] "# key\tvalue\nest_s\t[expr {10.0 * $g}]\n"
                lappend runs [list $c $a $f $g $fin $d]
            }
        }
    }
}
set t0 [clock milliseconds]
set failed [pool::run [lmap r $runs { lindex $r 5 }]]
if {[llength $failed]} { kit::die "switch_current: [llength $failed] ngspice runs failed: [join $failed {, }]" }
puts [format "switch_current: %d ngspice runs on %d workers in %.1f s" [llength $runs] [pool::workers] [expr {([clock milliseconds] - $t0) / 1000.0}]]

# The record's r2 of each run: the projection of the drop on cos 3wt over the last two whole periods.
set rows {}
foreach r $runs {
    lassign $r c a f g fin d
    set pts [model::wrdata [file join $d drop.txt]]
    set T [expr {1.0 / $fin}]
    set t1 [lindex $pts end 0]
    set w [expr {2 * acos(-1) * $fin}]
    # Two whole periods, [t1 - 2T, t1): 4000 points of the linearized record.
    set s3 0.0; set n 0
    set eps [expr {1e-3 * $T / 2000.0}]
    foreach p $pts {
        lassign $p t y
        if {$t < $t1 - 2 * $T - $eps || $t >= $t1 - $eps} continue
        set s3 [expr {$s3 + $y * cos(3 * $w * $t)}]
        incr n
    }
    if {$n != 4000} { kit::die "switch_current: $d/drop.txt holds $n points over the last two periods, not 4000" }
    set c3 [expr {2.0 * $s3 / $n}]
    set cc [expr {$f * $c0}]
    set r2 [expr {-4.0 * $c3 / ($cc * $a ** 3 * $w)}]
    lappend rows [dict create corner $c amp $a cfactor $f finfactor $g x [expr {$cc * $w / $a}] r2 $r2 dir $d]
}

# Per corner: the record's r2 = r2_0 - k (C w / A), least squares; rho_abs = k / (32 / (15 pi)).
set k32 [expr {32.0 / (15 * acos(-1))}]
set md [list "# The switch's HD3 against the current (studies/switch_current.tcl)" "" \
    "th_boot's switch alone, gate an ideal source at VIN + its tracking Vgs, tracking continuously. The record's r2 is -4 c3 / (C A^3 w); the lecture's model holds it at r2, the extended model at r2 - 32/(15 pi) rho_abs C w / A." ""]
set out {}
foreach c $corners {
    set these [lmap r $rows { expr {[dict get $r corner] eq $c ? $r : [continue]} }]
    lassign [model::lstsq [list [lmap r $these { expr {1.0} }] [lmap r $these { dict get $r x }]] [lmap r $these { dict get $r r2 }]] coef rms
    lassign $coef r20 slope
    set rho [expr {-$slope / $k32}]
    set rfit [mget $c rho_abs]
    lappend md "## $c: rho_abs [format %.0f $rho] ohm/A by transient, [format %.0f $rfit] ohm/A by rfit's two-dimensional .dc fit ([format %+.1f%% [expr {100 * ($rho / $rfit - 1)}]]); r2 at no current [format %.4f $r20] ohm/V2 (rfit: [format %.4f [mget $c r2_2d]]), rms residual [format %.4f $rms] ohm/V2" "" \
        "| A (V) | C (x block's) | fin (x the tone's) | C w / A (S/V) | record's r2 (ohm/V2) | line's r2 | extended model's r2 (rfit) |" "|---|---|---|---|---|---|---|"
    foreach r $these {
        set ext [expr {[mget $c r2_2d] - $k32 * $rfit * [dict get $r x]}]
        lappend md [format "| %g | %g | %g | %.4g | %.4f | %.4f | %.4f |" [dict get $r amp] [dict get $r cfactor] [dict get $r finfactor] [dict get $r x] [dict get $r r2] [expr {$r20 + $slope * [dict get $r x]}] $ext]
        lappend out [dict create corner $c amp [dict get $r amp] cfactor [dict get $r cfactor] finfactor [dict get $r finfactor] cw_over_a [dict get $r x] r2_record [dict get $r r2] r2_extended $ext]
    }
    lappend out [dict create corner $c amp - cfactor - finfactor - cw_over_a - r2_record $r20 r2_extended "rho_abs [format %.6g $rho] (rfit [format %.6g $rfit])"]
    lappend md ""
    puts [format "switch_current: %s: rho_abs %.0f ohm/A by transient, %.0f by rfit (%+.1f%%); r2 at no current %.4f" $c $rho $rfit [expr {100 * ($rho / $rfit - 1)}] $r20]
}
kit::spit [file join $root table.md] [join $md \n]
kit::write_tsv [file join $root table.tsv] {corner amp cfactor finfactor cw_over_a r2_record r2_extended} $out
puts "switch_current: [file join $root table.md]"

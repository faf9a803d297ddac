# openloop: rows swing_lo and swing_hi of an amplifier (and the second .ac route of gain, ugf and pm, which numpy
# reads from out.raw). The levels (below, `levels`): OUT from 0.1 V to VDD - 0.1 V, one copy of the block each and its
# twin, every copy's own IBIAS source.

# The shifts of the level copies: OUT - Vcm at each level. Fine (swing_step) within swing_band of each end of the
# range 0.1 V .. VDD - 0.1 V, where the edges are found; between the two bands, Vcm and every swing_mid_step from it,
# where the gain is flat and only its value at Vcm is read (each copy costs the deck about 0.3 s: the model library
# sets up every device of it).
proc levels {ctx} {
    set vcm [dict get $ctx vcm]
    set top [expr {[dict get $ctx vdd] - 0.1}]
    set st [bench::setting swing_step]
    set band [bench::setting swing_band]
    set mid [bench::setting swing_mid_step]
    set lv {}
    for {set x 0.1} {$x <= 0.1 + $band + 1e-9} {set x [expr {$x + $st}]} { lappend lv [expr {round($x * 1e6) / 1e6}] }
    for {set x [expr {$top - $band}]} {$x <= $top + 1e-9} {set x [expr {$x + $st}]} { lappend lv [expr {round($x * 1e6) / 1e6}] }
    for {set k [expr {-int(($vcm - 0.1) / $mid)}]} {$vcm + $k * $mid <= $top} {incr k} {
        set x [expr {round(($vcm + $k * $mid) * 1e6) / 1e6}]
        if {$x > 0.1 + $band + 1e-9 && $x < $top - $band - 1e-9} { lappend lv $x }
    }
    lmap x [lsort -real -unique $lv] { expr {$x - $vcm} }
}

proc deck {ctx} {
    set b [dict get $ctx block]
    set ib [spec::cond ibias $b]
    set cl [spec::cond cload $b]
    set sh [levels $ctx]
    set lines {}
    set prints {}
    set meas {}
    set opv {}
    set dv [bench::setting swing_twin_dv]
    set k 0
    foreach s $sh {
        foreach {c sk} [list l $s t [expr {$s + $dv}]] {
            lappend lines "IB$c$k vdd ib$c$k dc $ib" "X$c$k vdd vss inp inn$c$k out$c$k ib$c$k [dict get $ctx subckt]" "CL$c$k out$c$k vss $cl" \
                "BF$c$k fi$c$k 0 V = V(out$c$k) - ([format %.6g $sk])" "RF$c$k fi$c$k fl$c$k 1k" "CF$c$k fl$c$k 0 1k" "BI$c$k inn$c$k 0 V = V(acs) + V(fl$c$k)"
            lappend opv "v(out$c$k)" "v(inn$c$k)"
        }
        lappend prints "let lvl$k = v(outl$k)" "print lvl$k"
        lappend meas "let gl$k = db(-v(outl$k) / v(innl$k))" "meas ac gdb$k find gl$k at=10"
        incr k
    }
    list [list @LEVELS@ [join $lines \n] @LEVELPRINTS@ [join $prints \n] @LEVELMEAS@ [join $meas \n] @OPVECS@ [join $opv] \
        @AMPRELTOL@ [bench::setting amp_reltol] @PPD@ [bench::setting amp_ppd] @FSTART@ [bench::setting amp_fstart] \
        @FSTOP@ [bench::setting amp_fstop] @IBIAS@ $ib @CLOAD@ $cl] [dict create levels [llength $sh] twin_dv $dv cload $cl ibias $ib]
}

# The output levels and their gains (dB at 10 Hz), in order: {{level gain} ...}.
proc curve {meas meta dir} {
    set out {}
    for {set k 0} {$k < [dict get $meta levels]} {incr k} {
        foreach v [list lvl$k gdb$k] { if {![dict exists $meas $v]} { kit::die "bench: no $v in [file join $dir ngspice.log]" } }
        lappend out [list [dict get $meas lvl$k] [dict get $meas gdb$k]]
    }
    lsort -real -index 0 $out
}

# Where the gain falls DROP dB under its value at VCM, on each side of VCM: {lo hi}, interpolated linearly in level
# between the last level within and the first past it (the curve's end when it never falls that far).
proc edges {curve vcm {drop 6}} {
    set g0 {}
    # The gain at Vcm: interpolated between the levels about it.
    for {set i 0} {$i < [llength $curve] - 1} {incr i} {
        lassign [lindex $curve $i] x0 y0
        lassign [lindex $curve [expr {$i + 1}]] x1 y1
        if {$x0 <= $vcm && $vcm <= $x1} { set g0 [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($vcm - $x0) / ($x1 - $x0)}]; break }
    }
    if {$g0 eq ""} { kit::die "bench: the openloop levels do not span Vcm $vcm" }
    set th [expr {$g0 - $drop}]
    set res {}
    foreach dir {-1 1} {
        # Walk from Vcm outwards.
        set pts [lmap p $curve { expr {($dir < 0 ? [lindex $p 0] <= $vcm : [lindex $p 0] >= $vcm) ? $p : [continue]} }]
        if {$dir < 0} { set pts [lreverse $pts] }
        set edge [lindex $pts end 0]
        set prev [list $vcm $g0]
        foreach p $pts {
            if {[lindex $p 1] < $th} {
                lassign $prev xa ya
                lassign $p xb yb
                set edge [expr {$xa + ($xb - $xa) * ($ya - $th) / ($ya - $yb)}]
                break
            }
            set prev $p
        }
        lappend res $edge
    }
    return $res
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    # The Monte Carlo form (benches/openloop.mc.cir): the second .ac route alone, no level copies.
    if {[dict exists $meas ol_only]} {
        foreach k {gain_ol ugf_ol pm_ol} { if {![dict exists $meas $k]} { kit::die "bench: no $k in $log" } }
        return [list [list gain_ol [dict get $meas gain_ol] dB] [list ugf_ol [dict get $meas ugf_ol] Hz] [list pm_ol [dict get $meas pm_ol] deg]]
    }
    set c [curve $meas $meta $dir]
    lassign [edges $c [dict get $meta vcm]] lo hi
    foreach k {gain_ol ugf_ol pm_ol} { if {![dict exists $meas $k]} { kit::die "bench: no $k in $log" } }
    bench::write_samples $dir [dict create level [lmap p $c { lindex $p 0 }] gain_db [lmap p $c { lindex $p 1 }]]
    # The second .ac route's figures beside (not rows of this bench: numpy holds them against loopgain's).
    list [list swing_lo $lo V] [list swing_hi $hi V] [list gain_ol [dict get $meas gain_ol] dB] [list ugf_ol [dict get $meas ugf_ol] Hz] [list pm_ol [dict get $meas pm_ol] deg]
}

# rfit: the model bench of R(vin) = R0 + r1 v + r2 v^2 (VLSI Data Conversion Circuits, Lecture 6, Distortion
# in a Sampling Switch, slide 42:36; benches/rfit.cir says how it biases the switch). Its figures:
# r0, r1, r2 of a least-squares fit about Vcm over the block's fit range (spec/model_blocks.tsv) with the
# fit's rms and largest residual; the same fit of the .ac points (route 2) and the largest difference
# between the two routes at those points; R at the ends of the widest swing the hd bench runs. The sweep
# itself goes to rdc.tsv (the hd bench's verdicts read where the switch cuts off from it).
# The two-dimensional route (benches/rfit.cir): R = (VIN - VOUT) / I at every point of the VDS sweeps with a
# drop, fitted by least squares to R(v, i) = R0 + r1 v + r2 v^2 + rho_i i + rho_abs |i| + rho_vi v i +
# rho_vabs v |i| (v = VIN - Vcm, i the current from VIN to VOUT): r0_2d, r1_2d, r2_2d, the four current terms
# and the rms residual. A term in |i| is a resistance that rises with the current whichever way it flows: its
# drop i |i| R carries a third harmonic (kit/model.tcl, model::extended).

proc deck {ctx} {
    set vcm [dict get $ctx vcm]
    set span [dict get $ctx sweep_span]
    set step [dict get $ctx sweep_step]
    set lo [dict get $ctx fit_lo]
    set hi [dict get $ctx fit_hi]
    set n [dict get $ctx ac_points]
    set lines {}
    for {set i 0} {$i < $n} {incr i} {
        set v [format %.6g [expr {$lo + ($hi - $lo) * $i / ($n - 1.0)}]]
        lappend lines "alter VIN dc = $v" "ac lin 1 @FAC@ @FAC@" "let rac$i = -1 / real(i(VDS))" "print rac$i" "write ac.raw i(VDS)"
        lappend acv $v
    }
    set ids {}
    foreach v $acv {
        lappend ids "alter VIN dc = $v" "dc VDS -[dict get $ctx ids_dmax] [dict get $ctx ids_dmax] [dict get $ctx ids_step]" \
            "wrdata ids.txt v(vin) i(VDS)" "write ids.raw v(vin) v(vout) i(VDS)"
    }
    set map [list @IDSPOINTS@ [join $ids \n] @DV@ [dict get $ctx dv] @VLO@ [format %.6g [expr {$vcm - $span}]] @VHI@ [format %.6g [expr {$vcm + $span}]] \
        @VSTEP@ $step @ACPOINTS@ [string map [list @FAC@ [dict get $ctx fac]] [join $lines \n]]]
    list $map [dict create dv [dict get $ctx dv] fit_lo $lo fit_hi $hi ac_v $acv sweep_span $span ids_dmax [dict get $ctx ids_dmax] \
        ids_step [dict get $ctx ids_step]]
}

proc parse {meas meta dir} {
    set dv [dict get $meta dv]
    set vcm [dict get $meta vcm]
    set pos [model::wrdata [file join $dir dcpos.txt]]
    set neg [model::wrdata [file join $dir dcneg.txt]]
    if {[llength $pos] != [llength $neg] || [llength $pos] < 3} { kit::die "rfit: the two sweeps of $dir differ in length" }
    set rows {}
    foreach p $pos q $neg {
        lassign $p v ip
        lassign $q w in
        if {abs($v - $w) > 1e-9} { kit::die "rfit: the sweeps of $dir are not on the same VIN ($v, $w)" }
        set di [expr {$in - $ip}]
        # A switch that is off carries no current either way: its resistance reads as 1e15 ohm.
        lappend rows [list $v [expr {$di > 0 ? 2.0 * $dv / $di : 1e15}]]
    }
    kit::write_tsv [file join $dir rdc.tsv] {vin r} [lmap r $rows { dict create vin [lindex $r 0] r [lindex $r 1] }]
    set lo [dict get $meta fit_lo]
    set hi [dict get $meta fit_hi]
    set in [lmap r $rows { expr {[lindex $r 0] >= $lo - 1e-9 && [lindex $r 0] <= $hi + 1e-9 ? $r : [continue]} }]
    lassign [model::fit [lmap r $in { expr {[lindex $r 0] - $vcm} }] [lmap r $in { lindex $r 1 }]] c res
    lassign $c r0 r1 r2
    lassign $res rms worst
    # Route 2: the .ac points, in the order the deck wrote them.
    set av [dict get $meta ac_v]
    set ar {}
    set i 0
    foreach v $av {
        if {![dict exists $meas rac$i]} { kit::die "rfit: rac$i missing from [file join $dir ngspice.log]" }
        lappend ar [dict get $meas rac$i]
        incr i
    }
    lassign [model::fit [lmap v $av { expr {$v - $vcm} }] $ar] c2 res2
    lassign $c2 a0 a1 a2
    set dev 0.0
    foreach v $av r $ar {
        set rd [model::interp $rows $v]
        set dev [expr {max($dev, abs($r / $rd - 1))}]
    }
    set span [dict get $meta sweep_span]
    set two [ids_fit [file join $dir ids.txt] $av $vcm [dict get $meta ids_dmax] [dict get $meta ids_step]]
    set note [format "fit over VIN %g..%g V (%d points of the .dc route); .ac at %d points" $lo $hi [llength $in] [llength $av]]
    list [list r0 $r0 ohm $note] [list r1 $r1 ohm/V] [list r2 $r2 ohm/V2] [list fit_lo $lo V] [list fit_hi $hi V] \
        [list resid_rms [expr {100 * $rms / $r0}] %] [list resid_max [expr {100 * $worst / $r0}] %] \
        [list r0_ac $a0 ohm] [list r1_ac $a1 ohm/V] [list r2_ac $a2 ohm/V2] [list route_dev [expr {100 * $dev}] % "largest |R_ac / R_dc - 1| at the .ac points"] \
        [list r_lo [model::interp $rows [expr {$vcm - $span}]] ohm "R at Vcm - [format %g $span] V"] \
        [list r_hi [model::interp $rows [expr {$vcm + $span}]] ohm "R at Vcm + [format %g $span] V"] {*}$two
}

# The two-dimensional route from ids.txt (wrdata of each VDS sweep: VDS, VIN, I(VDS)): one sweep at each VIN
# of AV, each from -DMAX to +DMAX in steps of STEP; refused when a sweep is missing, short, on another VIN or a
# line does not read as three numbers. Its figures: {name value unit ?note?} ...
proc ids_fit {f av vcm dmax step} {
    if {![file readable $f]} { kit::die "rfit: no $f (the two-dimensional route's sweeps)" }
    set sweeps {}
    set cur {}
    foreach l [split [kit::slurp $f] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        if {[llength $w] == 3 && ![string is double -strict [lindex $w 0]]} {
            if {[llength $cur]} { lappend sweeps $cur }
            set cur {}
            continue
        }
        if {[llength $w] != 3 || ![string is double -strict [lindex $w 0]] || ![string is double -strict [lindex $w 1]] || ![string is double -strict [lindex $w 2]]} {
            kit::die "rfit: $f: line `$l` is not VDS, VIN and I(VDS)"
        }
        lappend cur $w
    }
    if {[llength $cur]} { lappend sweeps $cur }
    set n [expr {int(round(2.0 * $dmax / $step)) + 1}]
    if {[llength $sweeps] != [llength $av]} { kit::die "rfit: $f holds [llength $sweeps] sweeps of VDS, the deck runs [llength $av]" }
    set vs {}; set is {}; set rs {}
    foreach sw $sweeps v $av {
        if {[llength $sw] != $n} { kit::die "rfit: $f: the sweep at VIN $v holds [llength $sw] points, not $n" }
        foreach p $sw {
            lassign $p vds vin i
            if {abs($vin - $v) > 1e-9} { kit::die "rfit: $f: a point of the sweep at VIN $v reads VIN [format %g $vin]" }
            set d [expr {-$vds}]
            if {abs($d) < 1e-12} continue
            if {$i == 0 || $d / $i <= 0} { kit::die [format "rfit: %s: VIN %g V, drop %g V carries %s (%g A)" $f $vin $d [expr {$i == 0 ? {no current} : {a current against it}}] $i] }
            lappend vs [expr {$vin - $vcm}]
            lappend is $i
            lappend rs [expr {$d / $i}]
        }
    }
    set cols [list [lmap v $vs { expr {1.0} }] $vs [lmap v $vs { expr {$v * $v} }] $is [lmap i $is { expr {abs($i)} }] \
        [lmap v $vs i $is { expr {$v * $i} }] [lmap v $vs i $is { expr {$v * abs($i)} }]]
    lassign [model::lstsq $cols $rs] c rms
    lassign $c r0 r1 r2 ri ra rvi rva
    set note [format "R(v, i) over VIN %s..%s V at %d points, the drop VIN - VOUT across +-%g V in %g V steps (%d points with a drop)" \
        [lindex $av 0] [lindex $av end] [llength $av] $dmax $step [llength $rs]]
    list [list r0_2d $r0 ohm $note] [list r1_2d $r1 ohm/V] [list r2_2d $r2 ohm/V2] \
        [list rho_i $ri ohm/A "R's term in i (odd in the current: the drop's i^2 part, a second harmonic in quadrature)"] \
        [list rho_abs $ra ohm/A "R's term in |i| (even: R rises with the current either way; its drop i |i| carries a third harmonic)"] \
        [list rho_vi $rvi ohm/VA] [list rho_vabs $rva ohm/VA] [list resid_2d [expr {100 * $rms / $r0}] % "rms residual of the two-dimensional fit"] \
        [list ids_dmax $dmax V "half-range of the drop in the two-dimensional route"]
}

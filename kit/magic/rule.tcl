# rule.tcl -- the kit's layout rule, inside Magic: every sampling switch sits inside a deep n-well
# and its closed guard ring, both on VDD, with its body tap on VSS; the block's VSS label sits on a
# contacted substrate tap. The switch is the quiet node of the block: the deep n-well
# isolates its body from the substrate the microcontroller's return currents run in, and the n-tap
# ring on the deep n-well's edge ties the well to VDD and catches the carriers that would reach it.
# A well or ring that floats, or a wall with a gap, does neither, and LVS cannot see it: the ring
# has no devices, so netgen reports it "not checked".
#
#   SCB_BUILD=<build dir> SCB_CELL=<top cell> magic -dnull -noconsole -rcfile <sky130A.magicrc> kit/magic/rule.tcl
#
# Method. The top cell is flattened to a scratch cell, saved as <build>/rule/<cell>_flat.mag, and that
# file's `rect` lines (per `<< type >>`, in the file's magscale) are the paint, its `flabel` and `rlabel`
# lines the labels. All geometry below is
# exact rectangle arithmetic in Tcl on those rectangles, in Magic's internal units; no bounding box
# of paint is taken anywhere. Magic stores a contact as its own type (nsubdiffcont, viali, ...), so
# each type found counts for every layer it holds (rule::holds); a type the rule does not know stops
# it with an error, so that a new contact can never be miscounted as absent.
#
# For each instance of a cell named sw_* placed in the top cell (its cell box S; a switch placed
# deeper in the hierarchy is not looked for, and a top cell with no switch fails):
#   1. deep n-well: the dnwell paint covers every point of S (a notch or a hole fails).
#   2. guard ring: on each side of S, in the strip from S's edge out to `reach` (4.5 um), a layer
#      "runs the span" when some line parallel to that edge, inside the strip, is covered by the
#      layer at every point of S's extent along the edge. nwell, n-tap (nsubdiff) and n-tap contacts
#      (nsubdiffcont) must each run the span; li, mcon and m1 must each run it inside the wall, i.e.
#      on a line where nwell or n-tap also runs it (so the p-tap ring of the isolated p-well, which
#      has li, mcon and m1 too, cannot stand in for the guard ring's).
#      Why 4.5 um: an nwell of anything else must keep 4.5 um from the deep n-well (nwell to dnwell
#      spacing), and the deep n-well covers S, so in a DRC-clean block every nwell and n-tap within
#      4.5 um of S is the switch's own ring.
#   2b. the ring closed: at each corner of S, in the quadrant Q beyond it (reach x reach), each of the
#      six layers joins the two walls: a piece of it that touches the first wall's strip next to Q
#      (one grid step of it) reaches the second wall's strip next to Q, through Q, the pieces joined
#      where they share a side (li, mcon and m1 counted over nwell or n-tap only, as in 2). With the
#      walls this makes each layer a closed ring around S; a corner removed, or a wall cut outside
#      the switch's span, fails here while every wall still runs the span.
#   3. nets, read with Magic's own connectivity (`select net`, the connect table the extractor
#      uses) on the flat copy: from a point of each side's n-tap wall, and from each piece of dnwell
#      under S, the net must carry the top cell's VDD port label. So each wall's n-tap and the deep
#      n-well are one net with VDD in the extracted block, which LVS alone does not prove.
#   4. the switch's body: from each piece of p-tap (psubdiff) inside S, the net must carry the top
#      cell's VSS port label: the body tap is strapped to VSS in metal. The extractor joins the
#      switch's tap to the ring's p-tap through the isolated p-well, so LVS passes a body strap cut;
#      `select net` does not cross a well, so this check does not.
# And once for the block:
#   5. the substrate tap under the VSS port label: the p-tap under the label's box (the whole tap, its
#      rects joined) holds a contact (psubdiffcont), and a contact of it is on the net of the label (the
#      label's m1 reaches the substrate there). Without it the substrate node of the extracted block is
#      tied to VSS only by whatever else taps it, which LVS does not check.
# A cell of the block that Magic could not read from the build (its .mag missing) stops the rule with
# an error: Magic would load it as an empty cell of the same box.
# Writes <build>/rule/<cell>.txt: one line per switch and check, PASS or FAIL, then END. A FAIL line
# names the switch, the side or corner and the layer or net, e.g. "FAIL sw: guard ring left wall: no
# mcon along the switch's span".

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rule {
    variable reach_um 4.5    ;# see "Why 4.5 um" above
    variable supply VDD      ;# the port every track-and-hold's ring and deep n-well must be on
    variable ground VSS      ;# the port its switch's body and its labelled substrate tap must be on
    # The layers each .mag type holds, for the classes the rule looks at. A contact holds both layers
    # it joins (sky130A.tech, contact section); types that hold none of the classes map to {}.
    variable holds [dict create \
        dnwell {dnwell} nwell {nwell} \
        nsubdiff {nsubdiff} nsubdiffcont {nsubdiff nsubdiffcont li} \
        psubdiff {psubdiff} psubdiffcont {psubdiff psubdiffcont li} \
        ndiffc {li} pdiffc {li} polycont {li} \
        locali {li} viali {li mcon m1} metal1 {m1} via1 {m1} \
        ndiff {} pdiff {} nmos {} pmos {} poly {} \
        metal2 {} via2 {} metal3 {} via3 {} metal4 {} via4 {} metal5 {} \
        mimcap {} mimcapcontact {} mimcap2 {} mimcap2contact {} comment {}]
}

# The paint of a saved flat .mag file in internal units: dict class -> list of {x0 y0 x1 y1}, and
# its labels: {TEXT {x0 y0 x1 y1}} pairs (`flabel` and `rlabel` lines). Returns {paint labels}.
# lam_n lam_d: `tech lambda`, one internal unit = lam_n/lam_d lambda, as `magscale N D` says of the
# file's units; the two ratios scale the file's rects to internal units (exactly, or an error).
proc rule::read_mag {file lam_n lam_d} {
    variable holds
    set fh [open $file]
    set text [read $fh]
    close $fh
    set num 1; set den 1
    set type {}
    set paint [dict create]
    set labels {}
    set sec {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line - num den]} continue
        if {[regexp {^<< (.+) >>$} $line - sec]} {
            switch -glob -- $sec {
                checkpaint - labels - properties - end - error_* { set type {} }
                default {
                    if {![dict exists $holds $sec]} {
                        error "$file holds layer `$sec`, which rule.tcl does not classify: add it to rule::holds"
                    }
                    set type $sec
                }
            }
            continue
        }
        # file units -> lambda (x num/den) -> internal units (x lam_d/lam_n)
        set fn [expr {$num * $lam_d}]; set fd [expr {$den * $lam_n}]
        if {$sec eq "labels" && [regexp {^[fr]label } $line]} {
            # flabel LAYER [s] x0 y0 x1 y1 ... TEXT ; rlabel LAYER [s] x0 y0 x1 y1 POS TEXT
            if {![regexp {^[fr]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line - a b c d t]} {
                error "$file: unparsed label line ($line)"
            }
            foreach v {a b c d} {
                if {([set $v] * $fn) % $fd} { error "$file: label off the internal grid ($line)" }
                set $v [expr {[set $v] * $fn / $fd}]
            }
            lappend labels [list $t [list $a $b $c $d]]
            continue
        }
        if {$type eq "" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - a b c d]} continue
        foreach v {a b c d} {
            if {([set $v] * $fn) % $fd} { error "$file: rect off the internal grid ($line)" }
            set $v [expr {[set $v] * $fn / $fd}]
        }
        foreach cls [dict get $holds $type] { dict lappend paint $cls [list $a $b $c $d] }
    }
    return [list $paint $labels]
}

# Rects {a0 a1 s0 s1} given in the frame (a = across the wall, s = along it). Return the intervals
# of a in [lo, hi) on which the union of the rects covers all of [s0, s1) along s, merged, sorted.
proc rule::bands {rects lo hi s0 s1} {
    set cuts [list $lo $hi]
    set rs {}
    foreach r $rects {
        lassign $r ra0 ra1 rs0 rs1
        if {$ra1 <= $lo || $ra0 >= $hi || $rs1 <= $s0 || $rs0 >= $s1} continue
        lappend rs $r
        if {$ra0 > $lo} { lappend cuts $ra0 }
        if {$ra1 < $hi} { lappend cuts $ra1 }
    }
    set cuts [lsort -integer -unique $cuts]
    set out {}
    foreach u [lrange $cuts 0 end-1] v [lrange $cuts 1 end] {
        set sp {}
        foreach r $rs {
            lassign $r ra0 ra1 rs0 rs1
            if {$ra0 <= $u && $ra1 >= $v} { lappend sp [list $rs0 $rs1] }
        }
        set got $s0
        foreach p [lsort -integer -index 0 $sp] {
            lassign $p p0 p1
            if {$p0 > $got} break
            if {$p1 > $got} { set got $p1 }
        }
        if {$got < $s1} continue
        if {[llength $out] && [lindex $out end 1] == $u} {
            lset out end 1 $v
        } else {
            lappend out [list $u $v]
        }
    }
    return $out
}

# Merged union / intersection of two sorted interval lists.
proc rule::union {a b} {
    set out {}
    foreach i [lsort -integer -index 0 [concat $a $b]] {
        lassign $i u v
        if {[llength $out] && $u <= [lindex $out end 1]} {
            if {$v > [lindex $out end 1]} { lset out end 1 $v }
        } else {
            lappend out [list $u $v]
        }
    }
    return $out
}
proc rule::meet {a b} {
    set out {}
    foreach i $a {
        foreach j $b {
            set u [expr {max([lindex $i 0], [lindex $j 0])}]
            set v [expr {min([lindex $i 1], [lindex $j 1])}]
            if {$u < $v} { lappend out [list $u $v] }
        }
    }
    return $out
}

# Area of box B = {x0 y0 x1 y1} that the rects {x0 y0 x1 y1} leave uncovered, and its first
# uncovered point (lowest x, then lowest y): {area {x y}}, area 0 and {} when all is covered.
proc rule::uncovered {rects B} {
    lassign $B x0 y0 x1 y1
    set cuts [list $x0 $x1]
    set rs {}
    foreach r $rects {
        lassign $r a b c d
        if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} continue
        lappend rs $r
        if {$a > $x0} { lappend cuts $a }
        if {$c < $x1} { lappend cuts $c }
    }
    set area 0
    set first {}
    set cuts [lsort -integer -unique $cuts]
    foreach u [lrange $cuts 0 end-1] v [lrange $cuts 1 end] {
        set sp {}
        foreach r $rs {
            lassign $r a b c d
            if {$a <= $u && $c >= $v} { lappend sp [list [expr {max($b, $y0)}] [expr {min($d, $y1)}]] }
        }
        set got $y0
        set gap 0
        foreach p [lsort -integer -index 0 $sp] {
            lassign $p p0 p1
            if {$p0 > $got} {
                incr gap [expr {$p0 - $got}]
                if {$first eq ""} { set first [list $u $got] }
            }
            if {$p1 > $got} { set got $p1 }
        }
        if {$got < $y1} {
            incr gap [expr {$y1 - $got}]
            if {$first eq ""} { set first [list $u $got] }
        }
        incr area [expr {$gap * ($v - $u)}]
    }
    return [list $area $first]
}

# The rects {x0 y0 x1 y1} clipped to box B, those that keep an area.
proc rule::clip {rects B} {
    lassign $B bx0 by0 bx1 by1
    set out {}
    foreach r $rects {
        lassign $r a b c d
        set a [expr {max($a, $bx0)}]; set b [expr {max($b, $by0)}]
        set c [expr {min($c, $bx1)}]; set d [expr {min($d, $by1)}]
        if {$a < $c && $b < $d} { lappend out [list $a $b $c $d] }
    }
    return $out
}

# The pieces where a rect of A overlaps a rect of B (their intersection, as rects).
proc rule::overlap {A B} {
    set out {}
    foreach r $B { lappend out {*}[rule::clip $A $r] }
    return $out
}

# Does cell (i, j) of the cut plane XS x YS lie inside box B (cells never straddle a box's edge)?
proc rule::inbox {B xs ys i j} {
    lassign $B a b c d
    expr {[lindex $xs $i] >= $a && [lindex $xs $i+1] <= $c && [lindex $ys $j] >= $b && [lindex $ys $j+1] <= $d}
}

# Does the union of RECTS join box SEED to box TARGET inside the union of the boxes REGION (seed and
# target among them)? Exact: the plane is cut into cells at every edge, a cell is paint when a rect
# and a box of the region both hold it whole, and paint cells that share a side (not a corner only:
# Magic joins tiles along sides) are joined. 1 when a paint cell touching SEED reaches one touching
# TARGET.
proc rule::joins {rects region seed target} {
    set xs {}; set ys {}
    set rs [concat {*}[lmap B $region { rule::clip $rects $B }]]
    foreach r [concat $rs $region] { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    # cells held whole by some box of the region, and by some rect
    foreach {name list} [list in $region on $rs] {
        array unset $name
        foreach r $list {
            lassign $r a b c d
            set i0 [lsearch -sorted -integer -exact $xs $a]; set i1 [lsearch -sorted -integer -exact $xs $c]
            set j0 [lsearch -sorted -integer -exact $ys $b]; set j1 [lsearch -sorted -integer -exact $ys $d]
            for {set i $i0} {$i < $i1} {incr i} {
                for {set j $j0} {$j < $j1} {incr j} { set ${name}($i,$j) 1 }
            }
        }
    }
    set todo {}
    array unset seen
    foreach key [array names on] {
        lassign [split $key ,] i j
        if {[info exists in($key)] && [rule::inbox $seed $xs $ys $i $j]} { lappend todo $i $j; set seen($key) 1 }
    }
    while {[llength $todo]} {
        set todo [lassign $todo i j]
        if {[rule::inbox $target $xs $ys $i $j]} { return 1 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set k "[expr {$i + $di}],[expr {$j + $dj}]"
            if {[info exists on($k)] && [info exists in($k)] && ![info exists seen($k)]} {
                set seen($k) 1
                lappend todo [expr {$i + $di}] [expr {$j + $dj}]
            }
        }
    }
    return 0
}

# The labels on the net of the paint of TYPES at point (x, y) of the loaded flat cell.
proc rule::net_labels {x y types} {
    select clear
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select net $types
    set labels [lsort -unique [lmap l [lindex [what -listall] 1] { lindex $l 0 }]]
    select clear
    return $labels
}

# Do [a0, a1] (a label's extent: it may be a line or a point) and the rect's [r0, r1) share a point
# inside the rect? A label of some length must overlap the rect over a length; a point must lie in it.
proc rule::over {a0 a1 r0 r1} {
    if {$a0 == $a1} { return [expr {$a0 >= $r0 && $a0 < $r1}] }
    expr {max($a0, $r0) < min($a1, $r1)}
}

# The rects of RECTS joined to the rects SEEDS (themselves among RECTS), directly or through others: two
# rects join when they share an edge over some length, or overlap.
proc rule::piece {rects seeds} {
    set out {}
    set todo $seeds
    set left $rects
    while {[llength $todo]} {
        set todo [lassign $todo r]
        if {$r in $out} continue
        lappend out $r
        lassign $r a0 b0 a1 b1
        set keep {}
        foreach q $left {
            lassign $q c0 d0 c1 d1
            set ox [expr {min($a1, $c1) - max($a0, $c0)}]
            set oy [expr {min($b1, $d1) - max($b0, $d0)}]
            if {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)} { lappend todo $q } else { lappend keep $q }
        }
        set left $keep
    }
    return $out
}

# An internal-unit coordinate in um, for the messages.
proc rule::um {v} { format %.3f [expr {$v * $::rule::upi}] }

proc rule::run {} {
    variable reach_um
    variable supply
    variable ground
    set bdir [file normalize $::env(SCB_BUILD)]
    set cell $::env(SCB_CELL)
    set rdir [file join $bdir rule]
    set out [file join $rdir $cell.txt]
    file mkdir $rdir
    file delete -force $out
    units internal
    scb::open_cell $bdir $cell
    # Every cell of the block must have been read from the build: Magic loads a parent whose child's
    # file is missing with an empty child of the same box ("Cell X couldn't be read"), and a switch or
    # ring read as empty must stop the rule, not be measured.
    set todo [list $cell]
    set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $seen} continue
        lappend seen $c
        if {![file exists [file join $bdir mag $c.mag]]} {
            error "cell $c of $cell has no $c.mag in [file join $bdir mag]: the block was not read whole"
        }
        lappend todo {*}[cellname list children $c]
    }
    variable upi [cif scale out]                     ;# um per internal unit
    set reach [expr {round($reach_um / $upi)}]
    select top cell
    set switches {}
    foreach use [instance list children] {
        if {[string match sw_* [instance list celldef $use]]} {
            select cell $use
            lappend switches $use [box values]
        }
    }
    # A flat copy: its saved .mag is the whole block's paint as rectangles, and its connectivity is
    # the block's. `save` to a path renames the cell; it lives only in this run.
    flatten rule__flat
    load rule__flat
    set flat [file join $rdir ${cell}_flat]
    file delete -force $flat.mag
    save $flat
    lassign [tech lambda] lam_n lam_d
    lassign [rule::read_mag $flat.mag $lam_n $lam_d] paint marks
    foreach cls {dnwell nwell nsubdiff nsubdiffcont li mcon m1 psubdiff psubdiffcont} {
        if {![dict exists $paint $cls]} { dict set paint $cls {} }
    }
    set lines {}
    if {![llength $switches]} { lappend lines "FAIL $cell: no sw_* switch instance to check" }
    foreach {use S} $switches {
        lassign $S x0 y0 x1 y1
        # 1. deep n-well over every point of S
        lassign [rule::uncovered [dict get $paint dnwell] $S] gap first
        if {$gap == 0} {
            lappend lines "PASS $use: deep n-well covers the switch"
        } else {
            set all [expr {($x1 - $x0) * ($y1 - $y0)}]
            lappend lines [format "FAIL %s: deep n-well does not cover the switch: %.4f of %.4f um2 uncovered, first at (%s, %s) um" \
                $use [expr {$gap * $upi * $upi}] [expr {$all * $upi * $upi}] [um [lindex $first 0]] [um [lindex $first 1]]]
        }
        # 2. the four walls. Each side: the strip [lo, hi) across, S's extent [s0, s1) along, a
        # transform of {x0 y0 x1 y1} rects into {a0 a1 s0 s1}, the distance of an across coordinate
        # from S, and how to make a point from (across, along).
        set sides [list \
            left   [expr {$x0 - $reach}] $x0 $y0 $y1 x \
            right  $x1 [expr {$x1 + $reach}] $y0 $y1 x \
            bottom [expr {$y0 - $reach}] $y0 $x0 $x1 y \
            top    $y1 [expr {$y1 + $reach}] $x0 $x1 y]
        set wall {}
        foreach {side lo hi s0 s1 axis} $sides {
            set B {}
            foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
                set rects [lmap r [dict get $paint $cls] {
                    lassign $r a b c d
                    expr {$axis eq "x" ? [list $a $c $b $d] : [list $b $d $a $c]}
                }]
                dict set B $cls [rule::bands $rects $lo $hi $s0 $s1]
            }
            set zone [rule::union [dict get $B nwell] [dict get $B nsubdiff]]
            foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
                set b [dict get $B $cls]
                if {$cls in {li mcon m1}} { set b [rule::meet $b $zone] }
                if {[llength $b]} {
                    # how far out it runs: nearest and farthest edge from S
                    set d [lmap i $b { lmap e $i { expr {abs($e - ($side in {left bottom} ? $hi : $lo))} } }]
                    set d [lsort -integer [concat {*}$d]]
                    lappend lines "PASS $use: guard ring $side wall: $cls along the switch's span ([um [lindex $d 0]] to [um [lindex $d end]] um out)"
                } else {
                    lappend lines "FAIL $use: guard ring $side wall: no $cls along the switch's span"
                }
            }
            dict set wall $side [list $axis $s0 $s1 [dict get $B nsubdiff]]
        }
        # 2b. the four corners: each layer joins the two walls' strips through the quadrant beyond
        # the corner of S, so that with the walls the ring is closed. The quadrant Q (reach x reach);
        # the seed, one grid step of the first wall's strip next to Q; the target, one grid step of the
        # second wall's strip next to Q. li, mcon and m1 count inside the wall only (over nwell or n-tap).
        set r $reach
        set corners [list \
            top-left     left  top    [list [expr {$x0 - $r}] $y1 $x0 [expr {$y1 + $r}]] \
                [list [expr {$x0 - $r}] [expr {$y1 - 1}] $x0 $y1] [list $x0 $y1 [expr {$x0 + 1}] [expr {$y1 + $r}]] \
            top-right    right top    [list $x1 $y1 [expr {$x1 + $r}] [expr {$y1 + $r}]] \
                [list $x1 [expr {$y1 - 1}] [expr {$x1 + $r}] $y1] [list [expr {$x1 - 1}] $y1 $x1 [expr {$y1 + $r}]] \
            bottom-left  left  bottom [list [expr {$x0 - $r}] [expr {$y0 - $r}] $x0 $y0] \
                [list [expr {$x0 - $r}] $y0 $x0 [expr {$y0 + 1}]] [list $x0 [expr {$y0 - $r}] [expr {$x0 + 1}] $y0] \
            bottom-right right bottom [list $x1 [expr {$y0 - $r}] [expr {$x1 + $r}] $y0] \
                [list $x1 $y0 [expr {$x1 + $r}] [expr {$y0 + 1}]] [list [expr {$x1 - 1}] [expr {$y0 - $r}] $x1 $y0]]
        foreach {corner wa wb Q seed target} $corners {
            set region [list $Q $seed $target]
            set zone [concat {*}[lmap B $region { rule::clip [concat [dict get $paint nwell] [dict get $paint nsubdiff]] $B }]]
            foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
                set rects [concat {*}[lmap B $region { rule::clip [dict get $paint $cls] $B }]]
                if {$cls in {li mcon m1}} { set rects [rule::overlap $rects $zone] }
                if {[rule::joins $rects $region $seed $target]} {
                    lappend lines "PASS $use: guard ring $corner corner: $cls joins the $wa and $wb walls"
                } else {
                    lappend lines "FAIL $use: guard ring $corner corner: no $cls joining the $wa and $wb walls"
                }
            }
        }
        # 3. nets: each wall's n-tap, and each piece of dnwell under S, on the supply
        foreach side {left right bottom top} {
            lassign [dict get $wall $side] axis s0 s1 bands
            set along [expr {($s0 + $s1) / 2}]
            set bad {}
            foreach i $bands {
                set across [expr {([lindex $i 0] + [lindex $i 1]) / 2}]
                set p [expr {$axis eq "x" ? [list $across $along] : [list $along $across]}]
                set labels [rule::net_labels {*}$p nsubdiff,nsubdiffcont]
                if {$supply ni $labels} {
                    lappend bad "at ([um [lindex $p 0]], [um [lindex $p 1]]) um its net's labels read [expr {[llength $labels] ? [join $labels {, }] : {none}}]"
                }
            }
            if {![llength $bands]} continue    ;# no n-tap wall: already a FAIL above
            if {[llength $bad]} {
                lappend lines "FAIL $use: guard ring $side wall: n-tap not on $supply ([join $bad {; }])"
            } else {
                lappend lines "PASS $use: guard ring $side wall: n-tap on $supply"
            }
        }
        set bad {}
        set n 0
        foreach r [dict get $paint dnwell] {
            lassign $r a b c d
            set a [expr {max($a, $x0)}]; set b [expr {max($b, $y0)}]
            set c [expr {min($c, $x1)}]; set d [expr {min($d, $y1)}]
            if {$a >= $c || $b >= $d} continue
            incr n
            set labels [rule::net_labels [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] dnwell]
            if {$supply ni $labels} {
                lappend bad "at ([um [expr {($a + $c) / 2}]], [um [expr {($b + $d) / 2}]]) um its net's labels read [expr {[llength $labels] ? [join $labels {, }] : {none}}]"
            }
        }
        if {[llength $bad]} {
            lappend lines "FAIL $use: deep n-well under the switch not on $supply ([join $bad {; }])"
        } elseif {$n} {
            lappend lines "PASS $use: deep n-well on $supply"
        }
        # 4. the switch's body: each piece of p-tap inside S on the net of the ground port's label
        set bad {}
        set taps [rule::clip [dict get $paint psubdiff] $S]
        foreach t $taps {
            lassign $t a b c d
            set p [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
            set labels [rule::net_labels {*}$p psubdiff,psubdiffcont]
            if {$ground ni $labels} {
                lappend bad "at ([um [lindex $p 0]], [um [lindex $p 1]]) um its net's labels read [expr {[llength $labels] ? [join $labels {, }] : {none}}]"
            }
        }
        if {![llength $taps]} {
            lappend lines "FAIL $use: no body tap (p-tap) inside the switch"
        } elseif {[llength $bad]} {
            lappend lines "FAIL $use: switch body tap not on $ground ([llength $bad] of [llength $taps] pieces; [lindex $bad 0])"
        } else {
            lappend lines "PASS $use: switch body tap on $ground"
        }
    }
    # 5. the substrate tap under the ground port's label: the p-tap (psubdiff, its contacts included) under
    # the label, taken whole (its rects joined where they share an edge or more), holds a contact, and a
    # contact of it is on the label's net. The label's box is Magic's: a label keeps to one tile of its
    # layer, so the box may cover part of the tap's m1 only; the tap under any point of it is the one.
    set lab [lmap l $marks { expr {[lindex $l 0] eq $ground ? [lindex $l 1] : [continue]} }]
    if {![llength $lab]} {
        lappend lines "FAIL $cell: no $ground label"
    } else {
        set seeds {}
        foreach L $lab {
            lassign $L a b c d
            # a label may be a line or a point: it then takes the tap that holds it
            foreach r [dict get $paint psubdiff] {
                lassign $r ra rb rc rd
                if {[rule::over $a $c $ra $rc] && [rule::over $b $d $rb $rd]} { lappend seeds $r }
            }
        }
        set tap [rule::piece [dict get $paint psubdiff] $seeds]
        set cts [rule::overlap [dict get $paint psubdiffcont] $tap]
        set good 0
        set read {}
        foreach r $cts {
            lassign $r a b c d
            set labels [rule::net_labels [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] psubdiffcont]
            if {$ground in $labels} { set good 1; break }
            lappend read [expr {[llength $labels] ? [join $labels {, }] : {none}}]
        }
        if {![llength $tap]} {
            lappend lines "FAIL $cell: no substrate tap (p-tap) under the $ground label"
        } elseif {![llength $cts]} {
            lappend lines "FAIL $cell: no contact (psubdiffcont) in the substrate tap under the $ground label"
        } elseif {!$good} {
            lappend lines "FAIL $cell: the contact of the substrate tap under the $ground label not on $ground (its net's labels read [join [lsort -unique $read] {; }])"
        } else {
            lappend lines "PASS $cell: $ground label on a substrate tap whose contact is on $ground"
        }
    }
    set f [open $out w]
    foreach l $lines { puts $f $l }
    puts $f END
    close $f
}

if {[catch rule::run msg]} {
    puts stderr "rule.tcl: FAIL $msg"
    puts stderr $::errorInfo
    exit 1
}
exit 0

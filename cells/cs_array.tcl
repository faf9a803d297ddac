# cs_array.tcl -- the sampling capacitor: a map-driven field of mim_unit cells.
# Run inside Magic through kit/magic/build.tcl, after mim_unit.tcl.
#
# The map below is the whole floor plan.  Row 0 is the top row.  Each letter
# is one mim_unit:  D = dummy (top and bottom plate on BOT), any other letter
# = a unit of that capacitor, its top plate on the net given in "nets".  A
# ratioed or common-centroid array (e.g. {D A B D} {D B A D} ...) only needs a
# new map, nets and trunk entry.
#
# Wiring (all of it drawn here, none inside mim_unit, so a single unit can be
# opened by erasing its own strap):
#   bottom plates  one m3 sheet: the units' m3 plus a frame around the field
#                  (port BOT); every unit's m3 merges into it.
#   capacitor top  vertical m4 trunks of each letter run in gaps ("channels")
#                  between unit columns and leave the field at the bottom,
#                  where an m4 bus joins them and a via3 lands them on an m3
#                  pad (port named in nets, on m4 and m3).  Each unit of the
#                  letter reaches a trunk through its own m4 "bridge" strap.
#   dummy top      each dummy's m4 plate is strapped to a via3 (through the
#                  channel gap, away from any mimcap) down onto the m3 sheet.
# Instance use-ids are u_r<row>c<col>.

namespace eval ::cell::cs_array {
    variable map {
        {D D D D}
        {D A A D}
        {D A A D}
        {D D D D}
    }
    variable nets  {A TOP}      ;# letter -> top-plate net (port)
    # letter -> channels of its m4 trunks: channel k is the gap left of
    # column k (k = 1..ncols-1); every unit of the letter must touch one.
    # Letters are served in this order, each one level lower below the
    # field.  E.g. common centroid {D D D D} {D A B D} {D B A D} {D D D D}:
    # nets {A CA B CB}, trunk {B {2} A {1 3}}.
    variable trunk {A {2}}

    # PLANTED-FAULT KNOB: mimcap-to-mimcap gap between neighbouring units.
    # At capm.2a by default; cut it below that to plant a spacing fault.
    variable cap_gap [::draw::r capm_space]
    # PLANTED-FAULT KNOB: use-ids of capacitor units whose bridge strap is left
    # out (top plate open), e.g. "u_r1c1" or "u_r1c1,u_r2c2"; the same as
    # erasing m4 on that unit's box in cs_array.straps.
    variable open {}
    # m3 frame around the field, from the outer mimcap edges (it holds the
    # outer dummies' via3 and the BOT port).  1.5 um keeps the via3 0.14 um
    # (capm.5) off the mimcap with room to spare.
    variable frame_w 1.5
    variable bridge_w 2.0        ;# m4 strap width, unit plate -> trunk
    variable m4_sp    [::draw::r m4_wide_space]  ;# trunk to unit plate: spacing next to wide (>3 um) m4
    variable dv_len   2.0        ;# dummy via3 field length (along the gap)
    variable v3_w     [::draw::r via3_size]      ;# via3 as Magic draws it
    variable m4_env   [::draw::r m4_enc_via3]    ;# m4 around Magic's via3
    variable strap_in 0.5        ;# straps reach this far onto a unit's m4 plate
    # The trunk leaves the field and ends this far below the frame.  Its m3
    # landing pad must stay 1.34 um from any mimcap (Magic capm.11) and
    # 1.2 um from the bottom-plate sheet (capm.2b_a): 3.0 um clears both.
    variable trunk_ext 3.0
    variable pad_w     2.0       ;# m4/m3 landing pad (square) at trunk end
    variable lvl_sp    1.0       ;# between the levels of two letters (> met4.5a 0.4)
}
::draw::override cs_array

proc ::cell::cs_array::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    set w     $::cell::mim_unit::cap_w
    set l     $::cell::mim_unit::cap_l
    set m4_in $::cell::mim_unit::m4_in
    set grid  [::draw::r grid]
    set pad_cut_in 0.1           ;# via3 field inset in a landing pad (m3 and m4 need less past via3)
    set bot_pin 1.0              ;# BOT port label square
    variable px [expr {$w + $cap_gap}]
    variable py [expr {$l + $cap_gap}]
    variable nrow [llength $map]
    set ncol [llength [lindex $map 0]]
    foreach row $map {
        if {[llength $row] != $ncol} { error "cs_array: ragged map" }
    }
    # field of mimcaps: x in [0, fx], y in [0, fy]
    set fx [expr {$ncol * $w + ($ncol - 1) * $cap_gap}]
    set fy [expr {$nrow * $l + ($nrow - 1) * $cap_gap}]

    ::draw::begin cs_array
    variable straps {}
    variable pads {}

    # lower-left mimcap corner of unit (r,c); row 0 is the top row
    proc ux {c} { variable px; return [expr {$c * $px}] }
    proc uy {r} { variable py; variable nrow; return [expr {($nrow - 1 - $r) * $py}] }

    # units
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            ::draw::place mim_unit u_r${r}c${c} [ux $c] [uy $r]
        }
    }

    # bottom-plate sheet: frame plus the gaps between units
    ::draw::rect m3 -$frame_w -$frame_w [expr {$fx + $frame_w}] [expr {$fy + $frame_w}]

    # ---- capacitor top plates -------------------------------------------
    # channel k (k = 1..ncol-1) is the gap left of column k
    proc chx {k} { variable px; variable cap_gap; return [expr {$k * $px - $cap_gap / 2.0}] }
    set chan [expr {$cap_gap + 2 * $m4_in}]           ;# m4 plate to m4 plate
    set tw   [expr {$chan - 2 * $m4_sp}]              ;# trunk width
    if {$tw < [::draw::r m4_width]} { error "cs_array: trunk width $tw < [::draw::r m4_width] (met4.1)" }
    # each capacitor unit bridges to the first channel of its letter that
    # touches it; a trunk reaches up to its highest unit
    set assign {}
    set reach {}
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            set letter [lindex $map $r $c]
            if {$letter eq "D"} continue
            if {![dict exists $trunk $letter] || ![dict exists $nets $letter]} {
                error "cs_array: letter $letter has no trunk or net"
            }
            set k {}
            foreach kk [dict get $trunk $letter] {
                if {$kk == $c || $kk == $c + 1} { set k $kk; break }
            }
            if {$k eq {}} { error "cs_array: unit r$r c$c ($letter) touches none of its channels" }
            dict set assign $r,$c $k
            set yt [expr {[uy $r] + $l - $m4_in}]
            if {![dict exists $reach $letter,$k] || $yt > [dict get $reach $letter,$k]} {
                dict set reach $letter,$k $yt
            }
        }
    }
    # one level per letter below the frame, in the order of "trunk": the
    # letter's trunks come down to it and an m4 bus there joins them; the
    # port pad (m4, via3, m3 island) sits on the bus at its first trunk.
    # A later letter's trunks pass the earlier levels, so they must miss
    # the earlier buses (checked below).
    set i 0
    set spans {}
    foreach {letter ks} $trunk {
        set net [dict get $nets $letter]
        set yb [expr {-$frame_w - $trunk_ext - $i * ($pad_w + $lvl_sp)}]
        set xs {}
        foreach k $ks {
            if {$k < 1 || $k >= $ncol} { error "cs_array: channel $k of $letter not inside the field" }
            if {![dict exists $reach $letter,$k]} { error "cs_array: channel $k of $letter serves no unit" }
            set cx [chx $k]
            ::draw::rect m4 [expr {$cx - $tw/2}] $yb [expr {$cx + $tw/2}] [dict get $reach $letter,$k]
            lappend xs $cx
        }
        set h [expr {$pad_w / 2.0}]
        set bx1 [expr {[tcl::mathfunc::min {*}$xs] - $h}]
        set bx2 [expr {[tcl::mathfunc::max {*}$xs] + $h}]
        ::draw::rect m4 $bx1 $yb $bx2 [expr {$yb + $pad_w}]
        set cx [lindex $xs 0]
        set pad [list [expr {$cx - $h}] $yb [expr {$cx + $h}] [expr {$yb + $pad_w}]]
        ::draw::rect m3 {*}$pad
        ::draw::rect via3 [expr {$cx - $h + $pad_cut_in}] [expr {$yb + $pad_cut_in}] \
                          [expr {$cx + $h - $pad_cut_in}] [expr {$yb + $pad_w - $pad_cut_in}]
        # ports: the capacitor nets in the order of "nets", then BOT
        set idx [expr {[lsearch -exact [dict values $nets] $net] + 1}]
        ::draw::pin $net m4 {*}$pad $idx
        # the pad, for the parent cell's connection (m3 and m4)
        dict set pads $net $pad
        foreach {ol o1 o2} $spans {
            foreach x $xs {
                if {$x + $tw/2 + $m4_sp > $o1 && $x - $tw/2 - $m4_sp < $o2} {
                    error "cs_array: a trunk of $letter crosses the bus of $ol (reorder \"trunk\")"
                }
            }
        }
        lappend spans $letter $bx1 $bx2
        incr i
    }

    # per-unit connections
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            set letter [lindex $map $r $c]
            set x0 [ux $c]; set y0 [uy $r]
            set ymid [expr {$y0 + $l / 2.0}]
            set xmid [expr {$x0 + $w / 2.0}]
            if {$letter eq "D"} {
                # via3 in the gap above the unit (upper half of the field) or
                # below it (lower half): centred in the gap, so 0.26 um from
                # both mimcaps (capm.5 needs 0.14 from the cut, 0.08 drawn)
                # (the centre goes on the 5 nm grid first: with a cap_gap that is an odd number of
                # grid steps, each edge would snap on its own and the cut could lose a step, via3.1)
                if {$r < $nrow / 2.0} {
                    set vy [expr {round(($y0 + $l + $cap_gap / 2.0) / $grid) * $grid}]
                    set sy1 [expr {$y0 + $l - $m4_in - $strap_in}]
                    set sy2 [expr {$vy + $v3_w / 2 + $m4_env}]
                } else {
                    set vy [expr {round(($y0 - $cap_gap / 2.0) / $grid) * $grid}]
                    set sy1 [expr {$vy - $v3_w / 2 - $m4_env}]
                    set sy2 [expr {$y0 + $m4_in + $strap_in}]
                }
                set hx [expr {$dv_len / 2.0}]
                set box [list [expr {$xmid - $hx - $m4_env}] $sy1 [expr {$xmid + $hx + $m4_env}] $sy2]
                ::draw::rect m4 {*}$box
                ::draw::rect via3 [expr {$xmid - $hx}] [expr {$vy - $v3_w / 2}] \
                                  [expr {$xmid + $hx}] [expr {$vy + $v3_w / 2}]
                lappend straps u_r${r}c${c} D $box
            } else {
                set k [dict get $assign $r,$c]
                set cx [chx $k]
                if {$k == $c} {
                    # trunk on the left of this unit; the strap abuts the
                    # trunk edge (erasing it leaves the trunk whole)
                    set bx1 [expr {$cx + $tw / 2}]; set bx2 [expr {$x0 + $m4_in + $strap_in}]
                } else {
                    set bx1 [expr {$x0 + $w - $m4_in - $strap_in}]; set bx2 [expr {$cx - $tw / 2}]
                }
                set hb [expr {$bridge_w / 2.0}]
                set box [list $bx1 [expr {$ymid - $hb}] $bx2 [expr {$ymid + $hb}]]
                if {"u_r${r}c${c}" ni [split $open ", "]} {
                    ::draw::rect m4 {*}$box
                }
                lappend straps u_r${r}c${c} $letter $box
            }
        }
    }

    # BOT port on the frame (lower-left corner)
    ::draw::pin BOT m3 -$frame_w -$frame_w [expr {-$frame_w + $bot_pin}] [expr {-$frame_w + $bot_pin}] \
        [expr {[dict size $nets] + 1}]
}
::cell::cs_array::draw

# Record each unit's strap (the m4 box that ties its top plate to its net),
# in cs_array microns, for fault-planting tests: erasing m4 on a capacitor
# unit's box in cs_array opens that unit.
if {[info exists ::build::bdir]} {
    set f [open [file join $::build::bdir mag cs_array.straps] w]
    puts $f "# use-id letter {x1 y1 x2 y2} (um, cs_array coordinates, layer m4)"
    foreach {u letter box} $::cell::cs_array::straps {
        puts $f [list $u $letter [lmap v $box {format %.3f $v}]]
    }
    close $f
}

# dnw_ring.tcl -- deep n-well guard ring around an isolated p-well, by hand.
# Run inside Magic through kit/magic/build.tcl (needs kit/magic/draw.tcl).
#
# From the outside in:
#   nwell ring   on the dnwell edge, 0.4 outside and 1.03 inside it (nwell.5a/7)
#   n-tap ring   inside the nwell ring, contacted, li + m1 ring  (port NW)
#   dnwell       the rectangle whose edge the nwell ring straddles
#   p-tap ring   inside the isolated p-well, contacted, li + m1 ring (port PW)
#   clear area   [0, in_w] x [0, in_h]: the device (sw_nmos) goes here
# Magic has no drawn p-well layer in this tech: the isolated p-well is the
# well-plane "space" under the dnwell, which Magic's extractor keeps apart
# from the global substrate (substrate rule "-dnwell").  It is a node of its
# own, tied to the p-tap ring.  Origin = lower-left of the clear area.

namespace eval ::cell::dnw_ring {
    variable in_w  3.8    ;# clear area inside the p-tap ring (x)
    variable in_h  5.4    ;# clear area inside the p-tap ring (y)
    # tap ring width: a contact with tap past it on both sides (licon.7)
    variable tap_w [::draw::snap [expr {[::draw::r licon_size] + 2 * [::draw::r tap_enc_licon]}]]
    # p-tap ring outer edge to n-well inner edge (diff/tap.11 0.13; also keeps
    # the psdm implant 0.125 around the tap off the well edge)
    variable pw_gap 0.30
    variable nw_in  [::draw::r nwell_dnwell_in]   ;# n-well inside the dnwell edge (Magic nwell_missing)
    variable nw_out [::draw::r nwell_dnwell_out]  ;# n-well outside the dnwell edge
    # li ring: contact with li past it on each side (li.5 at the corners)
    variable li_w   [::draw::snap [expr {[::draw::r licon_size] + 2 * [::draw::r li_enc_licon]}]]
    # m1 ring: mcon with m1 past it on each side (met1.5 at the corners)
    variable m1_w   [::draw::snap [expr {[::draw::r mcon_size] + 2 * [::draw::r m1_enc_mcon_dir]}]]
    variable dnwell 1     ;# PLANTED-FAULT KNOB: 0 leaves the deep n-well out
}
::draw::override dnw_ring

proc ::cell::dnw_ring::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    ::draw::begin dnw_ring

    # one contacted tap ring: tap layer, contact layer, offset d of its inner
    # edge outside the clear area; returns the m1 ring's outer box
    proc tapring {tap cont d} {
        variable in_w; variable in_h; variable tap_w; variable li_w; variable m1_w
        set ct [::draw::r licon_size]
        set mc [::draw::r mcon_size]
        set x1 [expr {-$d - $tap_w}]; set y1 $x1
        set x2 [expr {$in_w + $d + $tap_w}]; set y2 [expr {$in_h + $d + $tap_w}]
        ::draw::ring $tap $x1 $y1 $x2 $y2 $tap_w
        set e [expr {($tap_w - $ct) / 2}]
        ::draw::ring $cont [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}] $ct
        set e [expr {($tap_w - $li_w) / 2}]
        ::draw::ring li [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}] $li_w
        set e [expr {($tap_w - $mc) / 2}]
        ::draw::ring mcon [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}] $mc
        set e [expr {($tap_w - $m1_w) / 2}]
        set m1 [list [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]]
        ::draw::ring m1 {*}$m1 $m1_w
        return $m1
    }

    # p-tap ring right around the clear area (isolated p-well tie)
    set pw_m1 [tapring psd psc 0.0]
    # n-well ring and dnwell
    set nwi [expr {$tap_w + $pw_gap}]               ;# n-well inner edge offset
    set dnw [expr {$nwi + $nw_in}]                  ;# dnwell edge offset
    set nwo [expr {$dnw + $nw_out}]                 ;# n-well outer edge offset
    if {$dnwell} {
        ::draw::rect dnwell -$dnw -$dnw [expr {$in_w + $dnw}] [expr {$in_h + $dnw}]
    }
    ::draw::ring nwell -$nwo -$nwo [expr {$in_w + $nwo}] [expr {$in_h + $nwo}] [expr {$nwo - $nwi}]
    # n-tap ring centred in the n-well ring (0.51 n-well around it, diff/tap.10 0.18)
    set nt_d [expr {$nwi + ($nwo - $nwi - $tap_w) / 2}]
    set nw_m1 [tapring nsd nsc $nt_d]

    # ports on the m1 rings (bottom-left corner of each)
    lassign $nw_m1 a b
    ::draw::pin NW m1 $a $b [expr {$a + $m1_w}] [expr {$b + $m1_w}] 1
    lassign $pw_m1 a b
    ::draw::pin PW m1 $a $b [expr {$a + $m1_w}] [expr {$b + $m1_w}] 2

    variable pw_m1_box $pw_m1
    variable nw_m1_box $nw_m1
    variable dnw_off $dnw
    variable nwell_off $nwo
}
::cell::dnw_ring::draw

# For a parent cell: place sw_nmos (use-id sw) mirrored top to bottom, its VOUT column at x = XC, centred
# in a dnw_ring (use-id ring) whose n-well's top edge is at y = YTOP; RING 0 leaves the ring out (a
# planted fault). Origins on the grid. Returns {rx ry sw_x sw_y}: the ring's clear-area corner and the
# switch's origin, in the parent's coordinates.
proc ::cell::dnw_ring::place_around_switch {xc ytop {ring 1}} {
    variable in_w; variable in_h; variable nwell_off
    namespace upvar ::cell::sw_nmos vout_x sw_vx  xmax sw_xmax  ymin sw_ymin  ymax sw_ymax
    set ry [::draw::snap [expr {$ytop - $nwell_off - $in_h}]]
    set sw_x [::draw::snap [expr {$xc - $sw_vx}]]
    set rx [::draw::snap [expr {$sw_x - ($in_w - $sw_xmax) / 2}]]
    set sw_h [expr {$sw_ymax - $sw_ymin}]
    if {$sw_xmax > $in_w || $sw_h > $in_h} { error "dnw_ring: sw_nmos does not fit the ring" }
    set sw_y [::draw::snap [expr {$ry + ($in_h - $sw_h) / 2 + $sw_ymax}]]
    if {$ring} { ::draw::place dnw_ring ring $rx $ry }
    ::draw::place sw_nmos sw $sw_x $sw_y v
    list $rx $ry $sw_x $sw_y
}


# cb_array.tcl -- th_boot's bootstrap capacitor (cells/cb_array.spice): four mim_cb_unit cells
# in parallel, tiled 2 x 2.  Run inside Magic through kit/magic/build.tcl, after mim_cb_unit.tcl.
#
#   bottom plates  the units' m3 plates merge at the capm.2a gap; an m3 sheet over the field and
#                  its margin makes them one plate (port BOT).  An m3 tab hangs from the sheet's
#                  lower-left corner down to a via2 onto an m2 landing box (bot_m2).
#   top plates     an m4 cross in the two channels between the units' m4 plates, overlapping
#                  each plate's inner edges (clear of its contact field), joins the four (port
#                  TOP).  The cross's vertical bar runs on below the field as an m4 tail to a via3
#                  on an m3 island, outside the bottom plate by the capm.2b spacing; beside the
#                  via3 a via2 lands the island on an m2 landing box (top_m2).
# Both landing boxes sit in one row below the field.  Origin = lower-left corner of the lower-left
# unit's mimcap; use-ids u_r<row>c<col>, row 0 at the bottom.
#
# Geometry for the parent, in cb_array um: top_m2, bot_m2 {x1 y1 x2 y2} (m2, TOP and BOT), bbox.

namespace eval ::cell::cb_array {
    variable gap      [::draw::r capm_space]  ;# mimcap to mimcap between units (capm.2a)
    variable plate_ov 0.25   ;# the m4 cross overlaps each unit's m4 plate this far
    variable tail_w   0.6    ;# m4 tail width, cross to the TOP via3
    variable via_gap  0.2    ;# via3 to via2 on the TOP island
    variable land     0.6    ;# m2 landing box side, TOP and BOT
}
::draw::override cb_array

proc ::cell::cb_array::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    namespace upvar ::cell::mim_cb_unit cap_w w  cap_l l  m3_ext e  m4_in m4_in  cc_w cc_w
    ::draw::rules v2 via2_size v3 via3_size m2v2 m2_enc_via2 m3v2 m3_enc_via2 m3v3 m3_enc_via3 \
        m4v3 m4_enc_via3
    set fx [expr {2 * $w + $gap}]           ;# field of mimcaps: [0, fx] x [0, fy]
    set fy [expr {2 * $l + $gap}]
    if {$land < $v2 + 2 * $m2v2} { error "cb_array: m2 landing $land too small for a via2" }
    if {$w - $m4_in - $plate_ov <= ($w + $cc_w) / 2 || $l - $m4_in - $plate_ov <= ($l + $cc_w) / 2} {
        error "cb_array: the m4 cross would reach a unit's contact field (plate_ov $plate_ov)"
    }

    ::draw::begin cb_array
    foreach r {0 1} {
        foreach c {0 1} {
            ::draw::place mim_cb_unit u_r${r}c${c} [expr {$c * ($w + $gap)}] [expr {$r * ($l + $gap)}]
        }
    }

    # ---- bottom plate: one m3 sheet ------------------------------------------------------
    ::draw::rect m3 -$e -$e [expr {$fx + $e}] [expr {$fy + $e}]

    # ---- top plates: m4 cross over the channels ---------------------------------------------
    set cx1 [expr {$w - $m4_in - $plate_ov}]; set cx2 [expr {$w + $gap + $m4_in + $plate_ov}]
    set cy1 [expr {$l - $m4_in - $plate_ov}]; set cy2 [expr {$l + $gap + $m4_in + $plate_ov}]
    ::draw::rect m4 $cx1 $m4_in $cx2 [expr {$fy - $m4_in}]
    ::draw::rect m4 $m4_in $cy1 [expr {$fx - $m4_in}] $cy2

    # ---- TOP: m4 tail -> via3 -> m3 island -> via2 -> m2 landing ----------------------------
    # The island keeps capm.2b from the bottom plate as the rule takes it (capm.3 around the
    # mimcap): Magic's capm.11 (1.34 um from a mimcap to unrelated m3) is the same distance.
    set iy2 [expr {-([::draw::r capm_bot_space] + [::draw::r m3_enc_capm])}]
    set ly  [expr {$iy2 - $v3 / 2 - $m3v3}]              ;# landing row centre
    set x3  [expr {$fx / 2}]                             ;# via3 under the cross's vertical bar
    set x2  [expr {$x3 + $v3 / 2 + $via_gap + $v2 / 2}]  ;# via2 beside it
    set island [list [expr {$x3 - $v3 / 2 - $m3v3}] [expr {$ly - $v3 / 2 - $m3v3}] \
                     [expr {$x2 + $v2 / 2 + $m3v2}] $iy2]
    lassign $island a b c d
    if {($c - $a) * ($d - $b) < [::draw::r m3_min_area]} { error "cb_array: TOP island under met3.6 area" }
    ::draw::rect m3 {*}$island
    set h [expr {$tail_w / 2}]
    set tail [list [expr {$x3 - $h}] [expr {$ly - $v3 / 2 - $m4v3}] [expr {$x3 + $h}] $m4_in]
    ::draw::rect m4 {*}$tail
    ::draw::rect via3 [expr {$x3 - $v3 / 2}] [expr {$ly - $v3 / 2}] [expr {$x3 + $v3 / 2}] [expr {$ly + $v3 / 2}]
    ::draw::rect via2 [expr {$x2 - $v2 / 2}] [expr {$ly - $v2 / 2}] [expr {$x2 + $v2 / 2}] [expr {$ly + $v2 / 2}]
    set hl [expr {$land / 2}]
    set top_box [list [expr {$x2 - $hl}] [expr {$ly - $hl}] [expr {$x2 + $hl}] [expr {$ly + $hl}]]
    ::draw::rect m2 {*}$top_box

    # ---- BOT: m3 tab from the sheet's lower-left corner -> via2 -> m2 landing -----------------
    set xb [expr {-$e + $hl}]                            ;# landing's left edge on the sheet's
    set th [expr {$v2 / 2 + $m3v2}]
    set tab [list [expr {$xb - $th}] [expr {$ly - $th}] [expr {$xb + $th}] -$e]
    ::draw::rect m3 {*}$tab
    ::draw::rect via2 [expr {$xb - $v2 / 2}] [expr {$ly - $v2 / 2}] [expr {$xb + $v2 / 2}] [expr {$ly + $v2 / 2}]
    set bot_box [list [expr {$xb - $hl}] [expr {$ly - $hl}] [expr {$xb + $hl}] [expr {$ly + $hl}]]
    ::draw::rect m2 {*}$bot_box

    # ---- ports (order of cells/cb_array.spice) -----------------------------------------------
    ::draw::pin TOP m4 {*}$tail 1
    ::draw::pin BOT m3 {*}$tab 2

    variable top_m2 $top_box
    variable bot_m2 $bot_box
    variable bbox [::draw::bbox_um]
}
::cell::cb_array::draw

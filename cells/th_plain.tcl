# th_plain.tcl -- the reference track-and-hold, top cell (cells/th_plain.spice).
# Run inside Magic through kit/magic/build.tcl, after all its sub-cells.
#
# Floor plan (y up):
#   cs    cs_array at the origin; its TOP pad hangs below the field
#   ring  dnw_ring just below that pad, sw (sw_nmos, mirrored so that its
#         VOUT strip points up) in the ring's clear area
#   inv1, inv2   two clk_inv abutted in a row left of the ring, 5 um clear of
#         the dnwell (nwell.7: 4.5); abutment joins inv1.Y to inv2.A (CLKB)
# Routing:
#   VOUT  m2 from sw up over the ring, via2 onto the array's TOP pad (m3/m4)
#   G     m2 from inv2.Y straight across the ring's left side to sw's G pad
#   VIN   sw's VIN m2 bar carried right, out over the ring (pin at the end)
#   VDD   m1 from the inverters' VDD rail to the ring's n-tap ring (NW)
#   VSS   sw.B -> m1 strap -> ring p-tap ring (PW) -> via1 -> m2 down over the
#         ring -> m2 bus -> inverter VSS rail, a labelled substrate tap, and a
#         via2 onto the array's bottom-plate frame (BOT).  sw.B reaches VSS
#         only through the ring: deleting the ring instance opens the body.
# Use-ids: cs, ring, sw, inv1, inv2.  Ports: 1 VDD 2 VSS 3 CLK 4 VIN 5 VOUT.

namespace eval ::cell::th_plain {
    variable ring_gap 1.0    ;# array TOP pad to the ring's n-well edge
    variable inv_gap  5.0    ;# inverter n-well to dnwell (nwell.7: 4.5)
    variable vss_gap  1.0    ;# VSS bus below the ring's n-well / left of inv1
    variable wr       0.40   ;# m2 route width (met2.1 0.14)
    variable vin_out  1.5    ;# VIN wire beyond the ring's n-well edge
    variable v1  [::draw::r via1_size]   ;# via1 as Magic draws it
    variable v2  [::draw::r via2_size]   ;# via2 as Magic draws it
    variable v2_pad 0.05     ;# m2/m3 past a via2 on every side (via2.4a - via2.4 0.045, met3.4 0.025)
    variable ring 1          ;# PLANTED-FAULT KNOB: 0 leaves the guard-ring instance out
    # PLANTED-FAULT KNOBS for LVS (the defaults draw the block as designed):
    variable vout_via 1      ;# 0 leaves out the via2 that lands the VOUT route on the array's TOP pad
    variable short_vin_vout 0 ;# 1 adds an m2 strap from the VIN route onto the VOUT route
    variable gate_vdd 0      ;# 1 feeds the switch gate route from VDD instead of inv2.Y
    variable pin_swap 0      ;# 1 swaps the VIN and VOUT labels (port order kept)
}
::draw::override th_plain

proc ::cell::th_plain::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    namespace upvar ::cell::sw_nmos  g_box sw_g  b_box sw_b  vin_box sw_vin  vout_box sw_vout
    namespace upvar ::cell::dnw_ring in_w r_w  dnw_off r_dnw \
        nwell_off r_nwo  pw_m1_box r_pw  nw_m1_box r_nw  m1_w r_m1w
    namespace upvar ::cell::clk_inv a_box i_a  y_box i_y  vdd_box i_vdd \
        vss_box i_vss  width i_wd  x0 i_x0  x1 i_x1  nwell_box i_nw
    namespace upvar ::cell::cs_array pads cs_pads  frame_w cs_frame

    ::draw::begin th_plain

    # ---- placement -------------------------------------------------------
    ::draw::place cs_array cs 0 0
    lassign [dict get $cs_pads TOP] px1 py1 px2 py2
    set vx [expr {($px1 + $px2) / 2}]                  ;# VOUT column x

    # ring: clear area lower-left (rx, ry); sw centred in it, mirrored (v)
    lassign [::cell::dnw_ring::place_around_switch $vx [expr {$py1 - $ring_gap}] $ring] rx ry sw_x sw_y
    # via1 / via2 with square landing pads, as far past the via on every side as the
    # one-direction rules ask (via1) or v2_pad (via2)
    set m1v [::draw::r m1_enc_via1]
    set m2v [::draw::r m2_enc_via1]
    proc via1 {x y} { upvar v1 v1 m1v m1v m2v m2v; ::draw::via via1 m1 m2 $x $y $v1 $m1v $m2v }
    proc via2 {x y} { upvar v2 v2 v2_pad v2_pad; ::draw::via via2 m2 m3 $x $y $v2 $v2_pad }
    set v1_m1 [expr {$v1 / 2 + $m1v}]       ;# half the m1 landing pad of a via1
    set hw [expr {$wr / 2}]

    # inverters: G wire height = sw's G pad centre; inv2.Y pad at that height
    lassign [::draw::mid [::draw::flipv $sw_g $sw_x $sw_y]] gx gy
    lassign [::draw::mid $i_y] - iyc
    set iy [expr {$gy - $iyc}]
    set dnw_left [expr {$rx - $r_dnw}]
    set inv2_x [expr {$dnw_left - $inv_gap - [lindex $i_nw 2]}]
    set inv1_x [expr {$inv2_x - $i_wd}]
    ::draw::place clk_inv inv1 $inv1_x $iy
    ::draw::place clk_inv inv2 $inv2_x $iy

    # ---- G: inv2.Y -> sw.G on m2 -----------------------------------------
    set yv_x [expr {$inv2_x + [lindex $i_y 2] - $v1_m1}]
    if {!$gate_vdd} { via1 $yv_x $gy }
    via1 $gx $gy
    ::draw::rect m2 $yv_x [expr {$gy - $hw}] $gx [expr {$gy + $hw}]

    # ---- VOUT: sw VOUT strip up to the array's TOP pad ---------------------
    set so [::draw::flipv $sw_vout $sw_x $sw_y]
    set vy [expr {($py1 + $py2) / 2}]
    ::draw::rect m2 [expr {$vx - $hw}] [expr {[lindex $so 3] - 0.3}] [expr {$vx + $hw}] $vy
    set v2_h [expr {$v2 / 2 + $v2_pad}]
    if {$vout_via} { via2 $vx $vy } else { ::draw::rect m2 {*}[::draw::off [list -$v2_h -$v2_h $v2_h $v2_h] $vx $vy] }
    set vout_pin [list [expr {$vx - $hw}] [expr {$py1 - $ring_gap}] [expr {$vx + $hw}] [expr {$py1 - 0.3}]]

    # ---- VIN: sw VIN bar carried right, out of the ring ---------------------
    set sv [::draw::flipv $sw_vin $sw_x $sw_y]
    set vin_x2 [expr {$rx + $r_w + $r_nwo + $vin_out}]
    ::draw::rect m2 [lindex $sv 2] [lindex $sv 1] $vin_x2 [lindex $sv 3]
    set vin_pin [list [expr {$vin_x2 - 0.5}] [lindex $sv 1] $vin_x2 [lindex $sv 3]]
    if {$short_vin_vout} {
        # m2 from the VOUT column just above the switch, right to the VIN route's end, down onto it
        set ys [lindex $so 3]
        ::draw::rect m2 $vx $ys $vin_x2 [expr {$ys + $wr}]
        ::draw::rect m2 [expr {$vin_x2 - $wr}] [lindex $sv 1] $vin_x2 [expr {$ys + $wr}]
    }

    # ---- VDD: inverter VDD rail -> ring n-tap ring (m1) -------------------
    set rail [::draw::off $i_vdd $inv2_x $iy]
    set nw [::draw::off $r_nw $rx $ry]
    if {[lindex $rail 1] < [lindex $nw 1] || [lindex $rail 3] > [lindex $nw 3]} {
        error "th_plain: VDD rail misses the n-tap ring's side"
    }
    ::draw::rect m1 [lindex $rail 2] [lindex $rail 1] [expr {[lindex $nw 0] + $r_m1w}] [lindex $rail 3]
    set vdd_pin [::draw::off $i_vdd $inv1_x $iy]
    if {$gate_vdd} {
        # an m1 drop from this VDD strap, between inv2 and the ring, and a via1 onto the G route
        set xj [expr {([lindex $rail 2] + [lindex $nw 0]) / 2}]
        via1 $xj $gy
        ::draw::rect m1 [expr {$xj - $v1_m1}] $gy [expr {$xj + $v1_m1}] [lindex $rail 3]
    }

    # ---- VSS ------------------------------------------------------------------
    # sw.B -> p-tap ring (top side), m1 strap inside the ring
    set sb [::draw::flipv $sw_b $sw_x $sw_y]
    set pw [::draw::off $r_pw $rx $ry]
    set bx [expr {[lindex $sb 0] + 0.5}]
    ::draw::rect m1 $bx [lindex $sb 1] [expr {$bx + 0.5}] [expr {[lindex $pw 3] - 0.01}]
    # p-tap ring (bottom side) -> via1 -> m2 down to the VSS bus
    set pvy [expr {[lindex $pw 1] + $r_m1w / 2}]
    via1 $vx $pvy
    set bus_y [expr {$ry - $r_nwo - $vss_gap}]
    ::draw::rect m2 [expr {$vx - $hw}] [expr {$bus_y - $hw}] [expr {$vx + $hw}] $pvy
    # bus left to beyond inv1, then up to the array frame
    set bus_x [expr {$inv1_x + $i_x0 - $vss_gap}]
    ::draw::rect m2 [expr {$bus_x - $hw}] [expr {$bus_y - $hw}] [expr {$vx + $hw}] [expr {$bus_y + $hw}]
    set fy [expr {-$cs_frame / 2 - 0.3}]
    ::draw::rect m2 [expr {$bus_x - $hw}] [expr {$bus_y - $hw}] [expr {$bus_x + $hw}] $fy
    via2 $bus_x $fy
    # inverter VSS rail: m1 carried left to the bus
    set vss_rail [::draw::off $i_vss $inv1_x $iy]
    lassign [::draw::mid $vss_rail] - vry
    ::draw::rect m1 [expr {$bus_x - $v1_m1}] [lindex $vss_rail 1] [lindex $vss_rail 0] [lindex $vss_rail 3]
    via1 $bus_x $vry
    # labelled substrate tap on the bus (ties the substrate node to VSS)
    set tx [expr {$bus_x + 1.5}]
    set ty $bus_y
    set subtap [::draw::subtap $tx $ty]
    via1 $tx $ty

    # ---- ports ------------------------------------------------------------
    ::draw::pin VDD  m1 {*}$vdd_pin 1
    ::draw::pin VSS  m1 {*}$subtap 2
    ::draw::pin CLK  m1 {*}[::draw::off $i_a $inv1_x $iy] 3
    if {$pin_swap} { lassign [list $vout_pin $vin_pin] vin_pin vout_pin }
    ::draw::pin VIN  m2 {*}$vin_pin 4
    ::draw::pin VOUT m2 {*}$vout_pin 5

    variable placed [dict create cs {0 0} ring [list $rx $ry] sw [list $sw_x $sw_y v] \
        inv1 [list $inv1_x $iy] inv2 [list $inv2_x $iy]]
}
::cell::th_plain::draw

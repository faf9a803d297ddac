# boot_net.tcl -- the bootstrap network of th_boot, drawn by hand (cells/boot_net.spice).
# Run inside Magic through kit/magic/build.tcl (needs kit/magic/draw.tcl).
#
# A channel-routed cell: the nfets in one row at the bottom, the pfets in a row at the top, and
# between them a channel of horizontal m2 tracks, one per net. Every device terminal (source, gate,
# drain) rises or falls on its own vertical m1 stub to its net's track and lands there with a via1.
# The two rows use disjoint x ranges, so no nfet stub can meet a pfet stub; within a row the stubs
# keep one pitch, so no two stubs of different nets ever come closer than met1.2 allows. The device
# table below is the schematic written as geometry; LVS holds the two together.
#
#   y up. nfets: diffusion tops on y = 0, gates vertical, gate contacts just above the diffusion
#   (channel side), a p-tap strip (VSS) below the widest device. pfets: diffusion bottoms on
#   y = yp, gate contacts just below (channel side), an n-tap strip above. XM3 and XM8 share an
#   n-well on Y (their body is the boosted node, which swings to VIN + VDD: an n-well of its own,
#   spaced from every other n-well by nwell.2a); XM5 has a second n-well on VDD.
#   Each tap strip reaches its net's track through a tap column (an m1 stub at the row's left end).
#
# Track order, bottom to top, is chosen for the boosted node (G and Y, which float on the bootstrap
# capacitor in track). Every femtofarad from G or Y to a net that stays put (VSS, VDD, CK, M, CKB2)
# moves the switch's gate-source voltage with the input by its share of the bootstrap capacitor; a
# coupling to a net that rides the input in track (VIN; X and P, which sit on VIN then) costs nothing.
# So G runs between X and VIN, Y above VIN, and the fixed nets keep to the bottom of the channel;
# VIN is carried along the whole of G's track as a guard, and X too (`guards`). G leaves on the right
# between X and VIN, and th_boot carries the three on to the switch: a guard driven by the input, not
# a grounded shield, which would load the boosted node. The nfets that G drives sit at the row's
# right end, near G's exit, to keep its track short.
# Ports sit on the tracks' ends: a net in `exit_left` / `exit_right` runs to that cell edge.

namespace eval ::cell::boot_net {
    # device table: name, W, source, gate, drain, and L where it is not the process minimum (lmin).
    # pfets list the well they sit in (the net of their n-well and its tap).
    variable nfets {
        {XM12 1.0 VSS CKB2 X}
        {XM10 0.5 X CK P}
        {XM7  0.5 CK VDD M}
        {XMA  1.0 M Y G}
        {XM9  0.5 X G P}
        {XM11 2.0 X G VIN}
    }
    # XM8 is narrow and long on purpose (th_boot.spice: G rises slower than the switch charges Cs)
    variable pwells {
        {Y   {{XM3 1.0 VDD G Y} {XM8 0.5 Y P G 0.3}}}
        {VDD {{XM5 0.5 VDD CK P}}}
    }
    variable lmin 0.15
    variable tracks {CKB2 CK VSS M VDD P X G VIN Y}   ;# bottom to top
    variable exit_left  {CKB2 CK X Y VDD}   ;# VDD both ways: the inverters' rail on the left, the ring on the right
    variable exit_right {VIN VSS G VDD X}   ;# X on the right only as G's lower guard (th_boot ends it at the ring)
    variable guards {VIN G X G}             ;# net -> the net whose whole track it runs beside
    # geometry (design choices; the rules they keep are read from cells/rules.tsv where they are drawn)
    variable pitch   0.48  ;# stub pitch within a device: 0.26 m1 stubs met1.2 apart, and via1 pads 0.16 apart
    variable dev_gap 0.60  ;# drain stub to the next device's source stub (diffusions difftap.3 apart)
    variable ct_in   0.10  ;# contact inset from the diffusion's long edges (licon.5c)
    variable npc_gap 0.22  ;# nfet gate contact above the n-diffusion (licon.14)
    variable ppc_gap 0.31  ;# pfet gate contact below the p-diffusion (licon.9 + psdm.5a: 0.235)
    variable li_far  0.12  ;# a gate contact's li pad past the contact, away from the diffusion (li.6 area)
    variable trk0    1.00  ;# first track's centre above the n-diffusion tops
    variable trk_pitch 0.50 ;# m2 tracks the via1 pad wide, 0.18 apart (met2.2)
    variable p_clear 0.84  ;# last track's centre to the pfet diffusion bottom
    variable tap_gap 0.35  ;# diffusion to tap strip (difftap.3; 0.22 past the poly end cap)
    variable tap_h   0.40
    variable tap_ov  0.30  ;# tap strips run this far past the row's outer stubs
    variable nw_space [::draw::r nwell_space]  ;# PLANTED-FAULT KNOB: the Y n-well to XM5's n-well
    variable port_len 0.50 ;# port label length at a track's end
    variable edge    0.30  ;# track ends beyond the outermost stub
}
::draw::override boot_net

proc ::cell::boot_net::draw {} {
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    ::draw::begin boot_net
    set ct [::draw::r licon_size]     ;# licon and mcon: one size (mcon_size)
    if {$ct != [::draw::r mcon_size]} { error "boot_net: contacts drawn one size, licon [::draw::r licon_size] mcon [::draw::r mcon_size]" }
    set v1 [::draw::r via1_size]
    set v1p [::draw::r m1_enc_via1]   ;# m1 and m2 past a via1 (m2_enc_via1 the same)
    set sw $v1                        ;# m1 stub width: the via1
    set hs [expr {$sw / 2}]
    set hc [expr {$ct / 2}]
    set sd_end [expr {$hc + [::draw::r diff_enc_licon]}]   ;# diffusion past a contact's centre
    set trk_w [expr {$v1 + 2 * $v1p}]
    set nw_enc [::draw::r nwell_enc_diff]
    if {$pitch - $sw < [::draw::r m1_space] || $pitch - $trk_w < [::draw::r m1_space]} { error "boot_net: stub pitch $pitch too tight" }
    if {$dev_gap - 2 * $sd_end < [::draw::r diff_space]} { error "boot_net: devices $dev_gap apart: diffusions too close" }
    if {$npc_gap < [::draw::r pc_diff_space]} { error "boot_net: nfet gate contact $npc_gap from the diffusion" }
    if {$trk_pitch - $trk_w < [::draw::r m2_space]} { error "boot_net: track pitch $trk_pitch too tight" }

    # track centres
    set ty {}
    set k 0
    foreach n $tracks { dict set ty $n [expr {$trk0 + $k * $trk_pitch}]; incr k }
    set ytop_trk [expr {$trk0 + ($k - 1) * $trk_pitch}]
    set yp [expr {$ytop_trk + $p_clear}]
    set stubs {}                          ;# {x net} of every stub, for the tracks' spans

    # One transistor: type n|p, source x, width, nets. Draws diffusion, gate, contacts, li, mcon and
    # the three m1 stubs with their via1 on the nets' tracks.
    proc device {type x w nets {l {}}} {
        upvar ct ct v1 v1 v1p v1p hs hs hc hc ty ty yp yp stubs stubs sd_end sd_end
        foreach v {lmin pitch ct_in npc_gap ppc_gap li_far} { variable $v }
        if {$l eq ""} { set l $lmin }
        set cap [::draw::r poly_endcap]
        set pe [::draw::r poly_enc_pc]; set ped [::draw::r poly_enc_pc_dir]
        set lie [::draw::r li_enc_licon]; set m1d [::draw::r m1_enc_mcon_dir]
        lassign $nets ns ng nd
        set xs $x; set xg [expr {$x + $pitch}]; set xd [expr {$x + 2 * $pitch}]
        set g1 [expr {$xg - $l / 2}]; set g2 [expr {$xg + $l / 2}]
        if {$type eq "n"} {
            set d1 [expr {-$w}]; set d2 0.0
            set diff ndiff; set fet nfet; set dc ndc
            set pc1 [expr {$d2 + $npc_gap}]; set pc2 [expr {$pc1 + $ct}]
            set cap1 [expr {$d1 - $cap}]; set cap2 $pc1
            set li1 [expr {$pc1 - $lie}]; set li2 [expr {$pc2 + $li_far}]
            set gm1 [expr {$pc1 - $m1d}]                            ;# gate stub's far end
        } else {
            set d1 $yp; set d2 [expr {$yp + $w}]
            set diff pdiff; set fet pfet; set dc pdc
            set pc2 [expr {$d1 - $ppc_gap}]; set pc1 [expr {$pc2 - $ct}]
            set cap1 $pc2; set cap2 [expr {$d2 + $cap}]
            set li1 [expr {$pc1 - $li_far}]; set li2 [expr {$pc2 + $lie}]
            set gm1 [expr {$pc2 + $m1d}]
        }
        ::draw::rect $diff [expr {$xs - $sd_end}] $d1 [expr {$xd + $sd_end}] $d2
        ::draw::rect $fet $g1 $d1 $g2 $d2
        ::draw::rect poly $g1 $cap1 $g2 $cap2
        # gate contact pad: poly around the contact (licon.8), more along the gate (licon.8a)
        ::draw::rect poly [expr {$xg - $hc - $pe}] [expr {$pc1 - $ped}] [expr {$xg + $hc + $pe}] [expr {$pc2 + $ped}]
        ::draw::rect pc   [expr {$xg - $hc}] $pc1 [expr {$xg + $hc}] $pc2
        ::draw::rect li   [expr {$xg - $hc}] $li1 [expr {$xg + $hc}] $li2   ;# li.5, li.6 area
        ::draw::rect mcon [expr {$xg - $hc}] $pc1 [expr {$xg + $hc}] $pc2
        stub $xg $gm1 $ng
        # source and drain: contact column, li, mcon, stub
        set c1 [expr {$d1 + $ct_in}]; set c2 [expr {$d2 - $ct_in}]
        foreach cx [list $xs $xd] net [list $ns $nd] {
            ::draw::rect $dc   [expr {$cx - $hc}] $c1 [expr {$cx + $hc}] $c2
            ::draw::rect li    [expr {$cx - $hc}] [expr {$c1 - $lie}] [expr {$cx + $hc}] [expr {$c2 + $lie}]
            ::draw::rect mcon  [expr {$cx - $hc}] $c1 [expr {$cx + $hc}] $c2
            stub $cx [expr {$type eq "n" ? $c1 - $m1d : $c2 + $m1d}] $net
        }
        return $xd
    }
    # An m1 stub at x from y0 (its device end) to NET's track, and the via1 there.
    proc stub {x y0 net} {
        upvar hs hs ty ty v1 v1 v1p v1p stubs stubs
        if {![dict exists $ty $net]} { error "boot_net: net $net has no track" }
        set yt [dict get $ty $net]
        set p [expr {$v1 / 2 + $v1p}]
        set y1 [expr {min($y0, $yt - $p)}]; set y2 [expr {max($y0, $yt + $p)}]
        ::draw::rect m1 [expr {$x - $hs}] $y1 [expr {$x + $hs}] $y2
        ::draw::via via1 m1 m2 $x $yt $v1 $v1p
        lappend stubs [list $x $net]
    }
    # A tap strip from x1 to x2 whose bottom (n row: top) edge is at y; TAP/CONT layer names.
    # Returns the m1 rail's box.
    proc tapstrip {tap cont x1 x2 y1} {
        upvar ct ct hc hc
        variable tap_h
        set te [::draw::r tap_enc_licon]
        set m1d [::draw::r m1_enc_mcon_dir]
        set y2 [expr {$y1 + $tap_h}]
        set cy [expr {($y1 + $y2) / 2}]
        ::draw::rect $tap $x1 $y1 $x2 $y2
        ::draw::rect $cont [expr {$x1 + $te}] [expr {$cy - $hc}] [expr {$x2 - $te}] [expr {$cy + $hc}]
        ::draw::rect li    $x1 [expr {$cy - $hc}] $x2 [expr {$cy + $hc}]
        ::draw::rect mcon  [expr {$x1 + $te}] [expr {$cy - $hc}] [expr {$x2 - $te}] [expr {$cy + $hc}]
        set rail [list $x1 [expr {$cy - $hc - $m1d}] $x2 [expr {$cy + $hc + $m1d}]]
        ::draw::rect m1 {*}$rail
        return $rail
    }

    # ---- nfet row: tap column, then the devices ------------------------------------------------
    set x 0.0
    set xtap_n $x
    set wmax_n [tcl::mathfunc::max {*}[lmap d $nfets { lindex $d 1 }]]
    set x [expr {$x + $dev_gap}]
    foreach d $nfets {
        lassign $d name w s g dr dl
        set xd [device n $x $w [list $s $g $dr] $dl]
        set x [expr {$xd + $dev_gap}]
    }
    set xn_end [expr {$x - $dev_gap}]
    set ytap_n [expr {-$wmax_n - $tap_gap - $tap_h}]
    set rail_n [tapstrip psd psc [expr {$xtap_n - $tap_ov}] [expr {$xn_end + $sd_end + $tap_ov}] $ytap_n]
    stub $xtap_n [lindex $rail_n 1] VSS

    # ---- pfet rows: one n-well per body net -------------------------------------------------------
    set x [expr {$xn_end + $dev_gap}]
    set wmax_p 0.0
    foreach pw $pwells { foreach d [lindex $pw 1] { set wmax_p [expr {max($wmax_p, [lindex $d 1])}] } }
    set ytap_p [expr {$yp + $wmax_p + $tap_gap}]
    set prev_nw {}
    foreach pw $pwells {
        lassign $pw body devs
        set xt $x
        set nw_x1 [expr {$xt - $tap_ov - $nw_enc}]
        if {$prev_nw ne "" && $nw_x1 < $prev_nw + $nw_space} {
            set shift [expr {$prev_nw + $nw_space - $nw_x1}]
            set xt [expr {$xt + $shift}]; set nw_x1 [expr {$nw_x1 + $shift}]
        }
        set x [expr {$xt + $dev_gap}]
        foreach d $devs {
            lassign $d name w s g dr dl
            set xd [device p $x $w [list $s $g $dr] $dl]
            set x [expr {$xd + $dev_gap}]
        }
        set xe [expr {$x - $dev_gap + $sd_end}]
        set rail [tapstrip nsd nsc [expr {$xt - $tap_ov}] [expr {$xe + $tap_ov}] $ytap_p]
        stub $xt [lindex $rail 3] $body
        set nw_x2 [expr {$xe + $tap_ov + $nw_enc}]
        ::draw::rect nwell $nw_x1 [expr {$yp - $nw_enc}] $nw_x2 [expr {$ytap_p + $tap_h + $nw_enc}]
        set prev_nw $nw_x2
    }

    # ---- tracks: each from its first to its last stub, out to the edges its port leaves by --------
    set xl [expr {$xtap_n - $edge - $port_len}]
    set xr [expr {$prev_nw + $edge}]
    set hw [expr {$trk_w / 2}]
    set ports {}
    foreach n $tracks {
        set xs [lmap s $stubs { if {[lindex $s 1] ne $n} continue; lindex $s 0 }]
        if {![llength $xs]} { error "boot_net: track $n serves no stub" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $v1 / 2 - $v1p}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $v1 / 2 + $v1p}]
        if {$n in $exit_left}  { set x1 $xl }
        if {$n in $exit_right} { set x2 $xr }
        dict set span $n [list $x1 $x2]
    }
    foreach {n g} $guards {
        lassign [dict get $span $n] x1 x2
        lassign [dict get $span $g] g1 g2
        dict set span $n [list [expr {min($x1, $g1)}] [expr {max($x2, $g2)}]]
    }
    foreach n $tracks {
        lassign [dict get $span $n] x1 x2
        set y [dict get $ty $n]
        ::draw::rect m2 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]
        if {$n in $exit_left} {
            dict set ports $n [list $xl [expr {$y - $hw}] [expr {$xl + $port_len}] [expr {$y + $hw}]]
        } elseif {$n in $exit_right} {
            dict set ports $n [list [expr {$xr - $port_len}] [expr {$y - $hw}] $xr [expr {$y + $hw}]]
        } else {
            # internal net: a plain label at its track's left end
            box [::draw::um $x1] [::draw::um [expr {$y - $hw}]] [::draw::um [expr {$x1 + 0.3}]] [::draw::um [expr {$y + $hw}]]
            label $n FreeSans 0.2um 0 0 0 c m2
        }
    }

    # ---- ports (order of cells/boot_net.spice); a net leaving both ways has its port on the left -----------------------------------------------------
    set i 0
    foreach n {VDD VSS CK CKB2 VIN G X Y} {
        ::draw::pin $n m2 {*}[dict get $ports $n] [incr i]
    }
    # geometry the parent needs (boot_net coordinates, um)
    variable port_box $ports
    variable track_y $ty
    variable left $xl
    variable right $xr
    variable bottom [lindex $rail_n 1]
    variable ptap_rail $rail_n              ;# the nfets' p-tap rail (m1, VSS)
    variable top [expr {$ytap_p + $tap_h + $nw_enc}]
    # the n-wells' lowest edge: the parent keeps other wells off it
    variable nwell_bottom [expr {$yp - $nw_enc}]
}
::cell::boot_net::draw

# sw_nmos.tcl -- the sampling switch, drawn by hand (cells/sw_nmos.spice).
# Run inside Magic through kit/magic/build.tcl (needs kit/magic/draw.tcl).
#
# One n-diffusion strip, gates vertical, left to right:
#   VIN | dummy (gate B) | VIN | S1 (gate G) | VOUT | S2 (gate G) | VIN | dummy (gate B) | VIN
# Above the strip a poly bar joins S1 and S2 to the G contact; below it each
# dummy gate has its own poly contact, tied by li to the p-tap strip (B) that
# also gives the cell its latch-up tap (LU.2).  Metal:
#   li/m1 columns on every source/drain; VIN columns meet on an m2 bar near
#   the top (port VIN); the VOUT column drops through via1 onto an m2 strip
#   that leaves the cell at the bottom (port VOUT); G on an m1 pad above the
#   poly bar; B on the tap's m1 strip.
# Origin = lower-left corner of the n-diffusion.

namespace eval ::cell::sw_nmos {
    variable w      2.5    ;# finger width (device W)
    variable l      0.15   ;# gate length (device L)
    variable ct_gate 0.14  ;# contact to gate (licon.11 0.055)
    # source/drain length between two gates: a contact and ct_gate to each gate; gives a 0.6 um
    # column pitch, so the via1-wide m1 columns sit 0.34 apart (met1.2 0.14)
    variable sd     0.45
    # outer source/drain: contact ct_gate from the dummy gate, 0.09 diffusion beyond it
    # (licon.5a/5c: 0.04 / 0.06)
    variable sd_end 0.40
    variable ct_in  0.10   ;# contact inset from the strip's long edges (licon.5c 0.06)
    # gate bar above the strip: 0.25 off the diffusion, a contact tall with poly past it on
    # both sides; its contact then 0.33 from the diffusion (licon.14 0.19)
    variable bar_gap 0.25
    # dummy-gate contacts below the strip (poly pad 0.33 x 0.27)
    variable dpc_gap 0.25  ;# pc bottom-to-diffusion distance (licon.14 0.19)
    # p-tap strip below: tap top 0.70 under the strip (difftap.3 0.27, and
    # 0.2 under the dummy poly pads, poly.5 0.055), 0.40 tall
    variable tap_gap 0.70
    variable tap_h   0.40
}
::draw::override sw_nmos

proc ::cell::sw_nmos::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    ::draw::begin sw_nmos
    ::draw::rules ct licon_size mc mcon_size v1 via1_size cap poly_endcap pe poly_enc_pc \
        ped poly_enc_pc_dir te tap_enc_licon le li_enc_licon me m1_enc_mcon med m1_enc_mcon_dir \
        m1v m1_enc_via1 m2v m2_enc_via1
    # design margins of this cell (not rules)
    set li_area_extra 0.02 ;# G contact's li pad this much longer than li.5 needs (li.6 area)
    set col_top  0.12      ;# m1 column past the contact strip's top: room for the VIN via1
    set b_m1_in  0.17      ;# B strip's m1 inset from the tap's ends
    set pin_h    0.3       ;# VOUT port label height

    # ---- x positions along the strip -------------------------------------
    # regions: {kind x1 x2} with kind sd/gate
    set x 0.0
    set regions {}
    foreach {kind len} [list sd $sd_end g $l sd $sd g $l sd $sd g $l sd $sd g $l sd $sd_end] {
        lappend regions [list $kind $x [expr {$x + $len}]]
        set x [expr {$x + $len}]
    }
    set xend $x
    # gates: DL S1 S2 DR ; source/drain columns: VIN VIN VOUT VIN VIN
    set gates {}; set cols {}
    foreach r $regions {
        lassign $r kind x1 x2
        if {$kind eq "g"} { lappend gates [list $x1 $x2] } else { lappend cols [list $x1 $x2] }
    }
    # contact x centre of each column: ct_gate off the neighbouring gate
    set cxs {}
    foreach c $cols i {0 1 2 3 4} {
        lassign $c x1 x2
        if {$i == 0} {
            lappend cxs [expr {$x2 - $ct_gate - $ct / 2}]
        } elseif {$i == 4} {
            lappend cxs [expr {$x1 + $ct_gate + $ct / 2}]
        } else {
            lappend cxs [expr {($x1 + $x2) / 2}]
        }
    }

    # ---- diffusion, gates -------------------------------------------------
    ::draw::rect ndiff 0 0 $xend $w
    foreach g $gates { ::draw::rect nfet [lindex $g 0] 0 [lindex $g 1] $w }
    lassign $gates gDL gS1 gS2 gDR

    # S1, S2: bottom end cap; up to the gate bar
    set bar_y1 [expr {$w + $bar_gap}]
    set bar_y2 [expr {$bar_y1 + $ped + $ct + $ped}]
    foreach g [list $gS1 $gS2] {
        ::draw::rect poly [lindex $g 0] -$cap [lindex $g 1] 0
        ::draw::rect poly [lindex $g 0] $w [lindex $g 1] $bar_y1
    }
    ::draw::rect poly [lindex $gS1 0] $bar_y1 [lindex $gS2 1] $bar_y2
    set gx [lindex $cxs 2]                 ;# G contact over the drain column
    set pcy1 [expr {$bar_y1 + $ped}]
    ::draw::rect pc [expr {$gx - $ct/2}] $pcy1 [expr {$gx + $ct/2}] [expr {$pcy1 + $ct}]
    # li pad on it (past the contact in y), mcon stacked on top
    ::draw::rect li [expr {$gx - $ct/2}] [expr {$pcy1 - $le}] \
                    [expr {$gx + $ct/2}] [expr {$pcy1 + $ct + $le + $li_area_extra}]
    ::draw::rect mcon [expr {$gx - $mc/2}] $pcy1 [expr {$gx + $mc/2}] [expr {$pcy1 + $mc}]
    # m1 G pad: past the mcon in y, wide in x for met1.6 area
    set gpad [list [lindex $gS1 0] [expr {$pcy1 - $med}] [lindex $gS2 1] [expr {$pcy1 + $mc + $med}]]
    ::draw::rect m1 {*}$gpad

    # dummies: top end cap; down to their own contact below the strip
    set dpc_y2 [expr {-$dpc_gap}]
    set dpc_y1 [expr {$dpc_y2 - $ct}]
    set dpad_y1 [expr {$dpc_y1 - $ped}]
    set dpad_y2 [expr {$dpc_y2 + $ped}]
    foreach g [list $gDL $gDR] {
        lassign $g x1 x2
        ::draw::rect poly $x1 $w $x2 [expr {$w + $cap}]
        ::draw::rect poly $x1 $dpad_y2 $x2 0
        # poly pad around the contact: licon.8 in x, licon.8a in y
        set pcx [expr {($x1 + $x2) / 2}]
        ::draw::rect poly [expr {$pcx - $ct/2 - $pe}] $dpad_y1 [expr {$pcx + $ct/2 + $pe}] $dpad_y2
        ::draw::rect pc [expr {$pcx - $ct/2}] $dpc_y1 [expr {$pcx + $ct/2}] $dpc_y2
        lappend dpcx $pcx
    }

    # ---- p-tap strip (B) ---------------------------------------------------
    set ty2 [expr {-$tap_gap}]
    set ty1 [expr {$ty2 - $tap_h}]
    set tcy [expr {($ty1 + $ty2) / 2}]
    ::draw::rect psd 0 $ty1 $xend $ty2
    ::draw::rect psc $te [expr {$tcy - $ct/2}] [expr {$xend - $te}] [expr {$tcy + $ct/2}]
    # li past the contacts along x
    ::draw::rect li [expr {$te - $le}] [expr {$tcy - $ct/2}] [expr {$xend - $te + $le}] [expr {$tcy + $ct/2}]
    ::draw::rect mcon [expr {$b_m1_in + $me}] [expr {$tcy - $mc/2}] \
                      [expr {$xend - $b_m1_in - $me}] [expr {$tcy + $mc/2}]
    set bstrip [list $b_m1_in [expr {$tcy - $mc/2 - $med}] [expr {$xend - $b_m1_in}] [expr {$tcy + $mc/2 + $med}]]
    ::draw::rect m1 {*}$bstrip
    # dummy gate contacts -> tap li (li pad past the contact in y)
    foreach pcx $dpcx {
        ::draw::rect li [expr {$pcx - $ct/2}] [expr {$tcy}] [expr {$pcx + $ct/2}] [expr {$dpc_y2 + $le}]
    }

    # ---- source/drain columns ---------------------------------------------
    set cy1 $ct_in
    set cy2 [expr {$w - $ct_in}]
    set m1y1 [expr {$cy1 - $med}]
    set m1y2 [expr {$cy2 + $col_top}]
    foreach cx $cxs {
        set xa [expr {$cx - $ct/2}]; set xb [expr {$cx + $ct/2}]
        ::draw::rect ndc  $xa $cy1 $xb $cy2
        ::draw::rect li   $xa [expr {$cy1 - $le}] $xb [expr {$cy2 + $le}]
        ::draw::rect mcon [expr {$cx - $mc/2}] $cy1 [expr {$cx + $mc/2}] $cy2
        ::draw::rect m1   [expr {$cx - $v1/2}] $m1y1 [expr {$cx + $v1/2}] $m1y2
    }
    # VIN: via1 at the top of columns 0 1 3 4, joined by an m2 bar
    set vy2 [expr {$m1y2 - $m1v}]
    set vy1 [expr {$vy2 - $v1}]
    foreach i {0 1 3 4} {
        set cx [lindex $cxs $i]
        ::draw::rect via1 [expr {$cx - $v1/2}] $vy1 [expr {$cx + $v1/2}] $vy2
    }
    set vinbar [list [expr {[lindex $cxs 0] - $v1/2 - $m2v}] [expr {$vy1 - $m2v}] \
                     [expr {[lindex $cxs 4] + $v1/2 + $m2v}] [expr {$vy2 + $m2v}]]
    ::draw::rect m2 {*}$vinbar
    # VOUT: via1 at the bottom of the drain column, m2 strip down to the cell edge
    set cx [lindex $cxs 2]
    set oy1 [expr {$m1y1 + $m1v}]
    ::draw::rect via1 [expr {$cx - $v1/2}] $oy1 [expr {$cx + $v1/2}] [expr {$oy1 + $v1}]
    set voutstrip [list [expr {$cx - $v1/2 - $m2v}] $ty1 [expr {$cx + $v1/2 + $m2v}] [expr {$oy1 + $v1 + $m2v}]]
    ::draw::rect m2 {*}$voutstrip

    # ---- ports (order of cells/sw_nmos.spice) ------------------------------
    ::draw::pin VIN  m2 {*}$vinbar 1
    lassign $voutstrip a b c d
    ::draw::pin VOUT m2 $a $b $c [expr {$b + $pin_h}] 2
    ::draw::pin G    m1 {*}$gpad 3
    ::draw::pin B    m1 {*}$bstrip 4

    # geometry other cells need (sw_nmos coordinates, um)
    variable vout_x $cx
    lassign [::draw::bbox_um] - bb_y1 bb_x2 bb_y2
    variable xmax $bb_x2
    variable ymin $bb_y1
    variable ymax $bb_y2
    variable g_box $gpad
    variable b_box $bstrip
    variable vin_box $vinbar
    variable vout_box $voutstrip
}
::cell::sw_nmos::draw

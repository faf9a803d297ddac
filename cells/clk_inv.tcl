# clk_inv.tcl -- clock inverter, drawn by hand (cells/clk_inv.spice).
# Run inside Magic through kit/magic/build.tcl (needs kit/magic/draw.tcl).
#
# One vertical poly gate over the nFET (bottom) and the pFET (top, in an
# n-well).  Sources on the left, tied by li to the p-tap (VSS) below and the
# n-tap (VDD) above; drains on the right, joined by an li column (Y).  The gate
# contact sits in the gap between the two diffusions (A).  VDD and VSS run as
# m1 strips over the taps, the full cell width, so inverters abut in a row.
# Origin = lower-left corner of the n-diffusion.

namespace eval ::cell::clk_inv {
    variable wn   1.0     ;# nFET W
    variable wp   2.0     ;# pFET W
    variable l    0.15    ;# both L
    variable sd   0.45    ;# source/drain length: a contact ct_gate off the gate and 0.14 beyond it
    variable ct_gate 0.14 ;# contact to gate (licon.11 0.055)
    variable ct_in 0.10   ;# contact inset from the diffusion's long edges (licon.5c 0.06)
    # nFET top to pFET bottom.  The gate contact sits between them: pc_gap above
    # the n-diffusion and 0.31 below the p-diffusion (licon.9 + psdm.5a: 0.235); the n-well edge
    # lands 0.52 above the n-diffusion (diff/tap.9: 0.34) while enclosing the p-diffusion.
    variable np_gap 0.70
    variable pc_gap 0.22  ;# gate contact above the n-diffusion (licon.14 0.19)
    variable tap_gap 0.35 ;# diffusion to tap (difftap.3 0.27; 0.22 past the poly end cap, poly.5 0.055)
    variable tap_h  0.40
    variable tap_ov 0.30  ;# taps and rails run this far past the diffusion ends
    variable nw_enc [::draw::r nwell_enc_diff]  ;# n-well around p-diffusion and n-tap
}
::draw::override clk_inv

proc ::cell::clk_inv::draw {} {
    # knobs (namespace variables) visible here; everything else is local
    foreach v [info vars [namespace current]::*] { variable [namespace tail $v] }
    ::draw::begin clk_inv
    ::draw::rules ct licon_size mc mcon_size cap poly_endcap pe poly_enc_pc ped poly_enc_pc_dir \
        te tap_enc_licon le li_enc_licon me m1_enc_mcon med m1_enc_mcon_dir
    set li_area_extra 0.04 ;# A contact's li pad this much longer (left) than li.5 needs (li.6 area)
    set xg1 $sd
    set xg2 [expr {$sd + $l}]
    set xe  [expr {$xg2 + $sd}]
    set scx [expr {$xg1 - $ct_gate - $ct/2}] ;# source contact centre
    set dcx [expr {$xg2 + $ct_gate + $ct/2}] ;# drain contact centre
    set py1 [expr {$wn + $np_gap}]
    set py2 [expr {$py1 + $wp}]

    # ---- devices ------------------------------------------------------------
    ::draw::rect ndiff 0 0 $xe $wn
    ::draw::rect nfet  $xg1 0 $xg2 $wn
    ::draw::rect pdiff 0 $py1 $xe $py2
    ::draw::rect pfet  $xg1 $py1 $xg2 $py2
    # gate poly: end caps, continuous through the gap
    ::draw::rect poly $xg1 -$cap $xg2 0
    ::draw::rect poly $xg1 $wn $xg2 $py1
    ::draw::rect poly $xg1 $py2 $xg2 [expr {$py2 + $cap}]
    # gate contact left of the gate, in the gap; poly pad around it (licon.8a in x, licon.8 in y)
    set pcy1 [expr {$wn + $pc_gap}]
    set pcy2 [expr {$pcy1 + $ct}]
    ::draw::rect poly [expr {$scx - $ct/2 - $ped}] [expr {$pcy1 - $pe}] $xg2 [expr {$pcy2 + $pe}]
    ::draw::rect pc   [expr {$scx - $ct/2}] $pcy1 [expr {$scx + $ct/2}] $pcy2
    # li pad past the contact in x (li.5), long enough for li.6 area
    ::draw::rect li   [expr {$scx - $ct/2 - $le - $li_area_extra}] $pcy1 [expr {$scx + $ct/2 + $le}] $pcy2
    ::draw::rect mcon [expr {$scx - $mc/2}] $pcy1 [expr {$scx + $mc/2}] [expr {$pcy1 + $mc}]
    # m1 A pad: met1.5 past the mcon in x, met1.4 in y
    set apad [list [expr {-$tap_ov}] [expr {$pcy1 - $me}] [expr {$scx + $mc/2 + $med}] [expr {$pcy1 + $mc + $me}]]
    ::draw::rect m1 {*}$apad

    # ---- source/drain contacts --------------------------------------------
    set ny1 $ct_in; set ny2 [expr {$wn - $ct_in}]
    set qy1 [expr {$py1 + $ct_in}]; set qy2 [expr {$py2 - $ct_in}]
    foreach cx [list $scx $dcx] {
        ::draw::rect ndc [expr {$cx - $ct/2}] $ny1 [expr {$cx + $ct/2}] $ny2
        ::draw::rect pdc [expr {$cx - $ct/2}] $qy1 [expr {$cx + $ct/2}] $qy2
    }

    # ---- taps and rails ------------------------------------------------------
    set tx1 [expr {-$tap_ov}]; set tx2 [expr {$xe + $tap_ov}]
    # VSS p-tap below
    set sy2 [expr {-$tap_gap}]; set sy1 [expr {$sy2 - $tap_h}]
    set scy [expr {($sy1 + $sy2) / 2}]
    ::draw::rect psd $tx1 $sy1 $tx2 $sy2
    ::draw::rect psc [expr {$tx1 + $te}] [expr {$scy - $ct/2}] [expr {$tx2 - $te}] [expr {$scy + $ct/2}]
    # VDD n-tap above
    set vy1 [expr {$py2 + $tap_gap}]; set vy2 [expr {$vy1 + $tap_h}]
    set vcy [expr {($vy1 + $vy2) / 2}]
    ::draw::rect nsd $tx1 $vy1 $tx2 $vy2
    ::draw::rect nsc [expr {$tx1 + $te}] [expr {$vcy - $ct/2}] [expr {$tx2 - $te}] [expr {$vcy + $ct/2}]
    foreach cy [list $scy $vcy] {
        # li over the whole tap length (past the contacts, li.5) so the strips of abutted
        # inverters merge; mcon stacked on the tap contacts
        ::draw::rect li   $tx1 [expr {$cy - $ct/2}] $tx2 [expr {$cy + $ct/2}]
        ::draw::rect mcon [expr {$tx1 + $te}] [expr {$cy - $mc/2}] [expr {$tx2 - $te}] [expr {$cy + $mc/2}]
    }
    set vss [list $tx1 [expr {$scy - $mc/2 - $med}] $tx2 [expr {$scy + $mc/2 + $med}]]
    set vdd [list $tx1 [expr {$vcy - $mc/2 - $med}] $tx2 [expr {$vcy + $mc/2 + $med}]]
    ::draw::rect m1 {*}$vss
    ::draw::rect m1 {*}$vdd
    # n-well around the p-diffusion and the n-tap
    ::draw::rect nwell [expr {$tx1 - $nw_enc}] [expr {$py1 - $nw_enc}] \
                       [expr {$tx2 + $nw_enc}] [expr {$vy2 + $nw_enc}]

    # ---- li: sources to taps, drains joined (Y) ---------------------------
    ::draw::rect li [expr {$scx - $ct/2}] $scy [expr {$scx + $ct/2}] [expr {$ny2 + $le}]
    ::draw::rect li [expr {$scx - $ct/2}] [expr {$qy1 - $le}] [expr {$scx + $ct/2}] $vcy
    ::draw::rect li [expr {$dcx - $ct/2}] [expr {$ny1 - $le}] [expr {$dcx + $ct/2}] [expr {$qy2 + $le}]
    # Y on m1 at the height of the A pad: met1.4 past the mcon in x, met1.5 in y
    ::draw::rect mcon [expr {$dcx - $mc/2}] $pcy1 [expr {$dcx + $mc/2}] [expr {$pcy1 + $mc}]
    set ypad [list [expr {$dcx - $mc/2 - $me}] [expr {$pcy1 - $med}] $tx2 [expr {$pcy1 + $mc + $med}]]
    ::draw::rect m1 {*}$ypad

    # ---- ports (order of cells/clk_inv.spice) ------------------------------
    ::draw::pin A   m1 {*}$apad 1
    ::draw::pin Y   m1 {*}$ypad 2
    ::draw::pin VDD m1 {*}$vdd 3
    ::draw::pin VSS m1 {*}$vss 4

    variable a_box $apad
    variable y_box $ypad
    variable vdd_box $vdd
    variable vss_box $vss
    variable width [expr {$tx2 - $tx1}]
    variable x0 $tx1
    variable x1 $tx2
    variable nwell_box [list [expr {$tx1 - $nw_enc}] [expr {$py1 - $nw_enc}] \
                             [expr {$tx2 + $nw_enc}] [expr {$vy2 + $nw_enc}]]
}
::cell::clk_inv::draw

# mim_cb_unit.tcl -- the unit of cb_array (th_boot's bootstrap capacitor): one
# sky130_fd_pr__cap_mim_m3_1 of 10 x 10 um, drawn by mim_unit.tcl's unit drawing with the knobs
# below.  A leaf cell with its own mimcap and no subcells: kit/pex.tcl reads the per-unit MiM
# double count from each such cell extracted alone.  Origin = lower-left corner of the mimcap.

namespace eval ::cell::mim_cb_unit {
    # 10 um: four units make 824 fF, about 25 times the extracted load of the boosted node (switch
    # gate, bootstrap devices, routes, the pfets' n-well on Y, cb's top-plate tail: about 35 fF,
    # spec/milestone.md). Extracted Vgs variation: 149 mV with 3.5 um units (107 fF), 40 mV with
    # 7.15 um (426 fF), 22 mV with 10 um, against the row's 50.
    variable cap_w   10.0  ;# mimcap width  (x), um -- the device W
    variable cap_l   10.0  ;# mimcap length (y), um -- the device L
    # bottom plate past the mimcap: half the capm.2a gap, so that units tiled at that gap merge
    # their bottom plates into one m3 sheet
    variable m3_ext  [::draw::snap [expr {[::draw::r capm_space] / 2}]]
    variable m4_in   0.5   ;# m4 plate inset from the mimcap edge
    # top-plate contact field, centred (Magic arrays 2 x 2 via3 cuts in it); small, so that
    # cb_array's m4 straps can overlap the plate's edges without reaching it
    variable cc_w    1.0
    # port labels: TOP on the m4 plate between the contact field and the plate's top edge
    variable pin_gap 0.25
    variable pin_w   1.0
    variable pin_h   0.5
    variable bot_pin 0.3
}
::draw::override mim_cb_unit
::cell::mim_unit::draw_unit mim_cb_unit

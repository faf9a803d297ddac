# mim_unit.tcl -- one sky130_fd_pr__cap_mim_m3_1 unit, drawn by hand.
# Run inside Magic through kit/magic/build.tcl (needs kit/magic/draw.tcl).
#
# Origin = lower-left corner of the MiM dielectric (mimcap).  Layers:
#   m3      bottom plate (port BOT)
#   mimcap  top plate / dielectric
#   mimcc   top-plate contact: Magic turns it into via3 cuts that land on the
#           top plate (a plain via3 there would break capm.5)
#   m4      plate over the top plate (port TOP)
# cs_array.tcl reads the sizes below from ::cell::mim_unit, so keep them here.
# The drawing is ::cell::mim_unit::draw_unit, which draws a unit of any size from the knobs of a
# namespace: a MiM unit cell of another size (e.g. mim_cb_unit.tcl) calls it with knobs of its own.

namespace eval ::cell::mim_unit {
    variable cap_w   15.0  ;# mimcap width  (x), um -- the device W
    variable cap_l   15.0  ;# mimcap length (y), um -- the device L
    # Bottom plate: m3 beyond the mimcap on every side.  capm.3 needs 0.14;
    # half the capm.2a gap, so units tiled at the minimum pitch merge their
    # bottom plates into one m3 sheet (no capm.2b plate-to-plate spacing to
    # meet inside an array).
    variable m3_ext  [::draw::snap [expr {[::draw::r capm_space] / 2}]]
    # m4 plate inset from the mimcap edge.  cs_array runs its top-plate trunk
    # between two units' m4 plates: 0.84 gap + 2*0.5 inset = 1.84 um channel,
    # which leaves a 1.04 um trunk at the 0.4 um met4.5a/b (wide m4) spacing.
    variable m4_in   0.5
    # Top-plate contact field, centred.  mimcc is drawn with its via3
    # enclosure (0.32 min, via3.1 + 2*via3.4); Magic arrays the 0.2 um cuts.
    # Its edge stays far more than 0.08 (capm.4 - via3.4) inside the mimcap.
    variable cc_w    2.0
    # port labels: TOP on the m4 plate, pin_gap above the contact field, pin_w x pin_h;
    # BOT on the bottom plate's lower-left corner, bot_pin square
    variable pin_gap 0.5
    variable pin_w   1.0
    variable pin_h   0.5
    variable bot_pin 0.3
}
::draw::override mim_unit

# Draw the MiM unit cell NAME from the knobs of namespace NS (default: the cell's own): cap_w cap_l
# m3_ext m4_in cc_w pin_gap pin_w pin_h bot_pin, as mim_unit's above.
proc ::cell::mim_unit::draw_unit {name {ns {}}} {
    if {$ns eq ""} { set ns ::cell::$name }
    foreach v {cap_w cap_l m3_ext m4_in cc_w pin_gap pin_w pin_h bot_pin} {
        if {![info exists ${ns}::$v]} { error "mim_unit::draw_unit $name: no knob $v in $ns" }
        set $v [set ${ns}::$v]
    }
    set w $cap_w
    set l $cap_l
    foreach {what have need} [list \
            "mimcap $w x $l" [expr {min($w, $l)}] [::draw::r capm_width] \
            "m3 past the mimcap" $m3_ext [::draw::r m3_enc_capm] \
            "mimcap past the mimcc" [expr {(min($w, $l) - $cc_w) / 2}] [::draw::r capm_enc_mimcc]] {
        if {$have < $need - 1e-9} { error "mim_unit::draw_unit $name: $what: $have < $need" }
    }
    ::draw::begin $name

    # bottom plate (m3) and dielectric (mimcap)
    ::draw::rect m3     [expr {-$m3_ext}] [expr {-$m3_ext}] \
                        [expr {$w + $m3_ext}] [expr {$l + $m3_ext}]
    ::draw::rect mimcap 0 0 $w $l

    # top-plate contacts and the m4 plate over the top plate
    set cx [expr {$w / 2.0}]; set cy [expr {$l / 2.0}]
    set h  [expr {$cc_w / 2.0}]
    ::draw::rect m4     $m4_in $m4_in [expr {$w - $m4_in}] [expr {$l - $m4_in}]
    ::draw::rect mimcc  [expr {$cx - $h}] [expr {$cy - $h}] \
                        [expr {$cx + $h}] [expr {$cy + $h}]

    # ports: top plate first, as the extracted device lists it
    ::draw::pin TOP m4 [expr {$cx - $pin_w / 2.0}] [expr {$cy + $h + $pin_gap}] \
                       [expr {$cx + $pin_w / 2.0}] [expr {$cy + $h + $pin_gap + $pin_h}] 1
    ::draw::pin BOT m3 [expr {-$m3_ext}] [expr {-$m3_ext}] \
                       [expr {-$m3_ext + $bot_pin}] [expr {-$m3_ext + $bot_pin}] 2
}
::cell::mim_unit::draw_unit mim_unit

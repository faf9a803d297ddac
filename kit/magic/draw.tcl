# draw.tcl -- small drawing helpers shared by the cell scripts in cells/*.tcl.
# Sourced inside Magic by build.tcl before any cell script runs.
# All coordinates are in microns; every value is snapped to the 5 nm
# manufacturing grid (x.1b offgrid rule) before it reaches Magic.

namespace eval ::draw {
    # the design-rule table of the cells beside this kit: <root>/cells/rules.tsv
    variable rules_file [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        cells rules.tsv]
}

# The value in um of the design rule NAME from cells/rules.tsv, e.g. [::draw::r licon_size] -> 0.17.
# An unknown name is an error naming it: a misspelled rule must not draw with an empty value.
proc ::draw::r {name} {
    variable rules
    if {![info exists rules]} { set rules [read_rules] }
    if {![dict exists $rules $name]} { error "unknown design rule `$name` (no row in cells/rules.tsv)" }
    return [dict get $rules $name]
}

# cells/rules.tsv as a dict name -> value; a row given twice, a row that is not four fields or a
# value that is not a number is an error naming its line.
proc ::draw::read_rules {} {
    variable rules_file
    set f [open $rules_file]; set lines [split [read $f] \n]; close $f
    set rules {}
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != 4} { error "cells/rules.tsv:$n: [llength $fields] fields, not 4 (name value rule why)" }
        lassign $fields name value
        if {[dict exists $rules $name]} { error "cells/rules.tsv:$n: rule `$name` given twice" }
        if {![string is double -strict $value]} { error "cells/rules.tsv:$n: value `$value` of `$name` is not a number" }
        dict set rules $name $value
    }
    return $rules
}

# A sum of rules as a knob's default: V on the grid, as the decimal a cell would have typed (0.41,
# not 0.41000000000000003), so that a computed default draws exactly as the typed value did, also
# where a later midpoint falls half-way between two grid steps.
proc ::draw::snap {v} {
    set grid [r grid]
    return [format %.10g [expr {round(double($v) / $grid) * $grid}]]
}

# Snap a micron value to the 5 nm grid and format it for Magic ("1.235um").
proc ::draw::um {v} {
    set grid [r grid]
    set n [expr {round(double($v) / $grid)}]
    return [format %.3fum [expr {$n * $grid}]]
}

# A layer name the technology knows, or an error naming it: Magic's own `paint` of a misspelled
# layer prints a warning and paints nothing, so a typo would otherwise build a layout without it.
proc ::draw::layer {name} {
    variable known
    if {![info exists known($name)]} {
        if {[catch {tech layers $name} t] || [string trim $t] eq ""} { error "unknown layer `$name`" }
        set known($name) 1
    }
    return $name
}

# Paint LAYER on the rectangle (x1,y1)-(x2,y2); corners in any order.
proc ::draw::rect {layer x1 y1 x2 y2} {
    layer $layer
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    if {$xb - $xa <= 0 || $yb - $ya <= 0} {
        error "draw::rect $layer: empty rectangle ($x1 $y1 $x2 $y2)"
    }
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# Paint LAYER as a rectangular ring: outer box (x1,y1)-(x2,y2), ring width W.
proc ::draw::ring {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# A square via CUT of side SIZE centred on (x,y), with square landing pads on the metal below
# (LOWER) and above (UPPER) reaching PAD (UPAD on the upper metal, default PAD) past the cut on
# every side.
proc ::draw::via {cut lower upper x y size pad {upad {}}} {
    if {$upad eq ""} { set upad $pad }
    set h [expr {$size / 2.0}]
    foreach layer [list $lower $upper] e [list $pad $upad] {
        set p [expr {$h + $e}]
        rect $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Set the caller's variables to design rules of cells/rules.tsv: `::draw::rules ct licon_size mc mcon_size`.
proc ::draw::rules {args} {
    foreach {var name} $args {
        upvar 1 $var v
        set v [r $name]
    }
}

# Box arithmetic in um on boxes {x1 y1 x2 y2}: a box moved by (dx, dy); its centre {x y}; and the box, in
# the parent's coordinates, of a box of an instance placed at (x, y) mirrored top to bottom (orientation v).
proc ::draw::off {b dx dy} {
    lassign $b x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
proc ::draw::mid {b} {
    lassign $b x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}
proc ::draw::flipv {b x y} {
    lassign $b x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]
}

# A substrate tap at (x, y): p-tap diffusion, a contact strip with li and mcon on it, and an m1 pad past
# the mcon (met1.5) tall enough for a via1 landing. A block labels its VSS port on it, so that the
# substrate node of the extraction is VSS. Returns the m1 pad's box.
proc ::draw::subtap {x y {strip_hl 0.45} {tap_hl 0.6} {tap_hh 0.3}} {
    set ct [r licon_size]
    set mc [r mcon_size]
    set lx [expr {$strip_hl + [r li_enc_licon]}]
    set mx [expr {$strip_hl + [r m1_enc_mcon_dir]}]
    set my [expr {[r via1_size] / 2 + [r m1_enc_via1]}]
    rect psd  [expr {$x - $tap_hl}] [expr {$y - $tap_hh}] [expr {$x + $tap_hl}] [expr {$y + $tap_hh}]
    rect psc  [expr {$x - $strip_hl}] [expr {$y - $ct / 2}] [expr {$x + $strip_hl}] [expr {$y + $ct / 2}]
    rect li   [expr {$x - $lx}] [expr {$y - $ct / 2}] [expr {$x + $lx}] [expr {$y + $ct / 2}]
    rect mcon [expr {$x - $strip_hl}] [expr {$y - $mc / 2}] [expr {$x + $strip_hl}] [expr {$y + $mc / 2}]
    set box [list [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]]
    rect m1 {*}$box
    return $box
}

# Erase LAYER on a rectangle.
proc ::draw::clear {layer x1 y1 x2 y2} {
    layer $layer
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# Put a label TEXT on LAYER over the rectangle; with PORTIDX make it a port
# of that index (ports are numbered in the order the .subckt line lists them).
proc ::draw::pin {text layer x1 y1 x2 y2 {portidx {}}} {
    # paint the layer under the label too: a label only names paint of its
    # own cell, never a sub-cell's shape below it
    rect $layer $x1 $y1 $x2 $y2
    label $text FreeSans 0.2um 0 0 0 c $layer
    if {$portidx ne {}} {
        port make $portidx
        port use signal
        port class inout
    }
}

# Place an instance of CELL with its origin at (x,y), ORIENT one of Magic's
# orientations (0, 90, 180, 270, h, v, 90h, 90v), and give it use-id USEID.
proc ::draw::place {cell useid x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $useid
    select clear
}

# Start a new, empty cell NAME and make it the edit cell.  build.tcl has
# removed any stale NAME.mag before, so load creates the cell afresh.
proc ::draw::begin {name} {
    load $name -silent
    select top cell
    # a fresh cell must be empty; anything else means a stale copy was found
    if {[llength [cellname list children $name]] > 0} {
        error "draw::begin $name: cell is not empty (stale copy loaded?)"
    }
    box values 0 0 0 0
}

# Bounding box of the current edit cell in microns: {llx lly urx ury}.
proc ::draw::bbox_um {} {
    select top cell
    set b [box values]
    select clear
    set out {}
    foreach v $b { lappend out [expr {$v * [r grid]}] }   ;# Magic's internal unit is the 5 nm grid
    return $out
}

# Knob overrides for planted faults and experiments, without editing a cell
# script: SCB_KNOBS="cs_array.cap_gap=0.6 mim_unit.cc_w=1.0" (space or ';'
# separated).  Each cell script calls this right after its variable block;
# only variables that the block defined can be overridden.
proc ::draw::override {cell} {
    if {![info exists ::env(SCB_KNOBS)]} return
    foreach item [split [string map {; " "} $::env(SCB_KNOBS)] " "] {
        if {$item eq ""} continue
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)=(.*)$} $item -> c var val]} {
            error "SCB_KNOBS: bad item '$item' (want cell.var=value)"
        }
        if {$c ne $cell} continue
        if {![info exists ::cell::${cell}::$var]} {
            error "SCB_KNOBS: $cell has no knob '$var'"
        }
        set ::cell::${cell}::$var $val
        puts "knob override: $cell.$var = $val"
    }
}

# amp_edit.tcl: the edits the OTA's planted faults make to a copy of its schematic (tests/sch_faults.test sources a
# case's script with the netlist's text in `text`; each case script sources this file). Nothing here runs by itself.

# The device INST with its width times F: W scaled, its fingers scaled as near as whole fingers go (at least one), so
# that each finger keeps about its drawn width. Refuses a device it cannot find, or one found twice.
proc amp_scale_w {text inst f} {
    set re "(?n)^($inst\\s+(?:\\S+\\s+){4}\\S+)((?:\\s+\\S+=\\S+)*)\\s*$"
    set n [regexp -all $re $text]
    if {$n != 1} { error "amp_edit: $inst found $n times in the netlist" }
    regexp $re $text all head params
    set p {}
    foreach {- k v} [regexp -all -inline {(\S+)=(\S+)} $params] { dict set p [string tolower $k] $v }
    if {![dict exists $p w]} { error "amp_edit: $inst has no w=" }
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    dict set p w [format %.4g [expr {[dict get $p w] * $f}]]
    set nf2 [expr {max(1, int(round($nf * $f)))}]
    if {[dict exists $p nf] || $nf2 != 1} { dict set p nf $nf2 }
    set line "$head[join [lmap {k v} $p { format { %s=%s} $k $v }] {}]"
    string map [list $all $line] $text
}

# Every MiM unit from node A to node B (cap_mim_m3_1 units, A the top plate) with its capacitance times F: each
# unit redrawn square, 2 fF/um^2 x (W + 0.15)(L + 0.15) scaled (the model's edge growth kept). Refuses when there is none.
proc amp_scale_mim {text a b f} {
    set re "(?n)^(X\\S+ $a $b sky130_fd_pr__cap_mim_m3_1) w=(\\S+) l=(\\S+)$"
    set out $text
    set n 0
    foreach {all head w l} [regexp -all -inline $re $text] {
        set s [format %.3f [expr {sqrt(($w + 0.15) * ($l + 0.15) * $f) - 0.15}]]
        set out [string map [list $all "$head w=$s l=$s"] $out]
        incr n
    }
    if {!$n} { error "amp_edit: no MiM unit from $a to $b" }
    return $out
}

# The device INST with its count of parallel units times F: its `m` (ngspice's multiplier) and `mult` (the model's
# mismatch area) both set to the new count, which may be a fraction (the model scales by it). Refuses a device
# without them.
proc amp_scale_m {text inst f} {
    set re "(?n)^($inst\\s+(?:\\S+\\s+){4}\\S+)((?:\\s+\\S+=\\S+)*)\\s*$"
    if {[regexp -all $re $text] != 1} { error "amp_edit: $inst found [regexp -all $re $text] times in the netlist" }
    regexp $re $text all head params
    set p {}
    foreach {- k v} [regexp -all -inline {(\S+)=(\S+)} $params] { dict set p [string tolower $k] $v }
    foreach k {m mult} { if {![dict exists $p $k]} { error "amp_edit: $inst has no $k=" } }
    set n [format %.4g [expr {[dict get $p m] * $f}]]
    dict set p m $n
    dict set p mult $n
    string map [list $all "$head[join [lmap {k v} $p { format { %s=%s} $k $v }] {}]"] $text
}

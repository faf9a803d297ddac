# spec.tcl: the specification under spec/, read once. Benches, gates and reports take every number from here.

namespace eval spec {
    variable cond {}    ;# name -> value
    variable corners {} ;# list of dicts: corner lib temp_c vdd_v
    variable views {}   ;# list of dicts: view netlist
    variable rows {}    ;# row -> dict
    variable blocks {}  ;# block -> dict
}

proc spec::load {{dir {}}} {
    if {$dir eq ""} { set dir [kit::path spec] }
    variable cond {}
    foreach r [kit::read_tsv [file join $dir conditions.tsv]] {
        dict set cond [dict get $r name] [dict get $r value]
    }
    variable corners [kit::read_tsv [file join $dir corners.tsv]]
    variable views [kit::read_tsv [file join $dir views.tsv]]
    variable rows {}
    foreach r [kit::read_tsv [file join $dir rows.tsv]] { dict set rows [dict get $r row] $r }
    variable blocks {}
    foreach r [kit::read_tsv [file join $dir blocks.tsv]] {
        dict set r pins [split [dict get $r pins]]
        dict set r rows [split [dict get $r rows] ,]
        dict set blocks [dict get $r block] $r
    }
}

proc spec::cond {name} {
    variable cond
    if {![dict exists $cond $name]} { kit::die "spec: no condition `$name` in spec/conditions.tsv" }
    dict get $cond $name
}

proc spec::corner_names {} { lmap c $::spec::corners { dict get $c corner } }
proc spec::view_names {} { lmap v $::spec::views { dict get $v view } }

proc spec::corner {name} {
    foreach c $::spec::corners { if {[dict get $c corner] eq $name} { return $c } }
    kit::die "spec: unknown corner `$name` (spec/corners.tsv has [spec::corner_names])"
}

proc spec::row {name} {
    if {![dict exists $::spec::rows $name]} { kit::die "spec: unknown row `$name`" }
    dict get $::spec::rows $name
}

proc spec::block {name} {
    if {![dict exists $::spec::blocks $name]} {
        kit::die "spec: unknown block `$name` (spec/blocks.tsv has [dict keys $::spec::blocks])"
    }
    dict get $::spec::blocks $name
}

proc spec::block_names {{status {}}} {
    set out {}
    dict for {b r} $::spec::blocks {
        if {$status eq "" || [dict get $r status] eq $status} { lappend out $b }
    }
    return $out
}

# The netlist of a block's view, from spec/views.tsv.
proc spec::netlist {block view} {
    foreach v $::spec::views {
        if {[dict get $v view] eq $view} {
            set p [string map [list BLOCK $block] [dict get $v netlist]]
            if {[string match BUILD/* $p]} { return [kit::bpath {*}[lrange [file split $p] 1 end]] }
            return [kit::path {*}[file split $p]]
        }
    }
    kit::die "spec: unknown view `$view` (spec/views.tsv has [spec::view_names])"
}

# Verdict of one figure against its row: pass, miss, or - where the row has no limit.
proc spec::verdict {row value} {
    set r [spec::row $row]
    set lim [dict get $r limit]
    if {$lim eq "-" || ![string is double -strict $value]} { return - }
    switch -- [dict get $r sense] {
        min { return [expr {$value >= $lim ? "pass" : "miss"}] }
        max { return [expr {$value <= $lim ? "pass" : "miss"}] }
        default { kit::die "spec: row $row has sense `[dict get $r sense]`, not min or max" }
    }
}

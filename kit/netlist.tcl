# netlist.tcl: reads a SPICE netlist (with its .include files) and flattens one subcircuit into its leaf
# devices, each with the flat names ngspice gives its nodes when the subcircuit is instantiated as XDUT
# on the bench's nets. Used for the stress row: which terminals of which device to watch.

namespace eval netlist {}

# Subcircuit definitions of a file and its includes: name -> {ports {...} lines {{inst nodes model} ...}}.
proc netlist::read {file {defs {}}} {
    if {![file readable $file]} { kit::die "netlist: cannot read $file" }
    set dir [file dirname $file]
    set lines {}
    foreach l [split [kit::slurp $file] \n] {
        set l [string trim $l]
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]"; continue }
        lappend lines $l
    }
    set cur {}
    foreach l $lines {
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} [regsub {\s*=\s*} $l =]]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".include" || $key eq ".inc"} {
            set f [string trim [lindex $w 1] {"'}]
            if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
            set defs [netlist::read $f $defs]
        } elseif {$key eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set ports [lmap p [lrange $w 2 end] { if {[string first = $p] >= 0} continue; string tolower $p }]
            dict set defs $cur [dict create ports $ports lines {}]
        } elseif {$key eq ".ends"} {
            set cur {}
        } elseif {$cur ne "" && [string match x* $key]} {
            set toks [lmap t [lrange $w 1 end] { if {[string first = $t] >= 0} continue; string tolower $t }]
            set inst [dict get $defs $cur]
            dict lappend inst lines [list $key [lrange $toks 0 end-1] [lindex $toks end]]
            dict set defs $cur $inst
        }
    }
    return $defs
}

# Leaf devices of SUBCKT instantiated as `xdut` on NETS: {{path model {flat nodes}} ...}.
proc netlist::flatten {defs subckt nets {prefix xdut}} {
    set subckt [string tolower $subckt]
    if {![dict exists $defs $subckt]} { kit::die "netlist: no subcircuit `$subckt`" }
    set d [dict get $defs $subckt]
    set map {}
    foreach p [dict get $d ports] n $nets { dict set map $p $n }
    set out {}
    foreach l [dict get $d lines] {
        lassign $l inst nodes model
        set flat [lmap n $nodes {
            expr {[dict exists $map $n] ? [dict get $map $n] : ($n in {0 gnd} ? "0" : "$prefix.$n")}
        }]
        if {[dict exists $defs $model]} {
            lappend out {*}[netlist::flatten $defs $model $flat $prefix.$inst]
        } else {
            lappend out [list $prefix.$inst $model $flat]
        }
    }
    return $out
}

namespace eval stress {}

# The MOS devices of a run's netlist: {{path model d g s} ...} (bench nets vdd vss clk vin vout).
proc stress::devices {ctx} {
    set defs [netlist::read [dict get $ctx netlist]]
    set out {}
    foreach dev [netlist::flatten $defs [dict get $ctx block] {vdd vss clk vin vout}] {
        lassign $dev path model nodes
        if {![string match *fet* $model]} continue
        lassign $nodes d g s
        lappend out [list $path $model $d $g $s]
    }
    return $out
}

proc stress::v {n} { expr {$n eq "0" ? "0" : "v($n)"} }

# Control lines measuring each device's largest |Vgs|, |Vgd| and |Vds| over t0..t1, and the nodes
# they read. The ideal reference has no devices: nothing.
proc stress::lines {ctx t0 t1} {
    if {[dict get $ctx view] eq "ideal"} { return [list "* the ideal reference has no devices: no stress" {}] }
    set lines {}
    set nodes {}
    set i 0
    foreach dev [stress::devices $ctx] {
        lassign $dev path model d g s
        foreach {pair a b} [list gs $g $s gd $g $d ds $d $s] {
            lappend lines "let st${i}_$pair = abs([stress::v $a] - [stress::v $b])" \
                "meas tran st${i}_$pair max st${i}_$pair from=$t0 to=$t1"
        }
        foreach n [list $d $g $s] { if {$n ne "0" && $n ni $nodes} { lappend nodes $n } }
        incr i
    }
    if {!$i} { return [list "* no MOS device in the netlist: no stress" {}] }
    list [join $lines \n] $nodes
}

# The largest of all: {value "device Vxy"}. The ideal reference has no device to stress: 0.
proc stress::worst {meas meta dir} {
    if {[dict get $meta view] eq "ideal"} { return {0 "no devices"} }
    set best {}
    set i 0
    foreach dev [stress::devices $meta] {
        set path [lindex $dev 0]
        foreach pair {gs gd ds} {
            set k st${i}_$pair
            if {![dict exists $meas $k]} { kit::die "bench: $k ($path) missing from [file join $dir ngspice.log]" }
            set v [dict get $meas $k]
            # Named as the device below XDUT and the pair: "xm7 Vds".
            if {$best eq "" || $v > [lindex $best 0]} { set best [list $v "[string range $path 5 end] V$pair"] }
        }
        incr i
    }
    return $best
}

# netlist.tcl: reads a SPICE netlist (with its .include files) and flattens one subcircuit into its leaf
# devices, each with the flat names ngspice gives its nodes when the subcircuit is instantiated as XDUT
# on the bench's nets. Used for the stress row: which terminals of which device to watch.
# Both kinds of netlist the benches run: a schematic (subcircuits within subcircuits) and an extracted
# block (kit/pex.tcl: every device directly in the .subckt, X lines, with parasitic C lines beside them,
# which carry no device and are not read). Names keep the case they are written in, so that a device
# is reported as the netlist names it (XM7, X12) and its nets as the layout labels them (sw_G);
# subcircuit names and ports are matched without case, as ngspice does.

namespace eval netlist {}

# Subcircuit definitions of a file and its includes: name (lower case) -> {ports {...} (lower case)
# lines {{inst nodes model} ...}}. Device lines are X (nodes..., subcircuit or model) and M (d g s b model).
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
        set w [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $l =]]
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
        } elseif {$cur ne "" && [string match {[xm]*} $key]} {
            set toks [lmap t [lrange $w 1 end] { if {[string first = $t] >= 0} continue; set t }]
            set inst [dict get $defs $cur]
            if {[string match m* $key]} {
                dict lappend inst lines [list [lindex $w 0] [lrange $toks 0 3] [string tolower [lindex $toks 4]]]
            } else {
                dict lappend inst lines [list [lindex $w 0] [lrange $toks 0 end-1] [string tolower [lindex $toks end]]]
            }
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
            set k [string tolower $n]
            expr {[dict exists $map $k] ? [dict get $map $k] : ($k in {0 gnd} ? "0" : "$prefix.$n")}
        }]
        if {[dict exists $defs $model]} {
            lappend out {*}[netlist::flatten $defs $model $flat $prefix.$inst]
        } else {
            lappend out [list $prefix.$inst $model $flat]
        }
    }
    return $out
}

namespace eval stress {
    # The bench's nets on XDUT's pins, in the order of spec/blocks.tsv `pins` (benches/*.cir).
    variable bench_nets {vdd vss clk vin vout}
}

# The MOS devices of a run's netlist: {{path model d g s} ...} (nodes as ngspice names them on the bench).
proc stress::devices {ctx} {
    set defs [netlist::read [dict get $ctx netlist]]
    set out {}
    foreach dev [netlist::flatten $defs [dict get $ctx block] $::stress::bench_nets] {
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

# A flat node as the block names it: below XDUT without the `xdut.` (sw_G, XBN.P), a bench net as the
# block's pin it is on (VOUT), ground as 0.
proc stress::net_name {n block} {
    if {[string match -nocase xdut.* $n]} { return [string range $n 5 end] }
    set i [lsearch -exact $::stress::bench_nets $n]
    if {$i >= 0} { return [lindex [dict get [spec::block $block] pins] $i] }
    return $n
}

# The largest of all: {value "device Vxy (d NET, g NET, s NET)"}, the device as the netlist below XDUT
# names it (XBN.XM7 in a schematic, X12 in an extracted block) and its terminals' nets, so that an
# extracted device can be found in the layout. The ideal reference has no device to stress: 0.
proc stress::worst {meas meta dir} {
    if {[dict get $meta view] eq "ideal"} { return {0 "no devices"} }
    set best {}
    set i 0
    foreach dev [stress::devices $meta] {
        lassign $dev path model d g s
        foreach pair {gs gd ds} {
            set k st${i}_$pair
            if {![dict exists $meas $k]} { kit::die "bench: $k ($path) missing from [file join $dir ngspice.log]" }
            set v [dict get $meas $k]
            if {$best eq "" || $v > [lindex $best 0]} {
                set nets [join [lmap t {d g s} n [list $d $g $s] { format "%s %s" $t [stress::net_name $n [dict get $meta block]] }] {, }]
                set best [list $v "[string range $path 5 end] V$pair ($nets)"]
            }
        }
        incr i
    }
    return $best
}

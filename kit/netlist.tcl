# netlist.tcl: reads a SPICE netlist (with its .include files) and flattens one subcircuit into its leaf
# devices, each with the flat names ngspice gives its nodes when the subcircuit is instantiated as XDUT
# on the bench's nets. Used for the stress row (which terminals of which device to watch) and for the
# sampling capacitance on VOUT that sizes the SNR bench's kT/C noise source.
# Both kinds of netlist the benches run: a schematic (subcircuits within subcircuits) and an extracted
# block (kit/pex.tcl: every device directly in the .subckt, X lines, with parasitic C lines beside
# them), and the ideal reference (its capacitor a C line). Names keep the case they are written in, so
# that a device is reported as the netlist names it (XM7, X12) and its nets as the layout labels them
# (sw_G); subcircuit names, ports and parameter names are matched without case, as ngspice does.

namespace eval netlist {}

# Subcircuit definitions of a file and its includes: name (lower case) -> {ports {...} (lower case)
# lines {{inst nodes model params} ...}}. Device lines are X (nodes..., subcircuit or model), M (d g s b
# model) and C (a b, model `c`, its value as the parameter c); params is a dict of the line's name=value
# words, names in lower case, values as written. Other elements (R, B, E, V ...) are not read.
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
        } elseif {$cur ne "" && [string match {[xmc]*} $key]} {
            set toks [lmap t [lrange $w 1 end] { if {[string first = $t] >= 0} continue; set t }]
            set params {}
            foreach t [lrange $w 1 end] {
                set i [string first = $t]
                if {$i > 0} { dict set params [string tolower [string range $t 0 $i-1]] [string range $t $i+1 end] }
            }
            set inst [dict get $defs $cur]
            switch -- [string index $key 0] {
                m { dict lappend inst lines [list [lindex $w 0] [lrange $toks 0 3] [string tolower [lindex $toks 4]] $params] }
                c {
                    # Cname a b value, or Cname a b c=value
                    if {[llength $toks] > 2} { dict set params c [lindex $toks 2] }
                    dict lappend inst lines [list [lindex $w 0] [lrange $toks 0 1] c $params]
                }
                default { dict lappend inst lines [list [lindex $w 0] [lrange $toks 0 end-1] [string tolower [lindex $toks end]] $params] }
            }
            dict set defs $cur $inst
        }
    }
    return $defs
}

# Leaf devices of SUBCKT instantiated as `xdut` on NETS: {{path model {flat nodes} params} ...}. Only an
# X line descends into a subcircuit of the netlist; a model it does not define (a PDK device) is a leaf.
proc netlist::flatten {defs subckt nets {prefix xdut}} {
    set subckt [string tolower $subckt]
    if {![dict exists $defs $subckt]} { kit::die "netlist: no subcircuit `$subckt`" }
    set d [dict get $defs $subckt]
    set map {}
    foreach p [dict get $d ports] n $nets { dict set map $p $n }
    set out {}
    foreach l [dict get $d lines] {
        lassign $l inst nodes model params
        set flat [lmap n $nodes {
            set k [string tolower $n]
            expr {[dict exists $map $k] ? [dict get $map $k] : ($k in {0 gnd} ? "0" : "$prefix.$n")}
        }]
        if {[string match -nocase x* $inst] && [dict exists $defs $model]} {
            lappend out {*}[netlist::flatten $defs $model $flat $prefix.$inst]
        } else {
            lappend out [list $prefix.$inst $model $flat $params]
        }
    }
    return $out
}

# A SPICE number: 15, 1.836e-12, 0.19206f, 1meg, 2pF (letters after the scale are units, ignored as
# SPICE does). WHO names the caller in the refusal.
proc netlist::value {s {who netlist}} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $s -> m u]} {
        kit::die "$who: cannot read the value `$s`"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $u]]
    expr {$m * $scale}
}

# The MiM device of sky130A: cap_mim_m3_1 is a subcircuit of one capacitor (libs.tech/combined/
# continuous/models_capacitors.spice) of sw_cap_mim_ca x (w + dw)(l + dw), where the tt, ss and ff
# sections load continuous/parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um2, sw_cap_mim_dw =
# 1.5e-7 m (0.15 um), the figures below; hh and ll load the high and low files, which pdk::mim reads for a
# run at such a corner (SECTION). Its `mult` parameter enters only the mismatch term; the instance
# multiplier m multiplies the device (TOOL-FACTS). tests/ktc.test reads every figure from the PDK's files.
namespace eval netlist {
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable mim_ca 2e-15
    variable mim_dw 0.15
}
proc netlist::mim_c {params {section {}}} {
    foreach k {w l} { if {![dict exists $params $k]} { kit::die "netlist: $::netlist::mim_model without $k ($params)" } }
    set m [expr {[dict exists $params m] ? [netlist::value [dict get $params m]] : 1}]
    if {$section eq ""} {
        set ca $::netlist::mim_ca
        set dw $::netlist::mim_dw
    } else {
        set p [pdk::mim $section]
        set ca [dict get $p ca]
        set dw [dict get $p dw]
    }
    expr {$m * $ca * ([netlist::value [dict get $params w]] + $dw) * ([netlist::value [dict get $params l]] + $dw)}
}

# The capacitance on NODE of SUBCKT flattened as XDUT on NETS (the bench's nets): every MiM unit and every
# C element with one terminal on NODE and the other elsewhere. A dummy (both plates on one net, NODE or
# not) holds no charge from NODE and is not counted. The MiM units at the model library's SECTION (a
# corner's: hh and ll move them), nominal without one. Returns a dict: c (F), mim (units), mim_c (F),
# celems (count), celems_c (F), dummies (MiM units skipped), and how (one line saying so).
proc netlist::cap_on {file subckt nets node {section {}}} {
    set out [dict create c 0.0 mim 0 mim_c 0.0 celems 0 celems_c 0.0 dummies 0]
    foreach dev [netlist::flatten [netlist::read $file] $subckt $nets] {
        lassign $dev path model nodes params
        set mim [string equal -nocase $model $::netlist::mim_model]
        if {!$mim && $model ne "c"} continue
        lassign $nodes a b
        if {$mim && $a eq $b} { dict incr out dummies; continue }
        if {($a eq $node) == ($b eq $node)} continue
        if {$mim} {
            set c [netlist::mim_c $params $section]
            dict incr out mim
            dict set out mim_c [expr {[dict get $out mim_c] + $c}]
        } else {
            if {![dict exists $params c]} { kit::die "netlist: capacitor $path has no value" }
            set c [netlist::value [dict get $params c]]
            if {[dict exists $params m]} { set c [expr {$c * [netlist::value [dict get $params m]]}] }
            dict incr out celems
            dict set out celems_c [expr {[dict get $out celems_c] + $c}]
        }
        dict set out c [expr {[dict get $out c] + $c}]
    }
    set parts {}
    foreach {k what} {mim "MiM unit" celems "C element"} {
        set n [dict get $out $k]
        if {$n} { lappend parts "$n $what[expr {$n > 1 ? "s" : ""}] [kit::eng [dict get $out ${k}_c] 4]F" }
    }
    set at [expr {$section ne "" && [dict get $out mim] && [dict get [pdk::mim $section] file] ne [dict get [pdk::mim tt] file] ? " (MiM at [string tolower $section]: [file rootname [file tail [dict get [pdk::mim $section] file]]])" : ""}]
    dict set out how "[expr {[llength $parts] ? [join $parts { + }] : {nothing}}] on [string toupper $node]$at"
    return $out
}

namespace eval stress {
    # The bench's nets on XDUT's pins, in the order of spec/blocks.tsv `pins` (benches/*.cir): a track-and-hold's.
    variable bench_nets {vdd vss clk vin vout}
}

# The bench's nets on a block's pins: its family's pins in lower case (spec/families.tsv), as every bench of the
# family wires XDUT.
proc stress::nets {block} {
    string tolower [dict get [spec::family [spec::family_of $block]] pins]
}

# The MOS devices of a run's netlist: {{path model d g s} ...} (nodes as ngspice names them on the bench).
proc stress::devices {ctx} {
    set defs [netlist::read [dict get $ctx netlist]]
    set out {}
    set nets [expr {[dict exists $ctx nets] ? [dict get $ctx nets] : [stress::nets [dict get $ctx block]]}]
    foreach dev [netlist::flatten $defs [dict get $ctx block] $nets] {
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
    set i [lsearch -exact [stress::nets $block] $n]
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
    # A netlist with no MOS device (an element view of capacitors alone): nothing to stress.
    if {$best eq ""} { return {0 "no MOS device"} }
    return $best
}

# The sampling switch of SUBCKT flattened as XDUT on NETS (the bench's nets, in the order of its ports) and
# its gate, found from the circuit and not from a label: the MOS devices (an M element, or a leaf whose model
# is a fet) with one source/drain terminal on the net of the block's VIN pin and the other on its VOUT pin.
# They must share one gate net: a switch drawn as fingers is several devices on one gate. None, or two gates,
# is refused by name (kit::die), as is a subcircuit without a VIN or VOUT pin. DEFS from netlist::read.
# Returns a dict: gate (the flat net, as the benches probe it: xdut.G, xdut.XU.g, or a bench net such as
# vdd when the gate sits on a pin), devices ({path model} of each device, paths as flattened), vin, vout.
proc netlist::switch_gate {defs subckt nets} {
    set key [string tolower $subckt]
    if {![dict exists $defs $key]} { kit::die "netlist: no subcircuit `$subckt`" }
    set ports [dict get $defs $key ports]
    foreach pin {vin vout} {
        set i [lsearch -exact $ports $pin]
        if {$i < 0 || $i >= [llength $nets]} { kit::die "netlist: subcircuit `$subckt` has no [string toupper $pin] pin: no switch to find" }
        set at($pin) [lindex $nets $i]
    }
    set found {}
    foreach dev [netlist::flatten $defs $subckt $nets] {
        lassign $dev path model nodes
        set leaf [lindex [split $path .] end]
        if {!([string match -nocase m* $leaf] || [string match -nocase *fet* $model]) || [llength $nodes] < 3} continue
        lassign $nodes d g s
        set sd [lsort [list [string tolower $d] [string tolower $s]]]
        if {$sd ne [lsort [list [string tolower $at(vin)] [string tolower $at(vout)]]]} continue
        dict lappend found [string tolower $g] [list $path $model $g]
    }
    if {![dict size $found]} {
        kit::die "netlist: no MOS device of `$subckt` has one source/drain on VIN ($at(vin)) and the other on VOUT ($at(vout)): no switch to find the gate of"
    }
    if {[dict size $found] > 1} {
        set each [lmap {k devs} $found { format "%s (gate %s)" [join [lmap x $devs { regsub {^xdut\.} [lindex $x 0] {} }] ", "] [lindex $devs 0 2] }]
        kit::die "netlist: [llength [concat {*}[dict values $found]]] MOS devices of `$subckt` join VIN and VOUT on [dict size $found] different gates, not one switch: [join $each {; }]"
    }
    set devs [lindex [dict values $found] 0]
    dict create gate [lindex $devs 0 2] devices [lmap x $devs { lrange $x 0 1 }] vin $at(vin) vout $at(vout)
}

# The terminals on flat net NET of SUBCKT flattened on NETS: {{path terminal} ...}, the MOS devices' first (their
# terminal as d g s b), then any other device's (its node by position: 1, 2, ...); at most MAX, then `...`.
proc netlist::on_net {defs subckt nets net {max 4}} {
    set mos {}
    set other {}
    foreach dev [netlist::flatten $defs $subckt $nets] {
        lassign $dev path model nodes
        set leaf [lindex [split $path .] end]
        set m [expr {[string match -nocase m* $leaf] || [string match -nocase *fet* $model]}]
        set i 0
        foreach n $nodes {
            if {[string equal -nocase $n $net]} {
                if {$m && $i < 4} { lappend mos [list $path [lindex {d g s b} $i]] } else { lappend other [list $path [expr {$i + 1}]] }
            }
            incr i
        }
    }
    set all [concat $mos $other]
    expr {[llength $all] > $max ? [concat [lrange $all 0 [expr {$max - 1}]] ...] : $all}
}

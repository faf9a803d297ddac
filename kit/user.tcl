# user.tcl: a user's own track-and-hold, proved from its SPICE netlist and its GDS: one row of
# spec/user_blocks.tsv, no edit in kit/. The row names the netlist file and the subcircuit, the GDS file and
# its top cell (or `-`), the pin map onto the kit's pins VDD VSS CLK VIN VOUT, the clock sense, the load a
# block without a sampling capacitor of its own needs on VOUT, and the switch's gate node (or `-`).
#
# The row is read and checked when spec/ loads (user::load, from spec::load): every refusal is one line
# naming the table's line and field, before any stage runs. The block then joins ::spec::blocks with role
# `user`, status `built` with a GDS (every view) or `schematic` without (the views under cells/), every
# row of spec/rows.tsv (vgs only with a gate node), and the ideal reference of its own capacitance on VOUT.
#
# The kit wraps the user's subcircuit in an adapter: a subcircuit named as the block, with the kit's pins
# in the kit's order, holding the user's subcircuit as XU with its pins as the map says; written into the
# build, it is the block's netlist of view sch (BUILD/user/BLOCK/BLOCK.sch.spice, a copy of the subcircuits
# the block reaches, so the user's testbench lines never enter a bench) and, around the extraction of its
# GDS, of view pex (BUILD/pex/BLOCK.spice). What the adapter adds is bench-side and reported as such: the
# ideal inverter of a clock sense `low` (a behavioural source from the bench's CLK: the benches keep
# tracking while CLK is high) and the ideal load capacitor.
#
# Layout steps (`scbench user STEP BLOCK`, make's targets): gds (Magic's `gds read` of the file as given
# into its own cells, BUILD/user/BLOCK/mag), drc (Magic drc(full) and KLayout's deck on the GDS as given),
# rule (not run on a GDS, and said why: user::rule), lvs (the extraction against the user's subcircuits, the
# layout's pins read through the map) and pex. Each step's verdict is a line in BUILD/user/BLOCK/<step>.tsv
# that the report and the gate read. Without a GDS each step says it did not run, and the block cannot be
# signed off.
#
# Ideal elements: the netlist is scanned through its hierarchy from the subcircuit; every element that is
# not a device of the process kit (a bare C, R, L, a source, a switch, a behavioural model) is named by its
# instance path and subcircuit. The block is measured; its verdict says it cannot be signed off while they
# stay.

namespace eval user {
    variable rows {}         ;# block -> the resolved row (user::load)
    variable pdk_names {}    ;# the process kit's device names (lower case), read once
    variable pdk_read 0
    variable header {block netlist subckt gds top pins clock load gate hold}
    # What an element that is not a device of the process kit is, by its first letter.
    variable ideal_kind {
        c capacitor r resistor l inductor v {voltage source} i {current source} e {voltage-controlled voltage source}
        f {current-controlled current source} g {voltage-controlled current source} h {current-controlled voltage source}
        b {behavioural source} s {voltage-controlled switch} w {current-controlled switch} k {inductor coupling}
        t {transmission line} o {transmission line} u {transmission line} a {code model} m {MOSFET} d diode
        q {bipolar transistor} j {JFET} z MESFET
    }
    # The letters whose element names a model after its nodes: {letter nodes}.
    variable modelled {m 4 d 2 j 3 z 3}
    variable steps {drc rule lvs pex}
}

proc user::is {block} { dict exists $::user::rows $block }
proc user::row {block} { dict get $::user::rows $block }
proc user::table {} { file join $::kit::spec user_blocks.tsv }
# A path of the table: absolute, or from the repository's root.
proc user::resolve {p} { file normalize [expr {[file pathtype $p] eq "absolute" ? $p : [kit::path $p]}] }
proc user::bdir {block} { kit::bpath user $block }
proc user::sch_netlist {block} { file join [user::bdir $block] $block.sch.spice }
proc user::has_gds {block} { expr {[dict get [user::row $block] gds] ne "-"} }

# ---- The table, when spec/ loads ----------------------------------------------------------------------

# Read spec/user_blocks.tsv (optional: none, no user block) after the kit's blocks; each row checked and
# added to ::spec::blocks. A refusal is one line: spec: spec/user_blocks.tsv:LINE: field FIELD: why.
proc user::load {} {
    variable rows {}
    set f [user::table]
    if {![file exists $f]} return
    set ron [user::ideal_ron]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        foreach k $::user::header { if {![dict exists $x $k]} { spec::refuse $f $n $k "no column `$k` (the header: [join $::user::header {, }])" } }
        set b [dict get $x block]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $b]} { spec::refuse $f $n block "`$b` is not a block name (a letter, then letters, digits, _)" }
        if {[dict exists $rows $b]} { spec::refuse $f $n block "block `$b` given twice" }
        if {[dict exists $::spec::blocks $b]} { spec::refuse $f $n block "`$b` is a block of spec/blocks.tsv: name the user's block otherwise" }
        if {[file exists [spec::cell_file $b.tcl]] || [file exists [spec::cell_file $b.spice]]} { spec::refuse $f $n block "`$b` is a cell of cells/: name the user's block otherwise" }
        spec::oneof $f $n clock $x {high low} "clock sense "
        # The netlist: there, read through its includes, the subcircuit in it.
        set net [user::resolve [dict get $x netlist]]
        if {[dict get $x netlist] in {- ""} || ![file isfile $net] || ![file readable $net]} { spec::refuse $f $n netlist "no file [kit::rel $net]" }
        if {[catch {kit::raising { user::scan $net }} scan]} { spec::refuse $f $n netlist $scan }
        set sub [string tolower [dict get $x subckt]]
        set subs [dict get $scan subckts]
        if {![dict exists $subs $sub]} {
            spec::refuse $f $n subckt "no subcircuit `[dict get $x subckt]` in [kit::rel $net] (it defines: [user::names $subs])"
        }
        if {[dict exists $subs [string tolower $b]]} { spec::refuse $f $n block "`$b` is also a subcircuit of [kit::rel $net]: the adapter takes the block's name, so name the block otherwise" }
        set ports [dict get $subs $sub ports]
        set map [user::pin_map $f $n [dict get $x pins] $ports [dict get $subs $sub name]]
        # The GDS and its top cell: both or neither.
        set gds [dict get $x gds]
        set top [dict get $x top]
        if {($gds eq "-") != ($top eq "-")} { spec::refuse $f $n [expr {$gds eq "-" ? "gds" : "top"}] "a GDS and its top cell go together: give both, or `-` for both" }
        if {$gds ne "-"} {
            set gds [user::resolve $gds]
            if {![file isfile $gds] || ![file readable $gds]} { spec::refuse $f $n gds "no file [kit::rel $gds]" }
            if {[catch {gds::cells $gds} cells]} { spec::refuse $f $n gds "[kit::rel $gds] is $cells" }
            if {$top ni $cells} {
                set more [expr {[llength $cells] > 12 ? " ... ([llength $cells] cells)" : ""}]
                spec::refuse $f $n top "no cell `$top` in [kit::rel $gds] (its cells: [join [lrange $cells 0 11] {, }]$more)"
            }
            if {[string equal -nocase $top $b]} { spec::refuse $f $n top "the top cell `$top` takes the block's name, which the adapter holds: name the block otherwise" }
        }
        # Gate node: `-` or a node of the top subcircuit.
        set gate [dict get $x gate]
        if {$gate ne "-"} {
            if {[lsearch -exact -nocase $ports $gate] >= 0} { spec::refuse $f $n gate "`$gate` is a pin of subcircuit `[dict get $subs $sub name]`: name the switch's gate node inside it (or -)" }
            set inside 0
            foreach e [dict get $subs $sub elements] { if {[lsearch -exact -nocase [lindex [user::parts $e] 0] $gate] >= 0} { set inside 1 } }
            if {!$inside} { spec::refuse $f $n gate "`$gate` is no node of subcircuit `[dict get $subs $sub name]` (name the switch's gate node inside it, or -)" }
        }
        spec::oneof $f $n hold $x {yes no}
        if {[dict get $x hold] eq "yes" && $gate eq "-"} { spec::refuse $f $n hold "yes, but the block names no gate node to hold" }
        # The load, and the capacitance on VOUT.
        set load [dict get $x load]
        set cload 0.0
        if {$load ne "-"} {
            if {[catch {kit::raising { netlist::value $load }} cload] || $cload <= 0} { spec::refuse $f $n load "`$load` is not a capacitance (a positive number, e.g. 1.836p), or -" }
            if {$cload < 1e-18 || $cload > 1e-6} { spec::refuse $f $n load "`$load` reads [kit::eng $cload]F (SPICE ignores letters after the scale): a load lies between 1 aF and 1 uF" }
        }
        # Through the hierarchy: every leaf, a device of the process kit or an ideal element; a model that
        # the process kit does not have is refused.
        if {[catch {kit::raising { user::walk $scan $sub $map }} walk]} { spec::refuse $f $n netlist $walk }
        lassign $walk leaves reached
        set known [user::pdk_names]
        set ideal {}
        foreach l $leaves {
            set cls [user::classify $l $scan $known]
            if {[lindex $cls 0] eq "unknown" && [llength $known]} {
                spec::refuse $f $n netlist "[dict get $l where]: [dict get $l inst]'s model `[dict get $l model]` is no device of [pdk::name] and no subcircuit or .model of the netlist"
            }
            if {[lindex $cls 0] eq "ideal"} { lappend ideal [dict merge $l [dict create what [lindex $cls 1]]] }
        }
        if {[catch {kit::raising { user::cap_on_vout $leaves }} cv]} { spec::refuse $f $n netlist $cv }
        set c [expr {[lindex $cv 0] + $cload}]
        if {$c <= 0} { spec::refuse $f $n load "subcircuit `[dict get $subs $sub name]` holds no capacitance on the pin mapped to VOUT: name the load the benches put on VOUT" }
        set rowlist {}
        # A user's block is a track-and-hold: the rows of the first family (spec/rows.tsv), not another family's.
        dict for {row r} $::spec::rows { if {[dict get $r family] ne [spec::first_family] || ($row eq "vgs" && $gate eq "-")} continue; lappend rowlist $row }
        dict set rows $b [dict create block $b line $n netlist $net subckt [dict get $subs $sub name] gds $gds top $top \
            map $map ports $ports clock [dict get $x clock] load $load cload $cload c_own [lindex $cv 0] c_how [lindex $cv 1] \
            gate $gate ideal $ideal reached $reached scan $scan pins_text [dict get $x pins]]
        dict set ::spec::blocks $b [dict create block $b role user status [expr {$gds eq "-" ? "schematic" : "built"}] \
            pins $::spec::pins rows $rowlist gate [expr {$gate eq "-" ? "-" : "XU.$gate"}] hold [dict get $x hold] \
            ideal_c $c ideal_ron $ron]
    }
}

# The ideal reference's switch resistance: the kit's own (the central block's), whatever the block.
proc user::ideal_ron {} {
    dict for {b r} $::spec::blocks { if {[dict get $r role] eq "central"} { return [dict get $r ideal_ron] } }
    return 100
}

proc user::names {subs} { join [lmap k [dict keys $subs] { dict get $subs $k name }] {, } }

# The pin map: words USER=KIT (a kit pin), USER=tie:NET (a net of the adapter: a kit pin's, or one shared by
# the pins tied to it), USER=open. Every pin of the subcircuit once; every kit pin from exactly one user
# pin. Returns a dict: user pin (as the subcircuit writes it) -> {kind target}, kind pin, tie or open.
proc user::pin_map {f n text ports subname} {
    set map {}
    set bykit {}
    set lower {}
    foreach p $ports { dict set lower [string tolower $p] $p }
    foreach w [regexp -all -inline {\S+} $text] {
        if {![regexp {^([^=]+)=(\S+)$} $w -> u t]} { spec::refuse $f $n pins "`$w` is not USER=PIN (PIN one of [join $::spec::pins { }], tie:NET or open)" }
        if {![dict exists $lower [string tolower $u]]} { spec::refuse $f $n pins "`$u` is no pin of subcircuit `$subname` (its pins: [join $ports { }])" }
        set u [dict get $lower [string tolower $u]]
        if {[dict exists $map $u]} { spec::refuse $f $n pins "pin `$u` is mapped twice" }
        set k [lsearch -inline -exact -nocase $::spec::pins $t]
        if {$k ne ""} {
            if {[dict exists $bykit $k]} { spec::refuse $f $n pins "$k is mapped twice, from `[dict get $bykit $k]` and `$u` (tie the second to it: $u=tie:$k)" }
            dict set bykit $k $u
            dict set map $u [list pin $k]
        } elseif {[string equal -nocase $t open]} {
            dict set map $u [list open -]
        } elseif {[regexp -nocase {^tie:([A-Za-z0-9_]+)$} $t -> net]} {
            set k [lsearch -inline -exact -nocase $::spec::pins $net]
            dict set map $u [list tie [expr {$k ne "" ? $k : $net}]]
        } else {
            spec::refuse $f $n pins "`$w`: `$t` is none of [join $::spec::pins { }], tie:NET, open"
        }
    }
    foreach p $ports { if {![dict exists $map $p]} { spec::refuse $f $n pins "pin `$p` of subcircuit `$subname` is left out of the map (map it to one of [join $::spec::pins { }], tie:NET or open)" } }
    foreach k $::spec::pins { if {![dict exists $bykit $k]} { spec::refuse $f $n pins "no pin of subcircuit `$subname` is mapped to $k" } }
    return $map
}

# The adapter's net of a user pin (see pin_map): a kit pin's name, tie_NET, or open_PIN.
proc user::net_of {map u} {
    lassign [dict get $map $u] kind t
    switch -- $kind {
        pin { return $t }
        tie { return [expr {$t in $::spec::pins ? $t : "tie_$t"}] }
        open { return "open_$u" }
    }
}

# ---- The netlist: its subcircuits, through its includes -----------------------------------------------

# Logical lines of a SPICE file: {number text}, continuations joined, comments (* lines, ; to the end)
# dropped.
proc user::lines {file} {
    set out {}
    set n 0
    foreach l [split [kit::slurp $file] \n] {
        incr n
        set l [string trim [regsub {;.*$} $l ""]]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            if {[llength $out]} { lset out end 1 "[lindex $out end 1] [string trim [string range $l 1 end]]" }
            continue
        }
        lappend out [list $n $l]
    }
    return $out
}

# The subcircuits of FILE and of the files it includes: a dict of subckts (name in lower case -> name
# ports elements text where) and models (.model names in lower case -> type), and globals (the .param,
# .func, .model and .global lines outside any subcircuit, copied into the adapter). An element: a dict
# of inst letter words (its words but the name, `=` joined) where (file:line). Lines outside a subcircuit
# other than those (a testbench's sources, .lib, .control ... .endc, .option) are not read: the bench
# loads the model library itself. An .include of a file under PDK_ROOT is not followed.
proc user::scan {file {acc {}}} {
    if {$acc eq ""} { set acc [dict create subckts {} models {} globals {} files {}] }
    set file [file normalize $file]
    if {$file in [dict get $acc files]} { return $acc }
    dict lappend acc files $file
    set stack {}
    set control 0
    foreach nl [user::lines $file] {
        lassign $nl n l
        set where "[kit::rel $file]:$n"
        set w [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $l =]]
        set key [string tolower [lindex $w 0]]
        if {$control} { if {$key eq ".endc"} { set control 0 }; continue }
        switch -glob -- $key {
            .control { set control 1 }
            .end { break }
            .include - .inc {
                set f [string trim [lindex $w 1] {"'}]
                if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $file] $f] }
                set f [file normalize $f]
                if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" && [string first [file normalize $::env(PDK_ROOT)]/ $f] == 0} continue
                if {![file isfile $f]} { kit::die "$where: .include of `[lindex $w 1]`: no such file" }
                set acc [user::scan $f $acc]
            }
            .lib {}
            .subckt {
                if {[llength $w] < 2} { kit::die "$where: .subckt without a name" }
                set name [lindex $w 1]
                set ports [lmap p [lrange $w 2 end] { if {[string first = $p] >= 0 || [string equal -nocase $p params:]} continue; set p }]
                if {[dict exists $acc subckts [string tolower $name]]} { kit::die "$where: subcircuit `$name` defined twice" }
                lappend stack [dict create name $name ports $ports elements {} text [list $l] where $where]
            }
            .ends {
                if {![llength $stack]} { kit::die "$where: .ends outside any subcircuit" }
                set s [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                dict lappend s text $l
                # A subcircuit defined inside another is read as one of the netlist's own.
                dict set acc subckts [string tolower [dict get $s name]] $s
            }
            .model {
                dict set acc models [string tolower [lindex $w 1]] [string tolower [lindex [split [lindex $w 2] (] 0]]
                if {[llength $stack]} { user::append_text stack $l } else { dict lappend acc globals $l }
            }
            .param - .func - .global - .csparam {
                if {[llength $stack]} { user::append_text stack $l } else { dict lappend acc globals $l }
            }
            .* { if {[llength $stack]} { user::append_text stack $l } }
            default {
                if {![llength $stack]} continue
                set e [dict create inst [lindex $w 0] letter [string index $key 0] \
                    words [lmap t [lrange $w 1 end] { if {[string equal -nocase $t params:]} continue; set t }] where $where]
                set s [lindex $stack end]
                dict lappend s elements $e
                dict lappend s text $l
                lset stack end $s
            }
        }
    }
    if {[llength $stack]} { kit::die "[kit::rel $file]: subcircuit `[dict get [lindex $stack end] name]` ([dict get [lindex $stack end] where]) has no .ends" }
    return $acc
}
proc user::append_text {var l} {
    upvar $var stack
    set s [lindex $stack end]
    dict lappend s text $l
    lset stack end $s
}

# An element's nodes and model: {nodes model params} (model `` when it has none).
proc user::parts {e} {
    set words [dict get $e words]
    set pos [lmap t $words { if {[string first = $t] >= 0} continue; set t }]
    set params {}
    foreach t $words {
        set i [string first = $t]
        if {$i > 0} { dict set params [string tolower [string range $t 0 $i-1]] [string range $t $i+1 end] }
    }
    set L [dict get $e letter]
    switch -- $L {
        x { return [list [lrange $pos 0 end-1] [lindex $pos end] $params] }
        m - d - j - z {
            set k [dict get $::user::modelled $L]
            return [list [lrange $pos 0 [expr {$k - 1}]] [lindex $pos $k] $params]
        }
        q {
            # 3 nodes, or 4 with the substrate: the model is the 4th word, else the 5th (user::classify)
            return [list [lrange $pos 0 2] [lindex $pos 3] [dict set params @alt [lindex $pos 4]]]
        }
        default { return [list [lrange $pos 0 1] [lindex $pos 2] $params] }
    }
}

# Every leaf element under subcircuit SUB instantiated as XU on the adapter's nets (MAP, see pin_map):
# {leaves reached}, leaves a list of dicts (the element, with path, subckt, nodes (flat), model, params),
# reached the subcircuits instantiated (lower case). Only an X line whose model is a subcircuit of the
# netlist descends. A subcircuit that holds itself, or an X line of the wrong pin count, is refused.
proc user::walk {scan sub map} {
    set nets {}
    foreach p [dict get $scan subckts $sub ports] { lappend nets [user::net_of $map $p] }
    set reached [list $sub]
    set leaves [user::descend $scan $sub $nets XU [list $sub] reached]
    list $leaves $reached
}
proc user::descend {scan sub nets prefix chain reachedvar} {
    upvar $reachedvar reached
    set s [dict get $scan subckts $sub]
    set pm {}
    foreach p [dict get $s ports] n $nets { dict set pm [string tolower $p] $n }
    set out {}
    foreach e [dict get $s elements] {
        lassign [user::parts $e] nodes model params
        set flat [lmap x $nodes {
            set k [string tolower $x]
            expr {[dict exists $pm $k] ? [dict get $pm $k] : ($k in {0 gnd} ? "0" : "$prefix.$x")}
        }]
        set lm [string tolower $model]
        if {[dict get $e letter] eq "x" && [dict exists $scan subckts $lm]} {
            if {$lm in $chain} { kit::die "[dict get $e where]: [dict get $e inst] places subcircuit `$model`, which holds it: a loop" }
            set want [llength [dict get $scan subckts $lm ports]]
            if {[llength $nodes] != $want} { kit::die "[dict get $e where]: [dict get $e inst] connects [llength $nodes] nodes to subcircuit `$model` of $want pins" }
            if {$lm ni $reached} { lappend reached $lm }
            lappend out {*}[user::descend $scan $lm $flat $prefix.[dict get $e inst] [concat $chain [list $lm]] reached]
            continue
        }
        lappend out [dict merge $e [dict create path $prefix.[dict get $e inst] subckt [dict get $s name] nodes $flat model $model params $params]]
    }
    return $out
}

# One leaf: {device NAME} (a device of the process kit), {ideal WHAT} or {unknown -}.
proc user::classify {l scan known} {
    set L [dict get $l letter]
    set m [string tolower [dict get $l model]]
    set kind [expr {[dict exists $::user::ideal_kind $L] ? [dict get $::user::ideal_kind $L] : "element"}]
    switch -- $L {
        x { return [expr {[dict exists $known $m] ? [list device $m] : {unknown -}}] }
        m - d - j - z - q {
            if {$L eq "q" && ![dict exists $known $m] && ![dict exists $scan models $m] && [dict exists $l params @alt]} {
                set m [string tolower [dict get $l params @alt]]
                dict set l model [dict get $l params @alt]
            }
            if {[dict exists $known $m]} { return [list device $m] }
            if {[dict exists $scan models $m]} { return [list ideal "$kind of the netlist's own .model `[dict get $l model]`"] }
            return {unknown -}
        }
        c - r - l {
            if {$m ne "" && [dict exists $known $m]} { return [list device $m] }
            set v [expr {$m ne "" ? [dict get $l model] : ([dict exists $l params [string index $L 0]] ? [dict get $l params [string index $L 0]] : "?")}]
            if {[dict exists $scan models $m]} { return [list ideal "$kind of the netlist's own .model `[dict get $l model]`"] }
            return [list ideal "$kind $v"]
        }
        default { return [list ideal $kind] }
    }
}

# The capacitance on the adapter's VOUT of the leaves: {farads how}, the MiM units and C elements with one
# terminal on VOUT and the other elsewhere (a dummy with both plates on one net holds nothing), as
# kit/netlist.tcl reads it from the adapter for kT/C.
proc user::cap_on_vout {leaves} {
    set c 0.0
    set mim 0; set ce 0
    foreach l $leaves {
        lassign [dict get $l nodes] a b
        set m [string tolower [dict get $l model]]
        set isc [expr {[dict get $l letter] eq "c" && ![dict exists $::user::pdk_names $m]}]
        set ismim [string equal -nocase $m $::netlist::mim_model]
        if {!$isc && !$ismim} continue
        if {$a eq $b || ($a eq "VOUT") == ($b eq "VOUT")} continue
        if {$ismim} {
            if {[catch {kit::raising { netlist::mim_c [dict get $l params] }} v]} { kit::die "[dict get $l where]: [dict get $l inst]: $v" }
            incr mim
        } else {
            set s [expr {[dict get $l model] ne "" ? [dict get $l model] : ([dict exists $l params c] ? [dict get $l params c] : "")}]
            if {[catch {kit::raising { netlist::value $s }} v]} { kit::die "[dict get $l where]: [dict get $l inst]: cannot read its capacitance `$s`" }
            if {[dict exists $l params m]} { set v [expr {$v * [netlist::value [dict get $l params m]]}] }
            incr ce
        }
        set c [expr {$c + $v}]
    }
    set how [join [lmap {k n} [list "MiM unit" $mim "C element" $ce] { expr {$n ? "$n $k[expr {$n > 1 ? {s} : {}}]" : [continue]} }] " + "]
    list $c [expr {$how eq "" ? "nothing" : $how}]
}

# The device names of the process kit (lower case): every .subckt and .model of the model library's
# section of the first corner, through its includes (a binned model's `.N` left out). {} when the process
# kit is not there (its own check says so, before any stage).
proc user::pdk_names {} {
    variable pdk_names
    variable pdk_read
    if {$pdk_read} { return $pdk_names }
    set pdk_read 1
    if {[catch {kit::raising { pdk::models }} lib]} { return {} }
    set section [dict get [lindex $::spec::corners 0] lib]
    set pdk_names {}
    set seen {}
    set todo [list [list $lib $section]]
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item f sec
        if {[dict exists $seen $item] || ![file readable $f]} continue
        dict set seen $item 1
        set text [kit::slurp $f]
        if {$sec ne ""} {
            # the section's lines only: from its `.lib SECTION` line to the `.endl` after it
            if {![regexp -nocase -line -indices "^\\.lib\\s+$sec\\s*\$" $text at]} continue
            set text [string range $text [lindex $at 1] end]
            if {[regexp -nocase -line -indices {^\.endl} $text at]} { set text [string range $text 0 [lindex $at 0]] }
        }
        foreach {- k nm} [regexp -all -inline -line -nocase {^[ \t]*\.(subckt|model)[ \t]+(\S+)} $text] {
            dict set pdk_names [string tolower [regsub {\.\d+$} $nm {}]] 1
        }
        foreach {- k p s} [regexp -all -inline -line -nocase {^[ \t]*\.(include|inc|lib)[ \t]+("[^"]*"|'[^']*'|\S+)[ \t]*(\S*)} $text] {
            set p [string trim $p {"'}]
            if {[file pathtype $p] ne "absolute"} { set p [file join [file dirname $f] $p] }
            lappend todo [list [file normalize $p] [expr {[string tolower $k] eq "lib" ? $s : ""}]]
        }
    }
    return $pdk_names
}

# ---- The adapter --------------------------------------------------------------------------------------

# The lines of the adapter subcircuit: named as the block, the kit's pins, XU the user's subcircuit (or the
# extraction's top cell) on NETS, then the bench-side parts: the clock inverter of a sense `low`, the load.
proc user::adapter_lines {block model nets} {
    set u [user::row $block]
    set lines [list ".subckt $block [join $::spec::pins { }]"]
    lappend lines "XU [join $nets { }] $model"
    if {[dict get $u clock] eq "low"} {
        lappend lines "* bench-side: the block tracks while its clock pin is low; an ideal inverter from the bench's CLK" \
            "Bclk_inv clk_inv VSS V = V(VDD,VSS) * 0.5 * (1 - tanh((V(CLK,VSS) - 0.5 * V(VDD,VSS)) / 0.005))"
    }
    if {[dict get $u load] ne "-"} {
        lappend lines "* bench-side: the load the row names on VOUT, an ideal capacitor" "Cload VOUT VSS [dict get $u load]"
    }
    lappend lines ".ends $block"
    return $lines
}

# The adapter's net of each pin of the user's subcircuit, in its order; a clock sense `low` puts the
# inverter's output on the pin mapped to CLK.
proc user::nets {block pins} {
    set u [user::row $block]
    lmap p $pins {
        set n [user::net_of [dict get $u map] $p]
        expr {$n eq "CLK" && [dict get $u clock] eq "low" ? "clk_inv" : $n}
    }
}

proc user::head {block view} {
    set u [user::row $block]
    set l [list "* $block, view $view: the kit's adapter of a user's block (kit/user.tcl, spec/user_blocks.tsv:[dict get $u line]),\
        written into the build; the benches include it as the block's netlist." \
        "* From [kit::rel [dict get $u netlist]], subcircuit [dict get $u subckt][expr {[dict get $u gds] eq {-} ? {} : ", GDS [kit::rel [dict get $u gds]] top cell [dict get $u top]"}]." \
        "* Pin map: [dict get $u pins_text]. Clock: tracks while [dict get $u clock]. Load: [dict get $u load]."]
    join $l \n
}

# Write FILE only when its text changes: a run's inputs are hashed by content, and a result older than its
# netlist is refused (inputs::result_fresh).
proc user::put {file text} {
    if {[file exists $file] && [kit::slurp $file] eq $text} return
    kit::spit $file $text
}

# The schematic view: the subcircuits the block reaches, copied as the netlist writes them, and the adapter.
proc user::write_sch {block} {
    set u [user::row $block]
    set scan [dict get $u scan]
    set text "[user::head $block sch]\n"
    foreach g [dict get $scan globals] { append text $g \n }
    foreach s [lreverse [dict get $u reached]] { append text "* [dict get $scan subckts $s where]\n" [join [dict get $scan subckts $s text] \n] \n }
    append text [join [user::adapter_lines $block [dict get $u subckt] [user::nets $block [dict get $u ports]]] \n] \n
    user::put [user::sch_netlist $block] $text
    return [user::sch_netlist $block]
}

# sim's inputs of a user block (inputs::sim): the schematic adapter written; an extracted view there and not
# older than the user's GDS.
proc user::sim_inputs {block views} {
    user::write_sch $block
    if {![llength $views]} { set views [spec::block_views $block] }
    foreach v $views {
        if {$v eq "ideal"} continue
        set net [spec::netlist $block $v]
        if {$net eq [user::sch_netlist $block]} continue
        if {![file exists $net]} { kit::die "sim $block: no $v netlist [kit::rel $net] (a step that made it failed, or never ran): run make BLOCK=$block pex" }
        set gds [dict get [user::row $block] gds]
        if {[file mtime $net] < [file mtime $gds]} {
            kit::die "sim $block: the $v netlist [kit::rel $net] is older than the GDS it was extracted from ([kit::rel $gds]): run make BLOCK=$block pex"
        }
    }
    bench::gate_check $block $views
}

# ---- Layout steps on the user's GDS ------------------------------------------------------------------

# `scbench user STEP BLOCK` (make's layout targets on the blocks not drawn here): STEP gds, drc, rule, lvs,
# pex, or nolayout (what make says of a block without a layout). A block of spec/blocks.tsv: nothing, but
# nolayout's line for a schematic-only one. A user block without a GDS: one line saying the step did not run.
proc user::step {step block} {
    set b [spec::built $block]
    if {![user::is $block]} {
        if {$step eq "nolayout" && [dict get $b status] ne "built"} {
            puts "$block: schematic only, no layout yet: gds, drc, rule, lvs and pex do not run on it; its extracted rows stand in the one list (spec/requirements.tsv)"
        }
        return
    }
    if {$step eq "nolayout"} return
    if {$step ni [concat gds $::user::steps]} { kit::die "user: unknown step `$step` (gds, [join $::user::steps {, }])" }
    if {![user::has_gds $block]} {
        puts "$block: no GDS (spec/user_blocks.tsv:[dict get [user::row $block] line]): $step not run; the block cannot be signed off"
        return
    }
    pdk::check
    inputs::tools magic
    set t0 [clock milliseconds]
    user::import $block
    if {$step eq "pex" && [user::pex_fresh $block]} {
        puts "pex $block: [kit::rel [spec::netlist $block pex]] is up to date (newer than the GDS, the row and the kit's extraction)"
        return
    }
    if {$step ne "gds"} { user::$step $block }
    puts [format "stage user %s %s: %.1f s wall" $step $block [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# A step's verdict into BUILD/user/BLOCK/STEP.tsv: verdict (pass, fail, n/a) and its line.
proc user::record {block step verdict detail} {
    kit::write_tsv [file join [user::bdir $block] $step.tsv] {step verdict detail} [list [dict create step $step verdict $verdict detail $detail]]
}
proc user::recorded {block step} {
    set f [file join [user::bdir $block] $step.tsv]
    if {![file exists $f]} { return {} }
    set r [lindex [kit::read_tsv $f] 0]
    dict set r mtime [file mtime $f]
    return $r
}

# Magic's cells of the GDS as given (`gds read`), unless the import is newer than the GDS and the script.
proc user::import {block} {
    set u [user::row $block]
    set bdir [user::bdir $block]
    set res [file join $bdir mag build.result]
    set script [kit::path kit magic gds_import.tcl]
    if {[file exists $res] && [string match "OK *" [kit::slurp $res]] && [file mtime $res] >= [file mtime [dict get $u gds]]
        && [file mtime $res] >= [file mtime $script] && [lindex [string trim [kit::slurp $res]] end] eq [dict get $u top]} return
    file mkdir [file join $bdir mag]
    file delete -force $res
    set log [file join $bdir mag import.log]
    set msg [layout::magic gds_import.tcl $log [dict create BUILD $bdir GDS [dict get $u gds] CELL [dict get $u top]]]
    set line [expr {[file exists $res] ? [string trim [kit::slurp $res]] : "FAIL Magic wrote no result ($msg)"}]
    if {![string match "OK *" $line]} { kit::die "gds $block: Magic's gds read of [kit::rel [dict get $u gds]] failed: [string range $line 5 end] (see [kit::rel $log])" }
    # The kit's DRC runner reads BUILD/gds/CELL.gds: the user's file itself, linked.
    set link [file join $bdir gds [dict get $u top].gds]
    file mkdir [file dirname $link]
    file delete -force $link
    file link -symbolic $link [dict get $u gds]
    puts "gds $block: [kit::rel [dict get $u gds]] read into Magic's cells: [lrange $line 1 end]"
}

# Both decks on the GDS as given: KLayout reads the file, Magic the cells it read from it.
proc user::drc {block} {
    set u [user::row $block]
    set top [dict get $u top]
    if {[catch {drc::run [list $top] [user::bdir $block]} res]} { kit::die "drc $block: tool error: [string map {\n { | }} $res]" }
    set r [dict get $res $top]
    set line "[kit::rel [dict get $u gds]] top cell $top: [drc::line $r]"
    set dirty [expr {[dict get $r magic] || [dict get $r klayout]}]
    user::record $block drc [expr {$dirty ? "fail" : "pass"}] $line
    kit::say "drc $block: $line"
    if {$dirty} { kit::die "drc $block: not clean: $line" }
}

# The kit's layout rule (kit/magic/rule.tcl) is not run on a user's GDS, and says why: it holds each switch
# cell sw_* of a layout drawn here inside its deep n-well and a guard ring whose contacts run unbroken along
# the switch, reading them as Magic draws them (one contact area a wall); Magic's `gds read` rebuilds a
# contact cut by cut (measured on th_plain's own GDS: each wall then reads "no nsubdiffcont, no mcon along
# the switch's span"), and a user's cells are not the kit's sw_*. DRC, LVS and PEX are the user's sign-off.
proc user::rule {block} {
    set line "not run: the kit's layout rule reads the guard ring of its own switch cells sw_* as Magic draws them, one contact area a wall; a GDS read back holds single contact cuts"
    user::record $block rule n/a $line
    puts "rule $block: $line"
}

# The layout's top-cell ports as the user's pins: a port named as a pin of the user's subcircuit is that
# pin; a port named as a kit pin is the user's pin the map puts on it (a GDS drawn with the kit's names).
# Returns a dict port -> user pin, or port -> "" for a port the map cannot place.
proc user::port_pins {block ports} {
    set u [user::row $block]
    set out {}
    foreach p $ports {
        set hit [lsearch -inline -exact -nocase [dict get $u ports] $p]
        if {$hit eq ""} {
            dict for {up t} [dict get $u map] { if {$t eq [list pin [string toupper $p]]} { set hit $up } }
        }
        dict set out $p $hit
    }
    return $out
}

# Rename the nets of subcircuit CELL's ports in TEXT (a SPICE netlist) by MAP (old -> new): its .subckt line
# and every node word of its lines (the instance name and name=value words are left alone).
proc user::rename_ports {text cell map} {
    set out {}
    set inside 0
    foreach l [split [regsub -all {\n\+} $text " "] \n] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} { set inside 1 }
        if {$inside && $k ne "" && [string index $k 0] ne "*"} {
            set from [expr {$k eq ".subckt" ? 2 : 1}]
            for {set i $from} {$i < [llength $w]} {incr i} {
                set t [lindex $w $i]
                if {[string first = $t] < 0 && [dict exists $map $t]} { lset w $i [dict get $map $t] }
            }
            set l [join $w " "]
        }
        if {$k eq ".ends"} { set inside 0 }
        lappend out $l
    }
    join $out \n
}

# LVS of the GDS against the user's netlist: Magic's extraction of the top cell (hierarchical, as the kit's
# LVS) with its ports read through the map as the user's pins, against the subcircuits the block reaches
# (BUILD/user/BLOCK/lvs/<subckt>.user.spice, the user's lines copied), in netgen. A pass needs what the
# kit's own LVS needs: a unique match, no property error, netgen's JSON clean, and each pin the map puts on
# a kit pin paired with itself.
proc user::lvs {block} {
    set u [user::row $block]
    set top [dict get $u top]
    set bdir [user::bdir $block]
    inputs::tools netgen
    set lay [lvs::extract $top $bdir]
    set text [kit::slurp $lay]
    set ports [pex::pins $text $top]
    set pp [user::port_pins $block $ports]
    set map {}
    dict for {p up} $pp { if {$up ne "" && $up ne $p} { dict set map $p $up } }
    set mapped [file join $bdir lvs $top.mapped.spice]
    kit::spit $mapped "[user::rename_ports $text $top $map]\n"
    set scan [dict get $u scan]
    set sch [file join $bdir lvs [dict get $u subckt].user.spice]
    set st "* [dict get $u subckt] and the subcircuits it reaches, copied from [kit::rel [dict get $u netlist]] (kit/user.tcl)\n"
    foreach g [dict get $scan globals] { if {[string match -nocase .global* $g] || [string match -nocase .param* $g]} { append st $g \n } }
    foreach s [lreverse [dict get $u reached]] { append st [join [dict get $scan subckts $s text] \n] \n }
    kit::spit $sch $st
    set out [file join $bdir lvs $top.out]
    set json [file join $bdir lvs $top.json]
    set log [file join $bdir lvs $top.netgen.log]
    file delete -force $out $json
    set rc [catch { exec netgen -batch lvs "$mapped $top" "$sch [dict get $u subckt]" [pdk::netgen_setup] $out -json </dev/null >$log 2>@1 } msg]
    if {![file exists $out]} { kit::die "lvs $block: netgen wrote no report ($msg); see [kit::rel $log]" }
    lassign [user::lvs_verdict $block $out $json $pp] v why
    set line "[kit::rel [dict get $u gds]] $top against [kit::rel [dict get $u netlist]] [dict get $u subckt]: $v $why"
    user::record $block lvs $v $line
    kit::say "lvs $block: $line"
    if {$v ne "pass"} { kit::die "lvs $block: $why" }
}

proc user::lvs_verdict {block out json pp} {
    set u [user::row $block]
    set txt [kit::slurp $out]
    foreach kind {topology property pin} {
        foreach {c sec} [lvs::sections $txt] {
            set d [lvs::${kind}_diff $sec]
            if {$d ne ""} { return [list fail "[dict get {topology {topology of} property {property errors in} pin {pins of}} $kind] $c: $d"] }
        }
    }
    # Every subcircuit of the user's netlist accounted for in the report (lvs::unreported), as for the kit's cells.
    set c [lvs::unreported [dict get $u netlist] $txt]
    if {$c ne ""} { return [list fail "netgen report: no section for $c"] }
    set finals [regexp -all -inline {Final result:\s*([^\n]*(?:\n[^\n]*)?)} $txt]
    if {![llength $finals] || ![string match "*Circuits match uniquely.*" [lindex $finals end]]} {
        return [list fail "netgen: [regsub -all {\s+} [string trim [lindex $finals end]] { }]"]
    }
    if {[regexp -nocase {property errors?} $txt]} { return [list fail "property errors: netgen's summary"] }
    # Each pin the map puts on a kit pin: a port of the layout, paired with itself in the top cell's table.
    set idx [string last "Subcircuit pins:" $txt]
    set tail [string range $txt $idx end]
    set pins {}
    dict for {up t} [dict get $u map] {
        if {[lindex $t 0] ne "pin"} continue
        if {$up ni [dict values $pp]} { return [list fail "pins: the layout's top cell has no port for $up ([lindex $t 1])"] }
        if {![regexp -line -nocase "^[regsub -all {\W} $up {\\&}]\\s+\\|[regsub -all {\W} $up {\\&}]\\s*\$" $tail]} { return [list fail "pins: $up ([lindex $t 1]) not matched"] }
        lappend pins "$up=[lindex $t 1]"
    }
    if {[catch {package require json}]} { error "lvs: tcllib's json is missing (apt-get install tcllib)" }
    if {![file exists $json]} { return [list fail "netgen wrote no JSON report"] }
    foreach entry [::json::json2dict [kit::slurp $json]] {
        if {![dict exists $entry name]} continue
        foreach key {badnets badelements properties} {
            if {[dict exists $entry $key] && [llength [dict get $entry $key]]} { return [list fail "json: $key not empty in [lindex [dict get $entry name] 0]"] }
        }
    }
    list pass "unique match, no property errors, pins $pins matched through the map"
}

# PEX of the GDS: Magic's flat extraction of the top cell with every coupling capacitance, nodes made
# readable and each MiM unit's double count taken out as for a drawn block (kit/pex.tcl: per unit, the
# figure of the GDS's own MiM leaf cell extracted alone), wrapped in the adapter with its ports read
# through the map: BUILD/pex/BLOCK.spice, the view `pex` (written last).
proc user::pex {block} {
    set u [user::row $block]
    set top [dict get $u top]
    set bdir [user::bdir $block]
    set out [spec::netlist $block pex]
    file delete -force $out
    lassign [pex::rename [kit::slurp [pex::extract $top $bdir]] $top] raw names
    kit::write_tsv [file join $bdir pex $top.names.tsv] $::pex::names_header $names
    lassign [pex::subtract_mim $raw [pex::unit_figures $bdir]] text rows
    kit::write_tsv [file join $bdir pex $top.mim.tsv] $::pex::tsv_header $rows
    set ports [pex::pins $text $top]
    set pp [user::port_pins $block $ports]
    set nets {}
    dict for {p up} $pp { lappend nets [expr {$up eq "" ? "open_lay_$p" : [lindex [user::nets $block [list $up]] 0]}] }
    foreach k $::spec::pins {
        set up [lindex [dict keys [dict filter [dict get $u map] value [list pin $k]]] 0]
        if {$up ni [dict values $pp]} { kit::die "pex $block: the layout's top cell $top has no port for $up ([kit::rel [dict get $u gds]]; its ports: $ports)" }
    }
    set g [dict get $u gate]
    if {$g ne "-" && [string tolower $g] ni [lmap r $names { string tolower [dict get $r spice] }]} {
        kit::die "pex $block: the gate node `$g` (spec/user_blocks.tsv) is no node of the extraction: label it in the top cell $top"
    }
    set removed [expr {[tcl::mathop::+ 0.0 {*}[lmap r $rows { dict get $r removed_fF }]]}]
    set head "[user::head $block pex]\n* Extracted by Magic from the GDS (kit/user.tcl, kit/pex.tcl): [format %.4g $removed] fF of MiM double count taken out.\n"
    set body "$text\n[join [user::adapter_lines $block $top $nets] \n]\n"
    user::put $out "$head$body"
    file mtime $out [clock seconds]
    set line [format "%s: %d devices, %d parasitic capacitors, %.4g fF of MiM double count removed; ports %s" \
        [kit::rel $out] [regexp -all -line {^X} $text] [regexp -all -line {^C} $text] $removed \
        [join [lmap {p up} $pp { expr {$up eq "" ? "$p (open)" : "$p=$up"} }] { }]]
    user::record $block pex pass $line
    puts "pex $block: $line"
}

# An extraction newer than everything it comes from: the GDS, the table's row, the kit's extraction.
proc user::pex_fresh {block} {
    set out [spec::netlist $block pex]
    set r [user::recorded $block pex]
    if {![file exists $out] || $r eq "" || [dict get $r verdict] ne "pass"} { return 0 }
    foreach f [list [dict get [user::row $block] gds] [user::table] [file join [user::bdir $block] mag build.result]] {
        if {[file mtime $f] > [file mtime $out]} { return 0 }
    }
    foreach f {user.tcl pex.tcl magic/extract.tcl} { if {[file mtime [kit::path kit $f]] > [file mtime $out]} { return 0 } }
    return 1
}

# The layout's area: the top cell's bounding box from Magic's import (the kit's blocks: their build).
proc user::area {block} {
    if {![user::is $block]} { return [layout::area $block $::kit::build] }
    layout::area [dict get [user::row $block] top] [user::bdir $block]
}

# ---- Verdict, report, gate ----------------------------------------------------------------------------

# What keeps a user block from sign-off: a list of reasons, none when it is signed off (its GDS given,
# each layout step passed (the rule passed or does not apply) on these very files, no ideal element).
proc user::blockers {block} {
    set u [user::row $block]
    set why {}
    if {![user::has_gds $block]} {
        lappend why "no GDS given (spec/user_blocks.tsv:[dict get $u line]): DRC, layout rule, LVS and PEX were not run"
    } else {
        set newest [expr {max([file mtime [dict get $u gds]], [file mtime [dict get $u netlist]])}]
        foreach step $::user::steps {
            set r [user::recorded $block $step]
            if {$r eq ""} { lappend why "$step not run (make BLOCK=$block $step)"; continue }
            if {[dict get $r mtime] < $newest} { lappend why "$step is older than the netlist or the GDS (make BLOCK=$block $step)"; continue }
            if {[dict get $r verdict] ni {pass n/a}} { lappend why "$step: [dict get $r detail]" }
        }
    }
    set ideal [dict get $u ideal]
    if {[llength $ideal]} {
        lappend why "[llength $ideal] ideal element[expr {[llength $ideal] > 1 ? {s} : {}}] in its netlist: [join [lmap e $ideal { user::ideal_name $e }] {, }]"
    }
    return $why
}

# An ideal element as the report names it: its instance path below the block, its subcircuit, what it is.
proc user::ideal_name {e} {
    format "%s (%s, in subcircuit %s, %s)" [string range [dict get $e path] 3 end] [dict get $e what] [dict get $e subckt] [dict get $e where]
}

# The gate's lines: one for each user block of the run that cannot be signed off.
proc user::gate {} {
    set out {}
    foreach block [spec::scope] {
        if {![user::is $block]} continue
        set why [user::blockers $block]
        if {[llength $why]} { lappend out "$block cannot be signed off: [join $why {; }]" }
    }
    return $out
}

# The report's section of a user block (report.md, under its table).
proc user::report {block} {
    set u [user::row $block]
    set md "\nA user's block (spec/user_blocks.tsv:[dict get $u line]), proved from its own files:\n\n"
    set views "`[kit::rel [user::sch_netlist $block]]` (view sch)"
    if {[user::has_gds $block]} { foreach v [spec::block_views $block] { set n [spec::netlist $block $v]; if {$n ne [user::sch_netlist $block]} { append views ", `[kit::rel $n]` (view $v)" } } }
    append md "- Netlist: [kit::rel [dict get $u netlist]], subcircuit `[dict get $u subckt]` ([join [lmap s [dict get $u reached] { dict get $u scan subckts $s name }] {, }] reached); the kit's adapter $views holds it as XU.\n"
    append md "- Pin map: [dict get $u pins_text].\n"
    append md "- Clock: [expr {[dict get $u clock] eq "high" ? "tracks while its clock pin is high, as the benches drive CLK" : "tracks while its clock pin is low: the adapter drives that pin from the bench's CLK through an ideal inverter (a behavioural source, bench-side, not part of the block)"}].\n"
    set own [expr {[dict get $u c_own] > 0 ? "[kit::eng [dict get $u c_own] 4]F of its own ([dict get $u c_how])" : "none of its own"}]
    append md "- Capacitance on VOUT: $own[expr {[dict get $u load] eq "-" ? "" : "; the load of [kit::eng [dict get $u cload] 4]F on VOUT is an ideal capacitor in the adapter (bench-side, not part of the block)"}]; the ideal reference carries [kit::eng [dict get [spec::block $block] ideal_c] 4]F.\n"
    set ideal [dict get $u ideal]
    if {[llength $ideal]} {
        append md "- Ideal elements in its netlist ([llength $ideal]), not devices of [pdk::name]:\n"
        foreach e $ideal { append md "  - [user::ideal_name $e]\n" }
    } else {
        append md "- Ideal elements in its netlist: none; every leaf is a device of [pdk::name].\n"
    }
    if {[user::has_gds $block]} {
        append md "- Layout: [kit::rel [dict get $u gds]], top cell `[dict get $u top]`.\n"
        foreach step $::user::steps {
            set r [user::recorded $block $step]
            append md "  - [string toupper $step]: [expr {$r eq "" ? "not run" : "[dict get $r verdict]: [dict get $r detail]"}]\n"
        }
    } else {
        append md "- Layout: no GDS given: DRC, the layout rule, LVS and PEX were not run, and the extracted view was not measured.\n"
    }
    set why [user::blockers $block]
    append md "- Verdict: [expr {[llength $why] ? "**cannot be signed off**: [join $why {; }]" : "signed off: both DRC decks clean on its GDS, LVS matched through the map, its extraction measured, no ideal element"}].\
        Rows are measured against spec/rows.tsv and printed; like the kit's reference block, a user's block gates none of them.\n"
    return $md
}

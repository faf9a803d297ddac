# models_trim.test: the model library a deck loads (kit/pdk.tcl, pdk::models_for and pdk::lib_of). A mirror of the
# PDK's libs.tech/combined/ folder in BUILD/models/fets-<tag>/combined/, each entry a symlink to the PDK's own but
# continuous/models_fet.spice, which keeps the .subckt blocks of the fets the netlist names and every line outside
# a block; beside it, the section a deck loads as a library of its own. Held here: the mirror's text against the
# PDK's, read line by line in this file; an .op deck against the PDK's library and against the mirror's section,
# the same figures; planted on copies: a mirror without a fet the netlist names fails its run by name; the tree
# removed, a symlink broken or its text edited is built again, never used as it is; numpy refuses an edited copy.

# The PDK's models_fet.spice read line by line here: {outside-lines blocks} where blocks is name -> lines.
proc trim_read {file} {
    set fh [open $file rb]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set kept {}
    set name ""
    set order {}
    foreach l $lines {
        if {$name eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> s]} { set name [string tolower $s]; lappend order [list sub $name]; dict set kept $name [list $l]; continue }
        if {$name ne ""} {
            dict lappend kept $name $l
            if {[regexp -nocase {^\s*\.ends} $l]} { set name "" }
            continue
        }
        lappend order [list out $l]
    }
    list $order $kept
}

# What the mirror of FETS must hold, from the PDK's file as read above.
proc trim_want {fets} {
    lassign [trim_read [file join [file dirname [pdk::models]] continuous models_fet.spice]] order blocks
    set out {}
    foreach o $order {
        lassign $o kind x
        if {$kind eq "out"} { lappend out $x } elseif {$x in $fets} { lappend out {*}[dict get $blocks $x] }
    }
    join $out \n
}
proc trim_have {lib} {
    set fh [open [file join [file dirname $lib] continuous models_fet.spice] rb]; set t [read $fh]; close $fh
    return $t
}

set trim_b [spec::netlist th_boot sch]
set trim_lib [pdk::models_for [list $trim_b]]

test models-trim-text {th_boot's mirror: its models_fet.spice is the PDK's text with the blocks of nfet_01v8 and pfet_01v8 alone, every line outside a block kept (read line by line here); every other entry of combined/ and of continuous/ a symlink to the PDK's own, sky130.lib.spice the PDK's} {
    set p {}
    if {[trim_have $trim_lib] ne [trim_want {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]} { lappend p "models_fet.spice differs" }
    set pdkdir [file dirname [pdk::models]]
    foreach {sub skip} {{} continuous continuous models_fet.spice} {
        foreach e [glob -nocomplain -tails -directory [file join $pdkdir $sub] *] {
            if {$e eq $skip} continue
            set m [file join [file dirname $trim_lib] $sub $e]
            if {[catch {file readlink $m} to] || $to ne [file join $pdkdir $sub $e]} { lappend p "$sub/$e not a symlink to the PDK's" }
        }
    }
    list [file tail [file dirname [file dirname $trim_lib]]] [file readlink $trim_lib] [regexp -all -line {^\.subckt} [trim_have $trim_lib]] $p
} [list fets-nfet_01v8-pfet_01v8 [pdk::models] 2 {}]

test models-trim-closure {a netlist naming g5v0d16v0 keeps its _base subcircuit too (the one instantiates the other); a netlist naming no fet (a MiM and a resistor) gets the mirror with no fet block, every line outside one kept} {
    set d [scratch models-trim-closure]
    kit::spit [file join $d hv.spice] ".subckt hv a b\nX1 a b a a sky130_fd_pr__nfet_g5v0d16v0 w=5 l=0.7\n.ends\n"
    kit::spit [file join $d top.spice] "* includes the other\n.include hv.spice\n"
    kit::spit [file join $d nofet.spice] ".subckt nofet a b\nXC a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n"
    set hv [pdk::models_for [list [file join $d top.spice]]]
    set none [pdk::models_for [list [file join $d nofet.spice]]]
    list [file tail [file dirname [file dirname $hv]]] [expr {[trim_have $hv] eq [trim_want {sky130_fd_pr__nfet_g5v0d16v0 sky130_fd_pr__nfet_g5v0d16v0_base}]}] \
        [file tail [file dirname [file dirname $none]]] [regexp -all -line {^\s*\.subckt} [trim_have $none]] [expr {[trim_have $none] eq [trim_want {}]}]
} {fets-nfet_g5v0d16v0-nfet_g5v0d16v0_base 1 fets-none 0 1}

test models-trim-section {the library a deck's .lib line names (pdk::lib_of with the mirror): the PDK's section line for line, each include the mirror's file of the same path; the PDK's own library with no mirror comes back as it is} {
    lassign [pdk::lib_of ss $trim_lib] path sec
    set lines [lmap l [split [kit::slurp $path] \n] { expr {[string match "\\**" $l] || $l eq "" ? [continue] : $l} }]
    set want [list ".lib ss" {*}[lmap l [pdk::section ss] { expr {[string match "\\**" $l] || $l eq "" ? [continue] : [regsub {^\.include (\S+)$} $l ".include \"[file dirname $trim_lib]/\\1\""]} }] ".endl ss"]
    list [file tail $path] $sec [expr {$lines eq $want}] [pdk::lib_of ss]
} [list ss.lib ss 1 [list [pdk::models] ss]]

# A deck of one nfet_01v8 and one pfet_01v8 and .op, against LIB's SECTION, in folder DIR: {i(vd) v(p) i(vdd)}.
proc trim_op {dir lib section} {
    file mkdir $dir
    kit::spit [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    kit::spit [file join $dir deck.cir] [join [list "* one nfet_01v8 and one pfet_01v8" ".lib \"$lib\" $section" \
        "VDD vdd 0 1.8" "VG g 0 0.9" "VD d 0 1.8" "XN d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "XP p g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" "RP p 0 10k" ".control" "op" "print i(vd) v(p) i(vdd)" ".endc" ".end"] \n]
    lassign [run_child sh -c "cd [file normalize $dir] && ngspice -b deck.cir"] rc out
    kit::spit [file join $dir ngspice.log] $out
    set r {}
    foreach k {i(vd) v(p) i(vdd)} {
        if {![regexp -line "^[string map {( \\( ) \\)} $k] = (\\S+)" $out -> v]} { return "exit $rc, no $k: [lindex [split [string trim $out] \n] end]" }
        lappend r $v
    }
    return $r
}

test models-trim-op {the .op deck gives the same figures against the PDK's library and against the mirror's section (printed)} {
    set d [scratch models-trim-op]
    set a [trim_op [file join $d pdk] [pdk::models] tt]
    set b [trim_op [file join $d mirror] {*}[pdk::lib_of tt $trim_lib]]
    puts "   .op i(vd) v(p) i(vdd): PDK's library $a; the mirror's section $b"
    list [llength $a] [expr {$a eq $b}]
} {3 1}

test models-trim-missing {planted on a copy of the mirror: its models_fet.spice without pfet_01v8's block; a deck naming pfet_01v8 fails its run, and the kit's reading of the failure names the subcircuit} {
    set d [scratch models-trim-missing]
    set top [file dirname [file dirname $trim_lib]]
    exec cp -a $top [file join $d copy]
    set mf [file join $d copy combined continuous models_fet.spice]
    kit::spit $mf [trim_want {sky130_fd_pr__nfet_01v8}]
    lassign [pdk::lib_text tt [file join $d copy combined sky130.lib.spice]] text sec
    kit::spit [file join $d copy tt.lib] $text
    set r [trim_op [file join $d run] [file join $d copy tt.lib] tt]
    set why [bench::failure [file join $d run]]
    list [string match "exit *" $r] [string match -nocase *sky130_fd_pr__pfet_01v8* $why] [expr {[pdk::library_of [file join $d copy tt.lib] tt] eq ""}]
} {1 1 1}

test models-trim-rebuild {the mirror removed, a symlink of it broken, its models_fet.spice edited or a fet block dropped from it: pdk::models_for builds it again (the PDK's text, every link whole), never uses it as it was} {
    set saved $::kit::build
    set ::kit::build [scratch models-trim-rebuild]
    try {
        set lib [pdk::models_for [list $trim_b]]
        set top [file dirname [file dirname $lib]]
        set want [trim_want {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]
        set r {}
        file delete -force $top
        lappend r [expr {[pdk::models_for [list $trim_b]] eq $lib && [trim_have $lib] eq $want}]
        set link [file join [file dirname $lib] continuous models_bjt.spice]
        file delete $link
        exec ln -s /nowhere/models_bjt.spice $link
        lappend r [string match "*models_bjt.spice points to /nowhere/models_bjt.spice*" [pdk::mirror_problem $top {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]]
        lappend r [expr {[pdk::models_for [list $trim_b]] eq $lib && [file readlink $link] eq [file join [file dirname [pdk::models]] continuous models_bjt.spice]}]
        set mf [file join [file dirname $lib] continuous models_fet.spice]
        kit::spit $mf [string map {"toxe = 4.148E-9" "toxe = 4.2E-9"} [trim_have $lib]]
        lappend r [expr {[trim_have $lib] ne $want}]
        lappend r [expr {[pdk::models_for [list $trim_b]] eq $lib && [trim_have $lib] eq $want}]
        kit::spit $mf [trim_want {sky130_fd_pr__nfet_01v8}]
        lappend r [expr {[pdk::models_for [list $trim_b]] eq $lib && [trim_have $lib] eq $want}]
        file delete [file join [file dirname $lib] README]
        lappend r [expr {[pdk::models_for [list $trim_b]] eq $lib && ![catch {file readlink [file join [file dirname $lib] README]}]}]
    } finally {
        set ::kit::build $saved
    }
    set r
} {1 1 1 1 1 1 1}

test models-trim-numpy {numpy (checker/library.py) holds the mirror and the section to the PDK's: the kit's pass; a copy whose models_fet.spice has a line changed inside a kept block, a copy whose symlink points elsewhere, and a section library with a line changed are refused, named} {
    set d [scratch models-trim-numpy]
    set top [file dirname [file dirname $trim_lib]]
    lassign [pdk::lib_of tt $trim_lib] tt
    foreach c {edit link sect} { exec cp -a $top [file join $d $c] }
    set mf [file join $d edit combined continuous models_fet.spice]
    set t [trim_have $trim_lib]
    if {![regexp -indices {toxe = 4\.148E-9} $t at]} { error "no toxe line to edit" }
    kit::spit $mf [string replace $t {*}$at "toxe = 4.149E-9"]
    kit::spit [file join $d edit tt.lib] [lindex [pdk::lib_text tt [file join $d edit combined sky130.lib.spice]] 0]
    set l [file join $d link combined continuous models_bjt.spice]
    file delete $l
    file link -symbolic $l [file join [file dirname [pdk::models]] continuous models_diodes.spice]
    kit::spit [file join $d link tt.lib] [lindex [pdk::lib_text tt [file join $d link combined sky130.lib.spice]] 0]
    kit::spit [file join $d sect tt.lib] [string map {"corner_factor=1" "corner_factor=2"} [lindex [pdk::lib_text tt [file join $d sect combined sky130.lib.spice]] 0]]
    set py [inputs::python]
    set script "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport library\nfor p in sys.argv\[2:\]:\n    try:\n        library.check_lib(p, 'tt')\n        print('pass', p)\n    except library.LibraryProblem as e:\n        print('refused', e)\n"
    lassign [run_child $py -c $script [kit::path checker] $tt [pdk::models] [file join $d edit tt.lib] [file join $d link tt.lib] [file join $d sect tt.lib]] rc out
    set lines [split [string trim $out] \n]
    list $rc [lmap x $lines { lindex $x 0 }] [string match *models_fet.spice* [lindex $lines 2]] [string match *models_bjt.spice* [lindex $lines 3]] [string match *corner_factor=2* [lindex $lines 4]]
} {0 {pass pass refused refused refused} 1 1 1}

test models-trim-parallel {four processes that ask for the same mirror at once in an empty build each get it whole (no problem found in it), and the build holds that one mirror and nothing half-built or nested beside it} {
    set d [scratch models-trim-parallel]
    set s [file join $d ask.tcl]
    kit::spit $s [join [list "set ::scbench_no_main 1" "source [list [kit::path kit scbench.tcl]]" "set ::kit::raise_errors 1" \
        "set lib \[pdk::models_for [list [list $trim_b]]\]" \
        "puts \"\$lib \[llength \[pdk::mirror_problem \[file dirname \[file dirname \$lib\]\] {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}\]\]\""] \n]
    set b [file join $d build]
    lassign [run_child sh -c "export BUILD=[file normalize $b]; for i in 1 2 3 4; do tclsh $s > $d/out\$i.txt 2>&1 & done; wait"] rc out
    set outs [lmap i {1 2 3 4} { string trim [kit::slurp [file join $d out$i.txt]] }]
    set lib [file join [file normalize $b] models fets-nfet_01v8-pfet_01v8 combined sky130.lib.spice]
    list $rc [lsort -unique $outs] [lsort [glob -nocomplain -tails -directory [file join $b models] *]] \
        [lsort [glob -nocomplain -tails -directory [file join $b models fets-nfet_01v8-pfet_01v8] *]] \
        [expr {[trim_have $lib] eq [trim_want {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]}]
} [list 0 [list "[file join [file normalize [kit::bpath tests models-trim-parallel build]] models fets-nfet_01v8-pfet_01v8 combined sky130.lib.spice] 0"] fets-nfet_01v8-pfet_01v8 combined 1]

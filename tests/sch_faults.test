# sch_faults.test: the planted faults that the benches must catch (tests/cases/sch_faults.tsv), in a block's
# schematic, in its layout (measured on the extracted netlist) or in a bench, are caught by the rows or the
# run they name, and their nominal twins pass. Each case runs its bench on an edited copy of cells/ (view
# sch; a case without an edit on cells/ itself), or on the extraction of a layout built with the case's knobs
# (view pex), in its own build folder, all cases side by side. A case whose run has the very inputs of a run
# made before (the sign-off's, or another test's: the same deck, netlist text, model library and ngspice)
# copies that run and parses it as its own (shared_put, tests/helpers.tcl). A case that names a line of the ledger (spec/requirements.tsv) holds that line true
# (see sch_faults.tsv), and tells the ledger's check what it measured.

puts "== schematic and bench faults: the failure lines printed below are expected; a test fails only when a fault is missed"
set cases [kit::read_tsv [kit::path tests cases sch_faults.tsv]]
set saved [list $::kit::build $::bench::knobs]
set runs {}
foreach c $cases {
    dict with c {
        set ::kit::build [lindex $saved 0]
        set root [scratch sch_fault_$name]
        if {$edit ne "-"} {
            set cdir [file join $root cells]
            file mkdir $cdir
            foreach f [glob [kit::path cells *.spice]] { file copy $f $cdir }
            set f [file join $cdir $block.spice]
            set text [kit::slurp $f]
            source [kit::path tests cases $edit.tcl]
            kit::spit $f $text
            set ::kit::cells_dir $cdir
        } else {
            unset -nocomplain ::kit::cells_dir
        }
        set ::kit::build [file join $root build]
        if {$view eq "pex"} {
            # the layout with the case's knobs, built and extracted into this case's build folder
            fault_build $name $layout - $block $::kit::build
            pex::run $block $::kit::build
        } elseif {$layout ne "-"} {
            error "sch_faults.tsv: $name: layout knobs on view $view"
        }
        set ::bench::knobs [expr {$knobs eq "-" ? {} : [string map {= " " , " "} $knobs]}]
        foreach corner [split $corners ,] { dict lappend runs $name [shared_write $block $view $corner $bench] }
    }
}
lassign $saved ::kit::build ::bench::knobs
unset -nocomplain ::kit::cells_dir
set failed [shared_run [concat {*}[dict values $runs]]]

foreach c $cases {
    dict with c {
        test sch-fault-$name "planted $name ($why): $check [expr {$check eq {run} ? {run} : $rows}] on $view [expr {$check eq {measure} ? {measured} : "must $expect"}]" {
            set p {}
            set missed {}
            set seen {}
            foreach dir [dict get $runs $name] {
                set corner [lindex [file split $dir] end-1]
                if {$dir in $failed} { lappend p "$corner: ngspice failed: [bench::failure $dir]"; continue }
                set ::kit::planted $name
                set rc [catch {bench::parse $dir} res]
                set ::kit::planted ""
                if {$check eq "run"} {
                    set v [expr {$rc ? "fail" : "pass"}]
                    puts "   $name $corner: $v: [expr {$rc ? $res : [lindex $res 0 3]}]"
                    if {$v ne $expect} { lappend p "$corner: run $v: $res" } elseif {$v eq "fail" && ![string match $reason $res]} { lappend p "$corner: failed for another reason: $res" }
                    continue
                }
                if {$rc} { lappend p "$corner: $res"; continue }
                puts "   $name $corner: [join [lmap r $res { format {%s %.4g %s} {*}[lrange $r 0 2] }] {, }]"
                foreach row [split $rows ,] {
                    set r [lsearch -index 0 -inline $res $row]
                    if {$r eq ""} { lappend p "$corner: no $row"; continue }
                    set v [spec::verdict $row [lindex $r 1]]
                    lappend seen "$row [format %.4g [lindex $r 1]] [lindex $r 2] at $corner: $v"
                    if {$v ne $expect} { lappend missed "$corner: $row [lindex $r 1] [lindex $r 2] is a $v" }
                }
            }
            if {$check eq "measure"} {
                puts "   $name: measured, judging nothing: [join $seen {; }]"
            } elseif {$item ne "-"} {
                # The fault is caught when every row gives `expect` at every corner; the ledger line must say so.
                set caught [expr {![llength $missed] && ![llength $p]}]
                set status [dict get [ledger::line $item] status]
                if {![llength $p]} { ledger::observe $item [expr {$caught ? "met" : "not met"}] [join $seen {; }] }
                puts "   $name: [expr {$caught ? "caught" : "not caught"}] ([join $missed {; }]); the ledger's $item says $status"
                if {$caught != ($status eq "met")} { lappend p "[expr {$caught ? "caught" : "not caught"}], but the ledger's $item says $status" }
            } else {
                set p [concat $p $missed]
            }
            set p
        } {}
    }
}
puts "== schematic and bench faults end"

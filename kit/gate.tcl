# gate.tcl: holds the measured figures against the specification and the one list of binding
# figures not yet met (spec/unmet.tsv). A central block's binding row at each corner and view
# either passes or stands in the list; a listed row that passes fails too (the list must stay true).

namespace eval gate {}

proc gate::unmet {{file {}}} {
    if {$file eq ""} { set file [file join $::kit::spec unmet.tsv] }
    kit::read_tsv $file
}

# Return a list of problems (empty when the gate holds). results: dicts as in results.tsv.
proc gate::check {results {unmetfile {}}} {
    set problems {}
    set unmet [gate::unmet $unmetfile]
    set listed {}
    foreach u $unmet {
        set key [list [dict get $u block] [dict get $u row] [dict get $u corner] [dict get $u view]]
        if {[dict exists $listed $key]} { lappend problems "unmet list holds [join $key { }] twice" }
        dict set listed $key $u
        lassign $key block row corner view
        if {[catch {spec::block $block} b] || [catch {spec::row $row} r]} {
            lappend problems "unmet list names an unknown block or row: [join $key { }]"
            continue
        }
        if {[dict get $r kind] ne "binding"} { lappend problems "unmet list holds $row, which is not binding" }
        if {$corner ni [spec::corner_names] || $view ni [spec::view_names]} {
            lappend problems "unmet list names an unknown corner or view: [join $key { }]"
        }
        if {[dict get $b role] ne "central"} { lappend problems "unmet list holds $block, which gates nothing" }
    }
    # Only the blocks this run covers (make's BLOCKS): another block's rows are neither measured nor judged here.
    foreach block [spec::scope] {
        set b [spec::block $block]
        if {[dict get $b role] ne "central"} continue
        dict for {row r} $::spec::rows {
            if {[dict get $r kind] ne "binding"} continue
            foreach corner [spec::corner_names] {
                foreach view [spec::view_names] {
                    set key [list $block $row $corner $view]
                    set l {}
                    foreach x $results {
                        if {[dict get $x block] eq $block && [dict get $x row] eq $row
                            && [dict get $x corner] eq $corner && [dict get $x view] eq $view} { set l $x }
                    }
                    set is_listed [dict exists $listed $key]
                    if {![llength $l]} {
                        if {!$is_listed} { lappend problems "$block $row $corner $view: not measured and not in the unmet list" }
                        continue
                    }
                    set v [spec::verdict $row [dict get $l value]]
                    if {$v ne "pass" && !$is_listed} {
                        lappend problems "$block $row $corner $view: [dict get $l value] [dict get $r unit] misses [dict get $r sense] [dict get $r limit], not in the unmet list"
                    }
                    if {$v eq "pass" && $is_listed} {
                        lappend problems "$block $row $corner $view: [dict get $l value] [dict get $r unit] now passes; take it off the unmet list"
                    }
                }
            }
        }
    }
    return $problems
}

proc gate::print_unmet {} {
    set u [gate::unmet]
    puts "Binding figures not yet met (spec/unmet.tsv): [llength $u] rows"
    foreach r $u {
        puts [format "  %-9s %-7s %-3s %-4s %-12s limit %s" [dict get $r block] [dict get $r row] \
            [dict get $r corner] [dict get $r view] [dict get $r measured] [dict get $r limit]]
    }
}

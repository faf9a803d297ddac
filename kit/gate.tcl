# gate.tcl: holds the measured figures against the specification and the ledger of requirements
# (spec/requirements.tsv, kit/ledger.tcl). A central block's binding row at each corner and view has a line
# there: `met` must pass, a line that is not met (it stands in the one list) must still miss; a listed
# row that passes fails too (the list must stay true both ways).

namespace eval gate {}

# Return a list of problems (empty when the gate holds). results: dicts as in results.tsv.
proc gate::check {results {ledgerfile {}}} {
    set problems {}
    set lines [expr {$ledgerfile eq "" ? [ledger::load] : [ledger::load $ledgerfile]}]
    set byrow [ledger::rows $lines]
    # Only the blocks this run covers (make's BLOCKS): another block's rows are neither measured nor judged here.
    foreach block [spec::scope] {
        set b [spec::block $block]
        if {[dict get $b role] ne "central"} continue
        dict for {row r} $::spec::rows {
            if {[dict get $r kind] ne "binding"} continue
            foreach corner [spec::corner_names $block] {
                foreach view [spec::view_names] {
                    set key [list $block $row $corner $view]
                    set l {}
                    foreach x $results {
                        if {[dict get $x block] eq $block && [dict get $x row] eq $row
                            && [dict get $x corner] eq $corner && [dict get $x view] eq $view} { set l $x }
                    }
                    set item [join $key .]
                    if {![dict exists $byrow $key]} { lappend problems "$item: no line in the ledger (spec/requirements.tsv)"; continue }
                    set st [dict get $byrow $key status]
                    set is_listed [expr {$st ne "met"}]
                    if {![llength $l]} {
                        if {!$is_listed} { lappend problems "$item: not measured, but the ledger says met" }
                        continue
                    }
                    set v [spec::verdict $row [dict get $l value]]
                    if {$v ne "pass" && !$is_listed} {
                        lappend problems "$item: [dict get $l value] [dict get $r unit] misses [dict get $r sense] [dict get $r limit], but the ledger says met"
                    }
                    if {$v eq "pass" && $is_listed} {
                        lappend problems "$item: [dict get $l value] [dict get $r unit] now passes; mark it met in the ledger"
                    }
                }
            }
        }
    }
    return $problems
}

proc gate::print_unmet {} { ledger::print }

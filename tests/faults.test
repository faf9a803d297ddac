# faults.test: every planted layout fault of tests/cases/faults.tsv is caught by its named check for the
# reason it names, and every case just inside a limit passes that check.
# A planted fault makes its check print a failure line; those lines are expected (see the banner).

# The verdict of one check on a fault build: {pass|fail REASON}.
proc fault_check {check block fb} {
    switch -- $check {
        lvs  { return [lvs::run $block $fb] }
        rule { return [rule::check $block $fb] }
        drc {
            # The gate itself, as a user runs it: `BUILD=<fault build> scbench drc BLOCK`. Exit 1 with
            # its one line `drc: not clean: ...` is a fail; exit 0 a pass; anything else a tool error.
            set save [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : ""}]
            set ::env(BUILD) $fb
            lassign [scbench drc $block] rc out
            if {$save eq ""} { unset ::env(BUILD) } else { set ::env(BUILD) $save }
            set dirty [lsearch -all -inline -glob [split $out \n] "drc: not clean: *"]
            if {$rc == 1 && [llength $dirty] == 1} { return [list fail [lindex $dirty 0]] }
            set clean [lsearch -inline -glob [split $out \n] "drc: * cells clean in both decks"]
            if {$rc == 0 && $clean ne ""} { return [list pass $clean] }
            error "scbench drc on $fb: exit $rc: [string map {\n { | }} [string trim $out]]"
        }
        default { error "faults.tsv: unknown check `$check`" }
    }
}

puts "== planted faults: the failure lines printed below are expected; a test fails only when a fault is missed"
foreach f [kit::read_tsv [kit::path tests cases faults.tsv]] {
    dict with f {
        test fault-$name "planted $name ($why): $check on $block says $expect, for `$reason`" {
            set ::kit::planted $name
            try {
                set fb [fault_build $name $knobs $edit $block]
                lassign [fault_check $check $block $fb] v r
            } finally { set ::kit::planted "" }
            if {$v eq $expect && [string match $reason $r]} { set r ok } else { set r "$v: $r" }
        } ok
    }
}
puts "== planted faults end"

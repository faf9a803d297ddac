# faults.test: every planted layout fault of tests/cases/faults.tsv is caught by its named check for the
# reason it names, and every case just inside a limit passes that check.
# A planted fault makes its check print a failure line; those lines are expected (see the banner).

# The verdict of one check on a fault build: {pass|fail REASON}.
proc fault_check {check block fb} {
    switch -- $check {
        lvs  { return [lvs::run $block $fb] }
        rule { return [rule::check $block $fb] }
        drc {
            set n [drc::both $block $fb]
            set magic [lsort -unique [regexp -all -inline -line {^RULE .*$} [kit::slurp [file join $fb drc $block.magic.txt]]]]
            set kl [dict keys [drc::klayout_rules $block $fb]]
            set why "magic [dict get $n magic] ([join $magic {; }]), klayout [dict get $n klayout] ([join $kl {, }])"
            return [list [expr {[dict get $n magic] || [dict get $n klayout] ? "fail" : "pass"}] $why]
        }
        default { error "faults.tsv: unknown check `$check`" }
    }
}

puts "== planted faults: the failure lines printed below are expected; a test fails only when a fault is missed"
foreach f [kit::read_tsv [kit::path tests cases faults.tsv]] {
    dict with f {
        test fault-$name "planted $name ($why): $check on $block says $expect, for `$reason`" {
            set fb [fault_build $name $knobs $edit $block]
            lassign [fault_check $check $block $fb] v r
            if {$v eq $expect && [string match $reason $r]} { set r ok } else { set r "$v: $r" }
        } ok
    }
}
puts "== planted faults end"

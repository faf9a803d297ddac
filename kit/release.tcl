# release.tcl: `make release`. No release is cut while the one list (kit/ledger.tcl) holds a line: it
# refuses, printing the list. With the list empty, it cuts one only from evidence of this very commit: the
# report must say it was written at HEAD with no uncommitted change, and the gate must hold on the
# results it was written from. Cutting copies the report (and the datasheets, once there are any) into
# BUILD/release/<commit>/. Nothing is pushed or tagged.

namespace eval release {}

proc release::head {} {
    if {[catch {exec git -C $::kit::root rev-parse --short HEAD} c]} { kit::die "release: not a git checkout: no commit to name the release by" }
    return $c
}

proc release::cut {} {
    set open [ledger::open]
    if {[llength $open]} {
        ledger::print
        flush stdout
        kit::die "release: refused: the one list holds [llength $open] [expr {[llength $open] == 1 ? {line} : {lines}}]; no release is cut while it holds one"
    }
    set head [release::head]
    set rep [kit::bpath report report.md]
    if {![file readable $rep]} { kit::die "release: no $rep: run make signoff first" }
    if {![regexp -line {^- Commit: ([^.\n]*)\.$} [kit::slurp $rep] -> c]} { kit::die "release: $rep names no commit" }
    if {$c ne $head} { kit::die "release: $rep is of commit `$c`, not of HEAD $head (committed and clean): run make signoff at HEAD" }
    set f [kit::bpath report results.tsv]
    if {![file readable $f]} { kit::die "release: no $f: run make signoff first" }
    set p [gate::check [kit::read_tsv $f]]
    if {[llength $p]} { kit::die "release: the gate does not hold: [join $p {; }]" }
    set dir [kit::bpath release $head]
    file delete -force $dir
    file mkdir $dir
    file copy $rep $dir
    set copied report.md
    if {[file isdirectory [kit::bpath datasheet]]} { file copy [kit::bpath datasheet] $dir; lappend copied datasheet/ }
    # The record that a release was cut: from now on a miss fails CI (kit/ledger.tcl, ledger::after_release).
    set rec [file join $::kit::spec releases.tsv]
    ledger::releases $rec
    set fh [open $rec a]
    puts $fh [join [list $head [clock format [clock seconds] -format %Y-%m-%d -gmt 1] "[join $copied { and }]"] \t]
    close $fh
    puts "release $head: the one list is empty; [join $copied { and }] copied into $dir; recorded in [kit::rel $rec] (commit it: from now on a miss fails CI)"
}

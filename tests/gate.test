# gate.test: each spec gate has a case just past its limit, on each side, that must fail; the ledger's
# binding-figure lines (spec/requirements.tsv) must stay true both ways.

test gate-min-1 {a min row just under its limit misses; at the limit it passes} {
    list [spec::verdict sfdr 65.99] [spec::verdict sfdr 66] [spec::verdict bw 19.99e6] [spec::verdict bw 20e6] \
        [spec::verdict snr 72.99] [spec::verdict snr 73] [spec::verdict ripple 39.99] [spec::verdict ripple 40]
} {miss pass miss pass miss pass miss pass}

test gate-min-2 {the milestone's revised limits are the ones in force: the mission's figure no longer passes} {
    list [spec::verdict bw 10e6] [spec::verdict ripple 34]
} {miss miss}

test gate-max-1 {a max row just over its limit misses; at the limit it passes} {
    list [spec::verdict idd 50.01e-6] [spec::verdict idd 50e-6] [spec::verdict vgs 0.0501] [spec::verdict vgs 0.05]
} {miss pass miss pass}

test gate-sense-1 {min for max: the sense is read from the row, so a min row's low value is never a pass} {
    list [spec::verdict sfdr 10] [spec::verdict idd 1] [spec::verdict ripple 0]
} {miss miss miss}

test gate-stretch-1 {a stretch row without a limit gates nothing} {
    spec::verdict area 1e9
} -


# Results in which every central binding row of every corner and view passes, built from spec/.
proc passing_results {{block th_boot}} {
    set out {}
    dict for {row r} $::spec::rows {
        if {[dict get $r kind] ne "binding"} continue
        foreach c [spec::corner_names] {
            foreach v [spec::view_names] {
                lappend out [dict create block $block view $v corner $c row $row value [dict get $r limit] unit [dict get $r unit]]
            }
        }
    }
    return $out
}

proc results_with {results block row corner view value} {
    lmap x $results {
        if {[dict get $x block] eq $block && [dict get $x row] eq $row && [dict get $x corner] eq $corner
            && [dict get $x view] eq $view} { dict set x value $value }
        set x
    }
}

# A copy of the ledger with the line of ITEM changed to STATUS and BEST; its path.
proc ledger_with {name item status best} {
    set l [lsearch -inline -glob [split [kit::slurp [kit::path spec requirements.tsv]] \n] "$item\t*"]
    set d [spec_with $name requirements.tsv [list $l [join [lreplace [split $l \t] 2 4 $status gate $best] \t]]]
    file join $d requirements.tsv
}

test gate-list-1 {the committed ledger: every binding row of th_boot passing at every corner on both views holds} {
    gate::check [passing_results]
} {}

test gate-list-1b {without its figures the gate names each of them: 6 rows, each corner the run covers (tt, ss, ff and the passives' hh, ll; CI's short form tt, ss, ff), 2 views} {
    llength [gate::check {}]
} [expr {6 * [llength [spec::corner_names]] * 2}]

test gate-list-2 {a listed row that passes fails: the list must stay true both ways} {
    gate::check [passing_results] [ledger_with sfdr-ss-pex th_boot.sfdr.ss.pex {not met} 65.99]
} {{th_boot.sfdr.ss.pex: 66 dB now passes; mark it met in the ledger}}

test gate-list-4 {a miss just past a min limit, on a line that says met, fails} {
    gate::check [results_with [passing_results] th_boot sfdr ss pex 65.99]
} {{th_boot.sfdr.ss.pex: 65.99 dB misses min 66, but the ledger says met}}

test gate-list-5 {a miss just past a max limit, on a line that says met, fails} {
    gate::check [results_with [passing_results] th_boot idd ff sch 50.01e-6]
} {{th_boot.idd.ff.sch: 50.01e-6 A misses max 50e-6, but the ledger says met}}

test gate-list-6 {the same miss, listed as not met, holds} {
    gate::check [results_with [passing_results] th_boot sfdr ss pex 65.99] [ledger_with sfdr-ss-pex th_boot.sfdr.ss.pex {not met} 65.99]
} {}

test gate-list-7 {a row measured nowhere, on a line that says met, fails} {
    set r [lrange [passing_results] 1 end]
    gate::check $r
} {{th_boot.sfdr.tt.sch: not measured, but the ledger says met}}

test gate-list-8 {a binding figure with no line in the ledger fails} {
    set l [lsearch -inline -glob [split [kit::slurp [kit::path spec requirements.tsv]] \n] "th_boot.vgs.ff.pex\t*"]
    set d [spec_with no-vgs-line requirements.tsv [list "$l\n" ""]]
    gate::check [passing_results] [file join $d requirements.tsv]
} {{th_boot.vgs.ff.pex: no line in the ledger (spec/requirements.tsv)}}

test gate-reference-1 {a reference block's misses gate nothing} {
    gate::check [concat [passing_results] [results_with [passing_results th_plain] th_plain sfdr tt sch 14]]
} {}

test gate-stretch-2 {a stretch row with a limit reads a verdict (stress against VDD + 10%), but the gate holds it to nothing} {
    set r [concat [passing_results] [list [dict create block th_boot view sch corner tt row stress value 2.2 unit V]]]
    list [spec::verdict stress 1.99] [spec::verdict stress 1.98] [gate::check $r]
} {miss pass {}}

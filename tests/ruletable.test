# ruletable.test: the design rules the cells draw to stand in one table, cells/rules.tsv, read through
# ::draw::r (kit/magic/draw.tcl): each name once, every name a cell asks for is in the table, every row
# is asked for by some cell, and the accessor refuses an unknown name or a table with a name twice.

set rules_rows [kit::read_tsv [kit::path cells rules.tsv]]
set rules_names [lmap r $rules_rows { dict get $r name }]

# Every rule the cell scripts read, by `::draw::r NAME` or `::draw::rules VAR NAME ...`: {file word}.
proc rule_calls {} {
    set calls {}
    foreach f [lsort [glob [kit::path cells *.tcl]]] {
        set text [regsub -all {\\\n\s*} [kit::slurp $f] " "]
        foreach {- w} [regexp -all -inline {::draw::r\s+([^\s\]\}]+)} $text] {
            lappend calls [list [file tail $f] $w]
        }
        foreach {- args} [regexp -all -inline -line {::draw::rules\s+([^\n;\]]*)} $text] {
            foreach {var w} $args { lappend calls [list [file tail $f] $w] }
        }
    }
    return $calls
}

test ruletable-unique {no two rows of cells/rules.tsv share a name; every value is a number} {
    list [expr {[llength $rules_names] == [llength [lsort -unique $rules_names]]}] \
        [lmap r $rules_rows { expr {[string is double -strict [dict get $r value]] ? [continue] : [dict get $r name]} }]
} {1 {}}

test ruletable-known {every ::draw::r and ::draw::rules in cells/*.tcl names a row of the table, by a literal name} {
    lmap c [rule_calls] {
        lassign $c f w
        expr {[regexp {^[A-Za-z0-9_]+$} $w] && $w in $::rules_names ? [continue] : "$f: $w"}
    }
} {}

test ruletable-used {every row of the table is read by some cell script} {
    set used [lsort -unique [lmap c [rule_calls] { lindex $c 1 }]]
    lmap n $rules_names { expr {$n in $used ? [continue] : $n} }
} {}

# draw.tcl's accessor in a plain interpreter (it needs no Magic), over a scratch root's table.
proc rules_accessor {name table args} {
    set root [scratch $name]
    file mkdir [file join $root cells] [file join $root kit magic]
    file copy [kit::path kit magic draw.tcl] [file join $root kit magic]
    kit::spit [file join $root cells rules.tsv] $table
    set i [interp create]
    try {
        $i eval [list source [file join $root kit magic draw.tcl]]
        return [lmap a $args { expr {[catch {$i eval [list ::draw::r $a]} v] ? "error: $v" : $v} }]
    } finally { interp delete $i }
}

test ruletable-accessor {::draw::r returns a row's value and refuses an unknown name, naming it} {
    rules_accessor rules-acc "# name\tvalue\trule\twhy\nlicon_size\t0.17\tlicon.1\tcontact\n" licon_size licon_sise
} {0.17 {error: unknown design rule `licon_sise` (no row in cells/rules.tsv)}}

test ruletable-twice {a table with a name twice is an error naming the line} {
    rules_accessor rules-twice "# name\tvalue\trule\twhy\nm1_space\t0.14\tmet1.2\ta\nm1_space\t0.14\tmet1.2\tb\n" m1_space
} {{error: cells/rules.tsv:3: rule `m1_space` given twice}}

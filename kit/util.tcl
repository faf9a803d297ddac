# util.tcl: small helpers shared by the kit: paths, tab-separated tables, the one-line failure.

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [expr {[info exists ::env(BUILD)] ? [file normalize $::env(BUILD)] : [file join $root build]}]
    # The specification's folder: spec/ unless the environment sets SPEC (tests hand the kit a broken copy).
    variable spec [expr {[info exists ::env(SPEC)] && $::env(SPEC) ne "" ? [file normalize $::env(SPEC)] : [file join $root spec]}]
}

# A failure the user must act on: one clear line on stderr, then a non-zero exit.
# Inside tests the error is raised instead, so that tcltest can look at it.
proc kit::die {msg} {
    if {[info exists ::kit::raise_errors] && $::kit::raise_errors} {
        return -code error -errorcode KIT $msg
    }
    puts stderr $msg
    exit 1
}

# Run SCRIPT in the caller with kit::die raising its line as an error (a check that must say where).
proc kit::raising {script} {
    set had [info exists ::kit::raise_errors]
    if {$had} { set keep $::kit::raise_errors }
    set ::kit::raise_errors 1
    try { uplevel 1 $script } finally { if {$had} { set ::kit::raise_errors $keep } else { unset ::kit::raise_errors } }
}

proc kit::path {args} { file join $::kit::root {*}$args }
proc kit::bpath {args} { file join $::kit::build {*}$args }

# Read a tab-separated table, skipping blank and # lines. The header is the last comment line
# before the first data line ("# a<TAB>b<TAB>c"); each row comes back as a dict keyed by it.
proc kit::read_tsv {file} {
    lmap r [kit::read_tsv_numbered $file] { lindex $r 1 }
}

# The same, each row as {line-number dict}, so that a check can name the line it refuses. A table
# the kit cannot read is refused in one line naming file and line: missing, empty, without a header, or
# a line whose fields do not match the header (with a hint when spaces stand where tabs belong).
proc kit::read_tsv_numbered {file} {
    set rel [kit::rel $file]
    if {![file exists $file]} { kit::die "[kit::table_prefix $file]no file $rel" }
    if {![file readable $file] || [file isdirectory $file]} { kit::die "[kit::table_prefix $file]$rel is not a readable file" }
    set fh [open $file]
    set header {}
    set rows {}
    set n 0
    set seen 0
    while {[gets $fh line] >= 0} {
        incr n
        if {[string trim $line] ne ""} { set seen 1 }
        if {[string trim $line] eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[string first "\t" $line] >= 0} {
                set header [split [string trim [string range $line 1 end]] "\t"]
            }
            continue
        }
        if {![llength $header]} {
            close $fh
            kit::die "[kit::table_prefix $file]$rel:$n: no header line before the first row (a comment line naming the fields,\
                tab-separated: `# a<TAB>b`)[kit::tab_hint $line 2]"
        }
        set f [split $line "\t"]
        if {[llength $f] != [llength $header]} {
            close $fh
            set s [expr {[llength $f] == 1 ? "" : "s"}]
            kit::die "[kit::table_prefix $file]$rel:$n: [llength $f] field$s where the header ([join $header {, }]) has\
                [llength $header][kit::tab_hint $line [llength $header]]"
        }
        set row {}
        foreach k $header v $f { dict set row $k [string trim $v] }
        lappend rows [list $n $row]
    }
    close $fh
    if {!$seen} { kit::die "[kit::table_prefix $file]$rel: the file is empty" }
    return $rows
}

# The hint of a table line with fewer fields than its header WANTS and a space in it: a space where a tab
# belongs.
proc kit::tab_hint {line want} {
    if {[llength [split $line "\t"]] < $want && [string first " " [string trim $line]] >= 0} {
        return ": fields are tab-separated, and this line has spaces where tabs belong"
    }
    return ""
}

# The tables of the specification and of the benches' settings are refused as `spec: ...`.
proc kit::table_prefix {file} {
    set dir [file dirname [file normalize $file]]
    expr {$dir eq $::kit::spec || [file tail $dir] in {spec benches} ? "spec: " : ""}
}

# A path as the user reads it: relative to the repository's root when it is inside it.
proc kit::rel {path} {
    set p [file normalize $path]
    if {[string first $::kit::root/ $p] == 0} { return [string range $p [string length $::kit::root/] end] }
    return $p
}

proc kit::write_tsv {file header rows} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh "# [join $header \t]"
    foreach r $rows {
        set f {}
        foreach k $header { lappend f [dict get $r $k] }
        puts $fh [join $f \t]
    }
    close $fh
}

proc kit::slurp {file} {
    set fh [open $file]
    set s [read $fh]
    close $fh
    return $s
}

proc kit::spit {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Write FILE only when its text differs (a netlist the kit writes for each run that includes it keeps its mtime,
# so results read from runs of that very text stay fresh: inputs::result_fresh).
proc kit::spit_changed {file text} {
    if {[file isfile $file] && ![catch {kit::slurp $file} old] && $old eq $text} return
    kit::spit $file $text
}

# Engineering notation for reports: 4.59e7 Hz -> "45.9 M".
proc kit::eng {x {digits 3}} {
    if {![string is double -strict $x]} { return $x }
    if {$x == 0} { return "0 " }
    set e [expr {int(floor(log10(abs($x)) / 3.0)) * 3}]
    set e [expr {max(-15, min(12, $e))}]
    set p [dict get {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T} $e]
    set m [expr {$x / pow(10, $e)}]
    return "[format %.${digits}g $m] $p"
}

# A check's verdict line. While a test runs a planted fault (::kit::planted names it), the line says it
# is expected, so that a reader of `make test` sees no false alarm.
proc kit::say {msg} {
    if {[info exists ::kit::planted] && $::kit::planted ne ""} { set msg "(planted $::kit::planted, expected) $msg" }
    puts $msg
}

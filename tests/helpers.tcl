# helpers.tcl: shared by the test files.

# Run the kit's command line in a child and return {exit-code output}.
proc scbench {args} {
    set rc [catch {exec tclsh [kit::path kit scbench.tcl] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    return [list $rc $out]
}

# Run the numpy checker on given arguments; return {exit-code output}.
proc recheck {args} {
    set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]
    set rc [catch {exec $py [kit::path checker recheck.py] {*}$args 2>@1} out opts]
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}] }
    return [list $rc $out]
}

# A scratch folder under build/tests, empty on each call.
proc scratch {name} {
    set d [kit::bpath tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The error message of a script that must fail.
proc failure {script} {
    if {![catch {uplevel 1 $script} msg]} { return "did not fail" }
    return $msg
}

# pdk.tcl: where the process kit and the tools are. An unknown or missing kit is called `nokit`.

namespace eval pdk {
    # The kits this project knows; anything else is nokit.
    variable known {sky130A}
}

proc pdk::name {} { expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"} }

proc pdk::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { kit::die "nokit: PDK_ROOT is not set" }
    return $::env(PDK_ROOT)
}

# Check that the kit is one we know and that its files are there; return its folder.
proc pdk::check {} {
    set name [pdk::name]
    if {$name ni $::pdk::known} { kit::die "nokit: unknown kit `$name` (known: $::pdk::known)" }
    set dir [file join [pdk::root] $name]
    foreach f [list libs.tech/combined/sky130.lib.spice libs.tech/magic/$name.magicrc \
                   libs.tech/netgen/${name}_setup.tcl libs.tech/klayout/drc/${name}_mr.drc] {
        if {![file readable [file join $dir $f]]} { kit::die "nokit: $name has no $f under [pdk::root]" }
    }
    return $dir
}

proc pdk::models {} { file join [pdk::check] libs.tech combined sky130.lib.spice }
proc pdk::magicrc {} { set n [pdk::name]; file join [pdk::check] libs.tech magic $n.magicrc }
proc pdk::netgen_setup {} { set n [pdk::name]; file join [pdk::check] libs.tech netgen ${n}_setup.tcl }
proc pdk::klayout_drc {} { set n [pdk::name]; file join [pdk::check] libs.tech klayout drc ${n}_mr.drc }

# The MiM's capacitance per area (F/um2) and edge growth dw (um) that a section of the model library loads:
# cap_mim_m3_1 is sw_cap_mim_ca x (w + dw)(l + dw) (continuous/models_capacitors.spice), and each section
# includes one continuous/parameters_cap_*.spice, whose figures are `{NOMINAL+corner_factor*DELTA}` (plus a
# process term that only MC_PR_SWITCH turns on). tt, ss and ff load the nominal file; hh and ll the high and
# low ones. Read from the library's own text, with the section's own corner_factor.
# The lines of a section of the model library (without .lib and .endl); empty when it has none.
proc pdk::section {section} {
    variable section_cache
    set sec [string tolower $section]
    if {[info exists section_cache] && [dict exists $section_cache $sec]} { return [dict get $section_cache $sec] }
    set body {}
    set inside 0
    foreach l [split [kit::slurp [pdk::models]] \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $l -> s]} { set inside [string equal -nocase $s $section]; continue }
        if {[regexp -nocase {^\.endl\M} $l]} { set inside 0; continue }
        if {$inside} { lappend body $l }
    }
    dict set section_cache $sec $body
    return $body
}

# The parameter files (continuous/parameters_*.spice) a section includes, sorted.
proc pdk::section_files {section} {
    lsort [lmap l [pdk::section $section] { expr {[regexp -nocase {^\.include\s+(\S*parameters_\S+\.spice)} $l -> f] ? $f : [continue]} }]
}

proc pdk::mim {section} {
    variable mim_cache
    set sec [string tolower $section]
    if {[info exists mim_cache] && [dict exists $mim_cache $sec]} { return [dict get $mim_cache $sec] }
    set lib [pdk::models]
    set body [pdk::section $section]
    if {![llength $body]} { kit::die "pdk: no section `$section` in [file tail $lib]" }
    set body [join $body \n]
    set cf 1.0
    regexp -nocase -line {^\.param\s+corner_factor\s*=\s*(\S+)\s*$} $body -> cf
    if {![regexp -nocase -line {^\.include\s+(\S*parameters_cap_\S+\.spice)\s*$} $body -> inc]} {
        kit::die "pdk: section `$section` of [file tail $lib] includes no parameters_cap file"
    }
    set params [kit::slurp [file join [file dirname $lib] $inc]]
    set out [dict create section $section file $inc]
    foreach {name field scale} {sw_cap_mim_ca ca 1.0 sw_cap_mim_dw dw 1e6} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $params -> nom delta]} {
            kit::die "pdk: cannot read $name in $inc"
        }
        dict set out $field [expr {($nom + $cf * $delta) * $scale}]
    }
    dict set mim_cache $sec $out
    return $out
}

# A corner FET/RC (spec::corner_row): the fets of section FET with the resistors and capacitors of section RC. The
# library has such pairs only for the tt fets (hh, ll, hl, lh); this writes one: RC's section with FET's fet
# parameters and legacy fet corner files in place of its own (every include absolute), as a section
# `FET_RC` of BUILD/models/FET-RC.lib, rewritten only when its text changes (a run's inputs hash a library by its
# size and mtime). Returns {path section}; a plain section comes back as the library and itself.
proc pdk::lib_of {lib} {
    if {[string first / $lib] < 0} { return [list [pdk::models] $lib] }
    lassign [split $lib /] fet rc
    set libdir [file dirname [pdk::models]]
    set fbody [pdk::section $fet]
    set rbody [pdk::section $rc]
    if {![llength $fbody]} { kit::die "pdk: no section `$fet` in [file tail [pdk::models]]" }
    if {![llength $rbody]} { kit::die "pdk: no section `$rc` in [file tail [pdk::models]]" }
    # The fet's own files: its fet parameters and its legacy corner models (corners/...).
    set fetfiles [lmap l $fbody { expr {[regexp -nocase {^\.include\s+(\S*(parameters_fet_|corners/)\S*)} $l -> f] ? $f : [continue]} }]
    set out [list "* [file tail [pdk::models]]: section $rc with the fets of section $fet (kit/pdk.tcl, pdk::lib_of)" ".lib ${fet}_$rc"]
    set put 0
    foreach l $rbody {
        if {[regexp -nocase {^\.include\s+(\S*(parameters_fet_|corners/)\S*)} $l]} {
            # RC's fet files give way to FET's, once, where the first of them stood.
            if {!$put} { foreach f $fetfiles { lappend out ".include \"[file join $libdir $f]\"" }; set put 1 }
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $l -> f]} { lappend out ".include \"[file join $libdir $f]\""; continue }
        lappend out $l
    }
    if {!$put} { kit::die "pdk: section `$rc` includes no fet parameters to replace" }
    lappend out ".endl ${fet}_$rc"
    set path [kit::bpath models $fet-$rc.lib]
    set text "[join $out \n]\n"
    if {![file exists $path] || [kit::slurp $path] ne $text} { kit::spit $path $text }
    list $path ${fet}_$rc
}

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

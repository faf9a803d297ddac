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

# The library a deck's .lib line names for corner LIB (a section of the model library, or FET/RC) with the files
# of MODELS (the PDK's sky130.lib.spice by default, else a mirror's, pdk::models_for). Returns {path section}.
#
# A plain section with the PDK's own library comes back as that library and itself. With a mirror, it is written
# as a library of its own, BUILD/models/fets-<tag>/SECTION.lib: the PDK's section SECTION line for line, each
# include the mirror's file (absolute). ngspice 45 reads the include files of every section of a library a .lib
# line names, not only of the section it loads, measured here: a deck of one nfet_01v8 and one pfet_01v8 and .op
# took 6.5 s of CPU against the PDK's sky130.lib.spice (the 19 sections' files) and 0.4 s against its section tt
# alone, the same figures; with models_fet.spice cut to the two fets, 7.1 s and 0.33 s. So the section alone is
# what makes a run cheap, the cut fets a little more.
#
# A corner FET/RC (spec::corner_row): the fets of section FET with the resistors and capacitors of section RC. The
# library has such pairs only for the tt fets (hh, ll, hl, lh); this writes one: RC's section with FET's fet
# parameters and legacy fet corner files in place of its own (every include absolute), as a section
# `FET_RC` of BUILD/models/FET-RC.lib (with a mirror: BUILD/models/fets-<tag>/FET-RC.lib). Each file is rewritten
# only when its text changes (a run's inputs hash a library by its size and mtime).
proc pdk::lib_of {lib {models {}}} {
    if {$models eq ""} { set models [pdk::models] }
    if {[string first / $lib] < 0 && $models eq [pdk::models]} { return [list $models $lib] }
    lassign [pdk::lib_text $lib $models] text section
    set libdir [file dirname $models]
    set name [string map {/ -} $lib].lib
    set path [expr {$models eq [pdk::models] ? [kit::bpath models $name] : [file join [file dirname $libdir] $name]}]
    if {![file exists $path] || [kit::slurp $path] ne $text} {
        # Written beside and renamed into place: a parallel process reads the old text or the new, never a part.
        set tmp "$path.tmp-[pid]"
        kit::spit $tmp $text
        file rename -force $tmp $path
    }
    list $path $section
}

# The text of the library pdk::lib_of writes for LIB with the files of MODELS, and its section: {text section}.
proc pdk::lib_text {lib models} {
    set libdir [file dirname $models]
    if {[string first / $lib] < 0} {
        set body [pdk::section $lib]
        if {![llength $body]} { kit::die "pdk: no section `$lib` in [file tail [pdk::models]]" }
        set out [list "* [file tail [pdk::models]]: its section $lib, each include the file of [kit::rel $libdir] (kit/pdk.tcl, pdk::lib_of)" ".lib $lib"]
        foreach l $body {
            if {[regexp -nocase {^\.include\s+(\S+)} $l -> f]} { lappend out ".include \"[file join $libdir $f]\""; continue }
            lappend out $l
        }
        lappend out ".endl $lib"
        return [list "[join $out \n]\n" $lib]
    }
    lassign [split $lib /] fet rc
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
    list "[join $out \n]\n" ${fet}_$rc
}

# ---- The model library a deck loads: one section of the PDK's, its fets cut to those the netlist names -------
# pdk::models_for gives a deck a mirror of the PDK's libs.tech/combined/ folder, BUILD/models/fets-<tag>/combined/,
# in which every entry is a symlink to the PDK's own file or folder except continuous/, a folder of symlinks but
# for models_fet.spice: the PDK's text (2 MB, every fet of the process: 20 V, ESD, lvt, hvt, g5v0 ...) with only
# the .subckt ... .ends blocks of the fets the netlists name kept, every line outside a .subckt block kept as it is.
# sky130.lib.spice in it is the PDK's own (a symlink): the same sections and the same relative includes. The deck's
# .lib line names the one section it loads, written beside the mirror by pdk::lib_of: ngspice 45 reads the files
# of every section of the library a .lib line names, which is most of a short run's time (pdk::lib_of).

# The PDK's models_fet.spice cut into pieces, in order: {out TEXT} for the lines outside any .subckt block,
# {sub NAME TEXT} for a block from its .subckt line to its .ends line (NAME lower case). TEXT keeps every line's
# newline, so that the pieces joined are the file, byte for byte. Read once a process.
proc pdk::fet_pieces {} {
    variable fet_pieces
    if {[info exists fet_pieces]} { return $fet_pieces }
    set f [file join [file dirname [pdk::models]] continuous models_fet.spice]
    set fh [open $f rb]
    set text [read $fh]
    close $fh
    set fet_pieces [pdk::spice_pieces $text $f]
    return $fet_pieces
}

# TEXT (a SPICE file, FILE its name for a refusal) as pieces {out TEXT} and {sub NAME TEXT}; a .subckt inside a
# block, an .ends outside one or a block left open is refused.
proc pdk::spice_pieces {text file} {
    set pieces {}
    set at 0
    set name ""
    set start 0
    foreach m [regexp -all -indices -inline -line -nocase {^[ \t]*\.(?:subckt|ends)\M[^\n]*\n?} $text] {
        lassign $m a b
        set l [string range $text $a $b]
        if {[regexp -nocase {^[ \t]*\.subckt[ \t]+(\S+)} $l -> s]} {
            if {$name ne ""} { kit::die "pdk: $file line [pdk::line_at $text $a]: .subckt $s inside the block of $name" }
            if {$a > $at} { lappend pieces [list out [string range $text $at [expr {$a - 1}]]] }
            set name [string tolower $s]
            set start $a
        } elseif {[regexp -nocase {^[ \t]*\.ends\M} $l]} {
            if {$name eq ""} { kit::die "pdk: $file line [pdk::line_at $text $a]: .ends outside a .subckt block" }
            lappend pieces [list sub $name [string range $text $start $b]]
            set name ""
            set at [expr {$b + 1}]
        } else {
            kit::die "pdk: $file line [pdk::line_at $text $a]: cannot read `[string trim $l]`"
        }
    }
    if {$name ne ""} { kit::die "pdk: $file: the block of $name has no .ends" }
    if {$at < [string length $text]} { lappend pieces [list out [string range $text $at end]] }
    return $pieces
}
proc pdk::line_at {text i} { expr {[regexp -all {\n} [string range $text 0 $i]] + 1} }

# The fet subcircuits of the PDK's models_fet.spice (lower case, sorted).
proc pdk::fet_names {} {
    lsort [lmap p [pdk::fet_pieces] { expr {[lindex $p 0] eq "sub" ? [lindex $p 1] : [continue]} }]
}

# The fets FILES name (SPICE files, each followed through its .include/.inc lines recursively, a relative path
# from the including file's folder; TEXTS: SPICE texts read the same way, their relative includes from the
# folder FROM): every sky130_fd_pr__<name> token that is a subcircuit of models_fet.spice, lower case, and
# every one such a subcircuit names itself (g5v0d16v0 instantiates its _base), sorted. An included file that is
# not there is passed over: ngspice stops on it, so the run fails, named.
proc pdk::fets_named {files {texts {}} {from .}} {
    set known [pdk::fet_names]
    set names {}
    set seen {}
    set todo {}
    foreach f $files { lappend todo [list [file normalize $f] {}] }
    foreach t $texts { lappend todo [list "" $t] }
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item f text
        if {$f ne ""} {
            if {[dict exists $seen $f]} continue
            dict set seen $f 1
            # A file that is not there names no fet: ngspice refuses the deck that includes it, and the run fails by it.
            if {![file readable $f]} continue
            set text [kit::slurp $f]
            set dir [file dirname $f]
        } else {
            set dir $from
        }
        foreach {all tok} [regexp -all -inline -nocase {\m(sky130_fd_pr__[a-z0-9_]+)} $text] { dict set names [string tolower $tok] 1 }
        foreach l [split $text \n] {
            if {![regexp -nocase {^\s*\.(include|inc)\s+("[^"]*"|'[^']*'|\S+)} $l -> - p]} continue
            set p [string trim $p {"'}]
            if {[file pathtype $p] ne "absolute"} { set p [file join $dir $p] }
            lappend todo [list [file normalize $p] {}]
        }
    }
    set keep [lmap n [dict keys $names] { expr {$n in $known ? $n : [continue]} }]
    # A kept block that names another fet subcircuit keeps that one too.
    set blocks {}
    foreach p [pdk::fet_pieces] { if {[lindex $p 0] eq "sub"} { dict set blocks [lindex $p 1] [lindex $p 2] } }
    set i 0
    while {$i < [llength $keep]} {
        foreach {all tok} [regexp -all -inline -nocase {\m(sky130_fd_pr__[a-z0-9_]+)} [dict get $blocks [lindex $keep $i]]] {
            set tok [string tolower $tok]
            if {$tok in $known && $tok ni $keep} { lappend keep $tok }
        }
        incr i
    }
    lsort $keep
}

# The text of models_fet.spice that keeps the blocks of FETS (lower case) only.
proc pdk::fet_text {fets} {
    set out ""
    foreach p [pdk::fet_pieces] {
        if {[lindex $p 0] eq "out"} { append out [lindex $p 1]; continue }
        if {[lindex $p 1] in $fets} { append out [lindex $p 2] }
    }
    return $out
}

# The folder name of the mirror of FETS: fets-<names without sky130_fd_pr__, sorted, joined by ->, the joined
# names cut and followed by a hash of them all when longer than 60 characters; fets-none for none.
proc pdk::fets_tag {fets} {
    set short [lmap f [lsort $fets] { regsub {^sky130_fd_pr__} $f {} }]
    if {![llength $short]} { return fets-none }
    set tag [join $short -]
    if {[string length $tag] > 60} { set tag "[string range $tag 0 39]-n[llength $short]-[string range [bench::sha256 $tag] 0 15]" }
    return fets-$tag
}

# The model library for decks whose netlist files are FILES (and TEXTS, see pdk::fets_named): the mirror's
# sky130.lib.spice (a symlink to the PDK's own). The mirror is built in a temporary folder renamed into place, so
# that parallel processes never see a half-built tree; a mirror already there is checked (pdk::mirror_problem)
# and used, and one that fails the check is built again.
proc pdk::models_for {files {texts {}} {from .}} {
    set fets [pdk::fets_named $files $texts $from]
    set top [kit::bpath models [pdk::fets_tag $fets]]
    set lib [file join $top combined [file tail [pdk::models]]]
    if {[pdk::mirror_problem $top $fets] eq ""} { return $lib }
    set tmp "$top.tmp-[pid]-[clock microseconds]"
    file delete -force $tmp
    pdk::mirror_build $tmp $fets
    if {![catch {file type $top}]} {
        # There but broken (a file removed, a symlink broken, a text edited): moved aside, then replaced.
        if {[pdk::mirror_problem $top $fets] ne ""} {
            set old "$top.old-[pid]-[clock microseconds]"
            catch { file rename $top $old }
            catch { file delete -force $old }
        }
    }
    # A parallel process may have put its own in place meanwhile: then that one is used. rename(2) through mv -T,
    # which fails on a folder already there (Tcl's `file rename` would move the new one into it).
    if {[catch { exec mv -T -- $tmp $top }]} { file delete -force $tmp }
    set why [pdk::mirror_problem $top $fets]
    if {$why ne ""} { kit::die "pdk: the model library's mirror [kit::rel $top] cannot be built: $why" }
    return $lib
}

# Build the mirror of FETS in TOP (TOP/combined/...).
proc pdk::mirror_build {top fets} {
    set pdkdir [file dirname [pdk::models]]
    set dst [file join $top combined]
    file mkdir [file join $dst continuous]
    foreach e [glob -nocomplain -tails -directory $pdkdir * .*] {
        if {$e in {. .. continuous}} continue
        file link -symbolic [file join $dst $e] [file join $pdkdir $e]
    }
    foreach e [glob -nocomplain -tails -directory [file join $pdkdir continuous] * .*] {
        if {$e in {. .. models_fet.spice}} continue
        file link -symbolic [file join $dst continuous $e] [file join $pdkdir continuous $e]
    }
    set fh [open [file join $dst continuous models_fet.spice] wb]
    puts -nonewline $fh [pdk::fet_text $fets]
    close $fh
}

# Why the mirror TOP is not the PDK's combined/ folder with the fets FETS, in one phrase; empty when it is: each
# entry of the PDK's folder (and of its continuous/) there and nothing else, each a symlink to the PDK's own
# (which exists), continuous/ a folder, models_fet.spice a file holding the PDK's text with the blocks of FETS only
# (read again when its size or mtime moved since this process last read it).
proc pdk::mirror_problem {top fets} {
    variable mirror_seen
    set pdkdir [file dirname [pdk::models]]
    set dst [file join $top combined]
    if {![file isdirectory $dst]} { return "no folder [kit::rel $dst]" }
    foreach {sub from to skip} [list {} $pdkdir $dst continuous continuous [file join $pdkdir continuous] [file join $dst continuous] models_fet.spice] {
        set want [lsort [lmap e [glob -nocomplain -tails -directory $from * .*] { expr {$e in {. ..} ? [continue] : $e} }]]
        set have [lsort [lmap e [glob -nocomplain -tails -directory $to * .*] { expr {$e in {. ..} ? [continue] : $e} }]]
        if {$want ne $have} {
            return "[kit::rel $to] holds [llength $have] entries, not the [llength $want] of [file join {*}[lrange [file split $from] end-1 end]]"
        }
        foreach e $want {
            set p [file join $to $e]
            if {$e eq $skip} continue
            if {[catch {file type $p} t] || $t ne "link"} { return "[kit::rel $p] is not a symlink" }
            if {[file readlink $p] ne [file join $from $e]} { return "[kit::rel $p] points to [file readlink $p], not [file join $from $e]" }
            if {![file exists $p]} { return "[kit::rel $p] is a broken symlink" }
        }
    }
    if {[file type [file join $dst continuous]] ne "directory"} { return "[kit::rel [file join $dst continuous]] is not a folder" }
    set mf [file join $dst continuous models_fet.spice]
    if {[file type $mf] ne "file"} { return "[kit::rel $mf] is not a file" }
    set stamp [list [file size $mf] [file mtime $mf] $fets]
    if {[info exists mirror_seen] && [dict exists $mirror_seen $mf] && [dict get $mirror_seen $mf] eq $stamp} { return "" }
    set fh [open $mf rb]
    set text [read $fh]
    close $fh
    if {$text ne [pdk::fet_text $fets]} { return "[kit::rel $mf] is not the PDK's text with the blocks of [expr {[llength $fets] ? [join $fets {, }] : {no fet}}]" }
    dict set mirror_seen $mf $stamp
    return ""
}

# The model library a deck's .lib line PATH (section SECTION) loads, when it is the model library: the PDK's own
# sky130.lib.spice (returned as it is), or a library pdk::lib_of wrote for SECTION beside a mirror of this build
# (BUILD/models/fets-<tag>/SECTION.lib, its text the one lib_of writes, in a mirror that holds, its tag that of the
# fets its models_fet.spice keeps): then the mirror's sky130.lib.spice. Empty for any other file. The Monte Carlo
# checks a deck's .lib line with it.
proc pdk::library_of {path section} {
    if {$path eq [pdk::models]} { return $path }
    set top [file dirname $path]
    if {[file normalize [file dirname $top]] ne [file normalize [kit::bpath models]] || ![string match fets-* [file tail $top]]} { return "" }
    set lib [file join $top combined [file tail [pdk::models]]]
    set mf [file join $top combined continuous models_fet.spice]
    if {[catch {pdk::spice_pieces [kit::slurp $mf] $mf} pieces]} { return "" }
    set fets [lsort [lmap p $pieces { expr {[lindex $p 0] eq "sub" ? [lindex $p 1] : [continue]} }]]
    if {[pdk::fets_tag $fets] ne [file tail $top] || [pdk::mirror_problem $top $fets] ne ""} { return "" }
    if {[catch {pdk::lib_text $section $lib} want] || [file tail $path] ne "[string map {/ -} $section].lib"} { return "" }
    if {[catch {kit::slurp $path} text] || $text ne [lindex $want 0]} { return "" }
    return $lib
}

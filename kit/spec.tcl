# spec.tcl: the specification under spec/, read once. Benches, gates and reports take every number from here.

namespace eval spec {
    variable cond {}    ;# name -> value
    variable cond_line {} ;# name -> its line in conditions.tsv
    variable corners {} ;# list of dicts: corner lib mc_lib temp_c vdd_v
    variable views {}   ;# list of dicts: view netlist
    variable rows {}    ;# row -> dict
    variable blocks {}  ;# block -> dict
    # The pin order every track-and-hold shares (the specification's): the benches wire XDUT in this order.
    variable pins {VDD VSS CLK VIN VOUT}
}

# Read and validate every table of spec/. Each refusal is one line naming file, line and field.
proc spec::load {{dir {}}} {
    if {$dir eq ""} { set dir $::kit::spec }
    variable cond {}
    variable cond_line {}
    variable corners {}
    variable views {}
    variable rows {}
    variable blocks {}
    set f [file join $dir conditions.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set name [dict get $x name]
        set v [dict get $x value]
        if {[dict exists $cond $name]} { spec::refuse $f $n name "condition `$name` given twice" }
        if {$name eq "track_when"} {
            spec::oneof $f $n value $x {high low} "track_when "
        } elseif {![string is double -strict $v]} {
            spec::refuse $f $n value "`$v` is not a number"
        } elseif {$v < 0 || ($v == 0 && $name ni {vcm})} {
            spec::refuse $f $n value "$name `$v` must be positive"
        }
        dict set cond $name $v
        dict set cond_line $name $n
    }
    foreach name {vdd vcm fs track_when tone_vpp tone_frac ripple_vpp} {
        if {![dict exists $cond $name]} { spec::refuse $f - name "no condition `$name`" }
    }
    set f [file join $dir corners.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        spec::unique $f $n corner $x corners
        if {[dict get $x lib] eq ""} { spec::refuse $f $n lib "corner [dict get $x corner] names no library section" }
        if {![dict exists $x mc_lib] || [dict get $x mc_lib] eq ""} { spec::refuse $f $n mc_lib "corner [dict get $x corner] names no Monte Carlo section" }
        spec::number $f $n temp_c $x
        spec::number $f $n vdd_v $x 1
        lappend corners $x
    }
    if {![llength $corners]} { spec::refuse $f - corner "no corner" }
    set f [file join $dir views.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        spec::unique $f $n view $x views
        set v [dict get $x view]
        # `ideal` is the kit's own ideal reference and `lay` the layout's figures: no netlist view.
        if {$v in {ideal lay}} { spec::refuse $f $n view "`$v` is the kit's own view, not a netlist" }
        set p [dict get $x netlist]
        if {[string first BLOCK $p] < 0 || !([string match cells/* $p] || [string match BUILD/* $p])} {
            spec::refuse $f $n netlist "`$p` is neither cells/...BLOCK... nor BUILD/...BLOCK..."
        }
        lappend views $x
    }
    if {![llength $views]} { spec::refuse $f - view "no view" }
    set f [file join $dir rows.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set row [dict get $x row]
        if {[dict exists $rows $row]} { spec::refuse $f $n row "row `$row` given twice" }
        spec::oneof $f $n sense $x {min max}
        set kind [dict get $x kind]
        spec::oneof $f $n kind $x {binding stretch}
        foreach field {mission limit} {
            set v [dict get $x $field]
            # Only a stretch row may go without a figure.
            if {$v eq "-" && $kind eq "stretch"} continue
            if {![string is double -strict $v]} { spec::refuse $f $n $field "`$v` is not a number" }
        }
        if {[dict get $x unit] eq ""} { spec::refuse $f $n unit "row `$row` has no unit" }
        # A bench is its two files under benches/ (or the layout itself); a second route is a bench or `-`.
        foreach field {bench route2} {
            set be [dict get $x $field]
            if {$be eq "-" && $field eq "route2"} continue
            if {$be eq "layout" && $field eq "bench"} continue
            foreach ext {cir tcl} {
                if {![file readable [kit::path benches $be.$ext]]} { spec::refuse $f $n $field "no benches/$be.$ext for bench `$be`" }
            }
        }
        dict set rows $row $x
    }
    if {![dict size $rows]} { spec::refuse $f - row "no row: the table holds no line of data, only comments" }
    set f [file join $dir blocks.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set b [dict get $x block]
        if {[dict exists $blocks $b]} { spec::refuse $f $n block "block `$b` given twice" }
        spec::oneof $f $n role $x {central reference}
        if {[dict get $x status] ni {built schematic planned}} {
            spec::refuse $f $n status "`[dict get $x status]` is none of built, schematic, planned"
        }
        # What the status claims must be there: the schematic, and for `built` the layout script too.
        set need [dict create built {spice tcl} schematic {spice} planned {}]
        foreach ext [dict get $need [dict get $x status]] {
            if {![file readable [spec::cell_file $b.$ext]]} { spec::refuse $f $n status "[dict get $x status], but there is no cells/$b.$ext" }
        }
        spec::oneof $f $n hold $x {yes no}
        if {[dict get $x gate] eq ""} { spec::refuse $f $n gate "empty (name the switch's gate node, or -)" }
        if {[dict get $x hold] eq "yes" && [dict get $x gate] eq "-"} { spec::refuse $f $n hold "yes, but the block names no gate node to hold" }
        dict set x pins [split [dict get $x pins]]
        # Track-and-holds share one pin order; the benches wire it so.
        if {[dict get $x pins] ne $::spec::pins} { spec::refuse $f $n pins "`[dict get $x pins]` is not the pin order `$::spec::pins`" }
        dict set x rows [split [dict get $x rows] ,]
        foreach row [dict get $x rows] {
            if {![dict exists $rows $row]} { spec::refuse $f $n rows "row `$row` is not in rows.tsv" }
            if {$row eq "vgs" && [dict get $x gate] eq "-"} { spec::refuse $f $n rows "row vgs needs a gate node, and gate is -" }
        }
        spec::number $f $n ideal_c $x 1
        spec::number $f $n ideal_ron $x 1
        dict set blocks $b $x
    }
    if {![dict size $blocks]} { spec::refuse $f - block "no block: the table holds no line of data, only comments" }
    # A user's own blocks (spec/user_blocks.tsv, kit/user.tcl) join them, each row checked.
    user::load
    spec::check_tone
    bench::noise_tol
}

# The tone and the FFT settings, when spec/ loads: for each form (benches/settings.tsv, short and long) and
# each record (the SFDR record of fft_points with its harmonics, the SNR record of snr_points with
# snr_harmonics), the coherent tone nearest tone_frac must exist, lie below Nyquist and keep its harmonics
# off DC, the tone and each other (kit/fft.tcl). A refusal names the line and field to change.
proc spec::check_tone {} {
    set cf [file join $::kit::spec conditions.tsv]
    set frac [dict get $::spec::cond tone_frac]
    set fs [dict get $::spec::cond fs]
    set sf [expr {[info exists ::bench::settings_file] ? $::bench::settings_file : [kit::path benches settings.tsv]}]
    # The settings' own checks (numbers, whole counts) first, then their lines.
    bench::setting reltol
    set lines {}
    foreach r [kit::read_tsv_numbered $sf] { dict set lines [dict get [lindex $r 1] name] [lindex $r 0] }
    foreach form {short long} {
        foreach {np nh} {fft_points harmonics snr_points snr_harmonics} {
            foreach k [list $np $nh] { if {![dict exists $lines $k]} { spec::refuse $sf - name "no setting `$k`" } }
            set N [dict get $::bench::settings $np $form]
            set H [dict get $::bench::settings $nh $form]
            if {[catch {kit::raising { fft::tone $fs $N $frac $H }} why]} {
                if {[string match "tone above Nyquist*" $why]} {
                    spec::refuse $cf [dict get $::spec::cond_line tone_frac] value "tone_frac $frac: $why"
                }
                spec::refuse $sf [dict get $lines $np] $form "$np $N with $nh $H and tone_frac $frac: $why"
            }
        }
    }
}

# One line naming the file (from the repository's root), the line and the field; then exit 1.
# LINE `-`: the whole table (a field that no line gives).
proc spec::refuse {file line field msg} {
    kit::die "spec: [kit::rel $file][expr {$line eq "-" ? "" : ":$line"}]: field $field: $msg"
}

proc spec::number {file line field row {positive 0}} {
    set v [dict get $row $field]
    if {![string is double -strict $v]} { spec::refuse $file $line $field "`$v` is not a number" }
    if {$positive && $v <= 0} { spec::refuse $file $line $field "`$v` must be positive" }
}

# A field that takes one of two words.
proc spec::oneof {file line field row words {what {}}} {
    set v [dict get $row $field]
    if {$v ni $words} { spec::refuse $file $line $field "$what`$v` is neither [join $words { nor }]" }
}

proc spec::unique {file line field row listvar} {
    upvar $listvar l
    set v [dict get $row $field]
    if {$v eq ""} { spec::refuse $file $line $field "empty" }
    foreach x $l { if {[dict get $x $field] eq $v} { spec::refuse $file $line $field "`$v` given twice" } }
}

# Every corner's section must be in the model library: checked before any deck is written.
proc spec::check_corners {} {
    set lib [pdk::models]
    set sections [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} [kit::slurp $lib]]
    set have [lmap {all s} $sections { string tolower $s }]
    set f [file join $::kit::spec corners.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        foreach k {lib mc_lib} {
            if {[string tolower [dict get $x $k]] ni $have} {
                spec::refuse $f $n $k "`[dict get $x $k]` is not a section of [file tail $lib]"
            }
        }
        # A draw at a corner is that corner's process point with mismatch on: both sections load the same
        # fet, resistor and capacitor parameter files.
        if {[pdk::section_files [dict get $x lib]] ne [pdk::section_files [dict get $x mc_lib]]} {
            spec::refuse $f $n mc_lib "`[dict get $x mc_lib]` loads other parameters than `[dict get $x lib]`: a draw would leave the corner"
        }
    }
}

# A block that the stages can run: known and with a schematic (built, or schematic only); anything
# else stops here with one line.
proc spec::built {name} {
    set b [spec::block $name]
    if {[dict get $b status] eq "planned"} {
        kit::die "block $name is planned, not built: no stage runs on it"
    }
    return $b
}

# A block the layout stages can run: drawn in full. A schematic-only block stops here with one line.
proc spec::laid_out {name} {
    set b [spec::built $name]
    if {[dict get $b status] ne "built"} {
        kit::die "block $name is schematic only: no layout yet, so no gds, drc, rule, lvs or pex (its extracted rows stand in the one list (spec/requirements.tsv))"
    }
    return $b
}

# The views a block runs on: every view for a built block; for a schematic-only block the views whose
# netlist is under cells/ (the schematic), not the ones the layout makes.
proc spec::block_views {name} {
    set b [spec::built $name]
    if {[dict get $b status] eq "built"} { return [spec::view_names] }
    lmap v $::spec::views { expr {[string match cells/* [dict get $v netlist]] ? [dict get $v view] : [continue]} }
}

# The blocks a run covers: BLOCKS from the environment (make sets it), else every block with a schematic.
proc spec::scope {} {
    if {[info exists ::env(BLOCKS)] && [string trim $::env(BLOCKS)] ne ""} {
        set out {}
        foreach b [split [string trim $::env(BLOCKS)]] { if {$b eq ""} continue; spec::built $b; lappend out $b }
        return $out
    }
    lmap b [dict keys $::spec::blocks] { expr {[dict get $::spec::blocks $b status] eq "planned" ? [continue] : $b} }
}

proc spec::cond {name} {
    variable cond
    if {![dict exists $cond $name]} { kit::die "spec: no condition `$name` in spec/conditions.tsv" }
    dict get $cond $name
}

# The corners a run covers: every corner of spec/corners.tsv, or those CORNERS names (the environment's, a list of
# corners): CI's short form runs the specification's minimum, the typical corner and two extremes (.ci/run), and
# the rest runs by make. Every corner stays known (spec::corner, spec::all_corner_names): the ledger's lines of a
# corner a run does not cover are held by the runs that cover it.
proc spec::corner_names {} {
    set all [spec::all_corner_names]
    set want [spec::corners_asked]
    if {$want eq ""} { return $all }
    lmap c $all { expr {$c in $want ? $c : [continue]} }
}
# The corners CORNERS names, as written (spaces or commas between them); empty when it is unset or blank.
proc spec::corners_asked {} {
    if {![info exists ::env(CORNERS)]} { return {} }
    regexp -all -inline {[^\s,]+} $::env(CORNERS)
}
proc spec::all_corner_names {} { lmap c $::spec::corners { dict get $c corner } }
proc spec::view_names {} { lmap v $::spec::views { dict get $v view } }

proc spec::corner {name} {
    foreach c $::spec::corners { if {[dict get $c corner] eq $name} { return $c } }
    kit::die "spec: unknown corner `$name` (spec/corners.tsv has [spec::all_corner_names])"
}

proc spec::row {name} {
    if {![dict exists $::spec::rows $name]} { kit::die "spec: unknown row `$name`" }
    dict get $::spec::rows $name
}

proc spec::block {name} {
    if {![dict exists $::spec::blocks $name]} {
        kit::die "spec: unknown block `$name` (spec/blocks.tsv has [dict keys $::spec::blocks])"
    }
    dict get $::spec::blocks $name
}

proc spec::block_names {{status {}}} {
    set out {}
    dict for {b r} $::spec::blocks {
        if {$status eq "" || [dict get $r status] eq $status} { lappend out $b }
    }
    return $out
}

# A file of cells/; a planted schematic fault (tests) runs on an edited copy of cells/ (::kit::cells_dir).
proc spec::cell_file {args} {
    if {[info exists ::kit::cells_dir]} { return [file join $::kit::cells_dir {*}$args] }
    kit::path cells {*}$args
}

# The netlist of a block's view, from spec/views.tsv.
proc spec::netlist {block view} {
    foreach v $::spec::views {
        if {[dict get $v view] eq $view} {
            set p [string map [list BLOCK $block] [dict get $v netlist]]
            # A user's block: its schematic is the kit's adapter around the user's subcircuit (kit/user.tcl).
            if {[string match cells/* $p] && [user::is $block]} { return [user::sch_netlist $block] }
            if {[string match BUILD/* $p]} { return [kit::bpath {*}[lrange [file split $p] 1 end]] }
            if {[string match cells/* $p]} { return [spec::cell_file {*}[lrange [file split $p] 1 end]] }
            return [kit::path {*}[file split $p]]
        }
    }
    kit::die "spec: unknown view `$view` (spec/views.tsv has [spec::view_names])"
}

# Verdict of one figure against its row: pass, miss, or - where the row has no limit.
proc spec::verdict {row value} {
    set r [spec::row $row]
    set lim [dict get $r limit]
    if {$lim eq "-" || ![string is double -strict $value]} { return - }
    switch -- [dict get $r sense] {
        min { return [expr {$value >= $lim ? "pass" : "miss"}] }
        max { return [expr {$value <= $lim ? "pass" : "miss"}] }
        default { kit::die "spec: row $row has sense `[dict get $r sense]`, not min or max" }
    }
}

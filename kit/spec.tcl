# spec.tcl: the specification under spec/, read once. Benches, gates and reports take every number from here.
# The kit holds block families (spec/families.tsv): track-and-holds, amplifiers, ... Each family is a folder of
# spec/ with its own tables (conditions, corners, rows, blocks, and its Monte Carlo's settings), its pins and its
# ideal reference; the first family's folder is spec/ itself. A family is added by its line and its folder.

namespace eval spec {
    variable families {} ;# family -> dict: family dir pins ideal needs short what (dir: its folder, absolute)
    variable cond {}    ;# name -> value (the first family's: the track-and-holds')
    variable cond_line {} ;# name -> its line in conditions.tsv
    variable fcond {}   ;# family -> name -> value
    variable corners {} ;# list of dicts: corner lib mc_lib temp_c vdd_v (the first family's)
    variable fcorners {} ;# family -> list of corner dicts
    variable grids {}   ;# family -> list of corner dicts of its grid (grid.tsv; make pvt), when it has one
    variable views {}   ;# list of dicts: view netlist
    variable rows {}    ;# row -> dict (every family's rows; a row name is the kit's, unique over families)
    variable blocks {}  ;# block -> dict (with its family)
    variable elements {} ;# family -> list of dicts: element instance ideal what (elements.tsv, when it has one)
    # The pin order every track-and-hold shares (the specification's): the benches wire XDUT in this order.
    variable pins {VDD VSS CLK VIN VOUT}
}

# Read and validate every table of spec/. Each refusal is one line naming file, line and field.
proc spec::load {{dir {}}} {
    if {$dir eq ""} { set dir $::kit::spec }
    variable families {}
    variable cond {}
    variable cond_line {}
    variable fcond {}
    variable corners {}
    variable fcorners {}
    variable grids {}
    variable views {}
    variable rows {}
    variable blocks {}
    variable elements {}
    set f [file join $dir families.tsv]
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set fam [dict get $x family]
        if {[dict exists $families $fam]} { spec::refuse $f $n family "family `$fam` given twice" }
        if {![regexp {^[a-z][a-z0-9_]*$} $fam]} { spec::refuse $f $n family "`$fam` is not a name (lower-case letters, digits, _)" }
        set d [dict get $x dir]
        # The first family's tables are spec/'s own; every other family has a folder of its own.
        if {[dict size $families] == 0} {
            if {$d ne "."} { spec::refuse $f $n dir "the first family's tables are spec/'s own: its dir is `.`, not `$d`" }
        } elseif {$d eq "." || ![regexp {^[a-z][a-z0-9_]*$} $d]} {
            spec::refuse $f $n dir "`$d` is not a folder name under spec/ (only the first family's is `.`)"
        }
        dict set x dir [expr {$d eq "." ? $dir : [file join $dir $d]}]
        if {![file isdirectory [dict get $x dir]]} { spec::refuse $f $n dir "no folder spec/$d" }
        dict set x pins [regexp -all -inline {\S+} [dict get $x pins]]
        if {![llength [dict get $x pins]]} { spec::refuse $f $n pins "no pins" }
        if {![file readable [kit::path benches [dict get $x ideal]]]} { spec::refuse $f $n ideal "no benches/[dict get $x ideal]" }
        dict set x needs [regexp -all -inline {\S+} [dict get $x needs]]
        dict set x short [regexp -all -inline {\S+} [dict get $x short]]
        dict set families $fam $x
    }
    if {![dict size $families]} { spec::refuse $f - family "no family: the table holds no line of data, only comments" }
    dict for {fam fx} $families {
        set fdir [dict get $fx dir]
        set fc {}
        set f [file join $fdir conditions.tsv]
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set name [dict get $x name]
            set v [dict get $x value]
            if {[dict exists $fc $name]} { spec::refuse $f $n name "condition `$name` given twice" }
            if {$name eq "track_when"} {
                spec::oneof $f $n value $x {high low} "track_when "
            } elseif {![string is double -strict $v]} {
                spec::refuse $f $n value "`$v` is not a number"
            } elseif {$v < 0 || ($v == 0 && $name ni {vcm})} {
                spec::refuse $f $n value "$name `$v` must be positive"
            }
            dict set fc $name $v
            if {$fam eq [spec::first_family]} { dict set cond_line $name $n }
        }
        foreach name [dict get $fx needs] {
            if {![dict exists $fc $name]} { spec::refuse $f - name "no condition `$name`" }
        }
        dict set fcond $fam $fc
        set fk {}
        set f [file join $fdir corners.tsv]
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            spec::unique $f $n corner $x fk
            spec::corner_row $f $n $x
            lappend fk $x
        }
        if {![llength $fk]} { spec::refuse $f - corner "no corner" }
        dict set fcorners $fam $fk
        # The short form's corners (CORNERS=short): `*` is every corner of the family's table.
        set short [dict get $fx short]
        if {$short ne "*"} {
            foreach c $short {
                if {$c ni [lmap k $fk { dict get $k corner }]} { spec::refuse [file join $dir families.tsv] - short "family $fam: `$c` is not a corner of [kit::rel $f]" }
            }
        }
        # A grid of process, temperature and supply (make pvt), when the family has one.
        set g [file join $fdir grid.tsv]
        if {[file exists $g]} { dict set grids $fam [spec::grid_load $g $fk] }
        # Its element views (elements.tsv), when it has them: each a part of its blocks put back alone in the ideal.
        set g [file join $fdir elements.tsv]
        if {[file exists $g]} { dict set elements $fam [spec::elements_load $g [dict get $fx ideal]] }
    }
    set cond [dict get $fcond [spec::first_family]]
    set corners [dict get $fcorners [spec::first_family]]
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
    dict for {fam fx} $families {
        set f [file join [dict get $fx dir] rows.tsv]
        set nrows 0
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set row [dict get $x row]
            if {[dict exists $rows $row]} {
                spec::refuse $f $n row "row `$row` given twice[expr {[dict get $rows $row family] ne $fam ? " (family [dict get $rows $row family] has it: a row's name is the kit's)" : ""}]"
            }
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
            dict set x family $fam
            dict set rows $row $x
            incr nrows
        }
        if {!$nrows} { spec::refuse $f - row "no row: the table holds no line of data, only comments" }
    }
    # A corner's `rows` (when its table has the column): `*`, every row, or the rows of the family measured there.
    dict for {fam fk} $fcorners {
        set f [file join [dict get $families $fam dir] corners.tsv]
        set n 0
        foreach c $fk {
            if {![dict exists $c rows] || [dict get $c rows] eq "*"} continue
            foreach row [split [dict get $c rows] ,] {
                if {![dict exists $rows $row] || [dict get $rows $row family] ne $fam} {
                    spec::refuse $f [spec::line_of $f [dict get $c corner]] rows "corner [dict get $c corner]: `$row` is not a row of [kit::rel [file join [dict get $families $fam dir] rows.tsv]]"
                }
            }
        }
    }
    dict for {fam fx} $families {
        set f [file join [dict get $fx dir] blocks.tsv]
        set nb 0
        foreach r [kit::read_tsv_numbered $f] {
            lassign $r n x
            set b [dict get $x block]
            if {[dict exists $blocks $b]} { spec::refuse $f $n block "block `$b` given twice" }
            spec::oneof $f $n role $x {central reference neighbour}
            if {[dict get $x status] ni {built schematic planned}} {
                spec::refuse $f $n status "`[dict get $x status]` is none of built, schematic, planned"
            }
            # What the status claims must be there: the schematic, and for `built` the layout script too.
            set need [dict create built {spice tcl} schematic {spice} planned {}]
            foreach ext [dict get $need [dict get $x status]] {
                if {![file readable [spec::cell_file $b.$ext]]} { spec::refuse $f $n status "[dict get $x status], but there is no cells/$b.$ext" }
            }
            # A switch's gate node (track-and-holds): the table's, or none.
            foreach {k d} {gate - hold no} { if {![dict exists $x $k]} { dict set x $k $d } }
            spec::oneof $f $n hold $x {yes no}
            if {[dict get $x gate] eq ""} { spec::refuse $f $n gate "empty (name the switch's gate node, or -)" }
            if {[dict get $x hold] eq "yes" && [dict get $x gate] eq "-"} { spec::refuse $f $n hold "yes, but the block names no gate node to hold" }
            dict set x pins [split [dict get $x pins]]
            # A family's blocks share its pin order; the benches wire it so.
            if {[dict get $x pins] ne [dict get $fx pins]} { spec::refuse $f $n pins "`[dict get $x pins]` is not the pin order `[dict get $fx pins]`" }
            dict set x rows [split [dict get $x rows] ,]
            foreach row [dict get $x rows] {
                if {![dict exists $rows $row]} { spec::refuse $f $n rows "row `$row` is not in [expr {$fam eq [spec::first_family] ? "" : "[file tail [dict get $fx dir]]/"}]rows.tsv" }
                if {[dict get $rows $row family] ne $fam} { spec::refuse $f $n rows "row `$row` is a row of family [dict get $rows $row family], not of $fam" }
                if {$row eq "vgs" && [dict get $x gate] eq "-"} { spec::refuse $f $n rows "row vgs needs a gate node, and gate is -" }
            }
            # The ideal reference's figures: every ideal_* field a positive number.
            dict for {k v} $x { if {[string match ideal_* $k]} { spec::number $f $n $k $x 1 } }
            dict set x family $fam
            dict set blocks $b $x
            incr nb
        }
        if {!$nb} { spec::refuse $f - block "no block: the table holds no line of data, only comments" }
    }
    # A user's own blocks (spec/user_blocks.tsv, kit/user.tcl) join them, each row checked.
    user::load
    spec::check_tone
    bench::noise_tol
}

# A family's element views (elements.tsv): one line an element, `element instance ideal what`: the part's instance
# in each block's own subcircuit, and the subcircuit of the family's ideal file that stands in its place. The view
# that puts it back alone is `<element>_only` (bench::element_netlist). Each name once, each ideal subcircuit defined
# in the ideal file; a refusal names file, line and field.
proc spec::elements_load {f ideal} {
    set text [bench::ideal_text $ideal]
    set out {}
    set seen {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        foreach k {element instance ideal} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $x $k]]} { spec::refuse $f $n $k "`[dict get $x $k]` is not a name" }
        }
        foreach k {element instance} {
            set v [string tolower [dict get $x $k]]
            if {[dict exists $seen $k $v]} { spec::refuse $f $n $k "`[dict get $x $k]` given twice" }
            dict set seen $k $v 1
        }
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+[dict get $x ideal]\\s" $text]} {
            spec::refuse $f $n ideal "benches/$ideal defines no subcircuit `[dict get $x ideal]`"
        }
        lappend out $x
    }
    if {![llength $out]} { spec::refuse $f - element "no element: the table holds no line of data, only comments" }
    return $out
}

# The element views of a block (its family's elements.tsv): `<element>_only` each, in the table's order; none for a
# family without the table. They run at every corner of the block's family, as its schematic does.
proc spec::element_views {block} {
    set fam [spec::family_of $block]
    if {![dict exists $::spec::elements $fam]} { return {} }
    lmap e [dict get $::spec::elements $fam] { format %s_only [dict get $e element] }
}
# The element a view of BLOCK puts back (a dict of elements.tsv), or {} when the view is none of its element views.
proc spec::element_of {block view} {
    set fam [spec::family_of $block]
    if {![dict exists $::spec::elements $fam]} { return {} }
    foreach e [dict get $::spec::elements $fam] { if {"[dict get $e element]_only" eq $view} { return $e } }
    return {}
}
# Every element of a block's family, as dicts of elements.tsv.
proc spec::elements_of {block} {
    set fam [spec::family_of $block]
    expr {[dict exists $::spec::elements $fam] ? [dict get $::spec::elements $fam] : {}}
}

# The line of a table on which its first field reads NAME (for a refusal that comes after the table was read).
proc spec::line_of {f name} {
    foreach r [kit::read_tsv_numbered $f] { if {[lindex [dict values [lindex $r 1]] 0] eq $name} { return [lindex $r 0] } }
    return -
}

# The rows a block measures at a corner of its family: its rows, less those the corner's `rows` leaves out (CI runs a
# grid's worst point for the rows it is worst for).
proc spec::corner_rows {block corner} {
    set all [dict get [spec::block $block] rows]
    if {$corner eq "nom"} { return $all }
    set c [spec::corner $corner $block]
    if {![dict exists $c rows] || [dict get $c rows] eq "*"} { return $all }
    set want [split [dict get $c rows] ,]
    lmap r $all { expr {$r in $want ? $r : [continue]} }
}

# The first family of spec/families.tsv: its tables are spec/'s own, and a figure asked without a block is its.
proc spec::first_family {} { lindex [dict keys $::spec::families] 0 }
proc spec::family_names {} { dict keys $::spec::families }
proc spec::family {name} {
    if {![dict exists $::spec::families $name]} { kit::die "spec: unknown family `$name` (spec/families.tsv has [spec::family_names])" }
    dict get $::spec::families $name
}
# The family of a block (a user's block is a track-and-hold: the first family).
proc spec::family_of {block} {
    if {$block eq "" || ![dict exists $::spec::blocks $block]} { return [spec::first_family] }
    set b [dict get $::spec::blocks $block]
    expr {[dict exists $b family] ? [dict get $b family] : [spec::first_family]}
}
# The family a corner lookup goes by: a block's, a family's own name, or the first.
proc spec::fam_arg {who} {
    if {$who eq ""} { return [spec::first_family] }
    if {[dict exists $::spec::families $who]} { return $who }
    spec::family_of $who
}

# One line of a corners table (or a point of a grid): the library section(s), temperature and supply. `lib` is a
# section of the model library, or FET/RC: the fets of section FET with the resistors and capacitors of section RC
# (pdk::compose); `mc_lib` the section a Monte Carlo draw there loads, or `-` for none.
proc spec::corner_row {f n x} {
    set lib [dict get $x lib]
    if {$lib eq "" || ![regexp {^[A-Za-z0-9_]+(/[A-Za-z0-9_]+)?$} $lib]} { spec::refuse $f $n lib "corner [dict get $x corner] names no library section (a section, or FET/RC)" }
    if {![dict exists $x mc_lib] || [dict get $x mc_lib] eq ""} { spec::refuse $f $n mc_lib "corner [dict get $x corner] names no Monte Carlo section" }
    spec::number $f $n temp_c $x
    spec::number $f $n vdd_v $x 1
}

# A family's grid (grid.tsv): one line an axis, `axis values`: lib (sections, or FET/RC), temp_c and vdd_v; every
# combination a point named LIB_TEMPC_VDDV (FET/RC as FET-RC, a minus sign as m, the supply's point as v:
# ss-hh_125C_1v62). Returns the points as corner dicts (mc_lib `-`); the family's table may name a point again
# (CI runs each row's worst point of the grid: spec/<family>/corners.tsv).
proc spec::grid_load {f table} {
    set ax {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set a [dict get $x axis]
        if {$a ni {lib temp_c vdd_v}} { spec::refuse $f $n axis "`$a` is none of lib, temp_c, vdd_v" }
        if {[dict exists $ax $a]} { spec::refuse $f $n axis "axis `$a` given twice" }
        set vals [regexp -all -inline {\S+} [dict get $x values]]
        if {![llength $vals]} { spec::refuse $f $n values "no value" }
        foreach v $vals {
            if {$a eq "lib"} {
                spec::corner_row $f $n [dict create corner $v lib $v mc_lib - temp_c 0 vdd_v 1]
            } elseif {![string is double -strict $v] || ($a eq "vdd_v" && $v <= 0)} {
                spec::refuse $f $n values "`$v` is not a [expr {$a eq {vdd_v} ? {positive } : {}}]number"
            }
        }
        dict set ax $a $vals
    }
    foreach a {lib temp_c vdd_v} { if {![dict exists $ax $a]} { spec::refuse $f - axis "no axis `$a`" } }
    set out {}
    foreach lib [dict get $ax lib] {
        foreach t [dict get $ax temp_c] {
            foreach v [dict get $ax vdd_v] {
                set name [spec::grid_name $lib $t $v]
                lappend out [dict create corner $name lib $lib mc_lib - temp_c $t vdd_v $v]
            }
        }
    }
    return $out
}
proc spec::grid_name {lib t v} {
    set tn [string map {- m} [expr {$t == int($t) ? int($t) : $t}]]
    format "%s_%sC_%s" [string map {/ -} $lib] $tn [string map {. v} [format %g $v]]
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

# Every corner's section must be in the model library (both of a FET/RC pair), over every family and grid:
# checked before any deck is written.
proc spec::check_corners {} {
    set lib [pdk::models]
    set sections [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} [kit::slurp $lib]]
    set have [lmap {all s} $sections { string tolower $s }]
    dict for {fam fx} $::spec::families {
        set f [file join [dict get $fx dir] corners.tsv]
        set lines [kit::read_tsv_numbered $f]
        if {[dict exists $::spec::grids $fam]} {
            foreach c [dict get $::spec::grids $fam] { lappend lines [list - $c] }
        }
        foreach r $lines {
            lassign $r n x
            if {$n eq "-"} { set f [file join [dict get $fx dir] grid.tsv] }
            foreach k {lib mc_lib} {
                if {$k eq "mc_lib" && [dict get $x $k] eq "-"} continue
                foreach s [split [dict get $x $k] /] {
                    if {[string tolower $s] ni $have} {
                        spec::refuse $f $n $k "`$s` is not a section of [file tail $lib]"
                    }
                }
            }
            # A draw at a corner is that corner's process point with mismatch on: both sections load the same
            # fet, resistor and capacitor parameter files.
            if {[dict get $x mc_lib] ne "-" && [pdk::section_files [dict get $x lib]] ne [pdk::section_files [dict get $x mc_lib]]} {
                spec::refuse $f $n mc_lib "`[dict get $x mc_lib]` loads other parameters than `[dict get $x lib]`: a draw would leave the corner"
            }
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

# A condition of a family (spec/<family>/conditions.tsv): WHO is a block or a family, the first family without it.
proc spec::cond {name {who {}}} {
    set fam [spec::fam_arg $who]
    set c [dict get $::spec::fcond $fam]
    if {![dict exists $c $name]} { kit::die "spec: no condition `$name` in [kit::rel [file join [dict get [spec::family $fam] dir] conditions.tsv]]" }
    dict get $c $name
}

# The corners a run covers, of the family of WHO (a block or a family; the first family without it): every corner
# of its corners.tsv, or those CORNERS names (the environment's, a list of corners, spaces or commas between them):
# `short` is each family's short form (spec/families.tsv: the track-and-holds' typical corner and two extremes,
# every corner of the amplifiers' table), which CI runs; the rest runs by make. Every corner stays known
# (spec::corner, spec::all_corner_names): the ledger's lines of a corner a run does not cover are held by the runs
# that cover it.
proc spec::corner_names {{who {}}} {
    set fam [spec::fam_arg $who]
    set all [spec::all_corner_names $fam]
    set want [spec::corners_asked]
    if {$want eq ""} { return $all }
    if {$want eq "short"} {
        set want [dict get [spec::family $fam] short]
        if {$want eq "*"} { return $all }
    }
    lmap c $all { expr {$c in $want ? $c : [continue]} }
}
# The corners CORNERS names, as written (spaces or commas between them); empty when it is unset or blank.
proc spec::corners_asked {} {
    if {![info exists ::env(CORNERS)]} { return {} }
    regexp -all -inline {[^\s,]+} $::env(CORNERS)
}
# Every corner of a family's table (WHO: a block or a family; the first family without it).
proc spec::all_corner_names {{who {}}} { lmap c [dict get $::spec::fcorners [spec::fam_arg $who]] { dict get $c corner } }
# Every corner of every family's table, once each.
proc spec::every_corner_name {} {
    set out {}
    dict for {fam l} $::spec::fcorners { foreach c $l { if {[dict get $c corner] ni $out} { lappend out [dict get $c corner] } } }
    return $out
}
proc spec::view_names {} { lmap v $::spec::views { dict get $v view } }

# A corner of the family of WHO: its table's, else a point of its grid.
proc spec::corner {name {who {}}} {
    set fam [spec::fam_arg $who]
    foreach c [dict get $::spec::fcorners $fam] { if {[dict get $c corner] eq $name} { return $c } }
    if {[dict exists $::spec::grids $fam]} {
        foreach c [dict get $::spec::grids $fam] { if {[dict get $c corner] eq $name} { return $c } }
    }
    kit::die "spec: unknown corner `$name` ([kit::rel [file join [dict get [spec::family $fam] dir] corners.tsv]] has [spec::all_corner_names $fam])"
}
# The points of a family's grid (make pvt); empty when it has none.
proc spec::grid_names {who} {
    set fam [spec::fam_arg $who]
    if {![dict exists $::spec::grids $fam]} { return {} }
    lmap c [dict get $::spec::grids $fam] { dict get $c corner }
}

proc spec::row {name} {
    if {![dict exists $::spec::rows $name]} { kit::die "spec: unknown row `$name`" }
    dict get $::spec::rows $name
}

proc spec::block {name} {
    if {![dict exists $::spec::blocks $name]} {
        kit::die "spec: unknown block `$name` ([join [lmap fam [spec::family_names] { format {%s has %s} [kit::rel [file join [dict get [spec::family $fam] dir] blocks.tsv]] [lmap b [dict keys $::spec::blocks] { expr {[spec::family_of $b] eq $fam ? $b : [continue]} }] }] {; }])"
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

# pvt.tcl: a block over its family's whole grid of process, temperature and supply (spec/<family>/grid.tsv; make pvt),
# on its schematic: each row's own bench at every point, the figures into BUILD/report/pvt-<block>.tsv, and each
# row's worst point into pvt-<block>.md. CI runs the family's corners table (spec/<family>/corners.tsv), which must
# name each row's worst point of the grid: a row whose worst point it lacks is named here, and the run fails.

namespace eval pvt {
    variable header {block corner lib temp_c vdd_v row value unit limit verdict}
}

proc pvt::run {block} {
    set b [spec::built $block]
    set points [spec::grid_names $block]
    if {![llength $points]} { puts "pvt $block: its family ([spec::family_of $block]) has no grid (spec/<family>/grid.tsv): nothing to run"; return }
    pdk::check
    spec::check_corners
    set view [lindex [spec::block_views $block] 0]
    inputs::sim $block [list $view]
    # Each row's own bench only: the figures below come from it; a second route's bench (numpy's) is not run here.
    set own [lmap r [dict get $b rows] { dict get [spec::row $r] bench }]
    set benches [lmap be [bench::for_rows [dict get $b rows]] { expr {$be in $own ? $be : [continue]} }]
    set runs {}
    foreach p $points { foreach be $benches { lappend runs [list $block $view $p $be] } }
    bench::sim "$block (grid, [llength $points] points)" $runs
    set lines {}
    foreach r $runs {
        lassign $r blk v p be
        set c [spec::corner $p $block]
        foreach x [kit::read_tsv [file join [bench::dir {*}$r] result.tsv]] {
            set row [dict get $x row]
            if {$row ni [dict get $b rows] || [dict get [spec::row $row] bench] ne $be} continue
            lappend lines [dict create block $block corner $p lib [dict get $c lib] temp_c [dict get $c temp_c] vdd_v [dict get $c vdd_v] \
                row $row value [dict get $x value] unit [dict get $x unit] limit [dict get [spec::row $row] limit] verdict [spec::verdict $row [dict get $x value]]]
        }
    }
    kit::write_tsv [kit::bpath report pvt-$block.tsv] $::pvt::header $lines
    set worst [pvt::worst $lines]
    set table [spec::all_corner_names $block]
    set md "# $block over the grid ([llength $points] points of [kit::rel [file join [dict get [spec::family [spec::family_of $block]] dir] grid.tsv]], view $view)\n\n"
    append md "| row | limit | worst point | worst value | verdict | best value | misses | in the corners table |\n|---|---|---|---|---|---|---|---|\n"
    set bad [pvt::unnamed $block $worst $table]
    foreach row [dict get $b rows] {
        if {![dict exists $worst $row]} { continue }
        lassign [dict get $worst $row] wp wv bv nmiss unit
        set r [spec::row $row]
        set intab [expr {$wp in $table || [pvt::same_point $block $wp $table] ne ""}]
        append md "| $row | [dict get $r sense] [report::fmt [dict get $r limit] $unit] | $wp | [report::fmt $wv $unit] | [spec::verdict $row $wv] | [report::fmt $bv $unit] | $nmiss of [llength $points] | [expr {$intab ? "yes" : "no"}] |\n"
    }
    kit::spit [kit::bpath report pvt-$block.md] $md
    puts -nonewline $md
    puts "pvt $block: every figure in [kit::rel [kit::bpath report pvt-$block.tsv]], each row's worst point in pvt-$block.md"
    if {[llength $bad]} { kit::die "pvt $block: [join $bad {; }] (add the point to it, named as the grid names it)" }
}

# The rows whose worst point (pvt::worst's WORST) is no corner of TABLE (by name, or the same point under another
# name): one line each.
proc pvt::unnamed {block worst table} {
    set bad {}
    foreach row [dict get [spec::block $block] rows] {
        if {![dict exists $worst $row]} continue
        lassign [dict get $worst $row] wp wv bv nmiss unit
        if {$wp ni $table && [pvt::same_point $block $wp $table] eq ""} { lappend bad "$row: worst at $wp ([report::fmt $wv $unit]), not a corner of the family's corners table" }
    }
    return $bad
}

# A corner of TABLE that is the same point as the grid's P (the same library section, temperature and supply), or "".
proc pvt::same_point {block p table} {
    set c [spec::corner $p $block]
    foreach t $table {
        set x [spec::corner $t $block]
        if {[dict get $x lib] eq [dict get $c lib] && [dict get $x temp_c] == [dict get $c temp_c] && [dict get $x vdd_v] == [dict get $c vdd_v]} { return $t }
    }
    return ""
}

# Each row's worst point over LINES: row -> {point value best misses unit}; the worst is the lowest figure of a min row
# and the highest of a max row (the first such point in the grid's order on a tie), the best the other end.
proc pvt::worst {lines} {
    set out {}
    foreach l $lines {
        set row [dict get $l row]
        set v [dict get $l value]
        if {![string is double -strict $v]} continue
        set sense [dict get [spec::row $row] sense]
        set miss [expr {[dict get $l verdict] eq "miss"}]
        if {![dict exists $out $row]} { dict set out $row [list [dict get $l corner] $v $v $miss [dict get $l unit]]; continue }
        lassign [dict get $out $row] wp wv bv nm unit
        set worse [expr {$sense eq "min" ? $v < $wv : $v > $wv}]
        set better [expr {$sense eq "min" ? $v > $bv : $v < $bv}]
        dict set out $row [list [expr {$worse ? [dict get $l corner] : $wp}] [expr {$worse ? $v : $wv}] [expr {$better ? $v : $bv}] [expr {$nm + $miss}] $unit]
    }
    return $out
}

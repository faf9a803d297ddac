# build.test: the layout build finds its cells and their order in cells/ itself (kit/magic/build.tcl):
# every cells/*.tcl, each after the cells it places or whose ::cell::NAME namespace it reads; a cycle,
# a placed name that is not a literal word and a needed cell with no script each fail the build, named.
# Each case builds a scratch copy of cells/ with cell scripts added to it.

# A scratch repo root: a copy of cells/ plus the files of ADDED (dict file -> text), and the kit's
# drawing helpers. Builds CELLS (all when empty) and returns the build.result line.
proc build_scratch {name added {cells {}}} {
    set root [scratch $name]
    file mkdir [file join $root cells] [file join $root kit magic]
    foreach f [glob [kit::path cells *]] { file copy $f [file join $root cells] }
    file copy [kit::path kit magic draw.tcl] [file join $root kit magic]
    dict for {f text} $added { kit::spit [file join $root cells $f] $text }
    set b [file join $root build]
    layout::magic build.tcl [file join $root build.log] [dict create ROOT $root BUILD $b CELLS $cells]
    string trim [kit::slurp [file join $b mag build.result]]
}

# aaa_top sorts first, so only its placement of mim_unit can put it later.
set top_over_unit {# a trivial cell: one mim_unit placed
::draw::begin aaa_top
::draw::place mim_unit u0 0 0
}

test layout-build-order {an added cell that places another is built after it; every cells/*.tcl is built} {
    set line [build_scratch build-order [dict create aaa_top.tcl $top_over_unit]]
    set order [lrange $line 1 end]
    set scripts [lmap f [glob [kit::path cells *.tcl]] { file rootname [file tail $f] }]
    set before {}
    foreach {c below} {aaa_top mim_unit cs_array mim_unit th_plain cs_array th_plain sw_nmos th_plain clk_inv th_plain dnw_ring} {
        lappend before [expr {[lsearch $order $below] >= 0 && [lsearch $order $below] < [lsearch $order $c]}]
    }
    list [lindex $line 0] [expr {[lsort $order] eq [lsort [concat $scripts aaa_top]]}] $before
} {OK 1 {1 1 1 1 1 1}}

test layout-build-closure {SCB_CELLS builds the named cell and the cells it needs, in order} {
    build_scratch build-closure [dict create aaa_top.tcl $top_over_unit] aaa_top
} {OK mim_unit aaa_top}

test layout-build-cycle {a cell that places a cell reading its namespace: the build fails naming the cycle} {
    build_scratch build-cycle [dict create \
        cyc_a.tcl "namespace eval ::cell::cyc_a { variable x 1 }\n::draw::begin cyc_a\n::draw::place cyc_b b0 0 0\n" \
        cyc_b.tcl "::draw::begin cyc_b\n::draw::rect m1 0 0 \$::cell::cyc_a::x 1\n"] cyc_a
} {FAIL cell dependency cycle: cyc_a -> cyc_b -> cyc_a}

test layout-build-nonliteral {a placed cell named by a variable fails the build, naming the script and the word} {
    build_scratch build-nonliteral [dict create \
        bad_place.tcl "set c mim_unit\n::draw::begin bad_place\n::draw::place \$c u0 0 0\n"] bad_place
} {FAIL cells/bad_place.tcl: ::draw::place `$c`: the placed cell's name must be a literal word}

test layout-build-missing {a namespace read of a cell with no script fails the build, naming both} {
    build_scratch build-missing [dict create \
        reads_ghost.tcl "::draw::begin reads_ghost\n::draw::rect m1 0 0 \$::cell::ghost::w 1\n"] reads_ghost
} {FAIL cells/reads_ghost.tcl places or reads cell 'ghost', which has no script cells/ghost.tcl}

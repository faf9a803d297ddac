# recheck.test: numpy's second reading agrees with every figure of `make sim`, and disagrees when a
# figure is off by a factor of 2, when the kit reads the wrong clock phase, when the bench's clock
# sense is swapped, and when the kit takes the smallest spur for the largest.

set results [kit::bpath report results.tsv]
set rows [kit::read_tsv $results]

# A copy of results.tsv with one figure changed by a script of `value`.
proc results_changed {name block view corner row script} {
    set out {}
    foreach r $::rows {
        if {[dict get $r block] eq $block && [dict get $r view] eq $view && [dict get $r corner] eq $corner
            && [dict get $r row] eq $row} {
            set value [dict get $r value]
            dict set r value [eval $script]
        }
        lappend out $r
    }
    set f [file join [scratch recheck-$name] results.tsv]
    kit::write_tsv $f $report::header $out
    return $f
}

test recheck-agree-1 {numpy agrees with every figure of the run} {
    lassign [recheck --results $results --runs [kit::bpath runs]] rc out
    list $rc [regexp {recheck: \d+ agree, 0 disagree} $out] [regexp DISAGREE $out]
} {0 1 0}

foreach {row fault} {sfdr {expr {2 * $value}} sfdr {expr {$value + 6.02}} sfdr {expr {$value / 2}}
                     idd {expr {2 * $value}} idd {expr {$value / 2}} bw {expr {2 * $value}} bw {expr {$value / 2}}} {
    test recheck-factor-$row-[string map {" " ""} [lindex $fault 1]] "numpy disagrees with $row changed by [lindex $fault 1]" {
        set f [results_changed x th_plain sch tt $row $fault]
        lassign [recheck --results $f --runs [kit::bpath runs]] rc out
        list $rc [regexp "DISAGREE th_plain sch tt $row" $out]
    } {1 1}
}

# Re-run a copy of a tran run with its deck edited by a string map; the kit parses it as usual.
proc rerun {name src map} {
    set d [file join [scratch recheck-$name] runs th_plain sch tt tran]
    file mkdir $d
    foreach f {deck.cir .spiceinit meta.tsv} { file copy [file join $src $f] $d }
    kit::spit [file join $d deck.cir] [string map $map [kit::slurp [file join $d deck.cir]]]
    return $d
}

set src [kit::bpath runs th_plain sch tt tran]
set deck [kit::slurp [file join $src deck.cir]]
# Kit reads mid-track instead of mid-hold: every sample instant half a period early.
set T [expr {1.0 / [spec::cond fs]}]
set early {}
foreach l [split $deck \n] {
    if {[regexp {^(meas tran s\d+ find v\(vout\) at=)(\S+)$} $l -> head at]} { lappend early $l "$head[expr {$at - $T / 2}]" }
}
# Bench drives the clock the wrong way up: the block holds while CLK is high.
regexp {VCLK clk 0 pulse\(0 (\S+) } $deck -> vdd
set inverted [list "VCLK clk 0 pulse(0 $vdd " "VCLK clk 0 pulse($vdd 0 "]
# The block itself of swapped sense: its switch gate on CLKB, one inverter instead of two.
set sch [kit::slurp [kit::path cells th_plain.spice]]
foreach c {clk_inv sw_nmos cs_array} { set sch [string map [list ".include $c.spice" ".include [kit::path cells $c.spice]"] $sch] }
set sch [string map {"XSW VIN VOUT G VSS" "XSW VIN VOUT CLKB VSS"} $sch]
set swapped [file join [scratch recheck-swapped-netlist] th_plain.spice]
kit::spit $swapped $sch
set d1 [rerun early $src $early]
set d2 [rerun inverted $src $inverted]
set d3 [rerun swapped $src [list [kit::path cells th_plain.spice] $swapped]]
pool::run [list $d1 $d2 $d3]
foreach d [list $d1 $d2 $d3] { bench::parse $d }

proc recheck_run {d} {
    set f [file join [file dirname [file dirname [file dirname [file dirname [file dirname $d]]]]] results.tsv]
    set out {}
    foreach r [kit::read_tsv [file join $d result.tsv]] {
        lappend out [report::line th_plain sch tt [dict get $r row] [dict get $r value] [dict get $r unit]]
    }
    kit::write_tsv $f $report::header $out
    recheck --results $f --runs [file dirname [file dirname [file dirname [file dirname $d]]]]
}

test recheck-edge-1 {the kit reading the track phase instead of the hold phase is caught} {
    lassign [recheck_run $d1] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples differ} $out]
} {1 1}

test recheck-edge-2 {a bench clock of swapped sense (CLK low in the first half) is caught} {
    lassign [recheck_run $d2] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: kit's held samples differ} $out]
} {1 1}

test recheck-edge-3 {a block of swapped sense (holds while CLK is high) is caught} {
    lassign [recheck_run $d3] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr: VOUT holds while CLK is high} $out] [string match "*XSW VIN VOUT CLKB*" $sch]
} {1 1 1}

test recheck-minmax-1 {SFDR taken against the smallest spur instead of the largest is caught} {
    set x [lmap r [kit::read_tsv [file join $src samples.tsv]] { dict get $r vout }]
    set m [fft::mags $x]
    set k [lindex [lsearch -inline -index 0 [lmap r [kit::read_tsv [file join $src meta.tsv]] { list [dict get $r key] [dict get $r value] }] k] 1]
    set spurs [lreplace [lrange $m 1 end] [expr {$k - 1}] [expr {$k - 1}]]
    set wrong [expr {20 * log10([lindex $m $k] / [tcl::mathfunc::min {*}$spurs])}]
    set f [results_changed minmax th_plain sch tt sfdr [list expr $wrong]]
    lassign [recheck --results $f --runs [kit::bpath runs]] rc out
    list $rc [regexp {DISAGREE th_plain sch tt sfdr} $out]
} {1 1}

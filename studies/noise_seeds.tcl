#!/usr/bin/env tclsh
# noise_seeds.tcl -- the spread of the noise benches' held-noise reading over noise seeds, at the record length
# of the form (snr_points held samples), measured: what benches/noise_tol.tsv's windows are set from. Gates nothing.
#
#   tclsh studies/noise_seeds.tcl ?-seeds N? ?-ideal N? ?-blocks "..."? ?-views "..."? ?-benches "..."? ?-every "..."?
#                                              (make noiseseeds NOISESEEDS='...'; JOBS workers, 3 when unset)
#
# The reading is the one the benches check: the rms of the held samples minus the noiseless twin's, in dB against
# what the source was sized to (snr: kT/C of the netlist's capacitance on VOUT; noise_fit: .noise's integral at
# VOUT). It is read here from each run's samples.tsv, ngspice.log and meta.tsv, not from the bench's verdict, so
# a reading outside the window still counts. Runs: each block on each view at tt (-every: the corners run at
# every seed) for seeds 11 .. 10+N (-seeds, 20 unless given), at every corner of spec/corners.tsv for the first
# seed, and the ideal reference (every block's:
# an ideal switch and capacitor) for seeds 11 .. 10+M (-ideal, 200 unless given; under a second a run). Each seed
# gets its own copy of benches/settings.tsv (noise_seed) and its own build folder, BUILD/studies/noise_seeds/
# seed-N/ (the extracted netlists copied in); a folder whose inputs are unchanged is not run again.
# Writes BUILD/studies/noise_seeds/seeds.tsv (every reading) and spread.tsv (per bench, block, view and corner:
# count, mean, rms spread, min, max, and the same of the reading less the ideal's at the same seed), and prints
# spread.tsv as a table.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set opt [dict create -seeds 20 -ideal 200 -blocks {th_plain th_boot} -views {sch pex} -benches {snr noise_fit} -every tt]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { kit::die "noise_seeds: options: [join [dict keys $opt] {, }]" }
    dict set opt $k $v
}
foreach k {-seeds -ideal} {
    if {![regexp {^[1-9][0-9]*$} [dict get $opt $k]]} { kit::die "noise_seeds: $k `[dict get $opt $k]` is not a count" }
}
if {![info exists ::env(JOBS)] || $::env(JOBS) eq ""} { set ::env(JOBS) 3 }
set out [kit::bpath studies noise_seeds]
file mkdir $out
set main $::kit::build
set first 11
set nseed [dict get $opt -seeds]
set nideal [dict get $opt -ideal]
set blocks [dict get $opt -blocks]
set views [dict get $opt -views]
set benches [dict get $opt -benches]
foreach b $blocks {
    if {"pex" in $views && ![file readable [kit::bpath pex $b.spice]]} { kit::die "noise_seeds: no [kit::bpath pex $b.spice]: run `make BUILD=$main pex` first" }
}

# The runs: {seed block view corner bench}.
set plan {}
for {set s $first} {$s < $first + max($nseed, $nideal)} {incr s} {
    foreach be $benches {
        if {$s < $first + $nideal} { lappend plan [list $s [lindex $blocks 0] ideal nom $be] }
        if {$s >= $first + $nseed} continue
        foreach b $blocks {
            foreach v $views {
                foreach c [expr {$s == $first ? [spec::corner_names] : [dict get $opt -every]}] { lappend plan [list $s $b $v $c $be] }
            }
        }
    }
}

# Each seed's settings and build folder; the decks written (a finished run of the same inputs is kept).
set text [kit::slurp [kit::path benches settings.tsv]]
set todo {}
set dirs {}
foreach r $plan {
    lassign $r s b v c be
    set root [file join $out seed-$s]
    set f [file join $root settings.tsv]
    if {![file exists $f]} {
        file mkdir $root
        if {![regsub -line {^noise_seed\t\S+\t\S+} $text "noise_seed\t$s\t$s" u]} { kit::die "noise_seeds: no noise_seed line in benches/settings.tsv" }
        kit::spit $f $u
    }
    set ::bench::settings_file $f
    unset -nocomplain ::bench::settings
    set ::kit::build [file join $root build]
    if {$v eq "pex"} {
        file mkdir [kit::bpath pex]
        set src [file join $main pex $b.spice]
        set dst [kit::bpath pex $b.spice]
        if {![file exists $dst] || [kit::slurp $dst] ne [kit::slurp $src]} { file copy -force $src $dst }
    }
    set prep [bench::prepare $b $v $c $be]
    if {![bench::finished $prep]} { lappend todo [bench::put $prep] }
    lappend dirs [dict get $prep dir]
}
set ::kit::build $main
unset ::bench::settings_file
unset -nocomplain ::bench::settings

puts stderr "noise_seeds: [llength $todo] of [llength $dirs] runs to do on [pool::workers] workers"
set t [clock milliseconds]
set failed [pool::run $todo]
puts stderr [format "noise_seeds: %d runs in %.1f s" [llength $todo] [expr {([clock milliseconds] - $t) / 1000.0}]]
if {[llength $failed]} { kit::die "noise_seeds: [llength $failed] runs failed: [join [lmap d $failed { bench::failure $d }] {; }]" }

# The reading of a run: the held noise against the source's reference, in dB. The bench's parse writes
# samples.tsv before it judges; its verdict is not this study's.
proc reading {dir be} {
    catch {kit::raising { bench::parse $dir }}
    set d [lmap r [kit::read_tsv [file join $dir samples.tsv]] { expr {[dict get $r vout] - [dict get $r voutq]} }]
    set m [expr {[tcl::mathop::+ {*}$d] / double([llength $d])}]
    set held [expr {sqrt([tcl::mathop::+ {*}[lmap x $d { expr {($x - $m) ** 2} }]] / ([llength $d] - 1.0))}]
    if {$be eq "snr"} {
        foreach r [kit::read_tsv [file join $dir meta.tsv]] { if {[dict get $r key] eq "ktc"} { set ref [dict get $r value] } }
    } elseif {![regexp -line {^vn\s+=\s+(\S+)} [kit::slurp [file join $dir ngspice.log]] -> ref]} {
        kit::die "noise_seeds: no vn in $dir/ngspice.log"
    }
    list $held $ref [expr {20 * log10($held / $ref)}]
}

set rows {}
set got {}
foreach r $plan d $dirs {
    lassign $r s b v c be
    lassign [reading $d $be] held ref db
    lappend rows [dict create bench $be block $b view $v corner $c seed $s held_v [format %.6g $held] ref_v [format %.6g $ref] db [format %.4f $db]]
    dict set got [list $be $b $v $c] $s $db
}
kit::write_tsv [file join $out seeds.tsv] {bench block view corner seed held_v ref_v db} $rows

proc stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ 0.0 {*}$xs] / $n}]
    set sd [expr {$n > 1 ? sqrt([tcl::mathop::+ 0.0 {*}[lmap x $xs { expr {($x - $m) ** 2} }]] / ($n - 1)) : 0.0}]
    list $n $m $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
set spread {}
set md {}
dict for {key bys} $got {
    lassign $key be b v c
    lassign [stats [dict values $bys]] n m sd lo hi
    # Against the ideal at the same seed: what the block adds to the seed's own draw.
    set dif {}
    dict for {s db} $bys {
        set ik [list $be [lindex $blocks 0] ideal nom]
        if {$v ne "ideal" && [dict exists $got $ik $s]} { lappend dif [expr {$db - [dict get $got $ik $s]}] }
    }
    lassign [expr {[llength $dif] ? [stats $dif] : {0 0 0 0 0}}] dn dm dsd dlo dhi
    set seeds [lsort -integer [dict keys $bys]]
    set span [expr {[llength $seeds] > 1 ? "[lindex $seeds 0]..[lindex $seeds end]" : [lindex $seeds 0]}]
    set bname [expr {$v eq "ideal" ? "ideal" : $b}]
    lappend spread [dict create bench $be block $bname view $v corner $c seeds $span n $n mean_db [format %.3f $m] sd_db [format %.3f $sd] \
        min_db [format %.3f $lo] max_db [format %.3f $hi] less_ideal_mean_db [format %.3f $dm] less_ideal_sd_db [format %.3f $dsd]]
    lappend md [list $be $bname $v $c $span [format %+.2f $m] [format %.2f $sd] "[format %+.2f $lo] .. [format %+.2f $hi]" \
        [expr {$dn ? "[format %+.2f $dm] ± [format %.3f $dsd]" : "-"}]]
}
kit::write_tsv [file join $out spread.tsv] {bench block view corner seeds n mean_db sd_db min_db max_db less_ideal_mean_db less_ideal_sd_db} $spread
set N [bench::setting snr_points]
puts "held noise against the source's reference, dB, $N held samples (sqrt(2/N) in power: [format %.2f [expr {10 * log10(1 + sqrt(2.0 / ($N - 1)))}]] dB rms)\n"
puts [study::md {bench block view corner seeds mean rms min..max {less the ideal's at the same seed}} $md]

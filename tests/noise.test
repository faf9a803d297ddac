# noise.test: the SNR row's noise, against cases of known answer. The snr bench sizes its source (the kit's
# seeded Gaussian PWL in trnoise's shape) to kT/C of the capacitance on VOUT that the view's netlist holds: the
# held samples must carry that kT/C, for each of five seeds, on the ideal reference (a resistor and an ideal
# capacitor behind an ideal switch, where .noise must integrate kT/C too) and on th_boot's schematic at tt;
# their spread is printed. Each block's window (benches/noise_tol.tsv) holds its nominal source and refuses
# the source sized 2x in power at each of the five seeds, th_plain's schematic at tt too. A sampler in
# equilibrium cannot beat kT/C of its own capacitor: th_boot's SNR may not read above its ideal reference's
# at the same seed, here at five seeds and in the signed-off results at every corner and view.

# kT/C at 27 C of the ideal's capacitor, 4 units of 2 fF/um2 x (15.15 um)^2, which th_boot's schematic
# also holds on VOUT (tests/ktc.test): the known answer, computed here, not by the kit.
set C [dict get [spec::block th_boot] ideal_c]
set ktc [expr {sqrt(1.380649e-23 * 300.15 / $C)}]
# How far above its ideal a block's SNR may read at the same seed: the same draws reach both; a block
# holds a little less of them where its switch opens a few ns after the clock edge (the held value then
# mixes in the next draw), and its extracted C on VOUT is 1% larger (-0.05 dB of kT/C). Measured at seed
# 11: th_boot sch -0.01, pex +0.04..+0.05 dB. Today's .noise-sized source read +0.9 dB.
set above 0.3

proc vn_of {dir} {
    if {![regexp -line {^vn = (\S+)} [kit::slurp [file join $dir ngspice.log]] -> v]} { error "no vn in $dir" }
    return $v
}
# The held noise alone: rms about the mean of the held samples minus the noiseless twin's.
proc held_noise {dir} {
    set d [lmap r [kit::read_tsv [file join $dir samples.tsv]] { expr {[dict get $r vout] - [dict get $r voutq]} }]
    set m [expr {[tcl::mathop::+ {*}$d] / double([llength $d])}]
    expr {sqrt([tcl::mathop::+ {*}[lmap x $d { expr {($x - $m) ** 2} }]] / ([llength $d] - 1.0))}
}

# Five seeds of the SNR bench on the ideal and on th_boot sch tt, side by side, each seed in its own build folder
# (at the seed of benches/settings.tsv, th_boot's and th_plain's schematic runs have the sign-off's very decks and
# are copies of its runs, shared_put; each seed's ideal reads the ideal netlist of its own build, and runs).
bench::setting fft_points
set saved [list $::kit::build $::bench::settings]
set seeds {11 12 13 14 15}
set dirs {}
foreach seed $seeds {
    set root [scratch noise-seed-$seed]
    kit::spit [file join $root settings.tsv] [regsub -line {^noise_seed\t\S+\t\S+} [kit::slurp [kit::path benches settings.tsv]] "noise_seed\t$seed\t$seed"]
    set ::bench::settings_file [file join $root settings.tsv]
    unset ::bench::settings
    set ::kit::build [file join $root build]
    foreach {view corner} {ideal nom sch tt} { dict set dirs $seed $view [shared_write th_boot $view $corner snr] }
    dict set dirs $seed plain [shared_write th_plain sch tt snr]
}
lassign $saved ::kit::build ::bench::settings
unset ::bench::settings_file
set failed [shared_run [concat {*}[lmap s $seeds { dict values [dict get $dirs $s] }]]]
set parsed {}
foreach seed $seeds {
    foreach view {ideal sch plain} {
        set d [dict get $dirs $seed $view]
        if {$d in $failed} { dict set parsed $seed $view "failed: [bench::failure $d]"; continue }
        if {[catch {bench::parse $d} r]} { dict set parsed $seed $view "parse: $r"; continue }
        dict set parsed $seed $view [list [lindex $r 0 1] [held_noise $d]]
    }
}

test noise-ktc-noise {.noise of the ideal (a resistor, an ideal switch and capacitor) integrates kT/C at VOUT within 1%} {
    set p {}
    foreach seed $seeds {
        set d [dict get $dirs $seed ideal]
        if {$d in $failed} { lappend p "failed: [bench::failure $d]"; continue }
        set v [vn_of $d]
        if {abs($v / $ktc - 1) > 0.01} { lappend p "seed $seed: vn $v against kT/C $ktc" }
    }
    set p
} {}

test noise-ktc-held {the held samples of the kT/C-sized source carry kT/C within 1 dB at each of five seeds, on the ideal and on th_boot sch tt; the SNR spread is printed} {
    set p {}
    foreach view {ideal sch} {
        set snr {}
        foreach seed $seeds {
            set r [dict get $parsed $seed $view]
            if {[llength $r] != 2} { lappend p "$view seed $seed: $r"; continue }
            lassign $r s held
            lappend snr $s
            set off [expr {20 * log10($held / $ktc)}]
            puts [format "   %-5s seed %d: held noise %.1f uV rms (%+.2f dB against kT/C %.1f uV), SNR %.2f dB" $view $seed [expr {$held * 1e6}] $off [expr {$ktc * 1e6}] $s]
            if {abs($off) > 1.0} { lappend p "$view seed $seed: held noise $off dB from kT/C" }
        }
        if {[llength $snr] < 2} continue
        set mean [expr {[tcl::mathop::+ {*}$snr] / double([llength $snr])}]
        set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $snr { expr {($x - $mean) ** 2} }]] / ([llength $snr] - 1.0))}]
        puts [format "   %-5s SNR over %d seeds: mean %.2f dB, spread %.2f dB rms, %.2f dB min to max" $view [llength $snr] $mean $sd \
            [expr {[tcl::mathfunc::max {*}$snr] - [tcl::mathfunc::min {*}$snr]}]]
        # The spread must sit well inside the SNR row's margin (the drawn block reads about 5 dB over 73).
        if {$sd > 0.6} { lappend p "$view: SNR spreads $sd dB rms over the seeds" }
    }
    set p
} {}

test noise-boot-seeds {th_boot sch tt's SNR is no more than 0.3 dB above its ideal reference's at each of five seeds} {
    set p {}
    foreach seed $seeds {
        set i [dict get $parsed $seed ideal]
        set b [dict get $parsed $seed sch]
        if {[llength $i] != 2 || [llength $b] != 2} { lappend p "seed $seed: ideal $i, sch $b"; continue }
        set gap [expr {[lindex $b 0] - [lindex $i 0]}]
        puts [format "   seed %d: th_boot sch tt %.2f dB, ideal %.2f dB (%+.2f dB)" $seed [lindex $b 0] [lindex $i 0] $gap]
        if {$gap > $above} { lappend p "seed $seed: th_boot [lindex $b 0] dB, ideal [lindex $i 0] dB" }
    }
    set p
} {}

# C on VOUT of a signed-off snr run (its noise.tsv): the ideal capacitor a view and corner is held against has
# that C, so the ideal's SNR moves by 10 log10(C / C_ideal) (the capacitor corners hh and ll: +0.53 / -0.56 dB).
proc run_c {view corner} {
    foreach r [kit::read_tsv [kit::bpath runs th_boot $view $corner snr noise.tsv]] { if {[dict get $r name] eq "c_vout"} { return [dict get $r value] } }
    error "no c_vout in th_boot $view $corner snr noise.tsv"
}
test noise-results-ideal {results.tsv of the signed-off run: th_boot's SNR at each corner and view is no more than 0.3 dB above its ideal reference's (same seed), the ideal's taken at the view's own C on VOUT} {
    set rs [kit::read_tsv [kit::bpath report results.tsv]]
    set ideal {}
    set p {}
    foreach r $rs { if {[dict get $r block] eq "th_boot" && [dict get $r row] eq "snr" && [dict get $r view] eq "ideal"} { set ideal [dict get $r value] } }
    if {$ideal eq ""} { return "no ideal SNR of th_boot in results.tsv" }
    set ci [run_c ideal nom]
    set n 0
    foreach r $rs {
        if {[dict get $r block] ne "th_boot" || [dict get $r row] ne "snr" || [dict get $r view] eq "ideal"} continue
        incr n
        set own [expr {$ideal + 10 * log10([run_c [dict get $r view] [dict get $r corner]] / $ci)}]
        set gap [expr {[dict get $r value] - $own}]
        if {$gap > $above} { lappend p "[dict get $r view] [dict get $r corner]: [dict get $r value] dB, [format %+.2f $gap] dB above the ideal's [format %.2f $own] dB at its C" }
    }
    if {$n != 2 * [llength [spec::corner_names]]} { lappend p "$n SNR figures of th_boot, want every corner on sch and pex" }
    set p
} {}

test noise-window-seeds {each block's window of benches/noise_tol.tsv holds its nominal source and refuses it sized 2x in power (+3.01 dB) at each of five seeds: the ideal, th_boot sch tt, th_plain sch tt; the readings' spread is printed} {
    set p {}
    foreach {view block} {ideal th_boot sch th_boot plain th_plain} {
        lassign [bench::noise_window snr $block [expr {$view eq "plain" ? "sch" : $view}]] lo hi
        set offs {}
        foreach seed $seeds {
            set r [dict get $parsed $seed $view]
            if {[llength $r] != 2} { lappend p "$view seed $seed: $r"; continue }
            set off [expr {20 * log10([lindex $r 1] / $ktc)}]
            lappend offs $off
            if {$off < $lo || $off > $hi} { lappend p "$block $view seed $seed: [format %+.2f $off] dB outside $lo..$hi dB" }
            if {$off + 20 * log10(sqrt(2)) <= $hi} { lappend p "$block $view seed $seed: 2x in power would read [format %+.2f [expr {$off + 3.01}]] dB, inside $lo..$hi dB" }
        }
        if {[llength $offs] < 2} continue
        set m [expr {[tcl::mathop::+ {*}$offs] / double([llength $offs])}]
        set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $offs { expr {($x - $m) ** 2} }]] / ([llength $offs] - 1.0))}]
        puts [format "   %-8s %-5s held noise against kT/C over %d seeds: mean %+.2f dB, spread %.2f dB rms, %+.2f..%+.2f dB; window %+.2f..%+.2f dB (2x in power: %+.2f..%+.2f dB)" \
            $block $view [llength $offs] $m $sd [tcl::mathfunc::min {*}$offs] [tcl::mathfunc::max {*}$offs] $lo $hi \
            [expr {[tcl::mathfunc::min {*}$offs] + 3.01}] [expr {[tcl::mathfunc::max {*}$offs] + 3.01}]]
    }
    set p
} {}

# The noise source of an snr run as its deck writes it: the PWL of the VUNIT line and its continuation lines.
proc pwl_of {dir} {
    set out {}
    set in 0
    foreach l [split [kit::slurp [file join $dir deck.cir]] \n] {
        if {[string match "VUNIT *" $l]} { set in 1 } elseif {$in && ![string match "+*" $l]} { break }
        if {$in} { lappend out $l }
    }
    return $out
}
test noise-seed-repeat {a seed repeats its draws across processes and folders: the sign-off's snr run of the ideal reference (its deck written by the sign-off's own process, in the sign-off's build) and this file's run at the same seed (written by this process in its own build folder and run here, not copied) carry the same noise source and hold the same noise; the next seed's run carries other draws and holds other noise} {
    set seed [bench::setting noise_seed]
    set other [lindex [lmap s $seeds { expr {$s == $seed ? [continue] : $s} }] 0]
    set a [kit::bpath runs th_boot ideal nom snr]
    set b [dict get $dirs $seed ideal]
    set c [dict get $dirs $other ideal]
    set p {}
    if {[file normalize $a] eq [file normalize $b] || $b in $::shared_copied || $b in $failed} { lappend p "seed $seed's run here is not a run of its own: $b" }
    if {$c in $failed} { lappend p "seed $other's run failed" }
    if {[llength $p]} { return $p }
    set pa [pwl_of $a]; set pb [pwl_of $b]; set pc [pwl_of $c]
    if {[llength $pa] < 100} { lappend p "the sign-off's deck holds [llength $pa] lines of noise source" }
    if {$pa ne $pb} { lappend p "seed $seed: the sign-off's deck and this run's carry different draws" }
    if {$pc eq $pb} { lappend p "seed $other carries the draws of seed $seed" }
    set na [held_noise $a]; set nb [held_noise $b]; set nc [held_noise $c]
    puts [format "   seed %d: held noise %.4f uV rms (sign-off's run) and %.4f uV rms (this run); seed %d: %.4f uV rms" $seed [expr {$na * 1e6}] [expr {$nb * 1e6}] $other [expr {$nc * 1e6}]]
    if {abs($na - $nb) > 1e-10} { lappend p "seed $seed: held noise $na V in the sign-off's run, $nb V here" }
    if {abs($nc - $nb) < 1e-7} { lappend p "seed $other holds the noise of seed $seed: $nc V, $nb V" }
    set p
} {}

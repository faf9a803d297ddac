# noise.test: the SNR bench's noise, against a case of known answer. The ideal reference is a resistor and
# an ideal capacitor behind an ideal switch: .noise must integrate exactly kT/C at VOUT, and the held
# samples of the sized noise source must carry it, for each of five seeds; their spread is printed.

# kT/C of the ideal's capacitor at 27 C: the known answer, computed here, not by the kit.
set C [dict get [spec::block th_boot] ideal_c]
set ktc [expr {sqrt(1.380649e-23 * 300.15 / $C)}]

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

# Five seeds of the ideal's SNR bench, side by side, each in its own build folder.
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
    lappend dirs [bench::write th_boot ideal nom snr]
}
lassign $saved ::kit::build ::bench::settings
unset ::bench::settings_file
set failed [pool::run $dirs]

test noise-ktc-noise {.noise of the ideal (a resistor, an ideal switch and capacitor) integrates kT/C at VOUT within 1%} {
    set p {}
    foreach d $dirs {
        if {$d in $failed} { lappend p "failed: [bench::failure $d]"; continue }
        set v [vn_of $d]
        if {abs($v / $ktc - 1) > 0.01} { lappend p "[file tail [file dirname [file dirname [file dirname [file dirname [file dirname $d]]]]]]: vn $v against kT/C $ktc" }
    }
    set p
} {}

test noise-ktc-held {the held samples of the sized source carry kT/C within 1 dB at each of five seeds; the spread is printed} {
    set p {}
    set snr {}
    foreach seed $seeds d $dirs {
        if {$d in $failed} { lappend p "$seed failed"; continue }
        set r [bench::parse $d]
        lappend snr [lindex $r 0 1]
        set off [expr {20 * log10([held_noise $d] / $ktc)}]
        puts [format "   seed %d: held noise %.1f uV rms (%+.2f dB against kT/C %.1f uV), SNR %.2f dB" $seed [expr {[held_noise $d] * 1e6}] $off [expr {$ktc * 1e6}] [lindex $r 0 1]]
        if {abs($off) > 1.0} { lappend p "seed $seed: held noise $off dB from kT/C" }
    }
    set mean [expr {[tcl::mathop::+ {*}$snr] / double([llength $snr])}]
    set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $snr { expr {($x - $mean) ** 2} }]] / ([llength $snr] - 1.0))}]
    puts [format "   SNR over %d seeds: mean %.2f dB, spread %.2f dB rms, %.2f dB min to max" [llength $snr] $mean $sd \
        [expr {[tcl::mathfunc::max {*}$snr] - [tcl::mathfunc::min {*}$snr]}]]
    # The spread must sit well inside the SNR row's margin (the drawn block reads 5 dB over 73).
    if {$sd > 0.6} { lappend p "SNR spreads $sd dB rms over the seeds" }
    set p
} {}

test noise-seed-repeat {a seed repeats its draws: the kit's Gaussian draws are the same on every call} {
    expr {[bench::gauss_draws 11 300] eq [bench::gauss_draws 11 300] && [bench::gauss_draws 11 300] ne [bench::gauss_draws 12 300]}
} 1

# fft.tcl: coherent single-tone analysis of held samples (VLSI Data Conversion Circuits, Lecture 7, Gate
# Boosted Switches - 1, measures a switch by its harmonics against the tone: HD2 and HD3, slide 03:08).
# The tone must fall on a whole number of cycles in the record, with a cycle count prime to the record
# length, so every sample phase is distinct and no window is needed. Harmonics that fold onto the tone,
# onto DC or onto each other cannot be told apart: such a tone is refused by name.

namespace eval fft {}

proc fft::gcd {a b} { while {$b} { lassign [list $b [expr {$a % $b}]] a b }; return $a }

# Frequency at which harmonic h of fin lands after sampling at fs (folded into 0..fs/2).
proc fft::alias {fin fs h} {
    set f [expr {fmod($h * double($fin), double($fs))}]
    return [expr {$f > $fs / 2.0 ? $fs - $f : $f}]
}

# Refuse a tone whose harmonics 2..H fold onto DC, the tone, or each other.
proc fft::check_overlap {fin fs {H 5}} {
    set tol [expr {1e-9 * $fs}]
    set seen [list 0 DC [fft::alias $fin $fs 1] tone]
    for {set h 2} {$h <= $H} {incr h} {
        set f [fft::alias $fin $fs $h]
        foreach {g name} $seen {
            if {abs($f - $g) <= $tol} {
                kit::die "overlapping harmonic bins: HD$h of fin=$fin Hz at fs=$fs Hz folds to [format %g $f] Hz, onto $name"
            }
        }
        lappend seen $f HD$h
    }
}

# Cycle count k of the tone in N samples; refuse a non-coherent tone.
proc fft::check_coherent {fin fs N} {
    set kf [expr {double($fin) * $N / $fs}]
    set k [expr {round($kf)}]
    if {abs($kf - $k) > 1e-6} {
        kit::die "non-coherent tone: fin=$fin Hz gives [format %.6g $kf] cycles in N=$N samples at fs=$fs Hz, not a whole number"
    }
    if {$k <= 0 || 2 * $k >= $N} {
        kit::die "non-coherent tone: fin=$fin Hz is $k cycles in N=$N samples, outside 0 < k < N/2"
    }
    if {[fft::gcd $k $N] != 1} {
        kit::die "non-coherent tone: k=$k cycles and N=$N samples share a factor [fft::gcd $k $N], samples repeat"
    }
    return $k
}

# The coherent tone nearest frac*fs: the cycle count prime to N nearest frac*N, below N/2.
proc fft::tone {fs N frac {H 5}} {
    if {![string is integer -strict $N] || $N < 8} { kit::die "non-integer FFT size: N=$N samples is not a whole number of at least 8" }
    if {$frac <= 0 || $frac >= 0.5} {
        kit::die "tone above Nyquist: tone_frac=$frac puts fin at [format %g [expr {$frac * $fs}]] Hz, outside 0 < fin < fs/2 = [format %g [expr {$fs / 2.0}]] Hz"
    }
    set target [expr {$frac * $N}]
    set best {}
    for {set k 1} {2 * $k < $N} {incr k} {
        if {[fft::gcd $k $N] != 1} continue
        if {$best eq "" || abs($k - $target) < abs($best - $target)} { set best $k }
    }
    if {$best eq ""} { kit::die "non-coherent tone: no cycle count prime to N=$N" }
    set fin [expr {double($best) * $fs / $N}]
    fft::check_overlap $fin $fs $H
    fft::check_coherent $fin $fs $N
    return [list $best $fin]
}

# Magnitude of DFT bins 0..N/2 of a real record (N is small: a direct sum is plenty).
proc fft::mags {x} {
    set N [llength $x]
    set pi 3.14159265358979323846
    set out {}
    for {set b 0} {$b <= $N / 2} {incr b} {
        set re 0.0; set im 0.0
        set n 0
        foreach v $x {
            set a [expr {2.0 * $pi * (($b * $n) % $N) / $N}]
            set re [expr {$re + $v * cos($a)}]
            set im [expr {$im - $v * sin($a)}]
            incr n
        }
        lappend out [expr {hypot($re, $im)}]
    }
    return $out
}

# Spectrum summary of N coherent samples with the tone at bin k: SFDR (dB, tone over the largest other
# bin, DC excluded) and the levels of harmonics 2..H relative to the tone (dBc).
proc fft::analyse {x k {H 5}} {
    set N [llength $x]
    set m [fft::mags $x]
    set tone [lindex $m $k]
    if {$tone <= 0} { kit::die "fft: no signal at the tone bin $k" }
    set spur 0.0; set spurbin 0
    for {set b 1} {$b <= $N / 2} {incr b} {
        if {$b == $k} continue
        if {[lindex $m $b] > $spur} { set spur [lindex $m $b]; set spurbin $b }
    }
    set floor [expr {max($spur, 1e-300)}]
    set res [dict create sfdr [expr {20 * log10($tone / $floor)}] spurbin $spurbin tone [expr {2.0 * $tone / $N}]]
    for {set h 2} {$h <= $H} {incr h} {
        set b [expr {($h * $k) % $N}]
        if {$b > $N / 2} { set b [expr {$N - $b}] }
        dict set res hd$h [expr {20 * log10(max([lindex $m $b], 1e-300) / $tone)}]
    }
    return $res
}

# The bins of an N-sample record that hold signal, not noise: DC, the tone k and harmonics 2..H, folded
# into 0..N/2.
proc fft::signal_bins {N k H} {
    set bins [list 0 $k]
    for {set h 2} {$h <= $H} {incr h} {
        set b [expr {($h * $k) % $N}]
        if {$b > $N / 2} { set b [expr {$N - $b}] }
        lappend bins $b
    }
    return $bins
}

# Noise of N coherent samples with the tone at bin k: the power in every bin but DC, the tone and
# harmonics 2..H, scaled up to the whole band 0..fs/2 (the left-out bins assumed to carry the same
# noise), as an rms voltage; and SNR = tone power over that noise (dB).
proc fft::noise {x k {H 5}} {
    set N [llength $x]
    set m [fft::mags $x]
    set skip [fft::signal_bins $N $k $H]
    set used 0.0; set all 0.0; set p 0.0
    for {set b 1} {$b <= $N / 2} {incr b} {
        # One-sided: every bin but Nyquist stands for two of the full spectrum.
        set w [expr {($b == $N / 2 ? 1.0 : 2.0) / double($N) / $N}]
        if {$b != $k} { set all [expr {$all + $w}] }
        if {$b in $skip} continue
        set used [expr {$used + $w}]
        set p [expr {$p + $w * [lindex $m $b] ** 2}]
    }
    if {$used <= 0} { kit::die "fft: no noise bins left in $N samples" }
    set noise [expr {$p * $all / $used}]
    set sig [expr {2.0 * [lindex $m $k] ** 2 / $N / $N}]
    dict create noise_rms [expr {sqrt($noise)}] snr [expr {10 * log10($sig / max($noise, 1e-300))}]
}

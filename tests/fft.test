# fft.test: tone choice, refusal of a non-coherent tone and of folding harmonics, and the
# spectrum figures on records whose answer is known.

test fft-tone-1 {the test tone is coherent, prime to N, nearest 0.45 fs} {
    fft::tone 1e6 64 0.45
} {29 453125.0}

test fft-overlap-1 {the mission's fin=400 kHz at fs=1 MHz is refused: HD2 and HD3 fold to 200 kHz} {
    failure { fft::check_overlap 400e3 1e6 }
} {overlapping harmonic bins: HD3 of fin=400e3 Hz at fs=1e6 Hz folds to 200000 Hz, onto HD2}

test fft-overlap-2 {a tone at fs/4 is refused: HD2 folds onto fs/2 and HD4 onto DC} {
    string match "overlapping harmonic bins:*" [failure { fft::check_overlap 250e3 1e6 }]
} 1

test fft-coherent-1 {0.45 fs itself is not a whole number of cycles in 64 samples} {
    string match "non-coherent tone:*28.8 cycles*" [failure { fft::check_coherent 450e3 1e6 64 }]
} 1

test fft-coherent-2 {32 cycles in 64 samples share a factor: refused} {
    string match "non-coherent tone:*" [failure { fft::check_coherent 500e3 1e6 64 }]
} 1

test fft-coherent-3 {28 cycles in 64 samples repeat samples: refused} {
    string match "non-coherent tone:*share a factor 4*" [failure { fft::check_coherent 437500 1e6 64 }]
} 1

# A record with a known second harmonic: 1 mV against 0.5 V is -54 dBc, so SFDR 54 dB.
proc tone_record {N k a2 a3} {
    set x {}
    for {set n 0} {$n < $N} {incr n} {
        set p [expr {2 * acos(-1) * $k * $n / $N}]
        lappend x [expr {0.9 + 0.5 * sin($p) + $a2 * sin(2 * $p) + $a3 * sin(3 * $p)}]
    }
    return $x
}

test fft-analyse-1 {SFDR and HD2 of a known record} {
    set a [fft::analyse [tone_record 64 29 1e-3 0] 29]
    list [format %.2f [dict get $a sfdr]] [format %.2f [dict get $a hd2]] [dict get $a spurbin]
} {53.98 -53.98 6}

test fft-analyse-2 {the largest spur sets SFDR, not the first: HD3 above HD2} {
    set a [fft::analyse [tone_record 64 29 1e-4 2e-3] 29]
    list [format %.2f [dict get $a sfdr]] [dict get $a spurbin]
} {47.96 23}

test fft-analyse-3 {a factor of 2 in the spur moves SFDR by 6.02 dB} {
    set a [dict get [fft::analyse [tone_record 64 29 1e-3 0] 29] sfdr]
    set b [dict get [fft::analyse [tone_record 64 29 2e-3 0] 29] sfdr]
    format %.2f [expr {$a - $b}]
} 6.02

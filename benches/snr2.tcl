# snr2: no row of its own; the raw spectrum numpy reads for the second route to snr (spec/rows.tsv `route2`)
# and for its check of the snr bench's .noise integral: .noise of VOUT in track at Vcm, the sweep of the snr
# bench's (noise_ppd points a decade from ac_fstart to noise_fstop).

proc deck {ctx} {
    list [list @NPPD@ [bench::setting noise_ppd] @FSTART@ [bench::setting ac_fstart] @NSTOP@ [bench::setting noise_fstop]] {}
}

proc parse {meas meta dir} { return {} }

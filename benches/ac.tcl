# ac: row bw, the -3 dB frequency of VIN to VOUT in track at Vcm (numpy reads it again from `step`).

proc deck {ctx} {
    list [list @PPD@ [bench::setting ac_ppd] @FSTART@ [bench::setting ac_fstart] @FSTOP@ [bench::setting ac_fstop]] {}
}

proc parse {meas meta dir} {
    if {![dict exists $meas bw]} { kit::die "bench: no -3 dB point in [file join $dir ngspice.log] (bandwidth beyond the sweep?)" }
    list [list bw [dict get $meas bw] Hz]
}

# sci_cl: the closed loop of an SC integrator in phi2, the second route of phi2_pm and phi2_gain (numpy reads out.raw;
# the kit keeps the closed loop's gain at the first point, no row of its own).

proc deck {ctx} {
    bench::load sci_loop
    set b [dict get $ctx block]
    lassign [::benches::sci_loop::phi2_copy $ctx] copy sum
    list [list @PHI2@ $copy @PPD@ [bench::setting amp_ppd] @FSTART@ [bench::setting amp_fstart] @FSTOP@ [bench::setting amp_fstop] \
        @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b]] [dict create cload [spec::cond cload $b] sum $sum]
}

proc parse {meas meta dir} {
    if {![dict exists $meas cl_h0]} { kit::die "bench: no cl_h0 in [file join $dir ngspice.log]" }
    list [list cl_h0 [dict get $meas cl_h0] dB "closed loop of phi2 at the first point, VCM to VOUT"]
}

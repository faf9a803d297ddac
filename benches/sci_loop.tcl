# sci_loop: rows phi2_pm and phi2_gain of an SC integrator (Middlebrook's double injection at the OTA's output in
# phi2); numpy reads them again from out.raw and from the closed loop of sci_cl. `phi2_copy` writes the copy of the
# block's subcircuit the loop benches take (sci_cl and sci_snr call it too).

# The block's subcircuit (the run's netlist, any view) copied as <subckt>_phi2 with one more pin, OA: the OTA (the
# element `amp` of the family's elements.tsv, its pins in the amplifiers' order VDD VSS INP INN OUT IBIAS) drives OA
# instead of its output net, and RDC (1 GOhm, noiseless) runs from that net to the OTA's INN net: the loop's DC path.
# Returns {text sum out}: the copy, and the flat names of the summing node (INN's net) and the output net below XDUT.
proc phi2_copy {ctx} {
    set b [dict get $ctx block]
    set sub [dict get $ctx subckt]
    set amp [lsearch -inline -index 0 [lmap e [spec::elements_of $b] { list [dict get $e element] $e }] amp]
    if {$amp eq ""} { kit::die "bench: the family of $b names no element `amp` (its elements.tsv): no OTA to break the loop at" }
    set inst [dict get [lindex $amp 1] instance]
    set pins [dict get [spec::family amp] pins]
    set text [kit::slurp [dict get $ctx netlist]]
    set lines {}
    set inside 0
    set found 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$sub\\s+(.*)$" $l -> ports]} {
            set inside 1
            lappend lines "* $sub in phi2 for the loop benches (benches/sci_loop.tcl): its OTA drives OA, RDC closes the loop at DC"
            lappend lines ".subckt ${sub}_phi2 [string trim $ports] OA"
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $l]} {
            lappend lines "RDC $out $sum 1e9 noisy=0" ".ends ${sub}_phi2"
            break
        }
        set w [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $w 0] $inst]} {
            if {[llength $w] != [llength $pins] + 2} { kit::die "bench: $inst in [kit::rel [dict get $ctx netlist]] has [expr {[llength $w] - 2}] nodes, not the amplifiers' [llength $pins]" }
            set sum [lindex $w [expr {[lsearch $pins INN] + 1}]]
            set out [lindex $w [expr {[lsearch $pins OUT] + 1}]]
            lset w [expr {[lsearch $pins OUT] + 1}] OA
            set l [join $w]
            incr found
        }
        lappend lines $l
    }
    if {$found != 1} { kit::die "bench: subcircuit $sub of [kit::rel [dict get $ctx netlist]] holds the OTA's instance $inst $found times, not once" }
    # A pin of the block is named by the bench's net; an inner net is xdut.<net>.
    set nets [stress::nets $b]
    set fp [lmap p [dict get [spec::family [spec::family_of $b]] pins] { string tolower $p }]
    foreach v {sum out} {
        set n [string tolower [set $v]]
        set i [lsearch -exact $fp $n]
        set flat_$v [expr {$i >= 0 ? [lindex $nets $i] : "xdut.$n"}]
    }
    list [join $lines \n] $flat_sum $flat_out
}

proc deck {ctx} {
    set b [dict get $ctx block]
    lassign [phi2_copy $ctx] copy sum
    list [list @PHI2@ $copy @SUM@ $sum @PPD@ [bench::setting amp_ppd] @FSTART@ [bench::setting amp_fstart] @FSTOP@ [bench::setting amp_fstop] \
        @IBIAS@ [spec::cond ibias $b] @CLOAD@ [spec::cond cload $b]] [dict create cload [spec::cond cload $b] ibias [spec::cond ibias $b] sum $sum]
}

proc parse {meas meta dir} {
    set log [file join $dir ngspice.log]
    foreach k {phi2_gain ugf pm} {
        if {![dict exists $meas $k]} { kit::die "bench: no $k in $log[expr {$k ne {phi2_gain} ? { (the loop gain never falls through 0 dB in the sweep)} : {}}]" }
    }
    list [list phi2_gain [dict get $meas phi2_gain] dB] [list phi2_pm [dict get $meas pm] deg "loop gain's crossing at [kit::eng [dict get $meas ugf]]Hz"]
}

# ktc.test: the sampling capacitance that sizes the SNR row's kT/C noise source, read from each view's own
# netlist (kit/netlist.tcl, netlist::cap_on: the MiM units and C elements with a terminal on VOUT, the
# block flattened as XDUT on the bench's nets), against literal figures written here; and the MiM model
# the reading assumes, against the PDK's own model file. No ngspice run.

proc cap_of {file subckt} { netlist::cap_on $file $subckt {vdd vss clk vin vout} vout }
proc within {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# What the PDK's files say of cap_mim_m3_1 that kit/netlist.tcl does not take: a list of problems.
proc ktc_model_problems {} {
    set dir [file join [pdk::check] libs.tech combined]
    set model [kit::slurp [file join $dir continuous models_capacitors.spice]]
    set p {}
    # The subcircuit, up to its .ends.
    if {![regexp {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s+c0\s+c1[^\n]*\n(.*?)\.ends} $model -> body]} { lappend p "no cap_mim_m3_1 subcircuit" } else {
        foreach re {{wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}} {lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}} {carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*} {\nc1\s+c0\s+c1\s+c\s*=\s*\{carea\}}} {
            if {![regexp $re $body]} { lappend p "model body lacks $re" }
        }
    }
    set lib [kit::slurp [pdk::models]]
    foreach sec {tt ss ff} {
        if {![regexp "\\n\\.lib $sec\\n(.*?)\\n\\.endl" $lib -> text] || ![regexp {parameters_cap_nom\.spice} $text]} { lappend p "section $sec does not load parameters_cap_nom.spice" }
    }
    set params [kit::slurp [file join $dir continuous parameters_cap_nom.spice]]
    set ca ?; set dw ?
    if {![regexp -line {^\.param sw_cap_mim_ca = \{(\S+)\+corner_factor\*0\.0\}} $params -> ca] || abs($ca - $::netlist::mim_ca) > 1e-27} { lappend p "sw_cap_mim_ca $ca, the kit takes $::netlist::mim_ca F/um2" }
    if {![regexp -line {^\.param sw_cap_mim_dw = \{(\S+)\+corner_factor\*0\.0\}} $params -> dw] || abs($dw * 1e6 - $::netlist::mim_dw) > 1e-12} { lappend p "sw_cap_mim_dw $dw, the kit takes $::netlist::mim_dw um" }
    return $p
}

test ktc-model {cap_mim_m3_1 in the PDK is sw_cap_mim_ca x (w + dw)(l + dw), and the tt, ss and ff sections load 2e-15 F/um2 and dw 0.15 um, as kit/netlist.tcl takes them} {
    ktc_model_problems
} {}

test ktc-literal {a literal netlist (tests/cases/ktc_sampler.spice): units on VOUT through the hierarchy, either way round, m=2 counted twice; C elements on VOUT; dummies, units off VOUT and C with both ends on VOUT left out} {
    set c [cap_of [kit::path tests cases ktc_sampler.spice] ktc_sampler]
    list [dict get $c mim] [within [dict get $c mim_c] 1336.27e-15 1e-6] [dict get $c celems] [within [dict get $c celems_c] 10.5e-15 1e-6] \
        [within [dict get $c c] 1346.77e-15 1e-6] [dict get $c dummies]
} {4 1 2 1 1 6}

test ktc-value {SPICE numbers with scale letters and units} {
    list [netlist::value 15] [netlist::value 0.19206f] [netlist::value 2pF] [netlist::value 1meg] [netlist::value 1.836e-12] \
        [failure {netlist::value 1x5}]
} {15 1.9206000000000003e-16 2e-12 1000000.0 1.836e-12 {netlist: cannot read the value `1x5`}}

# The drawn blocks: 4 units of 15x15 um on VOUT, the 12 dummies of the array left out.
foreach block {th_plain th_boot} {
    test ktc-sch-$block "$block's schematic holds 4 MiM units = 1.836 pF on VOUT (within 0.1%) and no C element; its 12 dummies are left out" {
        set c [cap_of [spec::netlist $block sch] $block]
        list [dict get $c mim] [within [dict get $c c] 1.836e-12 1e-3] [dict get $c celems] [dict get $c dummies]
    } {4 1 0 12}
}

# The extracted views (make pex): the same 4 units, plus every extracted C element on VOUT (the VOUT-VSS
# routing coupling kit/pex.tcl keeps after the MiM double count, and VOUT's couplings to VIN, G, VDD).
# Measured on these layouts: th_boot 5 C elements, 19.29 fF (the fifth, 1.7 aF to X, next to the ride
# capacitor's route); th_plain 4, 19.17 fF.
set ktc_pex {th_boot {5 19.29e-15 1.85547e-12} th_plain {4 19.17e-15 1.85535e-12}}
dict for {block want} $ktc_pex {
    lassign $want ktc_n ktc_cel ktc_total
    test ktc-pex-$block "$block's extracted netlist: 4 MiM units and $ktc_n C elements of [expr {$ktc_cel * 1e15}] fF on VOUT (within 2%), [expr {$ktc_total * 1e12}] pF in all (within 0.1%): more than the schematic" {
        set f [spec::netlist $block pex]
        if {![file readable $f]} { return "no $f (make pex)" }
        set c [cap_of $f $block]
        set s [cap_of [spec::netlist $block sch] $block]
        list [dict get $c mim] [dict get $c celems] [within [dict get $c celems_c] $ktc_cel 0.02] [within [dict get $c c] $ktc_total 1e-3] \
            [expr {[dict get $c c] > [dict get $s c]}]
    } [list 4 $ktc_n 1 1 1]
}

# The resistor and capacitor corners: hh and ll load parameters_cap_high / _low (sw_cap_mim_ca 2e-15 +2.3e-16 /
# -2.2e-16 F/um2, sw_cap_mim_dw 0.15 +-0.095 um, read off the PDK's files and written here); tt, ss and ff
# the nominal one. Each side of a 15 um unit grows by dw: 4 x 2.23e-15 x 15.245^2 = 2.07310 pF at hh,
# 4 x 1.78e-15 x 15.055^2 = 1.61377 pF at ll, 4 x 2e-15 x 15.15^2 = 1.83618 pF at tt, ss and ff.
set ktc_corner {tt {2e-15 0.15 1.83618e-12} ss {2e-15 0.15 1.83618e-12} ff {2e-15 0.15 1.83618e-12} hh {2.23e-15 0.245 2.07310e-12} ll {1.78e-15 0.055 1.61377e-12}}
test ktc-corners {each corner's section loads the MiM figures written here (pdk::mim reads them from the library), and th_boot's 4 units on VOUT follow: 2.073 pF at hh, 1.614 pF at ll} {
    set p {}
    dict for {corner want} $ktc_corner {
        lassign $want ca dw total
        set sec [dict get [spec::corner $corner] lib]
        set m [pdk::mim $sec]
        if {![within [dict get $m ca] $ca 1e-9] || ![within [dict get $m dw] $dw 1e-9]} { lappend p "$corner ($sec): ca [dict get $m ca] dw [dict get $m dw], want $ca $dw" }
        set c [netlist::cap_on [spec::netlist th_boot sch] th_boot {vdd vss clk vin vout} vout $sec]
        if {![within [dict get $c c] $total 1e-4]} { lappend p "$corner: [dict get $c c] F on VOUT, want $total" }
        set mc [dict get [spec::corner $corner] mc_lib]
        if {[pdk::mim $mc] ne [dict replace $m section $mc]} { lappend p "$corner: its Monte Carlo section $mc loads [pdk::mim $mc]" }
    }
    set p
} {}

test ktc-ideal {the ideal reference's capacitor, a C element on VOUT, is spec/blocks.tsv's ideal_c = 1.836 pF} {
    # written into a scratch build: a netlist rewritten under this run's results would make them stale
    set keep $::kit::build
    set ::kit::build [scratch ktc-ideal]
    try { set c [cap_of [bench::ideal_netlist th_boot] th_ideal] } finally { set ::kit::build $keep }
    list [dict get $c mim] [dict get $c celems] [within [dict get $c c] 1.836e-12 1e-6]
} {0 1 1}

test ktc-figure {kT/C at 27 C of 1.836 pF is 47.51 uV rms (bench::ktc, the snr deck's source amplitude)} {
    set k [bench::ktc [dict create netlist [spec::netlist th_boot sch] subckt th_boot temp 27]]
    list [within [dict get $k ktc] 47.507e-6 1e-4] [dict get $k temp_k]
} {1 300.15}

# spec.test: the specification is refused at load when it is wrong, each time with one line naming
# file, line and field, and a non-zero exit; a block that is unknown or not built stops before any
# stage; results, gate and report read only the current plan; bad tones and FFT sizes are refused
# by name; a misspelled layer fails the layout build; a failed ngspice run is named and the good
# runs are kept.

proc one_line {out} { expr {[llength [split [string trim $out] \n]] == 1} }

# A copy of spec/ with FILE's text changed by a string map, as the SPEC folder of a child kit.
foreach {name file map want} {
    limit-text rows.tsv {"dB\tbinding\ttran" "dB\tbinding\ttran" "66\t66\tdB" "66\tsixty-six\tdB"}
        {rows.tsv:8: field limit: `sixty-six` is not a number}
    sense rows.tsv {"sfdr\tmin" "sfdr\tmni"} {rows.tsv:8: field sense: `mni` is neither min nor max}
    row-twice rows.tsv {"snr\tmin" "sfdr\tmin"} {rows.tsv:9: field row: row `sfdr` given twice}
    kind rows.tsv {"dB\tbinding\ttran" "dB\tbindng\ttran"} {rows.tsv:8: field kind: `bindng` is neither binding nor stretch}
    no-limit rows.tsv {"50e-6\t50e-6" "50e-6\t-"} {rows.tsv:13: field limit: `-` is not a number}
    cond-text conditions.tsv {"vcm\t0.9" "vcm\tnine-tenths"} {conditions.tsv:4: field value: `nine-tenths` is not a number}
    cond-sense conditions.tsv {"track_when\thigh" "track_when\tsideways"} {conditions.tsv:6: field value: track_when `sideways` is neither high nor low}
    corner-temp corners.tsv {"ff\tff\tff_mm\t27" "ff\tff\tff_mm\thot"} {corners.tsv:17: field temp_c: `hot` is not a number}
    corner-twice corners.tsv {"ff\tff\tff_mm\t27" "tt\tff\tff_mm\t27"} {corners.tsv:17: field corner: `tt` given twice}
    corner-no-mc corners.tsv {"ff\tff\tff_mm\t27" "ff\tff\t\t27"} {corners.tsv:17: field mc_lib: corner ff names no Monte Carlo section}
    view-own views.tsv {"pex\tBUILD" "ideal\tBUILD"} {views.tsv:5: field view: `ideal` is the kit's own view, not a netlist}
    view-path views.tsv {"cells/BLOCK.spice" "/tmp/BLOCK.spice"} {views.tsv:4: field netlist: `/tmp/BLOCK.spice` is neither cells/...BLOCK... nor BUILD/...BLOCK...}
    pins blocks.tsv {"reference\tbuilt\tVDD VSS CLK VIN VOUT" "reference\tbuilt\tVDD VSS CLK VOUT VIN"} {blocks.tsv:14: field pins: `VDD VSS CLK VOUT VIN` is not the pin order `VDD VSS CLK VIN VOUT`}
    block-row blocks.tsv {"sfdr,snr,bw,ripple,idd,area" "sfdr,snr,bw,ripple,idd,aera"} {blocks.tsv:14: field rows: row `aera` is not in rows.tsv}
    status blocks.tsv {"reference\tbuilt" "reference\tbuilding"} {blocks.tsv:14: field status: `building` is none of built, schematic, planned}
    hold blocks.tsv {"G\tyes" "G\tmaybe"} {blocks.tsv:15: field hold: `maybe` is neither yes nor no}
    hold-no-gate blocks.tsv {"G\tyes" "-\tyes"} {blocks.tsv:15: field hold: yes, but the block names no gate node to hold}
    bench-missing rows.tsv {"binding\tripple\tripple2" "binding\tripples\tripple2"} {rows.tsv:12: field bench: no benches/ripples.cir for bench `ripples`}
    route2-missing rows.tsv {"binding\tac\tstep" "binding\tac\tstepp"} {rows.tsv:10: field route2: no benches/stepp.cir for bench `stepp`}
} {
    test spec-refuse-$name "a spec with $name is refused at load: one line naming file, line and field" {
        set d [spec_with $name $file $map]
        lassign [scbench_spec $d unmet] rc out
        list $rc [one_line $out] [regsub {^spec: \S*/} [string trim $out] {spec: }]
    } [list 1 1 "spec: $want"]
}

test spec-corner-xx {a corner whose section the model library lacks is refused before any deck is written} {
    set d [spec_with corner-xx corners.tsv {"ff\tff\tff_mm\t27\t1.8\n" "ff\tff\tff_mm\t27\t1.8\nxx\txx\txx_mm\t27\t1.8\n"}]
    set b [scratch corner-xx-build]
    set ::env(BUILD) $b
    lassign [scbench_spec $d sim th_plain] rc out
    unset ::env(BUILD)
    list $rc [one_line $out] [regsub {^spec: \S*/} [string trim $out] {spec: }] [file exists [file join $b runs]]
} {1 1 {spec: corners.tsv:18: field lib: `xx` is not a section of sky130.lib.spice} 0}

# A corner's Monte Carlo section must be the same process point with mismatch on: ss drawn from tt_mm would leave
# the corner (its draws would be tt's dice), and is refused before any deck is written.
test spec-corner-mc-other {a corner whose Monte Carlo section loads other parameters than its own section is refused before any deck is written} {
    set d [spec_with corner-mc-other corners.tsv {"ss\tss\tss_mm\t" "ss\tss\ttt_mm\t"}]
    set b [scratch corner-mc-other-build]
    set ::env(BUILD) $b
    lassign [scbench_spec $d sim th_plain] rc out
    unset ::env(BUILD)
    list $rc [one_line $out] [regsub {^spec: \S*/} [string trim $out] {spec: }] [file exists [file join $b runs]]
} {1 1 {spec: corners.tsv:16: field mc_lib: `tt_mm` loads other parameters than `ss`: a draw would leave the corner} 0}

test spec-block-unknown {an unknown block stops every stage with one line} {
    set r {}
    foreach cmd {check sim rule lvs pex} {
        lassign [scbench $cmd doesnotexist] rc out
        lappend r [list $rc [one_line $out] [string match "spec: unknown block `doesnotexist`*" $out]]
    }
    lsort -unique $r
} {{1 1 1}}

# Every block of the committed spec is drawn: the missing layout script is a cells/ copy without it.
test spec-refuse-status-no-layout {a block `built` without its layout script is refused at load: one line naming file, line and field} {
    set c [scratch status-no-layout-cells]
    foreach f [glob [kit::path cells *]] { if {[file tail $f] ne "th_boot.tcl"} { file copy $f $c } }
    set ::kit::cells_dir $c
    set msg [failure { spec::load [kit::path spec] }]
    unset ::kit::cells_dir
    spec::load
    regsub {^spec: \S*/} $msg {spec: }
} {spec: blocks.tsv:15: field status: built, but there is no cells/th_boot.tcl}

test spec-block-planned {a planned block stops every stage with one line} {
    set d [spec_with planned blocks.tsv {"central\tbuilt" "central\tplanned"}]
    set r {}
    foreach cmd {check sim rule lvs pex} {
        lassign [scbench_spec $d $cmd th_boot] rc out
        lappend r [list $rc $out]
    }
    lsort -unique $r
} {{1 {block th_boot is planned, not built: no stage runs on it}}}

test spec-make-unknown {make BLOCK=doesnotexist stops before DRC, with the kit's one line first} {
    lassign [run_child make -s -C [kit::path] BLOCK=doesnotexist BUILD=[scratch make-unknown] signoff] rc out
    list [expr {$rc != 0}] [string match "spec: unknown block `doesnotexist`*" [lindex [split $out \n] 0]] [regexp {drc|magic|klayout} $out]
} {1 1 0}

# ---- The current plan only ------------------------------------------------------------------------
test spec-plan-corner-removed {a corner taken out of the spec disappears from the figures, though its runs stay on disk} {
    set saved $::spec::fcorners
    dict set ::spec::fcorners th [lmap c [dict get $saved th] { expr {[dict get $c corner] eq "ss" ? [continue] : $c} }]
    try { set lines [report::collect] } finally { set ::spec::fcorners $saved }
    # (the amplifiers' own corner ss is theirs: not taken out)
    list [llength [lmap l $lines { expr {[dict get $l corner] eq "ss" && [spec::family_of [dict get $l block]] eq "th" ? $l : [continue]} }]] [file exists [kit::bpath runs th_plain sch ss tran result.tsv]] \
        [expr {[llength $lines] > 0}]
} {0 1 1}

test spec-plan-missing {a planned figure missing from the results is named, and gate counts it} {
    set lines [report::collect]
    set cut [lmap l $lines { expr {[dict get $l view] eq "pex" && [dict get $l corner] eq "ss" && [dict get $l row] eq "bw" ? [continue] : $l} }]
    list [report::missing $lines] [report::missing $cut]
} {{} {{th_plain pex ss bw} {th_boot pex ss bw}}}

test spec-plan-gate {gate exits 1 naming a missing figure} {
    set b [scratch gate-missing]
    file mkdir [file join $b report]
    set rows [lmap l [kit::read_tsv [kit::bpath report results.tsv]] { expr {[dict get $l view] eq "pex" && [dict get $l corner] eq "ss" && [dict get $l row] eq "bw" ? [continue] : $l} }]
    kit::write_tsv [file join $b report results.tsv] $report::header $rows
    set ::env(BUILD) $b
    lassign [scbench gate] rc out
    unset ::env(BUILD)
    list $rc [string match "*gate: missing figure: th_plain pex ss bw (planned, not measured)*" $out]
} {1 1}

# ---- Tones and FFT sizes ----------------------------------------------------------------------------
test spec-tone-nyquist {a tone above Nyquist is refused by name} {
    failure { fft::tone 1e6 64 0.6 }
} {tone above Nyquist: tone_frac=0.6 puts fin at 600000 Hz, outside 0 < fin < fs/2 = 500000 Hz}

test spec-fft-size {a non-integer FFT size is refused by name, in a call and in benches/settings.tsv} {
    set a [failure { fft::tone 1e6 64.5 0.45 }]
    set d [scratch settings-bad]
    kit::spit [file join $d settings.tsv] [string map {"fft_points\t64\t256" "fft_points\t64.5\t256"} [kit::slurp [kit::path benches settings.tsv]]]
    bench::setting fft_points
    set saved $::bench::settings
    unset ::bench::settings
    set ::bench::settings_file [file join $d settings.tsv]
    set b [failure { bench::setting fft_points }]
    unset ::bench::settings_file
    set ::bench::settings $saved
    list $a [regsub {^spec: \S*/} $b {spec: }]
} {{non-integer FFT size: N=64.5 samples is not a whole number of at least 8} {spec: settings.tsv:4: field short: fft_points `64.5` is not a whole number (non-integer FFT size)}}

# ---- Layout build: a misspelled layer ----------------------------------------------------------------
test spec-layer-typo {a misspelled layer in a cell script fails the layout build, naming the layer and the script's line} {
    set root [scratch layer-typo]
    file mkdir [file join $root cells] [file join $root kit magic]
    foreach f [glob [kit::path cells *]] { file copy $f [file join $root cells] }
    file copy [kit::path kit magic draw.tcl] [file join $root kit magic]
    set f [file join $root cells clk_inv.tcl]
    kit::spit $f [string map {"::draw::rect nwell " "::draw::rect nwlel "} [kit::slurp $f]]
    set b [file join $root build]
    layout::magic build.tcl [file join $root build.log] [dict create ROOT $root BUILD $b CELLS clk_inv]
    string trim [kit::slurp [file join $b mag build.result]]
} {FAIL cells/clk_inv.tcl:97: unknown layer `nwlel`}

# ---- A failed run is named; the good ones stay -------------------------------------------------------
test spec-pool-failure {a failed ngspice run is named with its log's error; the run beside it is parsed and kept} {
    set src [kit::bpath runs th_plain ideal nom ac]
    set good [file join [scratch pool-good] runs th_plain ideal nom ac]
    set bad [file join [scratch pool-bad] runs th_plain ideal nom ac]
    foreach d [list $good $bad] {
        file mkdir $d
        foreach f {deck.cir .spiceinit meta.tsv} { file copy [file join $src $f] $d }
    }
    kit::spit [file join $bad deck.cir] [string map {"XDUT vdd vss clk vin vout th_ideal" "XDUT vdd vss clk vin vout th_nothing"} [kit::slurp [file join $bad deck.cir]]]
    set failed [pool::run [list $good $bad] 2]
    set kept [bench::parse $good]
    list [expr {$failed eq [list $bad]}] [regexp -nocase {th_nothing|unknown|error} [bench::failure $bad]] [lindex $kept 0 0]
} {1 1 bw}

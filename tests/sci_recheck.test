# sci_recheck.test: numpy's second reading of the SC integrators (checker/sci.py, through checker/recheck.py) agrees
# with every figure of an integrator's runs in the build, on the schematic, on each element view (spec/sci/elements.tsv)
# at every corner and on the ideal reference, and disagrees, naming the figure, when one is planted 2x or /2, with its
# sign turned, with a worst taken for a best (phi2_pm as the largest of the corners', int_stress as the least stressed
# device's), just past (1.02 x) a band of either route, when a raw file is removed, garbled or cut short, and when
# meta.tsv's instants are swapped; each band just inside (0.98 x) holds the figure. The worst of several readings
# (the stress's largest, the ripple's p-p, the loop's crossing) is tested on unequal inputs in both orders.
# Every planted case is a deliberate test bug: a copy of the figures (its first line says so) or a copy of one run
# folder under build/tests; the build's own runs are only read. No simulation runs here: numpy reads copies.
puts "== sci recheck: the DISAGREE lines of planted cases below are expected; a test fails only when one is missed"

# The integrator blocks of this run (make exports BLOCKS), all read; the planted cases edit the first one's figures.
set sblocks [lmap b [spec::scope] { expr {[spec::family_of $b] eq "sci" ? $b : [continue]} }]
if {![llength $sblocks]} { error "sci_recheck.test: no block of the sci family among the blocks of this run ([spec::scope])" }
set sblock [lindex $sblocks 0]
set sview [lindex [spec::block_views $sblock] 0]
set sels [spec::element_views $sblock]
set scorners [spec::corner_names $sblock]
if {[llength $scorners] < 3 || [llength $sels] < 3} {
    error "sci_recheck.test: $sblock runs at [llength $scorners] corners and [llength $sels] element views; the cases below need three of each"
}
lassign $scorners c0 c1 c2
lassign $sels e0 e1 e2
set sruns [kit::bpath runs]
set srow_names [dict get [spec::block $sblock] rows]
set py [expr {[info exists ::env(PYTHON)] && $::env(PYTHON) ne "" ? $::env(PYTHON) : "python3"}]

# The kit's figures of the integrator blocks, each from its row's own bench's result.tsv, on every view the kit runs.
proc sci_rows {} {
    set out {}
    foreach b $::sblocks {
        set vc {}
        foreach v [concat [spec::block_views $b] [spec::element_views $b]] { foreach c [spec::corner_names $b] { lappend vc $v $c } }
        lappend vc ideal nom
        foreach {view corner} $vc {
            foreach row [spec::corner_rows $b $corner] {
                set f [file join $::sruns $b $view $corner [dict get [spec::row $row] bench] result.tsv]
                if {![file readable $f]} { lappend ::sci_missing "no $f (run make sim for $b)"; continue }
                foreach x [kit::read_tsv $f] {
                    if {[dict get $x row] ne $row} continue
                    lappend out [report::line $b $view $corner $row [dict get $x value] [dict get $x unit] [dict get $x note]]
                }
            }
        }
    }
    return $out
}
set sci_missing {}
set srows [sci_rows]

# results.tsv of ROWS under build/tests/sci-recheck-NAME; a planted copy opens with a line that says so.
proc sci_results {name rows {bug {}}} {
    set f [file join [scratch sci-recheck-$name] results.tsv]
    kit::write_tsv $f $report::header $rows
    if {$bug ne ""} { kit::spit $f "# deliberate test bug (tests/sci_recheck.test): $bug\n[kit::slurp $f]" }
    return $f
}
set sresults [sci_results agree $srows]

proc sci_key {r view corner row} {
    expr {[dict get $r block] eq $::sblock && [dict get $r view] eq $view && [dict get $r corner] eq $corner && [dict get $r row] eq $row}
}
proc sci_value {view corner row} {
    foreach r $::srows { if {[sci_key $r $view $corner $row]} { return [dict get $r value] } }
    error "sci_recheck.test: no figure $::sblock $view $corner $row"
}
# A planted copy of the figures: each {view corner row script} of CHANGES, the script's result the figure's new value
# (`value` and `note` the figure's own; the script may set `note`).
proc sci_planted {name bug changes} {
    set out {}
    foreach r $::srows {
        foreach {view corner row script} $changes {
            if {[sci_key $r $view $corner $row]} {
                set value [dict get $r value]
                set note [dict get $r note]
                dict set r value [eval $script]
                dict set r note $note
            }
        }
        lappend out $r
    }
    sci_results $name $out $bug
}

proc sci_recheck {results runs} { recheck --results $results --runs $runs --blocks [join $::sblocks] }
proc sci_line {out what} { lsearch -inline -glob [split $out \n] "* $what: *" }
proc sci_key_at {view corner row} { list $::sblock $view $corner $row }
proc sci_disagreed {out} { lmap l [split $out \n] { expr {[regexp {^DISAGREE (\S+ \S+ \S+ \S+):} $l -> k] ? $k : [continue]} } }
proc sci_newly {out} { lsort [lmap k [sci_disagreed $out] { expr {$k in [sci_disagreed $::sbase] ? [continue] : $k} }] }
proc sci_agreed_in {out view corner row} { string match "agree *" [sci_line $out "$::sblock $view $corner $row"] }
proc sci_caught_in {out view corner row {why {}}} { regexp -line "^DISAGREE [sci_key_at $view $corner $row]: .*$why" $out }

lassign [sci_recheck $sresults $sruns] sbase_rc sbase

# The bands as checker/sci.py holds them: row -> {abs|rel tol}, first route (TOL) and second (ROUTE2_TOL).
set code {import sys; sys.path.insert(0, sys.argv[1]); import sci
for t in (sci.TOL, sci.ROUTE2_TOL): print(' '.join(f'{r} {k} {v!r}' for r, (k, v) in t.items()))
print(sci.SFDR_FLOOR)}
lassign [run_child $py -c $code [kit::path checker]] tol_rc tol_out
if {$tol_rc} { error "sci_recheck.test: cannot read checker/sci.py's bands: $tol_out" }
lassign [split $tol_out \n] tol1 tol2 sfdr_floor
set band1 {}; foreach {r k t} $tol1 { dict set band1 $r [list $k $t] }
set band2 {}; foreach {r k t} $tol2 { dict set band2 $r [list $k $t] }

# --- Every figure agrees, each row by its own routes, the whole plan present ------------------------------------

set vcs [concat [join [lmap v [concat [spec::block_views $sblock] $sels] { join [lmap c $scorners { list $v $c }] }]] {ideal nom}]
test sci-recheck-plan {the plan holds every figure of the integrators: the schematic, each element view at every corner and the ideal, each row once, none extra, missing or skipped} {
    set p {}
    foreach {v c} $vcs {
        foreach row [spec::corner_rows $sblock $c] { if {[sci_line $sbase "$sblock $v $c $row"] eq ""} { lappend p "$v $c $row" } }
    }
    list $sci_missing [llength $srows] $p [regexp -line "^(DISAGREE (extra|missing|duplicate)|skip     $sblock )" $sbase] \
        [regexp "recheck: (\\d+) agree, (\\d+) disagree" $sbase -> na nd] [expr {$na + $nd}]
} [list {} [expr {[llength $srow_names] * ([llength $vcs] / 2)}] {} 0 1 [expr {[llength $srow_names] * ([llength $vcs] / 2)}]]

foreach row $srow_names {
    set r2 [dict get [spec::row $row] route2]
    test sci-recheck-agree-$row "numpy agrees with every figure of $row, on every view and corner[expr {$r2 ne {-} ? " and by its second simulation ($r2)" : {}}]" {
        set p {}
        foreach {v c} $vcs {
            if {$row ni [spec::corner_rows $sblock $c]} continue
            set l [sci_line $sbase "$sblock $v $c $row"]
            if {![string match "agree *" $l]} { lappend p $l }
            if {$row ne "phi2_gain" && $r2 ne "-" && ![string match "*second simulation ($r2)*" $l]} { lappend p "no second simulation: $l" }
            if {$row eq "phi2_gain" && ![string match "*T over its feedback factor*$r2's closed loop at its first point*" $l]} { lappend p "no second reading: $l" }
        }
        set p
    } {}
}

# --- A factor of 2, up and down, and the sign turned -------------------------------------------------------------
# Each row at the schematic's first corner (int_stress, which the schematic's record cannot give, at the first element
# view whose figure agrees). A dB figure moves 6.02 dB (2x in linear terms), the ripple's rejection as 2x its p-p.
set dbrows {int_sfdr phi2_gain int_snr int_ripple}
proc sci_plant_slot {row} {
    foreach {v c} [concat [list $::sview $::c0] [join [lmap e $::sels { list $e $::c0 }]]] {
        if {[sci_agreed_in $::sbase $v $c $row]} { return [list $v $c] }
    }
    error "sci_recheck.test: no figure of $row agrees at $::c0"
}
foreach {kind how} {up {2x} down {/2} sign {with its sign turned}} {
    set plan {}
    set keys {}
    foreach row $srow_names {
        lassign [sci_plant_slot $row] v c
        set s [expr {$kind eq "sign" ? {expr {-$value}} : $row in $dbrows ? ($kind eq "up" ? {expr {$value + 20 * log10(2)}} : {expr {$value - 20 * log10(2)}}) : ($kind eq "up" ? {expr {2 * $value}} : {expr {$value / 2}})}]
        lappend plan $v $c $row $s
        lappend keys [sci_key_at $v $c $row]
    }
    set f [sci_planted $kind "each row's figure $how" $plan]
    lassign [sci_recheck $f $sruns] rc out
    set fout($kind) [list $rc $out $keys]
    foreach row $srow_names {
        lassign [sci_plant_slot $row] v c
        test sci-recheck-$kind-$row "a deliberate test bug: $row $how[expr {$row in $dbrows && $kind ne {sign} ? { (6.02 dB)} : {}}] at $v $c is caught, named" {
            lassign $fout($kind) rc out keys
            list $rc [sci_caught_in $out $v $c $row {kit }] [expr {[sci_newly $out] eq [lsort $keys]}]
        } {1 1 1}
    }
}

# --- A worst taken for a best ------------------------------------------------------------------------------------
# phi2_pm (a min row: its worst is the least) at the first corner given the largest of the corners' margins; int_stress
# (its worst the most stressed device) given the least stressed device's largest voltage, named in its note.
proc sci_vdd {} { spec::cond vdd $::sblock }
lassign [sci_plant_slot int_stress] stv stc
set code {import sys; sys.path.insert(0, sys.argv[1]); import sci, recheck
cond = {r['name']: r['value'] for r in recheck.read_tsv(sys.argv[2])}
tr = sci.tran_figures(sys.argv[3], cond, float(sys.argv[4]))
got, term = sci.stress_figures(sys.argv[3], tr['rec'])
per = {}
for (d, p), v in got.items(): per.setdefault(d, []).append((v, p))
dev = min(per, key=lambda d: max(per[d])[0])
v, p = max(per[dev])
print(repr(v), dev.upper(), p, len(per))}
lassign [run_child $py -c $code [kit::path checker] [kit::path spec sci conditions.tsv] [file join $sruns $sblock $stv $stc sci_tran] [sci_vdd]] least_rc least_out
if {$least_rc} { error "sci_recheck.test: cannot read the least stressed device: $least_out" }
lassign $least_out least_v least_dev least_pair ndev
set pms [lmap c $scorners { sci_value $sview $c phi2_pm }]
set pm_most [tcl::mathfunc::max {*}$pms]
set pm_at [lindex $scorners [lsearch -exact $pms $pm_most]]
set pm_slot [expr {$pm_at eq $c0 ? $c1 : $c0}]
set f [sci_planted minmax "phi2_pm as the largest of the corners', int_stress as the least stressed device's" \
    [list $sview $pm_slot phi2_pm [list expr $pm_most] $stv $stc int_stress [list apply {{v n} { uplevel 1 [list set note $n]; return $v }} $least_v "$least_dev V$least_pair"]]]
lassign [sci_recheck $f $sruns] mm_rc mm_out
test sci-recheck-minmax-phi2_pm {a deliberate test bug: phi2_pm at a corner replaced by the largest of the corners' margins (a min row's worst is its least) is caught} {
    list [expr {$pm_most > [sci_value $sview $pm_slot phi2_pm]}] $mm_rc [sci_caught_in $mm_out $sview $pm_slot phi2_pm {kit }]
} {1 1 1}
test sci-recheck-minmax-int_stress {a deliberate test bug: int_stress as the least stressed device's largest voltage, that device named, instead of the most stressed device's is caught} {
    list [expr {$ndev > 3}] [expr {$least_v < [sci_value $stv $stc int_stress]}] \
        [sci_caught_in $mm_out $stv $stc int_stress "which numpy reads at \\S+ V, not the largest"] \
        [expr {[sci_newly $mm_out] eq [lsort [list [sci_key_at $sview $pm_slot phi2_pm] [sci_key_at $stv $stc int_stress]]]}]
} {1 1 1 1}

# The worst of several readings on unequal inputs, in both orders: the largest of two devices' voltages, the p-p of a
# deviation whose high and low excursions differ, and the least margin of a loop that falls through |T| = 1 twice
# (margins 60 and 40 deg, then 40 and 60): a least for a largest, a largest excursion for the p-p, or the first
# crossing for the least margin each reads one order wrong.
set code {import sys; sys.path.insert(0, sys.argv[1]); import numpy as np, sci
out = [sci.largest({('a', 'ds'): 1.0, ('b', 'gs'): 2.0}), sci.largest({('a', 'ds'): 2.0, ('b', 'gs'): 1.0})]
out = [f'{k[0]}:{v!r}' for k, v in out]
out += [repr(sci.peak_to_peak([3e-3, -1e-3, 0.0])), repr(sci.peak_to_peak([0.0, -1e-3, 3e-3]))]
f = np.logspace(0, 8, 801)
lf = np.log10(f)
db = np.interp(lf, [0, 3, 5, 8], [40, -10, 10, -20])
for m1, m2 in ((60.0, 40.0), (40.0, 60.0)):
    ph = np.where(lf < 4, m1 - 180.0, m2 - 180.0)
    fc, pm, n = sci.least_margin(f, 10 ** (db / 20) * np.exp(1j * np.radians(ph)), 'planted loop')
    out.append(f'{pm:.6f}/{n}')
print(' '.join(out))}
lassign [run_child $py -c $code [kit::path checker]] worst_rc worst_out
test sci-recheck-worst-orders {the worst of several readings on unequal inputs in both orders: the largest of two devices' (both orders 2.0), a p-p of +3 mV and -1 mV (both orders 4 mV), the least margin of two crossings (both orders 40 deg, of 2)} {
    list $worst_rc $worst_out
} {0 {b:2.0 a:2.0 0.004 0.004 40.000000/2 40.000000/2}}

# --- Just inside and just past each band, both sides ---------------------------------------------------------------
# numpy's readings, as the unplanted run prints them (ten digits): the first reading, the second simulation's, the
# ripple's held deviation (its band is on the p-p, V).
proc sci_first_of {view corner row} {
    set l [sci_line $::sbase "$::sblock $view $corner $row"]
    if {$row eq "int_ripple"} { regexp {held deviation (\S+) V p-p} $l -> v } else { regexp {numpy (\S+) } $l -> v }
    return $v
}
proc sci_second_of {view corner row} {
    set l [sci_line $::sbase "$::sblock $view $corner $row"]
    if {$row eq "phi2_gain"} { regexp {v\(tv_s\) / v\(tv_na\) at the first point (\S+) dB} $l -> v } else { regexp {; second simulation \([a-z0-9_]+\) (\S+) } $l -> v }
    return $v
}
# A figure at SIDE (+1 or -1) times K of the band from READING.
proc sci_at_edge {band row reading side k} {
    lassign [dict get $band $row] kind tol
    if {$row eq "int_ripple"} {
        # The band is on the held deviation's p-p (V).
        return [expr {20 * log10([spec::cond ripple_vpp $::sblock] / ($reading + $side * $k * $tol))}]
    }
    switch -- $kind {
        abs { expr {$reading + $side * $k * $tol} }
        rel { expr {$reading * (1 + $side * $k * $tol)} }
        spur { expr {-20 * log10(pow(10, -$reading / 20.0) + $side * $k * $tol)} }
    }
}
# The figures a row's band plants may take, largest first (a band's width under a small figure would turn its sign):
# agreeing in the unplanted run, under the SFDR floor for int_sfdr (past it the second route is not held), the
# schematic's and the element views' at every corner.
proc sci_band_slots {row} {
    set out {}
    foreach v [concat [list $::sview] $::sels] {
        foreach c $::scorners {
            if {![sci_agreed_in $::sbase $v $c $row]} continue
            if {$row eq "int_sfdr" && ([sci_value $v $c $row] >= $::sfdr_floor || [sci_second_of $v $c $row] >= $::sfdr_floor)} continue
            lappend out [list $v $c [expr {abs([sci_value $v $c $row])}]]
        }
    }
    join [lmap x [lsort -real -decreasing -index 2 $out] { lrange $x 0 1 }]
}
foreach {kind k} {past 1.02 inside 0.98} {
    set plan {}
    set where {}
    foreach row $srow_names {
        set slots [sci_band_slots $row]
        set i 0
        foreach {route side} {1 1 1 -1 2 1 2 -1} {
            if {$route == 2 && ![dict exists $band2 $row]} continue
            lassign [lrange $slots $i [expr {$i + 1}]] v c
            incr i 2
            set reading [expr {$route == 1 ? [sci_first_of $v $c $row] : [sci_second_of $v $c $row]}]
            lappend plan $v $c $row [list expr [sci_at_edge [expr {$route == 1 ? $band1 : $band2}] $row $reading $side $k]]
            dict set where $row,$route,$side [list $v $c]
        }
    }
    set f [sci_planted band-$kind "each band's edge times $k, either side of numpy's reading" $plan]
    lassign [sci_recheck $f $sruns] rc out
    set sci_bout($kind) [list $rc $out $where]
}
# The reasons each route gives (checker/sci.py).
proc sci_why1 {row} { return "the kit's figure does not agree with numpy's reading of [dict get [spec::row $row] bench]" }
proc sci_why2 {row} {
    expr {$row eq "phi2_gain" ? "the kit's figure does not agree with the loop's T over its feedback factor" :
          "the kit's figure does not agree with the second simulation \\([dict get [spec::row $row] route2]\\)"}
}
foreach row $srow_names {
    test sci-recheck-band-$row "a deliberate test bug: $row 1.02 x numpy's band above and below its reading fails, naming the route, and 0.98 x passes it[expr {[dict exists $band2 $row] ? {; the same for the second route's band} : {}}]" {
        set res {}
        lassign $sci_bout(past) rc out where
        foreach side {1 -1} {
            lassign [dict get $where $row,1,$side] v c
            lappend res [sci_caught_in $out $v $c $row [sci_why1 $row]] [expr {![sci_caught_in $out $v $c $row [sci_why2 $row]]}]
            if {[dict exists $band2 $row]} {
                lassign [dict get $where $row,2,$side] v c
                lappend res [sci_caught_in $out $v $c $row [sci_why2 $row]]
            }
        }
        lassign $sci_bout(inside) rc out where
        foreach side {1 -1} {
            lassign [dict get $where $row,1,$side] v c
            lappend res [sci_agreed_in $out $v $c $row]
            if {[dict exists $band2 $row]} {
                # Inside the second route's band the figure lies past the first's (tighter) band: the first route alone
                # names it.
                lassign [dict get $where $row,2,$side] v c
                lappend res [sci_caught_in $out $v $c $row [sci_why1 $row]] [expr {![sci_caught_in $out $v $c $row [sci_why2 $row]]}]
            }
        }
        set res
    } [lrepeat [expr {[dict exists $band2 $row] ? 12 : 6}] 1]
}

# --- Raw files removed, garbled, cut short: each fails the rows that read it, named, never skipped ---------------------
# A runs tree whose run folders link to the build's, except each {view corner bench} of PLANTS, copied to be planted.
proc sci_runs_at {name plants} {
    set root [file join [scratch sci-recheck-$name] runs]
    set copy [lmap {v c be} $plants { file join $::sblock $v $c $be }]
    foreach d [glob [file join $::sruns $::sblock * * *]] {
        if {![file isdirectory $d]} continue
        set rel [string range $d [string length $::sruns]+1 end]
        file mkdir [file dirname [file join $root $rel]]
        if {$rel in $copy} { file copy $d [file join $root $rel] } else { file link -symbolic [file join $root $rel] $d }
    }
    return $root
}
proc sci_raw_plant {kind f} {
    switch -- $kind {
        removed { file delete $f }
        garbled {
            set fh [open $f rb]; set data [read $fh]; close $fh
            set at [expr {[string first "Binary:\n" $data] + 8}]
            set fh [open $f wb]
            puts -nonewline $fh "[string range $data 0 [expr {$at - 1}]][string repeat \xff [expr {[string length $data] - $at}]]"
            close $fh
        }
        truncated {
            set fh [open $f rb]; set data [read $fh]; close $fh
            set fh [open $f wb]; puts -nonewline $fh [string range $data 0 end-16]; close $fh
        }
    }
}
# Each raw file, the figure it is planted at and the rows that read it (spec/sci/rows.tsv: bench and route2).
set sraws [list sci_tran/out.raw $sview $c0 {gain_err int_offset int_sfdr int_idd int_stress} \
    sci_dc/out.raw $sview $c1 {gain_err int_offset} sci_step/out.raw $sview $c2 {settle int_idd} \
    sci_loop/out.raw $e0 $c0 {phi2_gain phi2_pm} sci_cl/out.raw $e0 $c1 {phi2_gain phi2_pm} \
    sci_snr/out.raw $e0 $c2 {int_snr int_sfdr} sci_snr/noise.raw $e2 $c0 int_snr sci_ripple/out.raw $e2 $c1 int_ripple]
foreach {kind why} {removed {no raw file \S+/@F@} garbled {@F@: \d+ values are not finite numbers \(garbled\)} truncated {@F@: \d+ bytes of data, its header announces}} {
    set plants {}
    set keys {}
    foreach {file v c rows} $sraws {
        lappend plants $v $c [lindex [split $file /] 0]
        foreach r $rows { lappend keys [sci_key_at $v $c $r] }
    }
    set root [sci_runs_at raw-$kind $plants]
    foreach {file v c rows} $sraws { sci_raw_plant $kind [file join $root $sblock $v $c $file] }
    lassign [sci_recheck $sresults $root] rc out
    set rawout($kind) [list $rc $out [lsort $keys]]
    foreach {file v c rows} $sraws {
        set tag [string map {/ - .raw ""} $file]
        test sci-recheck-raw-$kind-$tag "a deliberate test bug: $file [dict get {removed removed garbled {overwritten by bytes that read as no number} truncated {cut short by 16 bytes}} $kind] at $v $c fails the rows that read it ($rows), each naming the file, none skipped" {
            lassign $rawout($kind) rc out keys
            set fre [string map {. \\.} $file]
            list $rc [lmap r $rows { sci_caught_in $out $v $c $r [string map [list @F@ $fre] $why] }] [regexp -line "^skip     $sblock " $out] \
                [expr {[lsort [concat [sci_newly $out] [lmap k $keys { expr {$k in [sci_disagreed $sbase] ? $k : [continue]} }]]] eq $keys}]
        } [list 1 [lrepeat [llength $rows] 1] 0 1]
    }
}

# --- meta.tsv's instants swapped -------------------------------------------------------------------------------------
# sci_step's ta and tb (the end of the last normal phi2 and of the held one), sci_tran's t0 and t1 (the record's
# window): numpy holds each instant against its own reading of CLK and the deck, and names the one it reads wrong.
set root [sci_runs_at meta-swapped [list $sview $c0 sci_step $sview $c1 sci_tran]]
foreach {be a b} {sci_step ta tb sci_tran t0 t1} c [list $c0 $c1] {
    set f [file join $root $sblock $sview $c $be meta.tsv]
    set t [kit::slurp $f]
    regexp -line "^$a\t(\\S+)$" $t -> va
    regexp -line "^$b\t(\\S+)$" $t -> vb
    kit::spit $f [regsub -line "^$b\t\\S+$" [regsub -line "^$a\t\\S+$" $t "$a\t$vb"] "$b\t$va"]
}
lassign [sci_recheck $sresults $root] meta_rc meta_out
test sci-recheck-meta-swapped {a deliberate test bug: meta.tsv's ta and tb swapped (sci_step) fail settle and int_idd, its t0 and t1 swapped (sci_tran) fail every row that reads sci_tran, each naming the instant} {
    set keys [concat [lmap r {settle int_idd} { sci_key_at $sview $c0 $r }] [lmap r {gain_err int_offset int_sfdr int_idd int_stress} { sci_key_at $sview $c1 $r }]]
    list $meta_rc [lmap r {settle int_idd} { sci_caught_in $meta_out $sview $c0 $r {meta\.tsv: ta } }] \
        [lmap r {gain_err int_offset int_sfdr int_idd int_stress} { sci_caught_in $meta_out $sview $c1 $r {meta\.tsv: t0 } }] \
        [expr {[lsort [concat [sci_newly $meta_out] [lmap k $keys { expr {$k in [sci_disagreed $sbase] ? $k : [continue]} }]]] eq [lsort $keys]}]
} {1 {1 1} {1 1 1 1 1} 1}

#!/usr/bin/env python3
"""mc: numpy's own reading of every Monte Carlo draw that kept its waveforms (kit/mc.tcl, `scbench mc --keep`).

For each line of mc.tsv (one draw, row and view) it reads the draw's folder (RUN/d<seed>/: the chunk's deck.cir
and the waveforms that draw wrote) and recomputes the figure by checker/recheck.py's routes, without the kit's
code: SFDR, supply current, gate-source variation and stress from the tran waveform; SNR from numpy's own held
samples of the snr waveform, its noise (the FFT's noise bins: the Monte Carlo form has no twin) against numpy's
own kT/C of the netlist's capacitance on VOUT (within the block's window of benches/noise_tol.tsv, which numpy
reads itself) and the deck's source amplitude against it; ripple from the two transients of one die (clean.raw
and out.raw), numpy's own held samples of each; bandwidth from the .ac response the draw wrote (complex raw,
-3 dB of VOUT against its lowest frequency). On the first draws, where the second routes ran too, the slow ramp's
gate-source p-p against the sine's and the step's bandwidth against .ac.

And what the draws must show: draw i at seed seed_base + i (spec/mc.tsv), each at its corner's Monte Carlo
section (the deck loads spec/corners.tsv's mc_lib of the line's corner); a row whose draws all read the same
figure did not redraw; one seed with two figures did not repeat. Then the summary the kit wrote beside mc.tsv
(mc-yield.tsv): per block, view, corner and row numpy counts the draws and the passes against spec/rows.tsv's
sense and limit, and takes the min, the max, the mean and the worst draw (the lowest of a min row, the highest of a
max row) itself; a summary that differs (a sense swapped, min taken for max, a pass miscounted) disagrees.

The amplifier family (spec/families.tsv; its tables in spec/<dir>/, read as checker/recheck.py's `families` and
`plan` read them) by checker/amp.py's routes, each draw's folder a run: gain, ugf and pm from loopgain's out.raw
(Middlebrook's T), held to amp.py's TOL, and on the first route2_draws draws also against openloop's out.raw (amp.py's
ROUTE2_TOL); offset, signed, from the dc bench's .dc sweep (dc.raw: OUT at the point where VDD is the corner's supply,
less Vcm), held to the signed figure of the line's note (`OUT - INP = <v>`, benches/dc.tcl) and its magnitude to the
line's figure, and on the first draws the slew record's settled first level against the figure (amp.py). Each
draw's deck must run at its corner's temperature and supply and load its Monte Carlo section. Then the offset's
figure over mismatch, |mean| + 3 sigma of the signed offsets (spec/amp/rows.tsv, offset), from the notes against
numpy's own signed offsets; and the amplifiers' summary lines held further (limit, yield, sigma, worst seed).

usage: mc.py [--mc B/report/mc.tsv] [--yield B/report/mc-yield.tsv] [--build B] [--spec spec] [--benches benches]
Prints one line a figure and `mc recheck: N agree, M disagree`; exits 1 on any disagreement.
"""
import argparse, glob, math, os, re, sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recheck as rc  # noqa: E402
import amp  # noqa: E402
import library  # noqa: E402
import switch_gate  # noqa: E402

BW_TOL = 0.01          # relative: numpy's -3 dB point of the same .ac response the kit measured (both
                       # interpolate between points 50 a decade apart, 4.7% in frequency; measured within 0.1%)
STEP_TOL = rc.TOL["bw"][1]   # the step's time constant against .ac, as recheck.py holds it
# The amplifier's signed offset: numpy's OUT - Vcm at the dc bench's .dc sweep point where VDD is the corner's
# supply, against the signed .op figure the kit prints in the line's note (6 to 7 digits). Measured on ota sch tt,
# 30 draws (seeds 1000..1029, offsets 50 uV..3.5 mV of either sign): within 4.5e-9 V, the note's last printed
# digit. The tolerance holds a factor of 2 and a flipped sign of every offset above it (the smallest draw read 50 uV).
OFFSET_SIGNED_TOL = 2e-7     # V
# |mean| + 3 sigma of the signed offsets, the notes' against numpy's: on the same 30 draws 4.1315 mV both (mean
# 0.336 mV, sigma 1.265 mV), within 6.1e-10 V. Draws that each agree within OFFSET_SIGNED_TOL may move it by up to
# (1 + 3 sqrt(30/29)) x that, 8.1e-7 V: the tolerance sits just above. A factor of 2 of the figure is 4.1 mV; one
# draw's sign flipped moves its mean by 2|x|/30, 3.3 uV for the smallest draw of those 30.
SPREAD_TOL = 1e-6            # V
SIGNED_RE = re.compile(r"^OUT - INP = (\S+)$")   # benches/dc.tcl's note of the offset line


def read_ac(path):
    """An ngspice binary raw file of an .ac analysis: frequency and complex vectors by lowercase name."""
    if not os.path.isfile(path):
        raise rc.Problem(f"no raw file {path}")
    data = open(path, "rb").read()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise rc.Problem(f"{path} is not a binary ngspice raw file")
    head = data[:at].decode(errors="replace").splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
    if "complex" not in next(l for l in head if l.startswith("Flags")):
        raise rc.Problem(f"{path} is not the complex raw file of an .ac analysis")
    v0 = head.index("Variables:")
    names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
    arr = np.frombuffer(data[at + 8:], dtype="<f8", count=2 * nvar * npts).reshape(npts, nvar, 2)
    return {n: arr[:, i, 0] + 1j * arr[:, i, 1] for i, n in enumerate(names)}


def ac_bw(run):
    """-3 dB of |v(vout)| against its value at the sweep's first (lowest) frequency: the first fall through
    -3 dB, interpolated linearly in frequency between the two points around it, as ngspice's `meas when` does."""
    w = read_ac(os.path.join(run, "out.raw"))
    f = np.real(w["frequency"])
    g = 20 * np.log10(np.abs(rc.vec(w, "v(vout)", run)))
    g = g - g[0]
    below = np.nonzero(g <= -3.0)[0]
    if not len(below) or below[0] == 0:
        raise rc.Problem(f"{run}/out.raw: VOUT does not fall through -3 dB inside the sweep")
    i = below[0]
    return f[i - 1] + (-3.0 - g[i - 1]) * (f[i] - f[i - 1]) / (g[i] - g[i - 1])


def ripple_mc(run, cond):
    """Ripple of the Monte Carlo form: one die, a clean transient (clean.raw) and a rippled one (out.raw);
    numpy's own held samples of each at the deck's hold phases, the p-p of their difference."""
    deck = rc.read_deck(run)
    wc = rc.read_raw(os.path.join(run, "clean.raw"))
    wr = rc.read_raw(os.path.join(run, "out.raw"))
    out = []
    for w, p in ((wc, "s"), (wr, "r")):
        t, vout = w["time"], rc.vec(w, "v(vout)", run)
        ck = rc.clock(t, rc.vec(w, "v(clk)", run), rc.vec(w, "v(vin)", run), vout, cond)
        mids = rc.held_phases(ck, deck, [(p, "vout")], run)
        out.append((np.interp(mids, t, vout), w))
    (x, wc), (xr, wr) = out
    if len(x) != len(xr):
        raise rc.Problem(f"{run}: {len(x)} clean held samples against {len(xr)} rippled")
    vpp = float(cond["ripple_vpp"])
    seen = float(wr["v(vdd)"].max() - wr["v(vdd)"].min())
    if abs(seen - vpp) > rc.RIPPLE_AMP_TOL * vpp:
        raise rc.Problem(f"the rippled transient's v(vdd) swings {seen:.4g} V p-p, spec/conditions.tsv ripple_vpp is {vpp:g} V")
    still = float(wc["v(vdd)"].max() - wc["v(vdd)"].min())
    if still > 1e-9:
        raise rc.Problem(f"the clean transient's v(vdd) moves {still:.3g} V: it is not clean")
    d = xr - x
    pp = float(d.max() - d.min())
    return {"ripple": 20 * math.log10(vpp / pp) if pp > 0 else math.inf, "pp": pp, "x": x, "xr": xr}


def dc_signed_offset(run, vdd, vcm):
    """The amplifier's signed offset OUT - INP from the dc bench's dc.raw: v(out) at the .dc sweep's point where VDD
    is the corner's supply (amp.py's dc_figures holds the sweep centred there), less Vcm (VINP holds INP there)."""
    amp.cached("dc", run, lambda: amp.dc_figures(run, vdd))
    p = os.path.join(run, "dc.raw")
    w = amp.cached("dcraw", run, lambda: amp.read_raw(p))
    s = amp.axis(w, "v(v-sweep)", p)
    i = int(np.argmin(np.abs(s - vdd)))
    if abs(s[i] - vdd) > 1e-9:
        raise amp.Problem(f"{p}: no point of the sweep at VDD {vdd:g} V (nearest {s[i]:.9g} V)")
    return float(np.real(amp.vec(w, "v(out)", p))[i]) - vcm


def amp_draw(l, run, fam, rows_spec, r2, second_run):
    """(ok, detail, numpy's signed offset or None) of one amplifier draw's line by checker/amp.py's routes. fam: the
    block's family as recheck.py's plan gives it (cond, corners, block); second_run(bench): the draw's folder of a
    second-route bench, or None."""
    row, view, corner, draw, seed = l["row"], l["view"], l["corner"], int(l["draw"]), l["seed"]
    kit, note = float(l["value"]), l["note"]
    crow = fam["corners"].get(corner)
    if crow is None:
        return False, f"corner {corner} is not in spec/{fam['rel']}corners.tsv", None
    if crow.get("mc_lib", "-") == "-":
        return False, f"corner {corner} names no Monte Carlo section in spec/{fam['rel']}corners.tsv", None
    # The draw's deck: the corner's temperature and supply, and its Monte Carlo section in place of its library.
    where = {"temp_c": float(crow["temp_c"]), "vdd_v": float(crow["vdd_v"]), "lib": crow["mc_lib"]}
    ctx = {"view": view, "cond": fam["cond"], "where": where, "block": fam["block"]}
    runs = [run]
    bench2 = rows_spec[row].get("route2", "-")
    if draw < r2 and bench2 != "-":
        got = second_run(bench2)
        if got is None:
            return False, f"no {bench2} waveform of seed {seed} (the second route runs on draws 0..{r2 - 1})", None
        runs.append(got)
    try:
        amp.cached("corner", run, lambda: amp.check_corner(run, where))
        if row in ("gain", "ugf", "pm"):
            if len(runs) > 1:
                ok, detail = amp.check(row, kit, note, runs, ctx)
                return ok, detail, None
            lg = amp.cached("loopgain", run, lambda: amp.loopgain_figures(run))
            unit = {"gain": "dB", "ugf": "Hz", "pm": "deg"}[row]
            ok, d = amp.near(amp.TOL[row], kit, lg[row])
            return ok, f"kit {kit:.6g} {unit}, numpy loop gain {lg[row]:.6g} {unit} ({d}); no second route on this draw", None
        if row == "offset":
            cond = fam["cond"]
            mine = dc_signed_offset(run, where["vdd_v"], float(cond["vcm"]))
            m = SIGNED_RE.match(note)
            try:
                said = float(m.group(1)) if m else None
            except ValueError:
                said = None
            if said is None:
                return False, f"kit {kit:.6g} V: its note `{note}` gives no signed offset `OUT - INP = <v>` (benches/dc.tcl)", mine
            probs = []
            d_sig = abs(said - mine)
            if d_sig > OFFSET_SIGNED_TOL:
                probs.append(f"the note's signed offset {said:.6g} V is not numpy's {mine:.6g} V")
            d_mag = abs(kit - abs(mine))
            if d_mag > OFFSET_SIGNED_TOL:
                probs.append(f"the figure {kit:.6g} V is not |numpy's signed offset| {abs(mine):.6g} V")
            line = (f"kit {kit:.6g} V ({note}), numpy dc.raw OUT - Vcm {mine:.6g} V (signed |diff| {d_sig:.3g}, "
                    f"magnitude |diff| {d_mag:.3g}, tol {OFFSET_SIGNED_TOL:g} V)")
            ok = not probs
            if len(runs) > 1:
                ok2, d2 = amp.check("offset", kit, note, runs, ctx)
                ok = ok and ok2
                line += f"; second route (slew): {d2}"
            return ok, line + ("" if not probs else ": " + "; ".join(probs)), mine
        return False, f"numpy has no Monte Carlo route for the amplifier's row {row}", None
    except amp.Problem as e:
        return False, str(e), None


def spread(x):
    """The offset's figure over mismatch (spec/amp/rows.tsv, offset): |mean| + 3 sigma (n - 1) of the signed draws."""
    x = np.asarray(x, dtype=float)
    return abs(float(x.mean())) + 3 * (float(x.std(ddof=1)) if len(x) > 1 else 0.0)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.environ.get("BUILD") or "build")
    ap.add_argument("--mc", default=None)
    ap.add_argument("--yield", dest="yld", default=None)
    ap.add_argument("--spec", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
    ap.add_argument("--benches", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
    a = ap.parse_args(argv)
    windows = rc.noise_windows(a.benches)
    mcfile = a.mc or os.path.join(a.build, "report", "mc.tsv")
    cond = {r["name"]: r["value"] for r in rc.read_tsv(os.path.join(a.spec, "conditions.tsv"))}
    mcset = {r["name"]: r["value"] for r in rc.read_tsv(os.path.join(a.spec, "mc.tsv"))}
    corners = {r["corner"]: r for r in rc.read_tsv(os.path.join(a.spec, "corners.tsv"))}
    temps = {c: float(r["temp_c"]) for c, r in corners.items()}
    rows_spec = {r["row"]: r for r in rc.read_tsv(os.path.join(a.spec, "rows.tsv"))}
    gates = {r["block"]: r["gate"] for r in rc.read_tsv(os.path.join(a.spec, "blocks.tsv"))}
    base, r2 = int(mcset["seed_base"]), int(mcset["route2_draws"])
    # The families (spec/families.tsv) as recheck.py reads them: each block's family with its conditions, corners
    # and line of its blocks.tsv (plan); each family's Monte Carlo settings (its mc.tsv) and rows. The first
    # family's tables are spec/'s own, read above.
    fams = rc.families(a.spec)
    first = fams[0]["family"]
    fam_of = rc.plan(a.spec)[5]
    mcsets = {}
    for fm in fams[1:]:
        mcsets[fm["family"]] = {r["name"]: r["value"] for r in rc.read_tsv(os.path.join(fm["dir"], "mc.tsv"))}
        rows_spec.update({r["row"]: r for r in rc.read_tsv(os.path.join(fm["dir"], "rows.tsv"))})

    def fam_setting(block, name, default):
        fm = fam_of.get(block)
        return int(mcsets[fm["family"]][name]) if fm is not None and fm["family"] in mcsets else default

    lines = rc.read_tsv(mcfile)
    good = bad = 0

    def report(ok, what, detail):
        nonlocal good, bad
        good, bad = good + ok, bad + (not ok)
        print(f"{'agree   ' if ok else 'DISAGREE'} {what}: {detail}")

    if not lines:
        rc.fail(f"{mcfile} holds no draw")
    # What the draws must show, before any waveform.
    byrow, byseed = {}, {}
    for l in lines:
        key = (l["block"], l["view"], l["corner"], l["row"])
        byrow.setdefault(key, []).append(l["value"])
        lbase = fam_setting(l["block"], "seed_base", base)
        if int(l["seed"]) != lbase + int(l["draw"]):
            report(False, " ".join(key), f"draw {l['draw']} ran at seed {l['seed']}, not seed_base + draw = {lbase + int(l['draw'])}")
        s = byseed.setdefault(key + (l["seed"],), l["value"])
        if s != l["value"]:
            report(False, " ".join(key), f"seed {l['seed']} gives two figures, {s} and {l['value']}: the draw does not repeat")
    for key, vals in sorted(byrow.items()):
        if len(vals) > 1 and len(set(vals)) == 1:
            report(False, " ".join(key), f"all {len(vals)} draws read {vals[0]}: the draws did not redraw")
        else:
            report(True, " ".join(key), f"{len(vals)} draws, {len(set(vals))} distinct figures, "
                   f"{min(map(float, vals)):.6g}..{max(map(float, vals)):.6g}")

    cache = {}

    def cached(kind, run, fn):
        if (kind, run) not in cache:
            try:
                cache[(kind, run)] = fn()
            except (rc.Problem, ValueError, OSError, KeyError, StopIteration) as e:
                cache[(kind, run)] = rc.Problem(str(e))
        return cache[(kind, run)]

    def route2(block, view, corner, bench, seed):
        hits = sorted(glob.glob(os.path.join(a.build, "mc", block, view, corner, bench, "draws*", f"d{seed}", "out.raw")))
        return os.path.dirname(hits[0]) if hits else None

    def second(row, kit, block, view, corner, seed, draw, run, gate, temp_c=None):
        """recheck.py's second route of a track-and-hold row on the first route2_draws draws (tran2; ripple2 with
        tran2 as its clean twin; snr2 with tran2's distortion: the same die, its seed): (ok, text to append)."""
        be2 = rows_spec[row].get("route2", "-")
        if draw >= r2 or be2 == "-" or row not in rc.ROUTE2_TOL:
            return True, ""
        need = [be2] + ([rc.ROUTE2_ALSO[row]] if row in rc.ROUTE2_ALSO else [])
        got = [route2(block, view, corner, be, seed) for be in need]
        if None in got:
            miss = need[got.index(None)]
            return False, f"; no {miss} waveform of seed {seed} (the second route runs on draws 0..{r2 - 1})"
        return rc.second_route(row, kit, [run] + got, cond, gate, temp_c, cached, be2)

    signed = {}   # (block, view, corner) -> [(draw, line, numpy's signed offset or None)] of the amplifiers' offset
    for l in lines:
        block, view, corner, row, seed, draw = l["block"], l["view"], l["corner"], l["row"], l["seed"], int(l["draw"])
        what = f"{block} {view} {corner} draw {draw} (seed {seed}) {row}"
        run = os.path.join(a.build, l["run"], f"d{seed}")
        try:
            kit = float(l["value"])
        except ValueError:
            report(False, what, f"the kit's value `{l['value']}` is not a number")
            continue
        if not os.path.isfile(os.path.join(run, "deck.cir")):
            report(False, what, f"{run} holds no deck: the draw kept no waveform (scbench mc --keep)")
            if row == "offset" and row in amp.ROWS and block in fam_of:
                signed.setdefault((block, view, corner), []).append((draw, l, None))
            continue
        if row in amp.ROWS and block in fam_of and fam_of[block]["family"] != first:
            ok, detail, mine = amp_draw(l, run, fam_of[block], rows_spec, fam_setting(block, "route2_draws", r2),
                                        lambda be: route2(block, view, corner, be, seed))
            report(ok, what, detail)
            if row == "offset":
                signed.setdefault((block, view, corner), []).append((draw, l, mine))
            continue
        if corner not in corners:
            report(False, what, f"corner {corner} is not in {a.spec}/corners.tsv")
            continue
        deck = rc.read_deck(run)
        if deck.get("lib", ("", ""))[1].lower() != corners[corner]["mc_lib"].lower():
            report(False, what, f"the deck loads section {deck.get('lib', ('', '-'))[1]}, not {corner}'s Monte Carlo section {corners[corner]['mc_lib']}")
            continue
        try:
            # The section's file: the PDK's sky130.lib.spice, or a mirror's that holds to it (checker/library.py).
            library.check_lib(*deck["lib"])
        except library.LibraryProblem as e:
            report(False, what, f"the deck's model library: {e}")
            continue
        gate = gates.get(block, "-")
        # The switch's gate found in the circuit of the netlist the draw's deck includes, held against its probes.
        gate, why = switch_gate.hook([run], view, gate, cache)
        if why:
            report(False, what, why)
            continue
        if row in ("sfdr", "idd", "vgs", "stress"):
            fig = cached("tran", run, lambda: rc.tran_figures(run, cond, gate))
            if isinstance(fig, rc.Problem):
                report(False, what, str(fig))
                continue
            if row in fig["problem"]:
                report(False, what, fig["problem"][row])
                continue
            if row == "stress":
                got = cached("stress", run, lambda: rc.stress_figures(run, fig))
                if isinstance(got, rc.Problem):
                    report(False, what, str(got))
                    continue
                top = max(got[0], key=got[0].get)
                ok, detail, _ = rc.agree(row, kit, got[0][top])
                ok2, text2 = second(row, kit, block, view, corner, seed, draw, run, gate)
                report(ok and ok2, what, f"kit {kit:.6g} V ({l['note']}), numpy {got[0][top]:.6g} V ({top[0]} |V{top[1]}|; {detail})" + text2)
                continue
            if row == "sfdr":
                why = rc.samples_problem(run, {"vout": fig["samples"]})
                if why:
                    report(False, what, why)
                    continue
            ok, detail, flag = rc.agree(row, kit, fig[row])
            line = f"kit {kit:.6g}, numpy {fig[row]:.6g} ({detail}){flag}"
            if row in ("sfdr", "idd"):
                ok2, text2 = second(row, kit, block, view, corner, seed, draw, run, gate)
                ok, line = ok and ok2, line + text2
            if row == "vgs" and draw < r2:
                ramp_run = route2(block, view, corner, "vramp", seed)
                if ramp_run is None:
                    ok, line = False, line + f"; no vramp waveform of seed {seed} (the second route runs on draws 0..{r2 - 1})"
                else:
                    ramp = cached("vramp", ramp_run, lambda: rc.vramp_vgs(ramp_run, cond, gate))
                    if isinstance(ramp, rc.Problem):
                        ok, line = False, line + f"; second route (vramp): {ramp}"
                    else:
                        ratio = ramp / fig["vgs"]
                        rok = rc.VRAMP_RATIO[0] <= ratio <= rc.VRAMP_RATIO[1]
                        ok = ok and rok
                        line += f"; vramp {ramp:.6g} V, vramp/tran {ratio:.3g}, tol {rc.VRAMP_RATIO[0]:g}..{rc.VRAMP_RATIO[1]:g}" + ("" if rok else ": the slow ramp disagrees")
            report(ok, what, line)
        elif row == "snr":
            temp = temps[corner]
            fig = cached("snr", run, lambda: rc.snr_figures(run, cond, temp))
            if isinstance(fig, rc.Problem):
                report(False, what, str(fig))
                continue
            why = rc.samples_problem(run, {"vout": fig["x"]})
            off = 20 * math.log10(fig["noise_rms"] / fig["ktc"])
            try:
                wlo, whi, wrow = rc.noise_window(windows, "snr", block, view)
            except rc.Problem as e:
                report(False, what, str(e))
                continue
            tol = rc.TOL["snr"][1]
            ok = fig["snr"] - fig["allow"] - tol <= kit <= fig["snr"] + tol
            line = (f"kit {kit:.6g} dB, numpy {fig['snr']:.6g} dB (tol {tol} dB); noise {fig['noise_rms']:.4g} V rms "
                    f"({fig['noise_how']}) against kT/C {fig['ktc']:.4g} V rms of {fig['c'] * 1e12:.6g} pF ({off:+.2f} dB, "
                    f"window {wlo:+g}..{whi:+g} dB, {rc.NOISE_TOL} `{wrow}`)")
            if why:
                ok, line = False, line + f"; {why}"
            if not isinstance(fig["na"], float) or abs(fig["na"] / fig["ktc"] - 1) > rc.NA_TOL:
                ok, line = False, line + f"; the deck's source amplitude {fig['na']} is not numpy's kT/C"
            if not wlo <= off <= whi:
                ok, line = False, line + ": noise source sized wrong against kT/C"
            ok2, text2 = second(row, kit, block, view, corner, seed, draw, run, gate, temp)
            report(ok and ok2, what, line + text2)
        elif row == "ripple":
            fig = cached("ripple", run, lambda: ripple_mc(run, cond))
            if isinstance(fig, rc.Problem):
                report(False, what, str(fig))
                continue
            why = rc.samples_problem(run, {"vout": fig["x"], "voutr": fig["xr"]})
            ok, detail, flag = rc.agree(row, kit, fig["ripple"])
            ok2, text2 = second(row, kit, block, view, corner, seed, draw, run, gate)
            report(ok and not why and ok2, what, f"kit {kit:.6g} dB, numpy {fig['ripple']:.6g} dB (held deviation {fig['pp']:.3g} V p-p; "
                   f"{detail}){flag}" + (f"; {why}" if why else "") + text2)
        elif row == "bw":
            got = cached("ac", run, lambda: ac_bw(run))
            if isinstance(got, rc.Problem):
                report(False, what, str(got))
                continue
            rel = abs(kit - got) / got
            ok = rel <= BW_TOL
            line = f"kit .ac {kit:.6g} Hz, numpy's -3 dB of the same response {got:.6g} Hz (rel diff {rel:.3g}, tol {BW_TOL})"
            if draw < r2:
                step_run = route2(block, view, corner, "step", seed)
                if step_run is None:
                    ok, line = False, line + f"; no step waveform of seed {seed} (the second route runs on draws 0..{r2 - 1})"
                else:
                    ref = cached("step", step_run, lambda: rc.step_bw(step_run, cond))
                    if isinstance(ref, rc.Problem):
                        ok, line = False, line + f"; second route (step): {ref}"
                    else:
                        sok, detail, _ = rc.agree("bw", kit, ref)
                        ok = ok and sok
                        line += f"; step {ref:.6g} Hz ({detail})"
            report(ok, what, line)
        else:
            report(False, what, "numpy has no route for this row")

    # The amplifiers' offset over mismatch: |mean| + 3 sigma of the signed draws, from the kit's notes and from numpy's
    # own signed offsets (each draw's line above holds the one against the other).
    for (block, view, corner), got in sorted(signed.items()):
        what = f"spread {block} {view} {corner} offset"
        kit_s, mine_s, lost = [], [], []
        for draw, l, x in sorted(got, key=lambda g: g[0]):
            m = SIGNED_RE.match(l["note"])
            try:
                k = float(m.group(1)) if m else None
            except ValueError:
                k = None
            if k is None or x is None:
                lost.append(draw)
                continue
            kit_s.append(k)
            mine_s.append(x)
        if lost:
            report(False, what, f"draws {' '.join(map(str, lost))} give no signed offset (their lines above say why): "
                   f"no figure over mismatch to hold")
            continue
        ks, ms = spread(kit_s), spread(mine_s)
        lim = rows_spec["offset"]["limit"]
        verdict = "-" if lim == "-" else ("meets" if ms <= float(lim) else "misses")
        sig = lambda x: float(np.std(x, ddof=1)) if len(x) > 1 else 0.0
        report(abs(ks - ms) <= SPREAD_TOL, what,
               f"|mean| + 3 sigma of {len(mine_s)} signed offsets: the kit's notes {ks:.6g} V (mean {np.mean(kit_s):.6g} V, "
               f"sigma {sig(kit_s):.6g} V), numpy's {ms:.6g} V (mean {np.mean(mine_s):.6g} V, sigma {sig(mine_s):.6g} V); "
               f"|diff| {abs(ks - ms):.3g}, tol {SPREAD_TOL:g} V; numpy's {verdict} max {lim} V")

    # The kit's summary, counted again from the draws against spec/rows.tsv.
    yfile = a.yld or os.path.join(os.path.dirname(mcfile), "mc-yield.tsv")
    if os.path.isfile(yfile):
        groups = {}
        for l in lines:
            groups.setdefault((l["block"], l["view"], l["corner"], l["row"]), []).append(l)
        seen = set()
        for y in rc.read_tsv(yfile):
            key = (y["block"], y["view"], y["corner"], y["row"])
            what = "yield " + " ".join(key)
            seen.add(key)
            if key not in groups:
                report(False, what, f"{yfile} sums draws that mc.tsv does not hold")
                continue
            spec_row = rows_spec[y["row"]]
            sense, lim = spec_row["sense"], spec_row["limit"]
            vals = np.array([float(l["value"]) for l in groups[key]])
            draws = [int(l["draw"]) for l in groups[key]]
            if lim == "-":
                npass = None
            else:
                npass = int(np.sum(vals >= float(lim)) if sense == "min" else np.sum(vals <= float(lim)))
            wi = int(np.argmin(vals)) if sense == "min" else int(np.argmax(vals))
            probs = []
            if y["sense"] != sense:
                probs.append(f"sense {y['sense']}, spec/rows.tsv says {sense}")
            if int(y["draws"]) != len(vals):
                probs.append(f"{y['draws']} draws, mc.tsv holds {len(vals)}")
            if npass is not None and (y["pass"] == "-" or int(y["pass"]) != npass):
                probs.append(f"{y['pass']} pass, numpy counts {npass} against {sense} {lim}")
            for k, v in (("min", vals.min()), ("max", vals.max()), ("mean", vals.mean())):
                if abs(float(y[k]) - v) > 1e-9 * max(1.0, abs(v)):
                    probs.append(f"{k} {y[k]}, numpy {v:.9g}")
            if y["block"] in fam_of and fam_of[y["block"]]["family"] != first:
                # The amplifiers' summary held further: its limit, yield, sigma (n - 1) and the worst draw's seed.
                if y["limit"] != lim:
                    probs.append(f"limit {y['limit']}, spec/{fam_of[y['block']]['rel']}rows.tsv says {lim}")
                if npass is not None and (y["yield"] == "-" or abs(float(y["yield"]) - npass / len(vals)) > 1e-12):
                    probs.append(f"yield {y['yield']}, numpy {npass}/{len(vals)}")
                sd = float(vals.std(ddof=1)) if len(vals) > 1 else 0.0
                if abs(float(y["sigma"]) - sd) > 1e-9 * max(abs(sd), 1e-300):
                    probs.append(f"sigma {y['sigma']}, numpy {sd:.9g}")
                wseed = fam_setting(y["block"], "seed_base", base) + draws[wi]
                if int(y["worst_seed"]) != wseed:
                    probs.append(f"worst seed {y['worst_seed']}, numpy's worst draw {draws[wi]} ran at seed {wseed}")
            if abs(float(y["worst_value"]) - vals[wi]) > 1e-12 * max(1.0, abs(vals[wi])) or int(y["worst_draw"]) != draws[wi]:
                probs.append(f"worst draw {y['worst_draw']} ({y['worst_value']}), numpy's worst of a {sense} row is draw {draws[wi]} ({vals[wi]:.9g})")
            report(not probs, what, "; ".join(probs) if probs else
                   f"{len(vals)} draws, {npass if npass is not None else '-'} pass ({sense} {lim}), worst draw {draws[wi]} {vals[wi]:.6g}, "
                   f"min {vals.min():.6g}, max {vals.max():.6g}")
        for key in sorted(set(groups) - seen):
            report(False, "yield " + " ".join(key), f"mc.tsv's draws have no line in {yfile}")
    print(f"mc recheck: {good} agree, {bad} disagree")
    return 1 if bad or not good else 0


if __name__ == "__main__":
    sys.exit(main())

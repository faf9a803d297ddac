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

usage: mc.py [--mc B/report/mc.tsv] [--yield B/report/mc-yield.tsv] [--build B] [--spec spec] [--benches benches]
Prints one line a figure and `mc recheck: N agree, M disagree`; exits 1 on any disagreement.
"""
import argparse, glob, math, os, sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recheck as rc  # noqa: E402

BW_TOL = 0.01          # relative: numpy's -3 dB point of the same .ac response the kit measured (both
                       # interpolate between points 50 a decade apart, 4.7% in frequency; measured within 0.1%)
STEP_TOL = rc.TOL["bw"][1]   # the step's time constant against .ac, as recheck.py holds it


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
        if int(l["seed"]) != base + int(l["draw"]):
            report(False, " ".join(key), f"draw {l['draw']} ran at seed {l['seed']}, not seed_base + draw = {base + int(l['draw'])}")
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
            continue
        if corner not in corners:
            report(False, what, f"corner {corner} is not in {a.spec}/corners.tsv")
            continue
        deck = rc.read_deck(run)
        if deck.get("lib", ("", ""))[1].lower() != corners[corner]["mc_lib"].lower():
            report(False, what, f"the deck loads section {deck.get('lib', ('', '-'))[1]}, not {corner}'s Monte Carlo section {corners[corner]['mc_lib']}")
            continue
        gate = gates.get(block, "-")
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
                report(ok, what, f"kit {kit:.6g} V ({l['note']}), numpy {got[0][top]:.6g} V ({top[0]} |V{top[1]}|; {detail})")
                continue
            if row == "sfdr":
                why = rc.samples_problem(run, {"vout": fig["samples"]})
                if why:
                    report(False, what, why)
                    continue
            ok, detail, flag = rc.agree(row, kit, fig[row])
            line = f"kit {kit:.6g}, numpy {fig[row]:.6g} ({detail}){flag}"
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
                        rok = 1 / rc.VRAMP_RATIO <= ratio <= rc.VRAMP_RATIO
                        ok = ok and rok
                        line += f"; vramp {ramp:.6g} V, vramp/tran {ratio:.3g}, tol x{rc.VRAMP_RATIO}" + ("" if rok else ": the slow ramp disagrees")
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
            report(ok, what, line)
        elif row == "ripple":
            fig = cached("ripple", run, lambda: ripple_mc(run, cond))
            if isinstance(fig, rc.Problem):
                report(False, what, str(fig))
                continue
            why = rc.samples_problem(run, {"vout": fig["x"], "voutr": fig["xr"]})
            ok, detail, flag = rc.agree(row, kit, fig["ripple"])
            report(ok and not why, what, f"kit {kit:.6g} dB, numpy {fig['ripple']:.6g} dB (held deviation {fig['pp']:.3g} V p-p; "
                   f"{detail}){flag}" + (f"; {why}" if why else ""))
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

#!/usr/bin/env python3
"""recheck: the independent route. numpy re-reads each run's raw waveform and recomputes the kit's
figures without the kit's code: its own sample instants (found from the CLK waveform), its own FFT,
its own integral of the supply current, and the track bandwidth from a step response instead of .ac.

and the layout's area from the GDS through KLayout instead of Magic.

usage: recheck.py [--results build/report/results.tsv] [--runs build/runs] [--spec spec] [--gds build/gds]
Prints one line a figure and `recheck: N agree, M disagree`; exits 1 on any disagreement.
"""
import argparse, math, os, sys
import numpy as np

TOL = {"sfdr": ("abs", 0.5), "idd": ("rel", 0.02), "bw": ("rel", 0.10), "area": ("rel", 0.01)}
SAMPLE_TOL = 1e-3      # V: kit's held samples against numpy's, read in the same hold phases
SFDR_FLOOR = 100.0     # dB: past this both routes read the solver's own error (reltol 1e-4: held
                       # samples of ~1 V differ by ~0.5 uV between two correct readings): read as 100
IDD_FLOOR = 1e-12      # A: below this both routes read zero


def read_tsv(path):
    rows, header = [], None
    for line in open(path):
        if not line.strip():
            continue
        if line.startswith("#"):
            if "\t" in line:
                header = line[1:].strip().split("\t")
            continue
        rows.append(dict(zip(header, [f.strip() for f in line.rstrip("\n").split("\t")])))
    return rows


def read_raw(path):
    """ngspice binary raw file: ASCII header, then float64 rows after 'Binary:'."""
    data = open(path, "rb").read()
    at = data.index(b"Binary:\n")
    head = data[:at].decode().splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
    if "complex" in next(l for l in head if l.startswith("Flags")):
        raise SystemExit(f"recheck: {path} is complex; only transient raw files are read")
    v0 = head.index("Variables:")
    names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
    arr = np.frombuffer(data[at + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def mean_over(t, y, a, b):
    """Average of y over [a, b], trapezoidal on the simulator's own (uneven) time points."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a)


def tran_figures(run, spec_cond):
    meta = {r["key"]: r["value"] for r in read_tsv(os.path.join(run, "meta.tsv"))}
    w = read_raw(os.path.join(run, "out.raw"))
    t, clk, vin, vout = w["time"], w["v(clk)"], w["v(vin)"], w["v(vout)"]
    vdd = float(spec_cond["vdd"])
    up, down = crossings(t, clk, vdd / 2, True), crossings(t, clk, vdd / 2, False)
    # Which CLK level holds? The phase in which VOUT moves least against VIN is the hold phase.
    def moves(starts, ends):
        dv_out = dv_in = 0.0
        for a in starts:
            later = ends[ends > a]
            if len(later):
                b = later[0]
                dv_out += abs(np.interp(b, t, vout) - np.interp(a, t, vout))
                dv_in += abs(np.interp(b, t, vin) - np.interp(a, t, vin))
        return dv_out / max(dv_in, 1e-30)
    hold_high = moves(up, down) < moves(down, up)
    track_when = "low" if hold_high else "high"
    if track_when != spec_cond["track_when"] or track_when != meta["track_when"]:
        return {"track_when": track_when}, meta
    # Held samples at the middle of each hold phase that lies within the record.
    t0, t1, N = float(meta["t0"]), float(meta["t1"]), int(meta["N"])
    mids = []
    for a in (up if hold_high else down):
        later = (down if hold_high else up)
        later = later[later > a]
        b = later[0] if len(later) else t[-1] + (a - (up if hold_high else down)[-2]) / 2
        m = 0.5 * (a + b)
        if t0 <= m < t1:
            mids.append(m)
    x = np.interp(np.array(mids), t, vout)
    spec = np.abs(np.fft.rfft(x))
    k = 1 + int(np.argmax(spec[1:]))
    spurs = np.delete(spec, [0, k])
    fig = {
        "sfdr": min(SFDR_FLOOR, 20 * np.log10(spec[k] / max(spurs.max(), 1e-300))),
        "idd": -mean_over(t, w["i(vdd)"], t0, t1),
        "track_when": track_when, "n": len(x), "k": k, "samples": x,
    }
    return fig, meta


def step_bw(run):
    meta = {r["key"]: r["value"] for r in read_tsv(os.path.join(run, "meta.tsv"))}
    w = read_raw(os.path.join(run, "out.raw"))
    t, v = w["time"], w["v(vout)"]
    ts = float(meta["tstep_at"])
    # In track the network from VIN to VOUT has unit DC gain: VOUT ends where VIN went.
    vin = w["v(vin)"]
    v0, v1 = np.interp(ts, t, v), vin[-1]
    y = (v - v0) / (v1 - v0)
    # The settling tail is the dominant pole, the one that sets the -3 dB point: fit ln(1 - y)
    # against time where the response is between 20% and 90% of the step.
    sel = (t > ts) & (y > 0.2) & (y < 0.9)
    if sel.sum() < 5:
        raise SystemExit(f"recheck: {run}: too few points on the step's tail to fit")
    slope = np.polyfit(t[sel], np.log(1.0 - y[sel]), 1)[0]
    return -slope / (2 * math.pi)


def gds_area(path, cell):
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(path)
    b = lay.cell(cell).dbbox()
    return b.width() * b.height()


def agree(row, kit, ref):
    kind, tol = TOL[row]
    if kind == "abs":
        return abs(kit - ref) <= tol, f"|diff| {abs(kit - ref):.3g} dB, tol {tol} dB"
    if row == "idd" and abs(kit) < IDD_FLOOR and abs(ref) < IDD_FLOOR:
        return True, "both below 1 pA"
    rel = abs(kit - ref) / max(abs(ref), 1e-300)
    return rel <= tol, f"rel diff {rel:.3g}, tol {tol}"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", default="build/report/results.tsv")
    ap.add_argument("--runs", default="build/runs")
    ap.add_argument("--spec", default="spec")
    ap.add_argument("--gds", default="build/gds")
    a = ap.parse_args(argv)
    cond = {r["name"]: r["value"] for r in read_tsv(os.path.join(a.spec, "conditions.tsv"))}
    good = bad = 0
    cache = {}

    def report(ok, what, detail):
        nonlocal good, bad
        good, bad = good + ok, bad + (not ok)
        print(f"{'agree   ' if ok else 'DISAGREE'} {what}: {detail}")

    for r in read_tsv(a.results):
        row = r["row"]
        if row not in TOL:
            continue
        what = f"{r['block']} {r['view']} {r['corner']} {row}"
        kit = float(r["value"])
        base = os.path.join(a.runs, r["block"], r["view"], r["corner"])
        if row in ("sfdr", "idd"):
            run = os.path.join(base, "tran")
            if run not in cache:
                cache[run] = tran_figures(run, cond)
            fig, meta = cache[run]
            if "sfdr" not in fig:
                report(False, what, f"VOUT holds while CLK is {'high' if fig['track_when'] == 'low' else 'low'}: "
                       f"tracks while {fig['track_when']}, spec and bench say {cond['track_when']}/{meta['track_when']}")
                continue
            if row == "sfdr":
                if fig["n"] != int(meta["N"]) or fig["k"] != int(meta["k"]):
                    report(False, what, f"numpy finds {fig['n']} held samples with the tone at bin {fig['k']}, "
                           f"the bench claims {meta['N']} at bin {meta['k']}")
                    continue
                ks = np.array([float(s["vout"]) for s in read_tsv(os.path.join(run, "samples.tsv"))])
                dev = np.max(np.abs(ks - fig["samples"])) if len(ks) == len(fig["samples"]) else np.inf
                if dev > SAMPLE_TOL:
                    report(False, what, f"kit's held samples differ from numpy's mid-hold samples by up to {dev:.3g} V")
                    continue
            ok, detail = agree(row, kit, fig[row])
            report(ok, what, f"kit {kit:.6g}, numpy {fig[row]:.6g} ({detail})")
        elif row == "area":
            ref = gds_area(os.path.join(a.gds, r["block"] + ".gds"), r["block"])
            ok, detail = agree(row, kit, ref)
            report(ok, what, f"kit (Magic) {kit:.6g} um2, KLayout on the GDS {ref:.6g} um2 ({detail})")
        elif row == "bw":
            ref = step_bw(os.path.join(base, "step"))
            ok, detail = agree(row, kit, ref)
            report(ok, what, f"kit .ac {kit:.6g} Hz, numpy step {ref:.6g} Hz ({detail})")
    print(f"recheck: {good} agree, {bad} disagree")
    return 1 if bad or not good else 0


if __name__ == "__main__":
    sys.exit(main())

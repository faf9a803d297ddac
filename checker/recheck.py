#!/usr/bin/env python3
"""recheck: the independent route. numpy re-reads each run's raw waveform and recomputes the kit's
figures without the kit's code: its own sample instants (found from the CLK waveform), its own FFT,
its own integral of the supply current, the track bandwidth from a step response instead of .ac,
and the layout's area from the GDS through KLayout instead of Magic.

It reads only spec/, each run's deck.cir and out.raw, the kit's results.tsv and samples.tsv, and the
GDS; never the kit's meta.tsv, so a wrong window or count written there by the kit cannot agree with
itself. The plan (every figure that must exist) is built here from spec/, not taken from the kit.

usage: recheck.py [--results B/report/results.tsv] [--runs B/runs] [--spec spec] [--gds B/gds]
where B is $BUILD (build/ when unset). Prints one line a figure and `recheck: N agree, M disagree`;
exits 1 on any disagreement, on a planned figure that is missing and on a figure outside the plan.
"""
import argparse, math, os, re, sys
import numpy as np

TOL = {"sfdr": ("abs", 0.5), "idd": ("rel", 0.02), "bw": ("rel", 0.10), "area": ("rel", 0.01)}
# The bench whose raw file numpy reads for a row, where it is not the row's own bench in spec/rows.tsv:
# the track bandwidth is measured by .ac and read again from a step response.
NUMPY_BENCH = {"bw": "step"}
SAMPLE_TOL = 1e-3      # V: kit's held samples against numpy's, read in the same hold phases
SFDR_FLOOR = 100.0     # dB: past this both routes read the solver's own error (reltol 1e-4: held
                       # samples of ~1 V differ by ~0.5 uV between two correct readings). Reported as
                       # measured; two readings both past it agree, flagged as under the solver's floor.
IDD_FLOOR = 1e-12      # A: below this both routes read zero
EDGE_MARGIN = 0.10     # periods: a sample instant this close to a clock edge reads the edge's glitch
                       # (charge injection, the switch turning), not the held value
COHERENT_TOL = 1e-6    # bins: the deck's tone must fall on a whole FFT bin of the record (T read from
                       # the clock's linear ramps is exact to ~1e-14 relative, so this has room)


def fail(msg):
    raise SystemExit(f"recheck: {msg}")


def read_tsv(path):
    if not os.path.isfile(path):
        fail(f"cannot read {path}")
    rows, header = [], None
    for n, line in enumerate(open(path), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if "\t" in line:
                header = line[1:].strip().split("\t")
            continue
        if header is None:
            fail(f"{path}:{n}: data before the `# column...` header line")
        rows.append(dict(zip(header, [f.strip() for f in line.rstrip("\n").split("\t")])))
    return rows


def read_raw(path):
    """ngspice binary raw file: ASCII header, then float64 rows after 'Binary:'."""
    if not os.path.isfile(path):
        raise ValueError(f"no raw file {path}")
    data = open(path, "rb").read()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise ValueError(f"{path} is not a binary ngspice raw file")
    head = data[:at].decode().splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
    if "complex" in next(l for l in head if l.startswith("Flags")):
        raise ValueError(f"{path} is complex; only transient raw files are read")
    v0 = head.index("Variables:")
    names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
    arr = np.frombuffer(data[at + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_num(s):
    """A SPICE number: 4.75e-6, 0.2n, 1meg (units after the scale letter are ignored, as SPICE does)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", s.strip().lower())
    if not m:
        raise ValueError(f"`{s}` is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def read_deck(run):
    """What the deck itself asks for: the supply-current window, the sample instants, the tone, the step."""
    path = os.path.join(run, "deck.cir")
    if not os.path.isfile(path):
        raise ValueError(f"no deck {path}")
    d = {"samples": {}}
    for line in open(path):
        l = line.strip()
        m = re.match(r"(?i)^meas\s+tran\s+idd\s+avg\s+i\(vdd\)\s+from=(\S+)\s+to=(\S+)$", l)
        if m:
            if "window" in d:
                raise ValueError(f"{path}: two idd windows")
            d["window"] = (spice_num(m.group(1)), spice_num(m.group(2)))
        m = re.match(r"(?i)^meas\s+tran\s+s(\d+)\s+find\s+v\(vout\)\s+at=(\S+)$", l)
        if m:
            n = int(m.group(1))
            if n in d["samples"]:
                raise ValueError(f"{path}: sample s{n} measured twice")
            d["samples"][n] = spice_num(m.group(2))
        m = re.match(r"(?i)^vin\s+\S+\s+\S+\s+sin\(\s*(\S+)\s+(\S+)\s+([^\s)]+)", l)
        if m:
            d["fin"] = spice_num(m.group(3))
        m = re.match(r"(?i)^vin\s+\S+\s+\S+\s+pulse\(\s*(\S+)\s+(\S+)\s+([^\s)]+)", l)
        if m:
            d["step_at"] = spice_num(m.group(3))
    if d["samples"] and sorted(d["samples"]) != list(range(len(d["samples"]))):
        raise ValueError(f"{path}: sample indices are not s0..s{len(d['samples']) - 1}")
    return d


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
    """numpy's figures of one tran run, or {'problem': {row: why}} for what cannot be read honestly."""
    try:
        deck = read_deck(run)
        w = read_raw(os.path.join(run, "out.raw"))
    except (ValueError, OSError, StopIteration) as e:
        return {"problem": {"sfdr": str(e), "idd": str(e)}}
    if "window" not in deck or not deck["samples"] or "fin" not in deck:
        why = "deck.cir lacks " + ", ".join(n for n, ok in (("the `meas tran idd avg i(VDD) from= to=` window", "window" in deck),
                                                            ("the `meas tran sN find v(vout) at=` samples", deck["samples"]),
                                                            ("the VIN sin() tone", "fin" in deck)) if not ok)
        return {"problem": {"sfdr": why, "idd": why}}
    t, clk, vin, vout = w["time"], w["v(clk)"], w["v(vin)"], w["v(vout)"]
    # Clock edges at the middle of CLK's own swing, read from the waveform, not from the bench's numbers.
    level = 0.5 * (clk.max() + clk.min())
    up, down = crossings(t, clk, level, True), crossings(t, clk, level, False)
    if len(up) < 3 or len(down) < 3:
        why = f"v(clk) crosses its mid-swing {len(up)} times up and {len(down)} down: no clock to read"
        return {"problem": {"sfdr": why, "idd": why}}
    T = float(np.median(np.diff(up)))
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
    if track_when != spec_cond["track_when"]:
        why = (f"VOUT holds while CLK is {'high' if hold_high else 'low'}: tracks while {track_when}, "
               f"spec/conditions.tsv says {spec_cond['track_when']}")
        return {"problem": {"sfdr": why, "idd": why}}
    problem = {}
    # The record window is the deck's own supply-current window; it must span whole clock periods.
    t0, t1 = deck["window"]
    periods = (t1 - t0) / T
    if not (t[0] <= t0 < t1 <= t[-1]) or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        problem["idd"] = (f"the deck's record window {t0:.6g}..{t1:.6g} s is {periods:.4g} clock periods "
                          f"(T = {T:.6g} s from v(clk)) of a waveform {t[0]:.3g}..{t[-1]:.6g} s: not whole periods inside it")
    # The source's current flows into its + node: a supply delivering current reads negative
    # (+ 0.0 prints an ideal's -0.0 as 0).
    idd = float("nan") if "idd" in problem else -mean_over(t, w["i(vdd)"], t0, t1) + 0.0
    # numpy's own held samples: the middle of each hold phase that lies within the record.
    starts, ends = (up, down) if hold_high else (down, up)
    mids = []
    for a in starts:
        later = ends[ends > a]
        b = later[0] if len(later) else a + T / 2
        m = 0.5 * (a + b)
        if t0 <= m < t1:
            mids.append(m)
    x = np.interp(np.array(mids), t, vout)
    N = len(x)
    inst = np.array([deck["samples"][n] for n in range(len(deck["samples"]))])
    edges = np.sort(np.concatenate((up, down)))
    # Each instant the deck samples must sit clear of both clock edges.
    dist = np.array([np.min(np.abs(edges - s)) for s in inst]) / T
    near = np.nonzero(dist < EDGE_MARGIN)[0]
    if N != len(inst) or N < 4:
        problem["sfdr"] = (f"numpy finds {N} hold phases in the deck's record {t0:.6g}..{t1:.6g} s, "
                           f"the deck measures {len(inst)} samples" + ("" if N >= 4 else ": too few for an FFT"))
        return {"idd": idd, "problem": problem}
    spec = np.abs(np.fft.rfft(x))
    k = 1 + int(np.argmax(spec[1:]))
    kdeck = deck["fin"] * N * T
    if len(near):
        i = near[np.argmin(dist[near])]
        e = edges[np.argmin(np.abs(edges - inst[i]))]
        sense = "rising" if np.any(up == e) else "falling"
        problem["sfdr"] = (f"sample s{i} at {inst[i]:.6g} s is {dist[i]:.3g} of a period ({dist[i] * T:.3g} s) "
                           f"{'after' if inst[i] >= e else 'before'} the {sense} clock edge at {e:.6g} s, "
                           f"under {EDGE_MARGIN}; {len(near)} of {len(inst)} instants that close")
    elif abs(kdeck - round(kdeck)) > COHERENT_TOL or round(kdeck) != k:
        problem["sfdr"] = (f"numpy's FFT of {N} held samples puts the tone at bin {k}; the deck's VIN at "
                           f"{deck['fin']:.6g} Hz is bin {kdeck:.6g} of a record of {N} periods of {T:.6g} s")
    spurs = np.delete(spec, [0, k])
    # Reported as measured: no clamp at the floor (see agree()).
    return {"sfdr": 20 * np.log10(spec[k] / max(spurs.max(), 1e-300)), "idd": idd, "samples": x, "problem": problem}


def step_bw(run):
    deck = read_deck(run)
    if "step_at" not in deck:
        raise ValueError(f"{run}/deck.cir has no VIN pulse() step")
    w = read_raw(os.path.join(run, "out.raw"))
    t, v = w["time"], w["v(vout)"]
    ts = deck["step_at"]
    # In track the network from VIN to VOUT has unit DC gain: VOUT ends where VIN went.
    vin = w["v(vin)"]
    v0, v1 = np.interp(ts, t, v), vin[-1]
    y = (v - v0) / (v1 - v0)
    # The settling tail is the dominant pole, the one that sets the -3 dB point: fit ln(1 - y)
    # against time where the response is between 20% and 90% of the step.
    sel = (t > ts) & (y > 0.2) & (y < 0.9)
    if sel.sum() < 5:
        raise ValueError(f"{run}: too few points on the step's tail to fit")
    slope = np.polyfit(t[sel], np.log(1.0 - y[sel]), 1)[0]
    return -slope / (2 * math.pi)


def gds_area(path, cell):
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(path)
    b = lay.cell(cell).dbbox()
    return b.width() * b.height()


def agree(row, kit, ref):
    """(ok, detail, note): note is a flag printed after the detail."""
    kind, tol = TOL[row]
    if kind == "abs":
        detail = f"|diff| {abs(kit - ref):.3g} dB, tol {tol} dB"
        # Both past the floor: both read the solver's error, so their difference means nothing. One
        # past it alone is still held to the tolerance (a kit clamping at the floor disagrees).
        if row == "sfdr" and kit >= SFDR_FLOOR and ref >= SFDR_FLOOR:
            return True, detail, " (under the solver's floor)"
        return abs(kit - ref) <= tol, detail, ""
    if row == "idd" and abs(kit) < IDD_FLOOR and abs(ref) < IDD_FLOOR:
        return True, "both below 1 pA", ""
    rel = abs(kit - ref) / max(abs(ref), 1e-300)
    return rel <= tol, f"rel diff {rel:.3g}, tol {tol}", ""


def plan(spec_dir):
    """What spec/ asks of the built blocks. Returns the planned figures as {(block, view, corner, row):
    [what numpy needs]}, a run folder relative to --runs or 'GDS' for the layout; the lines of rows
    skipped; and the (block, row) pairs that a built block lists but recheck has no route for."""
    rows = {r["row"]: r for r in read_tsv(os.path.join(spec_dir, "rows.tsv"))}
    views = [r["view"] for r in read_tsv(os.path.join(spec_dir, "views.tsv"))]
    corners = [r["corner"] for r in read_tsv(os.path.join(spec_dir, "corners.tsv"))]
    out, skips, unrouted = {}, [], set()
    for b in read_tsv(os.path.join(spec_dir, "blocks.tsv")):
        block = b["block"]
        if b.get("status") != "built":
            skips.append(f"skip     {block}: status {b.get('status')}, not built: nothing to recheck")
            continue
        benched, layout = [], []
        for row in [r for r in b["rows"].split(",") if r]:
            if row not in rows:
                fail(f"{spec_dir}/blocks.tsv: block {block} names row `{row}`, which spec/rows.tsv does not hold")
            if row not in TOL:
                skips.append(f"skip     {block} {row}: no bench measures it yet and recheck has no route for it")
                unrouted.add((block, row))
            elif rows[row]["bench"] == "layout":
                layout.append(row)
            else:
                benched.append(row)
        for view, corner in [(v, c) for v in views for c in corners] + [("ideal", "nom")]:
            for row in benched:
                benches = [rows[row]["bench"]] + ([NUMPY_BENCH[row]] if row in NUMPY_BENCH else [])
                out[(block, view, corner, row)] = [os.path.join(block, view, corner, be) for be in benches]
        for row in layout:
            out[(block, "lay", "-", row)] = ["GDS"]
    return out, skips, unrouted


def build_default(*parts):
    return os.path.join(os.environ.get("BUILD") or "build", *parts)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", default=build_default("report", "results.tsv"))
    ap.add_argument("--runs", default=build_default("runs"))
    ap.add_argument("--spec", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
    ap.add_argument("--gds", default=build_default("gds"))
    a = ap.parse_args(argv)
    cond = {r["name"]: r["value"] for r in read_tsv(os.path.join(a.spec, "conditions.tsv"))}
    planned, skips, unrouted = plan(a.spec)
    results = read_tsv(a.results)
    for n, r in enumerate(results, 1):
        lack = [c for c in ("block", "view", "corner", "row", "value") if c not in r]
        if lack:
            fail(f"{a.results}: figure {n} has no {', '.join(lack)} column")
    good = bad = 0
    cache = {}

    def report(ok, what, detail):
        nonlocal good, bad
        good, bad = good + ok, bad + (not ok)
        print(f"{'agree   ' if ok else 'DISAGREE'} {what}: {detail}")

    for s in skips:
        print(s)
    have = {}
    for r in results:
        have.setdefault((r["block"], r["view"], r["corner"], r["row"]), []).append(r)
    # Figures outside the plan, and figures the plan holds more than once.
    for key, rs in have.items():
        what = " ".join(key)
        if key in planned:
            if len(rs) > 1:
                bad += 1
                print(f"DISAGREE duplicate: {what} ({len(rs)} lines in {a.results})")
        elif (key[0], key[3]) in unrouted:
            print(f"skip     {what}: kit {rs[0]['value']}; recheck has no route for this row yet")
        else:
            bad += 1
            print(f"DISAGREE extra: {what} (not in the plan of spec/: the built blocks' rows on "
                  f"views.tsv x corners.tsv, ideal nom, and lay - for the layout)")

    for key, needs in planned.items():
        block, view, corner, row = key
        what = " ".join(key)
        if key not in have:
            bad += 1
            print(f"DISAGREE missing: {what} (planned, not in {a.results})")
            continue
        if len(have[key]) > 1:
            continue
        # What numpy reads for the figure: the run folders (each with its deck) or the GDS.
        where = [(os.path.join(a.gds, block + ".gds"),) * 2 if n == "GDS" else
                 (os.path.join(a.runs, n), os.path.join(a.runs, n, "deck.cir")) for n in needs]
        absent = [name for name, probe in where if not os.path.isfile(probe)]
        if absent:
            bad += 1
            print(f"DISAGREE missing: {what} (in results.tsv, but no {' and no '.join(absent)})")
            continue
        try:
            kit = float(have[key][0]["value"])
        except ValueError:
            report(False, what, f"kit's value `{have[key][0]['value']}` is not a number")
            continue
        if row in ("sfdr", "idd"):
            run = os.path.join(a.runs, needs[0])
            if run not in cache:
                cache[run] = tran_figures(run, cond)
            fig = cache[run]
            if row in fig["problem"]:
                report(False, what, fig["problem"][row])
                continue
            if row == "sfdr":
                sfile = os.path.join(run, "samples.tsv")
                ks = np.array([float(s["vout"]) for s in read_tsv(sfile)]) if os.path.isfile(sfile) else np.zeros(0)
                dev = np.max(np.abs(ks - fig["samples"])) if len(ks) == len(fig["samples"]) else np.inf
                if dev > SAMPLE_TOL:
                    report(False, what, f"kit's held samples differ from numpy's mid-hold samples by up to {dev:.3g} V")
                    continue
            if row == "idd":
                # A built block draws current from its supply; the ideal reference draws none at all.
                if view == "ideal":
                    if abs(kit) >= IDD_FLOOR or abs(fig["idd"]) >= IDD_FLOOR:
                        report(False, what, f"the ideal reference draws kit {kit:.6g} A, numpy {fig['idd']:.6g} A: not 0")
                        continue
                elif kit < -IDD_FLOOR or fig["idd"] < -IDD_FLOOR:
                    report(False, what, f"negative supply current: kit {kit:.6g} A, numpy {fig['idd']:.6g} A "
                           f"(a built block draws current from VDD: the sign is wrong)")
                    continue
            ok, detail, note = agree(row, kit, fig[row])
            report(ok, what, f"kit {kit:.6g}, numpy {fig[row]:.6g} ({detail}){note}")
        elif row == "area":
            ref = gds_area(os.path.join(a.gds, block + ".gds"), block)
            ok, detail, _ = agree(row, kit, ref)
            report(ok, what, f"kit (Magic) {kit:.6g} um2, KLayout on the GDS {ref:.6g} um2 ({detail})")
        elif row == "bw":
            try:
                ref = step_bw(os.path.join(a.runs, needs[1]))
            except (ValueError, OSError, StopIteration) as e:
                report(False, what, str(e))
                continue
            ok, detail, _ = agree(row, kit, ref)
            report(ok, what, f"kit .ac {kit:.6g} Hz, numpy step {ref:.6g} Hz ({detail})")
    print(f"recheck: {good} agree, {bad} disagree")
    return 1 if bad or not good else 0


if __name__ == "__main__":
    sys.exit(main())

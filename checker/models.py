#!/usr/bin/env python3
"""models: numpy's second reading of the model benches (spec/models.tsv, kit/model.tcl). For every figure
the kit wrote to BUILD/report/models.tsv it reads the run's own raw waveforms and deck again, without the
kit's code or its meta.tsv, samples.tsv or wrdata files:

- rfit: R(vin) from the two .dc sweeps in dc.raw (the deck's +-DV on VDS: R = 2 DV / (I(-DV) - I(+DV))),
  numpy's own polyfit over the fit range of spec/model_blocks.tsv; the .ac points from ac.raw (complex,
  one plot a point, VIN from the deck's `alter VIN` line before each `ac`): R = -1 / Re(I), their own fit; the
  routes' largest difference; R at the ends of the deck's sweep. The two-dimensional route from ids.raw (one
  plot a `dc VDS -X X STEP` sweep, VIN from the `alter VIN` line before it): R = (v(vin) - v(vout)) / i(VDS) at
  every point with a drop, numpy's own least squares of R = c0 + c1 v + c2 v^2 + c3 i + c4 |i| + c5 v i
  + c6 v |i| (v = VIN - Vcm), its rms residual against c0, and X.
  A widened switch's fit (a line's point wscale=F) is the rfit case dc_wF of the same block and corner.
- hd and tradeoff: the clock's edges from v(clk); the held samples a quarter period after each falling
  edge, the track value at each falling edge, the tracking record (VOUT - VIN interpolated from the raw
  at a quarter period past each whole period after the clock stays high, plus the deck's own sine); its
  own FFT for HD2, HD3, the floor and the hold phase's part; the signed r1, r2 by projection; the C on
  VOUT by recheck.py's own flattening of the netlist; SNR from XDUT's held samples; A^2/2 over the .noise
  total in the log; the predictions C A w |r1| / 2, C A^2 w |r2| / 4 from numpy's own fit; whether each
  holds (within 3 dB, the record's coefficient of the fit's sign); the edge record's own FFT and projections;
  the gate's droop over the tracking record (a block with a gate, off the model view); the extended model's
  HD2, HD3 and r2 from numpy's own two-dimensional fit; the trade-off's deltas and its claim. A line's study
  point (spec/models.tsv, column point: k=BIN, cbase=F, wscale=F) names its cases and its fit.
- noise_fit (the model bench tests/noise_fit.test runs, named by its run folders: --noise-fit): the held noise
  from numpy's own mid-hold samples of XDUT minus the noiseless twin's, the .noise totals from the log (vn at
  VOUT, vn_rc of the static case), C on VOUT by recheck.py's flattening of the netlist and its kT/C, the SNR of
  its own FFT; each against the kit's figure of the run (its result.tsv; the kit's samples.tsv against numpy's,
  as recheck.py holds them), the held noise against vn in the block's window of benches/noise_tol.tsv, the
  static case against kT/C within noise_fit_tol (benches/settings.tsv).

It builds the plan of runs from spec/ itself and fails on a figure missing, extra or given twice.
usage: models.py [--models B/report/models.tsv] [--runs B/models/runs] [--spec spec] [--benches benches]
                 [--only "NAME ..."]   (the models a partial run covered, as `scbench model NAME ...`)
       models.py --noise-fit RUN ... [--spec spec] [--benches benches]
Prints one line a figure and `models-recheck: N agree, M disagree` (`noise_fit recheck: ...`); exits 1 on any
disagreement.
"""
import argparse, math, os, re, sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recheck as rc  # noqa: E402  (the first checker's readers: tables, SPICE lines, the netlist's C on VOUT)

# The specification's figures, written here, not read from the kit.
HOLD_DB = 3.0          # a prediction holds within 3 dB of the FFT
TRADE_DB = 1.0         # the trade-off's deltas within 1 dB
HD2_RISE = 20 * math.log10(2)
TRADE_A, TRADE_C = 0.5, 4
BOLTZMANN = 1.380649e-23
MODEL_FIGS = ("rfit", "hd", "tradeoff")

# How far the kit's figure may sit from numpy's (kind, tolerance). The fits read the same sweep through two
# readers (the kit's wrdata text, 9 digits; numpy's binary raw): they agree to 1e-6 and better. Each tolerance
# still catches a factor of 2 (6 dB), a swapped coefficient and a flipped sign.
TOL = {
    "r0": ("rel", 1e-4), "r1": ("rel", 1e-3), "r2": ("rel", 1e-3),
    "r0_ac": ("rel", 1e-4), "r1_ac": ("rel", 1e-3), "r2_ac": ("rel", 1e-3),
    "fit_lo": ("abs", 1e-9), "fit_hi": ("abs", 1e-9),
    "resid_rms": ("abs", 0.01), "resid_max": ("abs", 0.01), "route_dev": ("abs", 0.01),
    "r_lo": ("rel", 1e-3), "r_hi": ("rel", 1e-3),
    # The held and edge values fall on the deck's own time points (the clock's corners are breakpoints);
    # the tracking record is interpolated, its error (w h)^2 / 8 of the drop, -150 dBc at most: 0.5 dB is room.
    "hd2": ("abs", 0.5), "hd3": ("abs", 0.5), "hd2_held": ("abs", 0.5), "hd3_held": ("abs", 0.5),
    "sfdr_held": ("abs", 0.5), "hd2_ped": ("abs", 0.5), "hd3_ped": ("abs", 0.5),
    "r1_eff": ("rel", 0.02), "r2_eff": ("rel", 0.02), "r1_held": ("rel", 0.02), "r2_held": ("rel", 0.02),
    "ped_mean": ("abs", 1e-7),
    "vn": ("rel", 1e-6), "snr_noise": ("abs", 0.01), "c_vout": ("rel", 1e-9), "ktc": ("rel", 1e-6),
    "snr": ("abs", 0.5), "held_noise": ("rel", 0.02),
    "hd2_pred": ("abs", 0.05), "hd3_pred": ("abs", 0.05),
    "d_hd2": ("abs", 0.5), "d_hd3": ("abs", 0.5), "d_snr": ("abs", 0.5), "d_snr_noise": ("abs", 0.05),
    "d_hd2_held": ("abs", 0.5), "d_hd3_held": ("abs", 0.5), "d_hd2_ped": ("abs", 0.5), "d_hd3_ped": ("abs", 0.5),
    # The two-dimensional fit: the kit reads ids.txt (wrdata, 9 digits) and solves the normal equations; numpy
    # reads ids.raw (float64) and solves by SVD. Measured apart on every fit of a full run (th_boot tt/ss/ff and
    # its 4x-wide switch at tt, th_plain tt/ss/ff): r0_2d 3e-10, r1_2d 7e-9, r2_2d 3e-8, rho_i 1.1e-7, rho_abs
    # 2.2e-6, rho_vi 5e-7, rho_vabs 1.9e-6 relative, resid_2d 2e-8 (% of r0). The coefficients take the 1-D
    # fit's classes (r0 1e-4, r1 and r2 1e-3); the current's terms are the fit's less determined ones (their
    # standard errors from the fit's own residual, th_boot: rho_i 0.3-0.4%, rho_abs 0.6-0.8%, rho_vi 2-7%, rho_vabs
    # 7-10%), and take 2e-3 and 2e-2: within each term's own determination, and a factor 2, a flipped sign or
    # a swapped term (rho_vi -242, rho_vabs 329 ohm/VA on th_boot's wide switch) lies 50 times outside or more.
    # resid_2d 0.005 (% of r0): the 1-D residuals' class halved, against th_boot's smallest 0.0084%.
    # ids_dmax is the deck's own number on both sides.
    "r0_2d": ("rel", 1e-4), "r1_2d": ("rel", 1e-3), "r2_2d": ("rel", 1e-3), "rho_i": ("rel", 2e-3), "rho_abs": ("rel", 2e-3),
    "rho_vi": ("rel", 2e-2), "rho_vabs": ("rel", 2e-2), "resid_2d": ("abs", 0.005), "ids_dmax": ("abs", 1e-12),
    # The edge record: the kit's measures at the falling edges' starts against numpy's interpolation at the same
    # PWL corners. Measured apart: hd2_edge 1.3e-5 dB, hd3_edge 2.2e-3 dB (th_boot at A = 0.125 V, -138 dBc),
    # floor_edge 0.11 dB, r1_edge 1.6e-6 and r2_edge 2.6e-4 relative: the held and tracking records' classes.
    "hd2_edge": ("abs", 0.5), "hd3_edge": ("abs", 0.5), "r1_edge": ("rel", 0.02), "r2_edge": ("rel", 0.02),
    # The droop: the kit's measures of the gate against its input print 7 digits of 1.60..1.63 V (1 uV steps); apart
    # by 0.86 uV at most. 20 uV is that step's twenty times and under half the smallest droop of a full run (48 uV,
    # th_boot's wide switch at A = 0.5 V), so a droop doubled or of the other sign stands out of it.
    "droop": ("abs", 2e-5),
    # The extended model: the same algebra on the two readers' fits (apart by 1e-6 relative and less): measured
    # hd2_ext 6e-8 dB, hd3_ext 2.5e-7 dB, r2_ext 3e-8 relative; as hd2_pred, hd3_pred (0.05 dB) and r2 (1e-3). The
    # current's term flipped in sense moves hd3_ext 3.0 dB at (A/2, 4C), th_boot sch tt.
    "hd2_ext": ("abs", 0.05), "hd3_ext": ("abs", 0.05), "r2_ext": ("rel", 1e-3),
    # The deltas take their figures' class: measured d_hd2_edge 1.5e-5, d_hd3_edge 7.4e-4, d_hd2_pred and
    # d_hd3_pred 3e-14, d_hd2_ext and d_hd3_ext 1.3e-7 dB apart.
    "d_hd2_edge": ("abs", 0.5), "d_hd3_edge": ("abs", 0.5), "d_hd2_pred": ("abs", 0.05), "d_hd3_pred": ("abs", 0.05),
    "d_hd2_ext": ("abs", 0.05), "d_hd3_ext": ("abs", 0.05),
}
# The floor of a record (its largest other bin): numpy's interpolated tracking record reads its own floor;
# two floors agree within 3 dB, or when both lie under -140 dBc (each route's own resolution: the kit reads
# the held samples to 0.1 uV). A measured harmonic under -140 dBc on both routes agrees too.
FLOOR_TOL, FLOOR_DEEP = 3.0, -140.0
FLOORS = ("floor_track", "floor_held", "floor_edge")
DEEP = ("hd2", "hd3", "hd2_held", "hd3_held", "hd2_ped", "hd3_ped", "hd2_edge", "hd3_edge")
VERDICTS = ("holds_hd2", "holds_hd3", "holds_hd2_held", "holds_hd3_held", "claim")
RFIT_FIGS = ("r0", "r1", "r2", "fit_lo", "fit_hi", "resid_rms", "resid_max", "r0_ac", "r1_ac", "r2_ac", "route_dev", "r_lo", "r_hi",
             "r0_2d", "r1_2d", "r2_2d", "rho_i", "rho_abs", "rho_vi", "rho_vabs", "resid_2d", "ids_dmax")
HD_FIGS = ("hd2", "hd3", "r1_eff", "r2_eff", "hd2_held", "hd3_held", "sfdr_held", "floor_track", "floor_held",
           "r1_held", "r2_held", "hd2_edge", "hd3_edge", "floor_edge", "r1_edge", "r2_edge",
           "hd2_ped", "hd3_ped", "ped_mean", "vn", "snr_noise", "c_vout", "ktc",
           "hd2_pred", "hd3_pred", "hd2_ext", "hd3_ext", "r2_ext", "holds_hd2", "holds_hd3", "holds_hd2_held", "holds_hd3_held")
GATE_FIGS = ("droop",)     # a block with a gate (spec/blocks.tsv), on a view other than `model`
NOISE_FIGS = ("snr", "held_noise")
# The trade-off's deltas, second case minus first, and the claim's terms: each within TRADE_DB of its value.
TRADE_FIGS = ("hd2", "hd3", "hd2_edge", "hd3_edge", "snr", "snr_noise", "hd2_pred", "hd3_pred", "hd2_ext", "hd3_ext",
              "hd2_held", "hd3_held", "hd2_ped", "hd3_ped")
CLAIM = {"hd2": HD2_RISE, "hd3": 0.0, "hd2_edge": HD2_RISE, "hd3_edge": 0.0, "snr": 0.0, "snr_noise": 0.0}
DELTA_FIGS = tuple(f"d_{x}" for x in TRADE_FIGS) + ("claim",)


class Problem(Exception):
    pass


def read_raws(path):
    """Every plot of an ngspice binary raw file (several when written with appendwrite): a list of dicts,
    vector name (lower case) -> array (complex for an AC plot)."""
    if not os.path.isfile(path):
        raise Problem(f"no raw file {path}")
    data = open(path, "rb").read()
    out, at = [], 0
    while at < len(data):
        b = data.find(b"Binary:\n", at)
        if b < 0:
            break
        head = data[at:b].decode(errors="replace").splitlines()
        try:
            nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
            npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
            cplx = "complex" in next(l for l in head if l.startswith("Flags"))
            v0 = head.index("Variables:")
        except (StopIteration, ValueError) as e:
            raise Problem(f"{path}: unreadable raw header ({e})")
        names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
        width = 16 if cplx else 8
        start, end = b + 8, b + 8 + width * nvar * npts
        if end > len(data):
            raise Problem(f"{path} is truncated")
        arr = np.frombuffer(data[start:end], dtype="<f8").reshape(npts, nvar * (2 if cplx else 1))
        if cplx:
            arr = arr[:, 0::2] + 1j * arr[:, 1::2]
        out.append({n: arr[:, i] for i, n in enumerate(names)})
        at = end
    if not out:
        raise Problem(f"{path} holds no binary plot")
    return out


def vec(w, name, where):
    if name not in w:
        raise Problem(f"{where} holds no vector {name}")
    return w[name]


def deck_lines(run):
    p = os.path.join(run, "deck.cir")
    if not os.path.isfile(p):
        raise Problem(f"no deck {p}")
    return rc.spice_lines(p)


def log_value(run, name):
    p = os.path.join(run, "ngspice.log")
    m = re.search(rf"(?m)^{name}\s+=\s+(\S+)", open(p, errors="replace").read()) if os.path.isfile(p) else None
    if not m:
        raise Problem(f"{p} holds no `{name} = ...` line")
    return float(m.group(1))


def quadfit(x, y):
    """Least squares of y = c0 + c1 x + c2 x^2: (c0, c1, c2), rms and largest residual."""
    c2, c1, c0 = np.polyfit(x, y, 2)
    e = y - (c0 + c1 * x + c2 * x * x)
    return (c0, c1, c2), float(np.sqrt(np.mean(e * e))), float(np.max(np.abs(e)))


def rfit_figures(run, vcm, fit_lo, fit_hi):
    lines = deck_lines(run)
    dvs = [rc.spice_num(m.group(1)) for m in (re.match(r"(?i)^alter\s+vds\s+dc\s*=\s*(\S+)$", l) for l in lines) if m]
    sweep = [m for m in (re.match(r"(?i)^dc\s+vin\s+(\S+)\s+(\S+)\s+(\S+)$", l) for l in lines) if m]
    if len(dvs) < 2 or not sweep:
        raise Problem(f"{run}/deck.cir: no two `alter VDS dc` steps or no `dc VIN` sweep")
    # The deck in its order: each `ac` runs at the VIN of the `alter VIN` before it (the .ac route), each
    # `dc VDS` sweep too (the two-dimensional route).
    vin, acv, idv, ids = None, [], [], []
    for l in lines:
        m = re.match(r"(?i)^alter\s+vin\s+dc\s*=\s*(\S+)$", l)
        if m:
            vin = rc.spice_num(m.group(1))
            continue
        m = re.match(r"(?i)^dc\s+vds\s+(\S+)\s+(\S+)\s+(\S+)$", l)
        if re.match(r"(?i)^ac\s", l) or m:
            if vin is None:
                raise Problem(f"{run}/deck.cir: `{l}` runs before any `alter VIN dc = ...`")
            (idv if m else acv).append(vin)
            if m:
                ids.append(tuple(rc.spice_num(m.group(i)) for i in (1, 2, 3)))
    lo, hi = rc.spice_num(sweep[0].group(1)), rc.spice_num(sweep[0].group(2))
    plots = read_raws(os.path.join(run, "dc.raw"))
    if len(plots) != 2:
        raise Problem(f"{run}/dc.raw holds {len(plots)} plots, not the two sweeps")
    v = np.real(vec(plots[0], "v(vin)", "dc.raw"))
    ip, im = np.real(vec(plots[0], "i(vds)", "dc.raw")), np.real(vec(plots[1], "i(vds)", "dc.raw"))
    di = im - ip
    r = np.where(di > 0, (dvs[0] - dvs[1]) / np.where(di > 0, di, 1.0), 1e15)
    sel = (v >= fit_lo - 1e-9) & (v <= fit_hi + 1e-9)
    (r0, r1, r2), rms, worst = quadfit(v[sel] - vcm, r[sel])
    acp = read_raws(os.path.join(run, "ac.raw"))
    if len(acp) != len(acv):
        raise Problem(f"{run}/ac.raw holds {len(acp)} plots, the deck runs `ac` at {len(acv)} VIN")
    rac = np.array([-1.0 / np.real(vec(p, "i(vds)", "ac.raw")[0]) for p in acp])
    acv = np.array(acv)
    (a0, a1, a2), _, _ = quadfit(acv - vcm, rac)
    dev = float(np.max(np.abs(rac / np.interp(acv, v, r) - 1)))
    span = (hi - lo) / 2
    out = {"r0": r0, "r1": r1, "r2": r2, "fit_lo": fit_lo, "fit_hi": fit_hi, "resid_rms": 100 * rms / r0,
           "resid_max": 100 * worst / r0, "r0_ac": a0, "r1_ac": a1, "r2_ac": a2, "route_dev": 100 * dev,
           "r_lo": float(np.interp(vcm - span, v, r)), "r_hi": float(np.interp(vcm + span, v, r)),
           "sweep": (v, r)}
    out.update(two_d(run, idv, ids, vcm))
    return out


def two_d(run, idv, ids, vcm):
    """The two-dimensional route: ids.raw, one plot a `dc VDS -X X STEP` sweep of the deck (at the VIN of the
    `alter VIN` before it). At each point with a drop d = v(vin) - v(vout) (|d| > 1e-12 V), R = d / i(VDS)
    (i(VDS): the current from VIN to VOUT), v = v(vin) - Vcm; least squares of R on 1, v, v^2, i, |i|, v i,
    v |i| (each column scaled to its largest magnitude). Refused: no ids.raw, a plot count other than the
    deck's sweeps, a plot on another VIN, sweeps of another range, a drop that carries no current or a
    current against it."""
    path = os.path.join(run, "ids.raw")
    if not ids:
        raise Problem(f"{run}/deck.cir runs no `dc VDS -X X STEP` sweep (the two-dimensional route)")
    if not os.path.isfile(path):
        raise Problem(f"no {path} (the two-dimensional route's sweeps)")
    plots = read_raws(path)
    if len(plots) != len(idv):
        raise Problem(f"{path} holds {len(plots)} plots, the deck sweeps VDS at {len(idv)} VIN")
    xs = {x for _, x, _ in ids}
    if len(xs) != 1 or any(abs(a + x) > 1e-15 for a, x, _ in ids):
        raise Problem(f"{run}/deck.cir: the VDS sweeps are not all -X..X of one X ({ids})")
    vv, ii, rr = [], [], []
    for p, want in zip(plots, idv):
        vi = np.real(vec(p, "v(vin)", "ids.raw"))
        vo = np.real(vec(p, "v(vout)", "ids.raw"))
        i = np.real(vec(p, "i(vds)", "ids.raw"))
        if np.max(np.abs(vi - want)) > 1e-9:
            raise Problem(f"{path}: the plot of the sweep at VIN {want:g} V reads VIN {vi[np.argmax(np.abs(vi - want))]:.9g} V")
        d = vi - vo
        keep = np.abs(d) > 1e-12
        bad = keep & ((i == 0) | (d * i <= 0))
        if bad.any():
            j = int(np.nonzero(bad)[0][0])
            raise Problem(f"{path}: VIN {vi[j]:.6g} V, drop {d[j]:.6g} V carries "
                          f"{'no current' if i[j] == 0 else 'a current against it'} ({i[j]:.6g} A)")
        vv.append(vi[keep] - vcm)
        ii.append(i[keep])
        rr.append(d[keep] / i[keep])
    v, i, r = np.concatenate(vv), np.concatenate(ii), np.concatenate(rr)
    A = np.column_stack([np.ones_like(v), v, v * v, i, np.abs(i), v * i, v * np.abs(i)])
    sc = np.max(np.abs(A), axis=0)
    if np.any(sc <= 0):
        raise Problem(f"{path}: a term of the two-dimensional fit is 0 at every point")
    c = np.linalg.lstsq(A / sc, r, rcond=None)[0] / sc
    e = r - A @ c
    names = ("r0_2d", "r1_2d", "r2_2d", "rho_i", "rho_abs", "rho_vi", "rho_vabs")
    out = {n: float(x) for n, x in zip(names, c)}
    out["resid_2d"] = 100 * float(np.sqrt(np.mean(e * e))) / out["r0_2d"]
    out["ids_dmax"] = xs.pop()
    return out


def crossings(t, y, level, rising):
    s = y > level
    idx = np.nonzero(s[1:] & ~s[:-1] if rising else ~s[1:] & s[:-1])[0]
    return np.array([t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx])


def bins(N, k, H):
    out = []
    for h in range(2, H + 1):
        b = (h * k) % N
        out.append(N - b if b > N // 2 else b)
    return out


def spectrum(x, k, H):
    X = np.abs(np.fft.rfft(x))
    N = len(x)
    b = bins(N, k, H)
    other = [X[i] for i in range(1, N // 2 + 1) if i not in [k] + b]
    return X, {"hd2": 20 * np.log10(max(X[b[0]], 1e-300) / X[k]), "hd3": 20 * np.log10(max(X[b[1]], 1e-300) / X[k]),
               "floor": 20 * np.log10(max(max(other), 1e-300) / X[k]),
               "sfdr": 20 * np.log10(X[k] / max(max(X[i] for i in range(1, N // 2 + 1) if i != k), 1e-300))}


def signed(x, t, w, amp, c):
    N = len(x)
    a2 = 2.0 / N * np.sum(x * np.sin(2 * w * t))
    a3 = 2.0 / N * np.sum(x * np.cos(3 * w * t))
    return -2.0 * a2 / (c * amp ** 2 * w), 4.0 * a3 / (c * amp ** 3 * w)


def hd_figures(run, H, gate=None):
    """numpy's figures of one hd run. GATE: the switch's gate node inside the block (spec/blocks.tsv) when a
    droop is due (a block with a gate, off the model view), else None."""
    lines = deck_lines(run)
    deck = rc.read_deck(run)
    tone = [m for m in (re.match(r"(?i)^vsig\s+\S+\s+\S+\s+.*\bsin\(\s*(\S+)\s+(\S+)\s+([^\s)]+)\)", l) for l in lines) if m]
    vdd = [m for m in (re.match(r"(?i)^vdd\s+vdd\s+0\s+(?:dc\s+)?(\S+)$", l) for l in lines) if m]
    if not tone or not vdd:
        raise Problem(f"{run}/deck.cir: no VSIG sine or no VDD source")
    vcm, amp, fin = (rc.spice_num(tone[0].group(i)) for i in (1, 2, 3))
    vdd = rc.spice_num(vdd[0].group(1))
    noise = "xq" in deck["inst"]
    clean = "v(voutq)" if noise else "v(vout)"
    # N: the held samples the deck measures (`meas tran hN find ...`); numpy reads its own from the raw.
    N = len({m.group(1) for m in (re.match(r"(?i)^meas\s+tran\s+h(\d+)\s+find\s", l) for l in lines) if m})
    if N < 8:
        raise Problem(f"{run}/deck.cir measures {N} held samples")
    w = read_raws(os.path.join(run, "out.raw"))[0]
    t = np.real(w["time"])
    clk, vs, vo = (np.real(vec(w, n, "out.raw")) for n in ("v(clk)", "v(vsig)", clean))
    falls = crossings(t, clk, vdd / 2, False)
    rises = crossings(t, clk, vdd / 2, True)
    if not len(rises) or (len(falls) and falls[-1] > rises[-1]):
        raise Problem(f"{run}: the clock does not stay high at the end of the record")
    T = float(np.median(np.diff(falls)))
    # Where an edge starts: the last time point still at its level before the crossing (a PWL corner).
    def start(tc, level):
        i = np.searchsorted(t, tc) - 1
        while i > 0 and abs(clk[i] - level) > 1e-6 * vdd:
            i -= 1
        return t[i]
    rec = [f for f in falls if f < rises[-1]][-N:]
    fs_ = np.array([start(f, vdd) for f in rec])
    held = np.interp(fs_ + T / 4, t, vo)
    edge = np.interp(fs_, t, vo)
    t0 = start(rises[-1], 0.0) + 1.25 * T
    tt = t0 + T * np.arange(N)
    wv = 2 * math.pi * fin
    x = vcm + amp * np.sin(wv * tt) + (np.interp(tt, t, vo) - np.interp(tt, t, vs))
    kf = fin * N * T
    k = int(round(kf))
    if abs(kf - k) > 1e-6:
        raise Problem(f"{run}: the tone {fin:.6g} Hz is {kf:.6g} cycles in {N} periods of {T:.6g} s: not coherent")
    c, *_ = rc.sampling_c(deck)
    temp = deck.get("temp")
    out = {"N": N, "k": k, "amp": amp, "w": wv, "c_vout": c}
    _, tr = spectrum(x, k, H)
    Xh, he = spectrum(held, k, H)
    out.update(hd2=tr["hd2"], hd3=tr["hd3"], floor_track=tr["floor"], hd2_held=he["hd2"], hd3_held=he["hd3"],
               sfdr_held=he["sfdr"], floor_held=he["floor"])
    out["r1_eff"], out["r2_eff"] = signed(x, tt, wv, amp, c)
    out["r1_held"], out["r2_held"] = signed(held, fs_, wv, amp, c)
    # The edge record: the track value at each falling clock edge (where the edge starts), clocked.
    _, ee = spectrum(edge, k, H)
    out.update(hd2_edge=ee["hd2"], hd3_edge=ee["hd3"], floor_edge=ee["floor"])
    out["r1_edge"], out["r2_edge"] = signed(edge, fs_, wv, amp, c)
    if gate:
        # The gate against its input at the tracking record's first and last sample: the noiseless twin XQ's
        # gate against VSIG when the deck has it (it gives the records), else XDUT's against VIN.
        g, src = (f"v(xq.{gate})", "v(vsig)") if noise else (f"v(xdut.{gate})", "v(vin)")
        vgr = np.real(vec(w, g, "out.raw")) - np.real(vec(w, src, "out.raw"))
        out["droop"] = float(np.interp(tt[0], t, vgr) - np.interp(tt[-1], t, vgr))
    P = np.abs(np.fft.rfft(held - edge))
    b = bins(N, k, H)
    out["hd2_ped"] = 20 * np.log10(max(P[b[0]], 1e-300) / Xh[k])
    out["hd3_ped"] = 20 * np.log10(max(P[b[1]], 1e-300) / Xh[k])
    out["ped_mean"] = float(np.mean(held - edge))
    vn = log_value(run, "vn")
    out.update(vn=vn, snr_noise=10 * np.log10(amp ** 2 / 2 / vn ** 2))
    if temp is None:
        raise Problem(f"{run}/deck.cir has no .temp")
    out["ktc"] = math.sqrt(BOLTZMANN * (temp + 273.15) / c)
    if noise:
        s = np.interp(fs_ + T / 4, t, np.real(vec(w, "v(vout)", "out.raw")))
        X = np.abs(np.fft.rfft(s))
        skip = {0, k} | set(b)
        wt = np.array([(1.0 if i == N // 2 else 2.0) / N / N for i in range(N // 2 + 1)])
        used = [i for i in range(1, N // 2 + 1) if i not in skip]
        allb = [i for i in range(1, N // 2 + 1) if i != k]
        p = sum(wt[i] * X[i] ** 2 for i in used) * sum(wt[i] for i in allb) / sum(wt[i] for i in used)
        out["snr"] = 10 * np.log10(2 * X[k] ** 2 / N / N / p)
        out["held_noise"] = float(np.std(s - held, ddof=1))
    return out


# noise_fit (benches/noise_fit, run by tests/noise_fit.test; no row, no line of spec/models.tsv): numpy's reading
# of a run from its raw waveform, log and deck, against the kit's figures of the same run (its result.tsv). How far
# the kit may sit from numpy, each still catching a figure off by 2x (6 dB) or 2x in power (3 dB): the held noise is
# the same samples read by two readers (the kit at the deck's instants, numpy mid-hold in the same phases), 0.05%
# apart on th_boot sch tt and ll (0.5% is ten times that); the .noise totals are the log's own printed digits; C on
# VOUT and kT/C two flattenings of one netlist.
NOISE_FIT_TOL = {"held": ("rel", 0.005), "vn": ("rel", 1e-6), "vn_rc": ("rel", 1e-6), "c_vout": ("rel", 1e-9),
                 "ktc": ("rel", 1e-6), "snr": ("abs", 0.5)}
NOISE_FIT_FIGS = ("held", "vn", "ktc", "vn_rc", "c_vout", "snr")


def noise_fit_figures(run, spec_cond, temp_c, fit_tol):
    """numpy's figures of a noise_fit run: the held noise (its own mid-hold samples of XDUT minus the noiseless
    twin XQ, rms about the mean), the .noise totals the log printed (vn at VOUT, vn_rc of the static case), C on
    VOUT by recheck.py's own flattening of the netlist the deck includes and kT/C at the deck's temperature (which
    must be the corner's), the SNR of its own FFT, and the two checks the bench makes: the held noise against vn
    (dB, `off`) and the static case against kT/C (relative, `rc_rel`). The deck's static capacitor must be numpy's
    C on VOUT and its source must be sized to vn times the deck's own scale (1 unless planted)."""
    fig = rc.snr_figures(run, spec_cond, temp_c)
    if "xq" not in fig:
        raise Problem(f"{run}/out.raw holds no noiseless twin v(voutq)")
    out = {"held": fig["noise_rms"], "c_vout": fig["c"], "ktc": fig["ktc"], "snr": fig["snr"], "x": fig["x"], "xq": fig["xq"]}
    out["vn"], out["vn_rc"] = log_value(run, "vn"), log_value(run, "vn_rc")
    lines = deck_lines(run)
    cfit = [m for m in (re.match(r"(?i)^cfit\s+\S+\s+0\s+(\S+)$", l) for l in lines) if m]
    scale = [m for m in (re.match(r"(?i)^let\s+na_v\s*=\s*vn\s*\*\s*(\S+)$", l) for l in lines) if m]
    if not cfit or not scale:
        raise Problem(f"{run}/deck.cir: no static capacitor `CFIT nrc 0 C` or no `let na_v = vn * SCALE`")
    cf = rc.spice_num(cfit[0].group(1))
    if abs(cf / fig["c"] - 1) > 1e-5:
        raise Problem(f"{run}/deck.cir: the static case's CFIT {cf:.6g} F is not numpy's C on VOUT {fig['c']:.6g} F")
    out["scale"] = rc.spice_num(scale[0].group(1))
    out["off"] = 20 * math.log10(out["held"] / out["vn"])
    out["rc_rel"] = out["vn_rc"] / out["ktc"] - 1
    out["fit_tol"] = fit_tol
    return out


def noise_fit_check(run, spec, benches, windows=None):
    """One noise_fit run read again: a list of (ok, what, detail). The block, view and corner come from the run's
    path (.../<block>/<view>/<corner>/noise_fit), the corner's temperature from spec/corners.tsv (the ideal's:
    27 C), the window from benches/noise_tol.tsv (numpy's own reading), the static case's tolerance from
    benches/settings.tsv (noise_fit_tol)."""
    parts = os.path.normpath(run).split(os.sep)
    block, view, corner = parts[-4:-1]
    what = f"noise_fit {block} {view} {corner}"
    cond = {r["name"]: r["value"] for r in rc.read_tsv(os.path.join(spec, "conditions.tsv"))}
    temps = {r["corner"]: float(r["temp_c"]) for r in rc.read_tsv(os.path.join(spec, "corners.tsv"))}
    form = os.environ.get("FORM") or "short"
    fit_tol = float(next(r[form] for r in rc.read_tsv(os.path.join(benches, "settings.tsv")) if r["name"] == "noise_fit_tol"))
    windows = windows if windows is not None else rc.noise_windows(benches)
    temp = rc.IDEAL_TEMP_C if view == "ideal" else temps.get(corner)
    if temp is None:
        return [(False, what, f"corner {corner} is not in {spec}/corners.tsv")]
    try:
        f = noise_fit_figures(run, cond, temp, fit_tol)
        lo, hi, row = rc.noise_window(windows, "noise_fit", block, view)
    except (Problem, rc.Problem, ValueError, OSError, KeyError, StopIteration) as e:
        return [(False, what, f"numpy cannot read the run: {e}")]
    res = []
    kit = {}
    rfile = os.path.join(run, "result.tsv")
    if os.path.isfile(rfile):
        for r in rc.read_tsv(rfile):
            kit[r.get("row")] = r.get("value")
    for fig in NOISE_FIT_FIGS:
        w = f"{what} {fig}"
        if fig not in kit:
            res.append((False, w, f"numpy {f[fig]:.6g}; the kit gave no figure ({rfile})"))
            continue
        try:
            kv = float(kit[fig])
        except ValueError:
            res.append((False, w, f"kit's value `{kit[fig]}` is not a number"))
            continue
        kind, tol = NOISE_FIT_TOL[fig]
        ok = abs(kv - f[fig]) <= (tol if kind == "abs" else tol * abs(f[fig]))
        res.append((ok, w, f"kit {kv:.6g}, numpy {f[fig]:.6g} (tol {tol:g}{'' if kind == 'abs' else ' relative'})"))
    why = rc.samples_problem(run, {"vout": f["x"], "voutq": f["xq"]})
    res.append((why is None, f"{what} samples", why or "the kit's held samples are numpy's mid-hold samples"))
    ok = lo <= f["off"] <= hi
    res.append((ok, f"{what} held/vn", f"numpy's held noise {f['held']:.4g} V rms against .noise {f['vn']:.4g} V rms: "
                f"{f['off']:+.2f} dB, window {lo:+g}..{hi:+g} dB ({rc.NOISE_TOL} `{row}`); source vn x {f['scale']:g}"
                + ("" if ok else ": noise source sized wrong against .noise")))
    ok = abs(f["rc_rel"]) <= fit_tol
    res.append((ok, f"{what} static", f"static .noise {f['vn_rc']:.6g} V rms against numpy's kT/C {f['ktc']:.6g} V rms of "
                f"{f['c_vout'] * 1e12:.6g} pF at {temp + 273.15:g} K: {100 * f['rc_rel']:+.3f}% (tol {100 * fit_tol:g}%)"
                + ("" if ok else ": the static case misses kT/C")))
    return res


def verdict(meas, pred, eff, coef):
    return "holds" if abs(meas - pred) <= HOLD_DB and eff * coef > 0 else "stops"


def agree(fig, kit, ref):
    if fig in FLOORS:
        ok = abs(kit - ref) <= FLOOR_TOL or (kit <= FLOOR_DEEP and ref <= FLOOR_DEEP)
        return ok, f"tol {FLOOR_TOL} dB, or both under {FLOOR_DEEP} dBc"
    kind, tol = TOL[fig]
    if fig in DEEP and kit <= FLOOR_DEEP and ref <= FLOOR_DEEP:
        return True, f"both under {FLOOR_DEEP} dBc"
    if kind == "abs":
        return abs(kit - ref) <= tol, f"tol {tol}"
    return abs(kit - ref) <= tol * abs(ref), f"tol {tol:g} relative"


def point(text, cases, where):
    """A line's study point (spec/models.tsv, column `point`), numpy's own reading: `-`, or k=BIN, cbase=F,
    wscale=F words. Returns {k: None or int, cbase: float, wscale: float}."""
    out = {"k": None, "cbase": 1.0, "wscale": 1.0}
    if text.strip() in ("", "-"):
        return out
    for w in text.split():
        m = re.match(r"^(k|cbase|wscale)=(\S+)$", w)
        if not m:
            raise SystemExit(f"models-recheck: {where}: point `{w}` is not k=BIN, cbase=F or wscale=F")
        try:
            x = int(m.group(2)) if m.group(1) == "k" else float(m.group(2))
        except ValueError:
            raise SystemExit(f"models-recheck: {where}: point `{w}` is not a number")
        if x <= 0:
            raise SystemExit(f"models-recheck: {where}: point `{w}` is not positive")
        out[m.group(1)] = x
    if cases != "tradeoff" and (out["k"] is not None or out["cbase"] != 1):
        raise SystemExit(f"models-recheck: {where}: k and cbase move a trade-off's points; cases `{cases}` runs none")
    return out


def fit_case(wscale):
    """The rfit case of a switch widened WSCALE times: dc, or dc_w<F> (Tcl's %g)."""
    return "dc" if wscale == 1 else "dc_w%g" % wscale


def plan(spec, only=None):
    """The runs (model, block, view, corner, case) and the figures each must hold, from spec/ (the models
    ONLY names, with the fits they need; all by default), and per run what numpy reads it with: the rfit case of
    its fit (`fit`), the gate whose droop is due (`gate`), for a delta its two cases in order (`pair`)."""
    cond = {r["name"]: r["value"] for r in rc.read_tsv(os.path.join(spec, "conditions.tsv"))}
    mb = {r["block"]: r for r in rc.read_tsv(os.path.join(spec, "model_blocks.tsv"))}
    gates = {r["block"]: r["gate"] for r in rc.read_tsv(os.path.join(spec, "blocks.tsv"))}
    models = {r["model"]: r for r in rc.read_tsv(os.path.join(spec, "models.tsv"))}
    if only:
        unknown = [m for m in only if m not in models]
        if unknown:
            raise SystemExit(f"models-recheck: unknown model {' '.join(unknown)} (spec/models.tsv has {' '.join(models)})")
        models = {m: r for m, r in models.items() if m in only}
    a = float(cond["tone_vpp"]) / 2
    runs, info, fits = {}, {}, []
    for m, r in models.items():
        pt = point(r.get("point", "-"), r["cases"], f"spec/models.tsv, model {m}")
        fc = fit_case(pt["wscale"])
        for b in r["blocks"].split():
            for c in r["corners"].split():
                if (b, c, fc) not in fits:
                    fits.append((b, c, fc))
                for v in r["views"].split():
                    gate = gates.get(b, "-") if v != "model" else "-"
                    figs = HD_FIGS + (GATE_FIGS if gate != "-" else ())
                    here = {"fit": fc, "gate": None if gate == "-" else gate.lower()}
                    if r["cases"] == "amps":
                        for amp in mb[b]["amps"].split():
                            runs[(m, b, v, c, "a" + amp)] = figs
                            info[(m, b, v, c, "a" + amp)] = here
                    elif r["cases"] == "tradeoff":
                        pair = ("a%g_c%g" % (a, pt["cbase"]), "a%g_c%g" % (a * TRADE_A, pt["cbase"] * TRADE_C))
                        for case in pair:
                            runs[(m, b, v, c, case)] = figs + NOISE_FIGS
                            info[(m, b, v, c, case)] = here
                        runs[(m, b, v, c, "delta")] = DELTA_FIGS
                        info[(m, b, v, c, "delta")] = {"pair": pair}
    for b, c, fc in fits:
        runs[("rfit", b, "sch", c, fc)] = RFIT_FIGS
    return runs, info, mb, cond, a


def extended(c, amp, w, fit):
    """The extended model's predictions (kit/model.tcl states the algebra): r2_ext = r2_2d - 32/(15 pi) rho_abs
    C w / A; HD2 = C A w / 2 |r1_2d + j rho_i C w|; HD3 = C A^2 w / 4 |r2_ext + j rho_vi C w| (dBc)."""
    cw = c * w
    r2e = fit["r2_2d"] - 32.0 / (15 * math.pi) * fit["rho_abs"] * cw / amp
    h2 = c * amp * w / 2 * math.hypot(fit["r1_2d"], fit["rho_i"] * cw)
    h3 = c * amp ** 2 * w / 4 * math.hypot(r2e, fit["rho_vi"] * cw)
    return 20 * math.log10(max(h2, 1e-300)), 20 * math.log10(max(h3, 1e-300)), r2e


def main(argv=None):
    build = os.environ.get("BUILD") or "build"
    here = os.path.dirname(os.path.abspath(__file__))
    ap = argparse.ArgumentParser()
    ap.add_argument("--models", default=os.path.join(build, "report", "models.tsv"))
    ap.add_argument("--runs", default=os.path.join(build, "models", "runs"))
    ap.add_argument("--spec", default=os.path.join(here, "..", "spec"))
    ap.add_argument("--benches", default=os.path.join(here, "..", "benches"))
    ap.add_argument("--only", default="", help="the models a partial run covered")
    ap.add_argument("--noise-fit", nargs="+", metavar="RUN", help="read these noise_fit run folders instead")
    a = ap.parse_args(argv)
    if a.noise_fit:
        good = bad = 0
        windows = rc.noise_windows(a.benches)
        for run in a.noise_fit:
            for ok, what, detail in noise_fit_check(run, a.spec, a.benches, windows):
                good, bad = good + ok, bad + (not ok)
                print(f"{'agree   ' if ok else 'DISAGREE'} {what}: {detail}")
        print(f"noise_fit recheck: {good} agree, {bad} disagree")
        return 1 if bad or not good else 0
    runs, info, mb, cond, amp0 = plan(a.spec, a.only.split())
    vcm = float(cond["vcm"])
    form = os.environ.get("FORM") or "short"
    H = int(next(r[form] for r in rc.read_tsv(os.path.join(a.benches, "settings.tsv")) if r["name"] == "harmonics"))
    have = {}
    for r in rc.read_tsv(a.models):
        key = (r["model"], r["block"], r["view"], r["corner"], r["case"], r["figure"])
        have.setdefault(key, []).append(r["value"])
    good = bad = 0

    def report(ok, what, detail):
        nonlocal good, bad
        good, bad = good + ok, bad + (not ok)
        print(f"{'agree   ' if ok else 'DISAGREE'} {what}: {detail}")

    planned = {k + (f,) for k, figs in runs.items() for f in figs}
    for key, vals in have.items():
        if key not in planned:
            report(False, " ".join(key), "extra: not in the plan of spec/ (models.tsv, model_blocks.tsv, blocks.tsv's gate)")
        elif len(vals) > 1:
            report(False, " ".join(key), f"given {len(vals)} times")
    mine = {}
    # The fits first, then the runs that use them, then the trade-offs' deltas of those runs.
    for key in sorted(runs, key=lambda k: (k[0] != "rfit", k[4] == "delta", k)):
        m, b, v, c, case = key
        try:
            if m == "rfit":
                mine[key] = rfit_figures(os.path.join(a.runs, *key), vcm, float(mb[b]["fit_lo"]), float(mb[b]["fit_hi"]))
            elif case == "delta":
                f0, f1 = (mine[key[:4] + (x,)] for x in info[key]["pair"])
                for x, f in zip(info[key]["pair"], (f0, f1)):
                    if isinstance(f, Problem):
                        raise Problem(f"case {x}: {f}")
                d = {f"d_{x}": f1[x] - f0[x] for x in TRADE_FIGS}
                d["claim"] = "holds" if all(abs(d[f"d_{x}"] - want) <= TRADE_DB for x, want in CLAIM.items()) else "stops"
                # A delta of two figures one of which lies under the routes' resolution is not compared.
                d["deep"] = {f"d_{x}" for x in DEEP if min(f0[x], f1[x]) <= FLOOR_DEEP}
                mine[key] = d
            else:
                f = hd_figures(os.path.join(a.runs, *key), H, info[key]["gate"])
                fk = ("rfit", b, "sch", c, info[key]["fit"])
                fit = mine[fk]
                if isinstance(fit, Problem):
                    raise Problem(f"its fit {' '.join(fk)}: {fit}")
                f["hd2_pred"] = 20 * math.log10(f["c_vout"] * f["amp"] * f["w"] * abs(fit["r1"]) / 2)
                f["hd3_pred"] = 20 * math.log10(f["c_vout"] * f["amp"] ** 2 * f["w"] * abs(fit["r2"]) / 4)
                # The extended model from numpy's own two-dimensional fit; the model view's switch is the
                # lecture's R(v) itself (numpy's one-dimensional r1, r2), with no term in the current.
                two = fit if v != "model" else {"r1_2d": fit["r1"], "r2_2d": fit["r2"], "rho_i": 0.0, "rho_abs": 0.0, "rho_vi": 0.0}
                f["hd2_ext"], f["hd3_ext"], f["r2_ext"] = extended(f["c_vout"], f["amp"], f["w"], two)
                for fig, pred, eff, coef in (("hd2", "hd2_pred", "r1_eff", "r1"), ("hd3", "hd3_pred", "r2_eff", "r2"),
                                             ("hd2_held", "hd2_pred", "r1_held", "r1"), ("hd3_held", "hd3_pred", "r2_held", "r2")):
                    f[f"holds_{fig}"] = verdict(f[fig], f[pred], f[eff], fit[coef])
                mine[key] = f
        except (Problem, ValueError, OSError, KeyError, StopIteration, TypeError) as e:
            mine[key] = Problem(str(e) or type(e).__name__)
        for fig in runs[key]:
            what = " ".join(key + (fig,))
            if key + (fig,) not in have:
                report(False, what, "missing: planned, not in the kit's models.tsv")
                continue
            kv = have[key + (fig,)][0]
            if isinstance(mine[key], Problem):
                report(False, what, f"numpy cannot read the run: {mine[key]}")
                continue
            ref = mine[key][fig]
            if fig in mine[key].get("deep", ()):
                report(True, what, f"kit {kv}, numpy {ref:.6g} (a term under {FLOOR_DEEP} dBc: not compared)")
                continue
            if fig in VERDICTS:
                report(kv == ref, what, f"kit {kv}, numpy {ref}")
                continue
            try:
                kit = float(kv)
            except ValueError:
                report(False, what, f"kit's value `{kv}` is not a number")
                continue
            ok, tol = agree(fig, kit, ref)
            report(ok, what, f"kit {kit:.6g}, numpy {ref:.6g} ({tol})")
    print(f"models-recheck: {good} agree, {bad} disagree")
    return 1 if bad or not good else 0


if __name__ == "__main__":
    sys.exit(main())

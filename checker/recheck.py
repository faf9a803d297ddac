#!/usr/bin/env python3
"""recheck: the independent route. numpy re-reads each run's raw waveform and recomputes the kit's
figures without the kit's code: its own sample instants and gate windows (found from the CLK
waveform), its own FFT, its own integral of the supply current, its own flattening of the block's
netlist for the device stress, the track bandwidth from a step response instead of .ac, the gate-source
variation again from a slow VIN ramp, and the layout's area from the GDS through KLayout instead of Magic.
Each row's second simulation (spec/rows.tsv `route2`), another deck of the same block, view and corner, is read
from its own raw file and held in ROUTE2_TOL's band: SFDR, supply current and stress from tran2 (another record
length and tone bin, a finer step), ripple rejection from ripple2 against tran2's transient (the square at another
phase), SNR from snr2's .noise spectrum (numpy's own integral) with tran2's distortion; the snr bench's .noise
total is held against that integral.
The amplifiers (family `amp` of spec/families.tsv) are read by checker/amp.py: the loop gain recomputed
and again from the open loop, the swing from DC slopes, the slew from the steps it finds on the input, the
noise again over the closed loop's noise bandwidth, the supply rejection from a .dc sweep.
The SC integrators (family `sci`) are read by checker/sci.py, on every view the kit runs them on: the schematic,
each element view of spec/sci/elements.tsv (`<element>_only`) at every corner, and the ideal reference.

It reads only spec/ (every family of spec/families.tsv: the first family's tables are spec/'s own, each
other family's spec/<dir>/), the noise benches' windows (benches/noise_tol.tsv), each run's deck.cir, out.raw and
ngspice.log, the netlist files the deck includes, the kit's results.tsv and samples.tsv, and the GDS; never
the kit's meta.tsv, so a wrong window or count written there by the kit cannot agree with itself (checker/sci.py
reads the instants and counts the integrators' benches write there, each held first against its own reading of the
CLK waveform and the deck). The plan (every figure that must exist) is built here
from spec/, not taken from the kit.

usage: recheck.py [--results B/report/results.tsv] [--runs B/runs] [--spec spec] [--gds B/gds]
                  [--benches benches] [--blocks "a b"]
where B is $BUILD (build/ when unset) and --blocks names the blocks this run covers (default: every
block of every family's blocks.tsv that is not planned). CORNERS (the environment's, as the kit reads it):
unset or blank, every corner of each family's corners.tsv; `short`, each family's `short` column of
spec/families.tsv (`*`: every corner of its table); else a list of corners, of which each family keeps the
ones of its own table. Prints one line a figure and `recheck: N agree, M
disagree`; exits 1 on any disagreement, on a planned figure that is missing and on a figure outside
the plan.
"""
import argparse, math, os, re, sys
import numpy as np
import amp
import library
import sci

# How far the kit's figure may sit from numpy's own reading of the same run (measured agreement in
# the comments; each tolerance still catches a factor of 2, i.e. 6 dB, with room).
TOL = {"sfdr": ("abs", 0.5), "idd": ("rel", 0.02), "bw": ("rel", 0.10), "area": ("rel", 0.01),
       # snr: numpy and the kit both leave out harmonics 2..7 (KIT_HARMONICS): on th_boot sch tt/ss/ff
       # and the ideal they read within 0.11 dB. A kit leaving out fewer would read lower on a block
       # that distorts (th_plain: 3 dB with 2..5), which numpy's allowance measures. 0.5 dB beyond that
       # band catches 6 dB either way.
       "snr": ("abs", 0.5),
       # vgs: the kit reads 0.20..0.48 of the period, numpy 0.10..0.40 (its own windows, see VGS_*);
       # the gate-source voltage drifts inside a track phase, so the two read 2.1..4.4% apart on
       # th_boot sch and pex at tt/ss/ff (numpy higher; CORNERS=short, this layout). 10% holds that with
       # more than twice its room and catches a factor of 2 (rel diff 1.0 or 0.5).
       "vgs": ("rel", 0.10),
       # ripple: same hold phases, differences of the same waveform: within 0.03 dB measured.
       "ripple": ("abs", 0.5),
       "stress": ("rel", 0.01)}
SAMPLE_TOL = 1e-3      # V: kit's held samples against numpy's, read in the same hold phases
SFDR_FLOOR = 100.0     # dB: past this both routes read the solver's own error (reltol 1e-4: held
                       # samples of ~1 V differ by ~0.5 uV between two correct readings). Reported as
                       # measured; two readings both past it agree, flagged as under the solver's floor.
RIPPLE_FLOOR = 120.0   # dB: the ideal has no path from VDD and reads no deviation at all (the kit
                       # floors its p-p at 1e-12 V: 214 dB; numpy reads 0 V: infinite). Both past this
                       # floor agree, flagged; one alone is held to the tolerance.
IDD_FLOOR = 1e-12      # A: below this both routes read zero
VGS_FLOOR = 1e-6       # V: the ideal's gate is VIN + VDD in track, its variation exactly 0 (rounding
                       # leaves ~1e-15 V); both routes under this read no variation at all
IDEAL_GATE = "G"       # the ideal reference's gate node (benches/th_ideal.spice)
STRESS_FLOOR = 1e-12   # V: the ideal reference has no device; its stress is 0
EDGE_MARGIN = 0.10     # periods: a sample instant this close to a clock edge reads the edge's glitch
                       # (charge injection, the switch turning), not the held value
# numpy's window on each track phase for the gate-source voltage: from EDGE_MARGIN after the edge that
# opens the track phase to EDGE_MARGIN before the edge that ends it (0.10..0.40 of the period for a
# 50% clock). The bootstrapped gate settles within 2 ns (0.002 of a period) after the rising edge on
# th_boot sch tt/ss/ff (its residual against a straight line through the rest of the phase is under
# 1 mV from then on), so 0.10 is settled with fifty-fold room; the same margin before the falling edge
# keeps the switch's turn-off out. The kit's own window (0.20..0.48) is not read from anywhere.
VGS_MARGIN = EDGE_MARGIN
# The slow ramp and the sine read different peak-to-peaks for a real reason: the gate-source voltage
# of a track phase depends on the sample VOUT held from the period before (-9..-12 mV per volt on
# th_boot sch tt, fitted from tran: with it the fit leaves 0.1 mV rms, without it 3 mV); on the ramp
# that sample equals VIN, on the sine it does not, so the ramp reads the quasi-static curve, above the
# sine's p-p: vramp/tran measured 1.06..1.17 on th_boot sch and 1.04 on pex at tt/ss/ff (CORNERS=short, this
# layout; the ideal reads no variation on either). The band 0.9..1.4 holds that with room on both sides
# (a ramp that reads under the sine by more than 10%, or over it by more than 1.4x, is wrong) and catches a
# factor of 2 either way (2.1..2.3 and 0.52..0.59 on those runs).
VRAMP_RATIO = (0.9, 1.4)
# The SNR row's noise source carries kT/C of the block's sampling capacitance: numpy reads that
# capacitance from the netlist the deck includes, by its own flattening (every cap_mim_m3_1 unit and C
# element with one terminal on the net at XDUT's VOUT pin; a dummy with both plates on one net holds
# nothing), and computes kT/C at the deck's temperature, which must be the corner's of spec/corners.tsv.
# cap_mim_m3_1 in libs.tech/combined/continuous/models_capacitors.spice is sw_cap_mim_ca x (w + dw) x
# (l + dw), with continuous/parameters_cap_nom.spice (tt, ss, ff): 2e-15 F/um2 and dw = 0.15 um. The
# resistor and capacitor corners (hh, ll) load parameters_cap_high / _low: numpy reads the section the deck
# loads in the library itself (mim_params) and takes its figures.
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA = 2e-15         # F/um2
MIM_DW = 0.15          # um
BOLTZMANN = 1.380649e-23
IDEAL_TEMP_C = 27.0    # the ideal reference runs at 27 C, the temperature of every corner of spec/
# numpy's sampled noise rms (held samples minus the noiseless twin's) against its own kT/C, in dB, must sit in
# the block's window of benches/noise_tol.tsv, which numpy reads itself (noise_windows): a block's own row,
# else the bench's `*` row; the ideal reference takes the `*` row. The windows are set from the seed's measured
# spread at the record length (README, "Benches and rows"), so that a source sized 2x in power (+3.01 dB) is
# caught with margin and a block's nominal source passes at every corner and view.
NOISE_TOL = "noise_tol.tsv"
# The amplitude the deck gives its source (`alterparam na = ...`) against numpy's kT/C, relative: the
# deck writes 6 digits. Leaving out the extracted C elements on VOUT (1% of C on th_boot) reads 0.5% off.
NA_TOL = 1e-3
HARMONICS = 7          # harmonics 2..7 (folded) are left out of the SNR's noise
KIT_HARMONICS = 7      # the kit's SNR leaves out 2..7 too (benches/settings.tsv `snr_harmonics`); were it
                       # fewer, the distortion it counts as noise is measured by numpy as an allowance
COHERENT_TOL = 1e-6    # bins: the deck's tone must fall on a whole FFT bin of the record (T read from
                       # the clock's linear ramps is exact to ~1e-14 relative, so this has room)
RIPPLE_AMP_TOL = 0.01  # relative: the square on the rippled supply, read from the raw, against ripple_vpp
SENSE_MIN_DV = 1e-6    # V: VIN moving less than this over all clock phases tells no sense
VRAMP_SPAN = 0.98      # the ramp must cover this share of the tone's range (tone_vpp)
# The second simulations (spec/rows.tsv `route2`): another deck of the same block, view and corner, read by numpy
# from its own raw file. Each band holds the kit's figure against numpy's reading of the second run: `diff` is
# kit minus route2 (dB), `ratio` kit over route2. Measured agreement and why each band is where it is: below,
# by row; every band still fails a factor of 2 (6.02 dB) either way.
ROUTE2_TOL = {
    # sfdr: tran2 is 32 held samples with the tone at bin 15 (0.469 fs) at a 5 ns largest step, against tran's 64
    # at bin 29 (0.453 fs) at 10 ns. Measured kit - tran2: th_boot +0.22..+0.29 dB, th_plain +0.01..+0.09 dB (sch
    # and pex, tt/ss/ff); the ideal reads 123 and 180 dB, both past SFDR_FLOOR. +-1 dB holds that with 0.7 dB of
    # room and fails 6.02 dB either way.
    "sfdr": ("diff", -1.0, 1.0, "dB"),
    # idd: numpy's integral of i(VDD) over tran2's 32 whole periods, against the kit's average over tran's 64.
    # Measured kit/tran2: th_boot 0.9997..1.0001, th_plain 0.9998..1.0035 (its 21..37 nA moves more with the
    # signal); the ideal draws 0 in both. 1% either way holds that with three times its room and fails a factor
    # of 2 (and the peak current, thousands of times the average).
    "idd": ("ratio", 0.99, 1.01, "A"),
    # stress: the largest terminal voltage of any device over tran2's record at the finer step: an edge's
    # overshoot, which the solver resolves to about 1%. Measured kit/tran2: th_boot 0.9989..1.0004 (sch and pex,
    # tt/ss/ff; the same device and pair on each run); th_plain's circuit, as the flat user block ext_plain of
    # tests/byob.test (th_plain has no stress row), 1.0000 at five of its six runs and 1.0103 at sch tt, where
    # tran's 10 ns step reads its clock inverter's overshoot on the switch gate 19 mV higher than tran2's 5 ns
    # step; the ideal has no device. 3% either way holds that with three times its room and fails a factor of 2.
    "stress": ("ratio", 0.97, 1.03, "V"),
    # ripple: ripple2 (the square delayed half its period, one copy, over tran2's record) differenced against
    # tran2's transient, against the ripple bench's two copies over tran's record: the square meets the clock
    # and the tone at other phases, so the worst held deviation differs a little. Measured kit - ripple2: th_boot
    # +0.25..+0.83 dB, th_plain -0.31..+0.21 dB (its rejection is about 1 dB: its gate is driven from VDD); the
    # ideal reads 214 and 149 dB, both past their floors. +-1.5 dB holds that with 0.67 dB of room and fails 6.02
    # dB either way.
    "ripple": ("diff", -1.5, 1.5, "dB"),
    # snr: tran2's tone over snr2's .noise integral plus the distortion tran2's FFT counts as noise, against the
    # kit's tone over the held noise of a source sized to kT/C (and its own distortion bins). On th_boot the noise
    # sets both (.noise integrates to 0.8 dB under kT/C, the held noise of seed 11 to 0.26 dB under it); on
    # th_plain the distortion past the 7th harmonic (6 mV rms) does. Measured kit - snr2: th_boot -0.54..-0.38 dB,
    # th_plain -0.84..+0.71 dB, the ideal +0.34 dB. +-1.5 dB holds that with 0.66 dB of room and fails 6.02 dB
    # either way.
    "snr": ("diff", -1.5, 1.5, "dB"),
}
# The snr bench's own .noise total (`vn`, ngspice's integral) against numpy's integral of snr2's spectrum: the
# same track network in the same state, one copy against the bench's two. Measured ratio 0.999984..1.000007 on
# both blocks, sch and pex, tt/ss/ff, and 1.000000 on the ideal; 0.1% holds that with 60 times its room.
SNR2_VN_TOL = 1e-3
ROUTE2_RIPPLE_FLOOR = 90.0
# The rows whose second route reads a second run besides their route2 bench, of the same block, view and corner:
# ripple2's clean twin is tran2's transient (benches/ripple2.cir says so); snr's distortion counted as noise (the
# power outside DC, the tone and harmonics 2..HARMONICS) is read from tran2's held samples (snr2 holds no tone).
ROUTE2_ALSO = {"ripple": "tran2", "snr": "tran2"}
RIPPLE2_CLEAN = ROUTE2_ALSO["ripple"]


# A run that cannot be read honestly: the reason is the DISAGREE line. One class with checker/amp.py's, so
# that a reason raised on either side is caught on both.
Problem = amp.Problem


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


def noise_windows(benches):
    """benches/noise_tol.tsv as numpy reads it: {(bench, block): (below dB, above dB)}."""
    path = os.path.join(benches, NOISE_TOL)
    out = {}
    for r in read_tsv(path):
        key = (r.get("bench"), r.get("block"))
        try:
            lo, hi = float(r["below"]), float(r["above"])
        except (KeyError, ValueError):
            fail(f"{path}: row {key}: below and above must be numbers")
        if key in out or not lo < hi:
            fail(f"{path}: row {key} given twice, or its below is not under its above")
        out[key] = (lo, hi)
    return out


def noise_window(windows, bench, block, view):
    """(below, above, row) of BENCH's window on BLOCK in VIEW: the block's row, else `*`; the ideal takes `*`."""
    for key in ((bench, "*" if view == "ideal" else block), (bench, "*")):
        if key in windows:
            return windows[key] + (" ".join(key),)
    raise Problem(f"no row of bench {bench} for block {block} and no `*` row in {NOISE_TOL}")


def read_raw(path):
    """ngspice binary raw file: ASCII header, then float64 rows after 'Binary:'. Vectors by lowercase
    name (a vector saved twice under two spellings, v(xdut.G) and v(xdut.g), is one vector)."""
    if not os.path.isfile(path):
        raise Problem(f"no raw file {path}")
    data = open(path, "rb").read()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise Problem(f"{path} is not a binary ngspice raw file")
    head = data[:at].decode(errors="replace").splitlines()
    try:
        nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
        flags = next(l for l in head if l.startswith("Flags"))
        v0 = head.index("Variables:")
    except (StopIteration, ValueError) as e:
        raise Problem(f"{path}: unreadable raw header ({e})")
    if "complex" in flags:
        raise Problem(f"{path} is complex; only transient raw files are read")
    names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
    if len(data) - at - 8 < 8 * nvar * npts:
        raise Problem(f"{path} is truncated: {npts} points of {nvar} vectors announced")
    arr = np.frombuffer(data[at + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def vec(w, name, path):
    if name not in w:
        raise Problem(f"{path} holds no vector {name}")
    return w[name]


# A SPICE number: 4.75e-6, 0.2n, 1meg (units after the scale letter are ignored, as SPICE does): amp.py's reader.
spice_num = amp.num


def spice_lines(path):
    """The lines of a SPICE file with `+` continuations joined, comments dropped."""
    out = []
    for line in open(path, errors="replace"):
        l = line.strip()
        if l.startswith("+") and out:
            out[-1] += " " + l[1:]
        elif l and not l.startswith("*"):
            out.append(l)
    return out


def read_deck(run):
    """What the deck itself asks for: the supply-current window, the sample instants of each node, the
    tone, the step, the ramp, the DC sources, the included netlists and the top-level instances."""
    path = os.path.join(run, "deck.cir")
    if not os.path.isfile(path):
        raise Problem(f"no deck {path}")
    d = {"samples": {}, "finds": {}, "dc": {"0": 0.0, "gnd": 0.0}, "includes": [], "inst": {}, "path": path}
    inside = 0
    for l in spice_lines(path):
        low = l.lower()
        if low.startswith(".subckt"):
            inside += 1
        elif low.startswith(".ends"):
            inside -= 1
        m = re.match(r"(?i)^meas\s+tran\s+idd\s+avg\s+i\(vdd\)\s+from=(\S+)\s+to=(\S+)$", l)
        if m:
            if "window" in d:
                raise Problem(f"{path}: two idd windows")
            d["window"] = (spice_num(m.group(1)), spice_num(m.group(2)))
        m = re.match(r"(?i)^meas\s+tran\s+([a-z]+)(\d+)\s+find\s+v\((\w+)\)\s+at=(\S+)$", l)
        if m:
            key, n = (m.group(1).lower(), m.group(3).lower()), int(m.group(2))
            f = d["finds"].setdefault(key, {})
            if n in f:
                raise Problem(f"{path}: sample {key[0]}{n} measured twice")
            f[n] = spice_num(m.group(4))
        m = re.match(r"(?i)^v\S*\s+\S+\s+\S+\s+.*\bsin\(\s*(\S+)\s+(\S+)\s+([^\s)]+)", l)
        if m:
            d["fin"] = spice_num(m.group(3))
        m = re.match(r"(?i)^vin\s+\S+\s+\S+\s+pulse\(\s*(\S+)\s+(\S+)\s+([^\s)]+)", l)
        if m:
            d["step_at"] = spice_num(m.group(3))
        m = re.match(r"(?i)^vin\s+\S+\s+\S+\s+pwl\(([^)]*)\)", l)
        if m:
            v = [spice_num(x) for x in m.group(1).replace(",", " ").split()]
            d["pwl"] = list(zip(v[0::2], v[1::2]))
        m = re.match(r"(?i)^v\S*\s+(\S+)\s+(\S+)\s+(?:dc\s+)?([-+0-9.][^\s]*)$", l)
        if m and m.group(2) in ("0", "gnd"):
            try:
                d["dc"][m.group(1).lower()] = spice_num(m.group(3))
            except ValueError:
                pass
        m = re.match(r"(?i)^\.temp\s+(\S+)$", l)
        if m:
            d["temp"] = spice_num(m.group(1))
        m = re.match(r"(?i)^alterparam\s+na\s*=\s*(\S+)$", l)
        if m:
            try:
                d["na"] = spice_num(m.group(1))
            except ValueError:
                d["na"] = m.group(1)
        m = re.match(r"(?i)^\.lib\s+(\S+)\s+(\S+)$", l)
        if m:
            d["lib"] = (m.group(1).strip("\"'"), m.group(2))
        m = re.match(r"(?i)^\.inc(?:lude)?\s+(\S+)", l)
        if m:
            f = m.group(1).strip("\"'")
            d["includes"].append(f if os.path.isabs(f) else os.path.join(run, f))
        if not inside and re.match(r"(?i)^x", l):
            toks = [t.lower() for t in l.split() if "=" not in t]
            d["inst"][toks[0]] = (toks[1:-1], toks[-1])
    d["samples"] = d["finds"].get(("s", "vout"), {})
    for (p, node), f in d["finds"].items():
        if sorted(f) != list(range(len(f))):
            raise Problem(f"{path}: sample indices of v({node}) are not {p}0..{p}{len(f) - 1}")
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


def span(t, y, a, b):
    """The values of y over [a, b]: the simulator's points inside and the two ends, interpolated."""
    inner = (t > a) & (t < b)
    return np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))


def clock(t, clk, vin, vout, spec_cond):
    """Clock edges at the middle of CLK's own swing, read from the waveform, not from the bench's
    numbers; which level holds (the phase in which VOUT moves least against VIN), checked against
    spec/. Returns T, the edges, and the complete hold and track phases as (start, end) arrays."""
    level = 0.5 * (clk.max() + clk.min())
    up, down = crossings(t, clk, level, True), crossings(t, clk, level, False)
    if len(up) < 2 or len(down) < 2:
        raise Problem(f"v(clk) crosses its mid-swing {len(up)} times up and {len(down)} down: no clock to read")
    T = float(np.median(np.diff(up)))

    def pairs(starts, ends):
        out = []
        for a in starts:
            later = ends[ends > a]
            if len(later):
                out.append((a, later[0]))
        return np.array(out).reshape(-1, 2)

    def moves(ph):
        dv_out = float(np.sum(np.abs(np.interp(ph[:, 1], t, vout) - np.interp(ph[:, 0], t, vout))))
        dv_in = float(np.sum(np.abs(np.interp(ph[:, 1], t, vin) - np.interp(ph[:, 0], t, vin))))
        return dv_out / max(dv_in, 1e-30), dv_in

    high, low = pairs(up, down), pairs(down, up)
    (mh, ih), (ml, il) = moves(high), moves(low)
    if max(ih, il) < SENSE_MIN_DV:
        # VIN stands still over the clocked part (the step bench before its step): the sense cannot be
        # read from the waveform; spec/'s is taken, and the caller checks that VOUT follows in track.
        hold_high = spec_cond["track_when"] == "low"
    else:
        hold_high = mh < ml
    track_when = "low" if hold_high else "high"
    if track_when != spec_cond["track_when"]:
        raise Problem(f"VOUT holds while CLK is {'high' if hold_high else 'low'}: tracks while {track_when}, "
                      f"spec/conditions.tsv says {spec_cond['track_when']}")
    return {"T": T, "up": up, "down": down, "edges": np.sort(np.concatenate((up, down))), "hold_high": hold_high,
            "hold": high if hold_high else low, "track": low if hold_high else high}


def edge_problem(ck, inst, name):
    """A sample instant of the deck closer than EDGE_MARGIN to a clock edge, named, or None."""
    T, edges, up = ck["T"], ck["edges"], ck["up"]
    dist = np.array([np.min(np.abs(edges - s)) for s in inst]) / T
    near = np.nonzero(dist < EDGE_MARGIN)[0]
    if not len(near):
        return None
    i = near[np.argmin(dist[near])]
    e = edges[np.argmin(np.abs(edges - inst[i]))]
    sense = "rising" if np.any(up == e) else "falling"
    return (f"sample {name}{i} at {inst[i]:.6g} s is {dist[i]:.3g} of a period ({dist[i] * T:.3g} s) "
            f"{'after' if inst[i] >= e else 'before'} the {sense} clock edge at {e:.6g} s, "
            f"under {EDGE_MARGIN}; {len(near)} of {len(inst)} instants that close")


def held_phases(ck, deck, keys, run):
    """The hold phases a deck samples (snr, ripple: no record window in the deck): each instant of each
    sampled node must lie inside a hold phase, clear of both its edges, one instant a phase, the phases
    consecutive and the same for every node. Returns numpy's own instants: the middle of each."""
    hold = ck["hold"]
    phases = None
    for (p, node) in keys:
        f = deck["finds"].get((p, node))
        if not f:
            raise Problem(f"{deck['path']} has no `meas tran {p}N find v({node}) at=` samples")
        inst = np.array([f[n] for n in range(len(f))])
        which = []
        for n, s in enumerate(inst):
            i = np.nonzero((hold[:, 0] <= s) & (s <= hold[:, 1]))[0]
            if not len(i):
                tr = np.nonzero((ck["track"][:, 0] <= s) & (s <= ck["track"][:, 1]))[0]
                where = (f"in the track phase {ck['track'][tr[0], 0]:.6g}..{ck['track'][tr[0], 1]:.6g} s"
                         if len(tr) else "outside every complete clock phase of the waveform")
                raise Problem(f"sample {p}{n} of v({node}) at {s:.6g} s lies {where}, not in a hold phase")
            which.append(int(i[0]))
        e = edge_problem(ck, inst, p)
        if e:
            raise Problem(e)
        which = np.array(which)
        if len(which) < 4 or np.any(np.diff(which) != 1):
            raise Problem(f"the {len(which)} samples {p}N of v({node}) do not fall one in each of "
                          f"{len(which)} consecutive hold phases" + ("" if len(which) >= 4 else " (too few for an FFT)"))
        if phases is not None and not np.array_equal(phases, which):
            raise Problem(f"the samples of v({node}) are not in the same hold phases as the other node's")
        phases = which
    return 0.5 * (hold[phases, 0] + hold[phases, 1])


def kit_samples(run, cols, n):
    """The kit's held samples from samples.tsv, columns cols, or None where they are not there."""
    f = os.path.join(run, "samples.tsv")
    if not os.path.isfile(f):
        return None
    rows = read_tsv(f)
    if len(rows) != n or any(c not in rows[0] for c in cols):
        return None
    return {c: np.array([float(r[c]) for r in rows]) for c in cols}


def samples_problem(run, mine):
    """Kit's samples.tsv against numpy's own held samples: a reason, or None."""
    ks = kit_samples(run, list(mine), len(next(iter(mine.values()))))
    if ks is None:
        return f"{run}/samples.tsv does not hold {len(next(iter(mine.values())))} samples of {', '.join(mine)}"
    for c, x in mine.items():
        dev = float(np.max(np.abs(ks[c] - x)))
        if dev > SAMPLE_TOL:
            return f"kit's held samples of {c} differ from numpy's mid-hold samples by up to {dev:.3g} V"
    return None


def tran_figures(run, spec_cond, gate):
    """numpy's figures of one tran run (sfdr, idd, vgs; stress apart), with {'problem': {row: why}}
    for what cannot be read honestly."""
    rows = ("sfdr", "idd", "vgs", "stress")
    try:
        deck = read_deck(run)
        w = read_raw(os.path.join(run, "out.raw"))
    except (Problem, ValueError, OSError) as e:
        return {"problem": {r: str(e) for r in rows}}
    if "window" not in deck or not deck["samples"] or "fin" not in deck:
        why = "deck.cir lacks " + ", ".join(n for n, ok in (("the `meas tran idd avg i(VDD) from= to=` window", "window" in deck),
                                                            ("the `meas tran sN find v(vout) at=` samples", deck["samples"]),
                                                            ("the VIN sin() tone", "fin" in deck)) if not ok)
        return {"problem": {r: why for r in rows}}
    try:
        t, vin, vout = w["time"], vec(w, "v(vin)", run), vec(w, "v(vout)", run)
        ck = clock(t, vec(w, "v(clk)", run), vin, vout, spec_cond)
    except Problem as e:
        return {"problem": {r: str(e) for r in rows}}
    T, up, down, hold_high = ck["T"], ck["up"], ck["down"], ck["hold_high"]
    problem = {}
    out = {"deck": deck, "w": w, "ck": ck, "problem": problem}
    # The record window is the deck's own supply-current window; it must span whole clock periods.
    t0, t1 = deck["window"]
    periods = (t1 - t0) / T
    if not (t[0] <= t0 < t1 <= t[-1]) or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        problem["idd"] = problem["vgs"] = problem["stress"] = (
            f"the deck's record window {t0:.6g}..{t1:.6g} s is {periods:.4g} clock periods "
            f"(T = {T:.6g} s from v(clk)) of a waveform {t[0]:.3g}..{t[-1]:.6g} s: not whole periods inside it")
    # The source's current flows into its + node: a supply delivering current reads negative
    # (+ 0.0 prints an ideal's -0.0 as 0).
    try:
        out["idd"] = float("nan") if "idd" in problem else -mean_over(t, vec(w, "i(vdd)", run), t0, t1) + 0.0
    except Problem as e:
        problem["idd"] = str(e)
    if "vgs" not in problem and gate != "-":
        try:
            out["vgs"] = vgs_pp(t, w, ck, gate, t0, t1, run)
        except Problem as e:
            problem["vgs"] = str(e)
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
    if N != len(inst) or N < 4:
        problem["sfdr"] = (f"numpy finds {N} hold phases in the deck's record {t0:.6g}..{t1:.6g} s, "
                           f"the deck measures {len(inst)} samples" + ("" if N >= 4 else ": too few for an FFT"))
        return out
    spec = np.abs(np.fft.rfft(x))
    k = 1 + int(np.argmax(spec[1:]))
    kdeck = deck["fin"] * N * T
    e = edge_problem(ck, inst, "s")
    if e:
        problem["sfdr"] = e
    elif abs(kdeck - round(kdeck)) > COHERENT_TOL or round(kdeck) != k:
        problem["sfdr"] = (f"numpy's FFT of {N} held samples puts the tone at bin {k}; the deck's VIN at "
                           f"{deck['fin']:.6g} Hz is bin {kdeck:.6g} of a record of {N} periods of {T:.6g} s")
    spurs = np.delete(spec, [0, k])
    # Reported as measured: no clamp at the floor (see agree()).
    out.update(sfdr=20 * np.log10(spec[k] / max(spurs.max(), 1e-300)), samples=x)
    return out


def vgs_pp(t, w, ck, gate, t0, t1, run):
    """Peak-to-peak of v(xdut.<gate>) - v(vin) over numpy's window of every track phase that starts in
    the record t0..t1 (VGS_MARGIN clear of both of its edges)."""
    vg = vec(w, f"v(xdut.{gate.lower()})", run) - vec(w, "v(vin)", run)
    T = ck["T"]
    tr = ck["track"][(ck["track"][:, 0] >= t0 - 1e-3 * T) & (ck["track"][:, 1] <= t1 + 1e-3 * T)]
    if len(tr) < 2:
        raise Problem(f"numpy finds {len(tr)} complete track phases in the record {t0:.6g}..{t1:.6g} s")
    hi, lo = -np.inf, np.inf
    for a, b in tr:
        s = span(t, vg, a + VGS_MARGIN * T, b - VGS_MARGIN * T)
        hi, lo = max(hi, s.max()), min(lo, s.min())
    return float(hi - lo)


def vramp_vgs(run, spec_cond, gate):
    """numpy's gate-source p-p from the slow-ramp run: the record is the deck's own ramp (VIN pwl, from
    its last point before it moves to its first point after it stops), which must cross the tone's range."""
    deck = read_deck(run)
    if "pwl" not in deck:
        raise Problem(f"{run}/deck.cir has no VIN pwl() ramp")
    pts = deck["pwl"]
    moving = [i for i in range(1, len(pts)) if pts[i][1] != pts[i - 1][1]]
    if not moving:
        raise Problem(f"{run}/deck.cir: VIN's pwl() never moves")
    t0, t1 = pts[moving[0] - 1][0], pts[moving[-1]][0]
    w = read_raw(os.path.join(run, "out.raw"))
    t, vin = w["time"], vec(w, "v(vin)", run)
    ck = clock(t, vec(w, "v(clk)", run), vin, vec(w, "v(vout)", run), spec_cond)
    seen = span(t, vin, t0, min(t1, t[-1]))
    want = float(spec_cond["tone_vpp"])
    if seen.max() - seen.min() < VRAMP_SPAN * want:
        raise Problem(f"VIN ramps over {seen.max() - seen.min():.4g} V in the record {t0:.6g}..{t1:.6g} s, "
                      f"not across the tone's {want:g} V range")
    return vgs_pp(t, w, ck, gate, t0, t1, run)


def snr_figures(run, spec_cond, temp_c):
    """numpy's SNR of the snr run from its own held samples; its sampled noise, and kT/C of the
    netlist's capacitance on VOUT at temp_c (the corner's, which the deck's .temp must be)."""
    deck = read_deck(run)
    if "fin" not in deck:
        raise Problem(f"{run}/deck.cir has no sin() tone")
    if deck.get("temp") is None or abs(deck["temp"] - temp_c) > 1e-9:
        raise Problem(f"{run}/deck.cir runs at .temp {deck.get('temp')}, the corner's temperature is {temp_c:g} C")
    w = read_raw(os.path.join(run, "out.raw"))
    t, vout = w["time"], vec(w, "v(vout)", run)
    vin = w.get("v(vsig)", vec(w, "v(vin)", run))
    ck = clock(t, vec(w, "v(clk)", run), vin, vout, spec_cond)
    twin = "v(voutq)" in w
    keys = [("s", "vout")] + ([("q", "voutq")] if twin and ("q", "voutq") in deck["finds"] else [])
    mids = held_phases(ck, deck, keys, run)
    x = np.interp(mids, t, vout)
    N, T = len(x), ck["T"]
    X = np.fft.fft(x)
    P = np.abs(X) ** 2
    k = 1 + int(np.argmax(P[1:N // 2 + 1]))
    kdeck = deck["fin"] * N * T
    if abs(kdeck - round(kdeck)) > COHERENT_TOL or round(kdeck) != k:
        raise Problem(f"numpy's FFT of {N} held samples puts the tone at bin {k}; the deck's tone at "
                      f"{deck['fin']:.6g} Hz is bin {kdeck:.6g} of a record of {N} periods of {T:.6g} s")
    # Two-sided bins: DC, the tone and harmonics 2..7 (folded) left out; white noise puts the same
    # power in every bin, and the N bins together hold the record's mean square (Parseval), so the
    # noise of the whole band is the mean left-in bin power over N.
    def folded(hs):
        return {b for h in hs for b in ((h * k) % N, (-h * k) % N)}
    out_bins = {0} | folded(range(1, HARMONICS + 1))
    used = np.array([b for b in range(N) if b not in out_bins])
    noise = float(np.mean(P[used]) / N)
    sig = 2.0 * P[k] / N ** 2
    res = {"snr": 10 * np.log10(sig / max(noise, 1e-300)), "x": x, "N": N}
    # A reading that leaves out fewer harmonics (2..KIT_HARMONICS) counts the rest (HD6, HD7) as noise:
    # on a block whose distortion dwarfs its noise that reads lower by a known amount. numpy measures it
    # on its own spectrum, as the allowance below its figure (zero where those bins hold only noise).
    extra = np.array(sorted(folded(range(KIT_HARMONICS + 1, HARMONICS + 1)) - {0} - folded(range(1, KIT_HARMONICS + 1))))
    wider = (P[used].sum() + P[extra].sum()) / (len(used) + len(extra)) if len(extra) else np.mean(P[used])
    res["allow"] = max(0.0, 10 * math.log10(wider / np.mean(P[used])))
    # The noise alone: against the noiseless twin where the bench has one (distortion cancels), else
    # the FFT's own estimate.
    if twin:
        xq = np.interp(mids, t, w["v(voutq)"])
        res["xq"] = xq
        res["noise_rms"], res["noise_how"] = float(np.std(x - xq, ddof=1)), "held samples minus the noiseless twin's"
    else:
        res["noise_rms"], res["noise_how"] = math.sqrt(noise), "the FFT's noise bins"
    log = os.path.join(run, "ngspice.log")
    vn = None
    if os.path.isfile(log):
        for line in open(log, errors="replace"):
            m = re.match(r"^\s*vn\s*=\s*(\S+)\s*$", line)
            if m:
                try:
                    vn = float(m.group(1))
                except ValueError:
                    pass
    res["vn"] = vn
    c, mims, celems, celem_c, dummies = sampling_c(deck)
    tk = temp_c + 273.15
    res.update(c=c, ktc=math.sqrt(BOLTZMANN * tk / c), temp_k=tk, na=deck.get("na"),
               c_how=" + ".join(([f"{mims} MiM units"] if mims else []) + ([f"{celems} C elements {celem_c * 1e15:.4g} fF"] if celems else []))
               + " on VOUT" + (f", {dummies} dummies left out" if dummies else ""))
    return res


def ripple_figures(run, spec_cond):
    """numpy's ripple rejection: its own held samples of the clean and the rippled copy, the p-p of
    their difference against ripple_vpp of spec/conditions.tsv; and the square itself, read from the raw."""
    deck = read_deck(run)
    w = read_raw(os.path.join(run, "out.raw"))
    t, vout, voutr = w["time"], vec(w, "v(vout)", run), vec(w, "v(voutr)", run)
    ck = clock(t, vec(w, "v(clk)", run), vec(w, "v(vin)", run), vout, spec_cond)
    mids = held_phases(ck, deck, [("s", "vout"), ("r", "voutr")], run)
    vpp = float(spec_cond["ripple_vpp"])
    if "v(vddr)" in w:
        seen = float(w["v(vddr)"].max() - w["v(vddr)"].min())
        if abs(seen - vpp) > RIPPLE_AMP_TOL * vpp:
            raise Problem(f"the rippled supply v(vddr) swings {seen:.4g} V p-p in the raw, "
                          f"spec/conditions.tsv ripple_vpp is {vpp:g} V")
    x, xr = np.interp(mids, t, vout), np.interp(mids, t, voutr)
    d = xr - x
    pp = float(d.max() - d.min())
    return {"ripple": 20 * math.log10(vpp / pp) if pp > 0 else math.inf, "pp": pp, "x": x, "xr": xr}


# --- The second simulations (spec/rows.tsv `route2`): another deck, read from its own raw file -------------

def read_noise_raw(path):
    """An ngspice raw file of a .noise sweep (`write` of the noise1 plot): {frequency, onoise_spectrum},
    real, frequency ascending. Read by read_raw (a complex plot, a cut or garbled file refused there)."""
    w = read_raw(path)
    if "frequency" not in w or "onoise_spectrum" not in w:
        raise Problem(f"{path} holds no frequency and onoise_spectrum vectors (it holds {', '.join(w)})")
    npts = len(w["frequency"])
    f, s = w["frequency"], w["onoise_spectrum"]
    if npts < 2 or not np.all(np.isfinite(s)) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise Problem(f"{path}: the noise spectrum is not {npts} finite non-negative points on a rising frequency axis")
    return f, s


def noise_integral(f, s):
    """rms of a noise density s (V/sqrt(Hz)) over f: its square integrated segment by segment as a power law
    between the points (exact for a density that falls as f^a between two points of a log sweep; a trapezoid
    in f would read a roll-off decade 20 points wide several % high)."""
    p = s ** 2
    tot = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p1 <= 0 or p2 <= 0:
            tot += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        a = math.log(p2 / p1) / math.log(f2 / f1)
        tot += p1 * f1 * (math.log(f2 / f1) if abs(a + 1) < 1e-9 else ((f2 / f1) ** (a + 1) - 1) / (a + 1))
    return math.sqrt(tot)


def snr2_figures(run, spec_cond, temp_c):
    """numpy's own integral of the .noise output spectrum of the snr2 run (vn), against which the snr bench's
    .noise total is held, and the SNR of the tone (half tone_vpp of spec/, as rms) over it alone. The deck must
    run at the corner's temperature and sweep VOUT against VIN."""
    deck = read_deck(run)
    if deck.get("temp") is None or abs(deck["temp"] - temp_c) > 1e-9:
        raise Problem(f"{run}/deck.cir runs at .temp {deck.get('temp')}, the corner's temperature is {temp_c:g} C")
    lines = [l.lower() for l in spice_lines(deck["path"])]
    if not any(re.match(r"^noise\s+v\(vout\)\s+vin\s", l) for l in lines):
        raise Problem(f"{run}/deck.cir runs no `noise v(vout) vin ...` sweep")
    f, s = read_noise_raw(os.path.join(run, "out.raw"))
    vn = noise_integral(f, s)
    if not vn > 0:
        raise Problem(f"{run}/out.raw: the noise spectrum integrates to {vn:g} V rms")
    arms = float(spec_cond["tone_vpp"]) / 2 / math.sqrt(2)
    return {"snr": 20 * math.log10(arms / vn), "vn": vn, "points": len(f), "fmax": float(f[-1])}


def tone_distortion(fig):
    """From a coherent record's held samples (tran_figures): the tone's power and the power the SNR's FFT counts
    as noise in a record without noise, every two-sided bin but DC, the tone and harmonics 2..HARMONICS (folded),
    summed (the higher harmonics that alias there; a plain switch's distortion past the 7th sets its SNR row)."""
    x = fig["samples"]
    N = len(x)
    P = np.abs(np.fft.fft(x)) ** 2
    k = 1 + int(np.argmax(P[1:N // 2 + 1]))
    out = {0} | {b for h in range(1, HARMONICS + 1) for b in ((h * k) % N, (-h * k) % N)}
    used = [b for b in range(N) if b not in out]
    return 2.0 * P[k] / N ** 2, float(P[used].sum()) / N ** 2, len(used), N


def snr2_route(run2, tran2, spec_cond, temp_c, gate, cached):
    """numpy's SNR by the second simulations: the tone's power in tran2's held samples over the noise of snr2's
    .noise spectrum (numpy's integral) plus the distortion tran2's FFT counts as noise (tone_distortion)."""
    f2 = cached("snr2", run2, lambda: snr2_figures(run2, spec_cond, temp_c))
    if isinstance(f2, Problem):
        raise f2
    ft = cached("tran", tran2, lambda: tran_figures(tran2, spec_cond, gate))
    if isinstance(ft, Problem):
        raise ft
    if "sfdr" in ft["problem"]:
        raise Problem(f"{tran2}: {ft['problem']['sfdr']}")
    sig, dist, used, N = tone_distortion(ft)
    return {"snr": 10 * math.log10(sig / (f2["vn"] ** 2 + dist)), "vn": f2["vn"], "dist": math.sqrt(dist), "N": N}


def ripple2_figures(run, clean, spec_cond):
    """numpy's ripple rejection by the second route: the ripple2 run (one copy, the square on VDD) against the
    clean transient of tran2, whose deck must be the same line for line but for VDD's source and the write;
    numpy's own mid-hold samples of both (tran_figures), the p-p of their difference against ripple_vpp, and
    the square on VDD read from the raw."""
    def body(path):
        keep = []
        for l in spice_lines(path):
            if re.match(r"(?i)^(vdd\s|write\s)", l):
                continue
            keep.append(l)
        return keep
    a, b = body(os.path.join(run, "deck.cir")), body(os.path.join(clean, "deck.cir"))
    if a != b:
        diff = next((x, y) for x, y in zip(a + [""] * len(b), b + [""] * len(a)) if x != y)
        raise Problem(f"{run}/deck.cir is not its clean twin {clean}/deck.cir but for VDD: `{diff[0]}` against `{diff[1]}`")
    figs = []
    for r in (run, clean):
        fig = tran_figures(r, spec_cond, "-")
        why = fig["problem"].get("sfdr") or fig["problem"].get("idd")
        if why:
            raise Problem(f"{r}: {why}")
        figs.append(fig)
    w = figs[0]["w"]
    vpp = float(spec_cond["ripple_vpp"])
    seen = float(vec(w, "v(vdd)", run).max() - w["v(vdd)"].min())
    if abs(seen - vpp) > RIPPLE_AMP_TOL * vpp:
        raise Problem(f"the rippled supply v(vdd) of {run} swings {seen:.4g} V p-p in the raw, "
                      f"spec/conditions.tsv ripple_vpp is {vpp:g} V")
    if len(figs[0]["samples"]) != len(figs[1]["samples"]):
        raise Problem(f"{run} holds {len(figs[0]['samples'])} held samples, its clean twin {len(figs[1]['samples'])}")
    d = figs[0]["samples"] - figs[1]["samples"]
    pp = float(d.max() - d.min())
    return {"ripple": 20 * math.log10(vpp / pp) if pp > 0 else math.inf, "pp": pp, "N": len(d)}


def route2(row, kit, ref, name):
    """(ok, text) of a kit figure against numpy's reading of the row's second simulation (ROUTE2_TOL)."""
    kind, lo, hi, unit = ROUTE2_TOL[row][:4]
    if row in ("sfdr",) and kit >= SFDR_FLOOR and ref >= SFDR_FLOOR:
        return True, f"; second route {name}: numpy {ref:.6g} {unit} (both past the solver's floor {SFDR_FLOOR:g} dB)"
    if row == "ripple" and kit >= RIPPLE_FLOOR and ref >= ROUTE2_RIPPLE_FLOOR:
        return True, (f"; second route {name}: numpy {ref:.6g} {unit} (no deviation: both past the floor, kit "
                      f"{RIPPLE_FLOOR:g} dB, {name} {ROUTE2_RIPPLE_FLOOR:g} dB)")
    if row == "idd" and abs(kit) < IDD_FLOOR and abs(ref) < IDD_FLOOR:
        return True, f"; second route {name}: numpy {ref:.6g} {unit} (both below 1 pA)"
    if kind == "diff":
        d = kit - ref
        ok = lo <= d <= hi
        text = f"; second route {name}: numpy {ref:.6g} {unit} (kit - {name} {d:+.3g} {unit}, tol {lo:+g}..{hi:+g} {unit})"
    else:
        r = kit / ref if ref else math.inf
        ok = lo <= r <= hi
        text = f"; second route {name}: numpy {ref:.6g} {unit} (kit/{name} {r:.4g}, tol {lo:g}..{hi:g})"
    return ok, text + ("" if ok else f": {name} disagrees")


def second_route(row, kit, runs, cond, gate, temp_c=None, cached=None, name=None):
    """(ok, text) of the kit's figure of ROW against numpy's reading of its second simulation, text appended to
    the row's line; (True, "") without one. runs: the row's run folders, its bench's first, then its route2's
    (and for ripple, the clean twin's); cached(kind, run, fn): the caller's cache, whose entries are a result
    or a Problem; name: the second bench's name (else its folder's)."""
    if cached is None:
        def cached(kind, run, fn):
            try:
                return fn()
            except (Problem, ValueError, OSError) as e:
                return Problem(str(e))
    if len(runs) < 2 or row not in ROUTE2_TOL:
        return True, ""
    run2 = runs[1]
    name = name or os.path.basename(run2)
    if row in ("sfdr", "idd", "stress"):
        fig2 = cached("tran", run2, lambda: tran_figures(run2, cond, gate))
        if isinstance(fig2, Problem):
            return False, f"; second route {name}: {fig2}"
        if row in fig2["problem"]:
            return False, f"; second route {name}: {fig2['problem'][row]}"
        if row != "stress":
            return route2(row, kit, float(fig2[row]), name)
        got = cached("stress", run2, lambda: stress_figures(run2, fig2))
        if isinstance(got, Problem):
            return False, f"; second route {name}: {got}"
        if not got[0]:
            ok = abs(kit) < STRESS_FLOOR
            return ok, f"; second route {name}: no MOS device" + ("" if ok else f": {name} disagrees")
        top = max(got[0], key=got[0].get)
        ok, text = route2(row, kit, got[0][top], name)
        return ok, text.replace(f"numpy {got[0][top]:.6g} V", f"numpy {got[0][top]:.6g} V ({top[0]} |V{top[1]}|)", 1)
    if row == "ripple":
        fig2 = cached("ripple2", run2, lambda: ripple2_figures(run2, runs[2], cond))
        if isinstance(fig2, Problem):
            return False, f"; second route {name}: {fig2}"
        ok, text = route2(row, kit, fig2["ripple"], name)
        return ok, text.replace(f"numpy {fig2['ripple']:.6g} dB", f"numpy {fig2['ripple']:.6g} dB (held deviation "
                                f"{fig2['pp']:.3g} V p-p against {RIPPLE2_CLEAN}'s, {fig2['N']} samples)", 1)
    if row == "snr":
        try:
            fig2 = snr2_route(run2, runs[2], cond, temp_c, gate, cached)
        except Problem as e:
            return False, f"; second route {name}: {e}"
        ok, text = route2(row, kit, fig2["snr"], name)
        return ok, text.replace(f"numpy {fig2['snr']:.6g} dB", f"numpy {fig2['snr']:.6g} dB (.noise {fig2['vn']:.4g} V rms, "
                                f"{ROUTE2_ALSO['snr']}'s distortion outside harmonics 2..{HARMONICS} {fig2['dist']:.3g} V rms)", 1)
    return False, f"; second route {name}: numpy has no reading of it for row {row}"


# --- The block's devices, from the netlist the deck includes ---------------------------------------------

def read_subckts(path, defs=None, seen=None):
    """Subcircuit definitions of a netlist and its includes: name -> (ports, [(inst, nodes, model, params)]).
    Elements read: X (nodes..., subcircuit or model), M (d g s b model) and C (a b, model `c`, its value
    as the parameter `c`); params holds the line's name=value words, names in lower case."""
    defs = {} if defs is None else defs
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return defs
    seen.add(path)
    if not os.path.isfile(path):
        raise Problem(f"cannot read the netlist {path}")
    cur = None
    for l in spice_lines(path):
        toks = re.sub(r"\s*=\s*", "=", l).split()
        key = toks[0].lower()
        if key in (".include", ".inc"):
            f = toks[1].strip("\"'")
            read_subckts(f if os.path.isabs(f) else os.path.join(os.path.dirname(path), f), defs, seen)
        elif key == ".subckt":
            cur = toks[1].lower()
            defs[cur] = ([p.lower() for p in toks[2:] if "=" not in p and p.lower() != "params:"], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] in "xmc":
            words = [w.lower() for w in toks[1:] if "=" not in w]
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in toks[1:] if "=" in w)}
            if key[0] == "m":     # Mname d g s b model
                defs[cur][1].append((key, words[:4], words[4] if len(words) > 4 else "", params))
            elif key[0] == "c":   # Cname a b value (or c=value)
                if len(words) > 2:
                    params["c"] = words[2]
                defs[cur][1].append((key, words[:2], "c", params))
            else:                 # Xname nodes... subckt
                defs[cur][1].append((key, words[:-1], words[-1], params))
    return defs


def flatten(defs, sub, nets, prefix):
    """Leaf devices of subcircuit `sub` instantiated as `prefix` on nets: [(path, model, nodes, params)].
    An internal node becomes prefix.node, a port the parent's net; 0 and gnd stay ground. Only an X line
    descends; a model the netlist does not define (a PDK device) is a leaf."""
    if sub not in defs:
        raise Problem(f"no subcircuit `{sub}` in the netlist")
    ports, lines = defs[sub]
    if len(ports) != len(nets):
        raise Problem(f"subcircuit `{sub}` has {len(ports)} ports, instantiated on {len(nets)} nets")
    m = dict(zip(ports, nets))
    out = []
    for inst, nodes, model, params in lines:
        flat = [m[n] if n in m else ("0" if n in ("0", "gnd") else f"{prefix}.{n}") for n in nodes]
        if inst.startswith("x") and model in defs:
            out += flatten(defs, model, flat, f"{prefix}.{inst}")
        else:
            out.append((f"{prefix}.{inst}", model, flat, params))
    return out


_MIM_PARAMS = {}


def mim_params(lib, section):
    """(sw_cap_mim_ca in F/um2, sw_cap_mim_dw in um) that SECTION of the model library LIB loads: the
    section's own corner_factor and the parameters_cap_*.spice file it includes, whose figures read
    {NOMINAL+corner_factor*DELTA} (the process term after them is off outside the library's mc section)."""
    key = (lib, section.lower())
    if key in _MIM_PARAMS:
        return _MIM_PARAMS[key]
    try:
        # The PDK's own library, a mirror of it, or one section of it written beside a mirror (checker/library.py);
        # a library the kit composed of two sections (FET/RC, section FET_RC) is held through the parameters file
        # it includes, below.
        if section.lower() in library.pdk_sections():
            library.check_lib(lib, section)
    except library.LibraryProblem as e:
        raise Problem(str(e))
    body, inside = [], False
    for line in open(lib, errors="replace"):
        m = re.match(r"(?i)^\.lib\s+(\S+)\s*$", line)
        if m:
            inside = m.group(1).lower() == section.lower()
            continue
        if re.match(r"(?i)^\.endl", line):
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise Problem(f"no section {section} in {lib}")
    text = "".join(body)
    cf = re.search(r"(?im)^\.param\s+corner_factor\s*=\s*(\S+)\s*$", text)
    cf = float(cf.group(1)) if cf else 1.0
    inc = re.search(r"(?im)^\.include\s+[\"']?([^\s\"']*parameters_cap_[^\s\"']+\.spice)[\"']?\s*$", text)
    if not inc:
        raise Problem(f"section {section} of {lib} includes no parameters_cap file")
    pfile = os.path.join(os.path.dirname(lib), inc.group(1))
    try:
        library.check(pfile)
    except library.LibraryProblem as e:
        raise Problem(f"section {section} of {lib} includes {pfile}: {e}")
    params = open(pfile, errors="replace").read()
    out = []
    for name, scale in (("sw_cap_mim_ca", 1.0), ("sw_cap_mim_dw", 1e6)):
        m = re.search(r"(?m)^\.param\s+" + name + r"\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", params)
        if not m:
            raise Problem(f"cannot read {name} in {inc.group(1)}")
        out.append((float(m.group(1)) + cf * float(m.group(2))) * scale)
    _MIM_PARAMS[key] = tuple(out)
    return _MIM_PARAMS[key]


def sampling_c(deck):
    """The capacitance on the net at XDUT's VOUT pin of the netlist the deck includes, by numpy's own
    flattening: (farads, MiM units counted, C elements counted, their farads, dummies skipped)."""
    if "xdut" not in deck["inst"]:
        raise Problem(f"{deck['path']} has no XDUT instance")
    nets, sub = deck["inst"]["xdut"]
    defs = {}
    for f in deck["includes"]:
        read_subckts(f, defs)
    if sub not in defs:
        raise Problem(f"no subcircuit `{sub}` in the netlist {', '.join(deck['includes'])}")
    if "vout" not in defs[sub][0]:
        raise Problem(f"subcircuit `{sub}` has no port VOUT")
    node = dict(zip(defs[sub][0], nets))["vout"]
    ca, dw = mim_params(*deck["lib"]) if "lib" in deck else (MIM_CA, MIM_DW)
    c = celem_c = 0.0
    mims = celems = dummies = 0
    for path, model, nodes, params in flatten(defs, sub, nets, "xdut"):
        if model not in (MIM_MODEL, "c"):
            continue
        a, b = nodes[:2]
        if model == MIM_MODEL and a == b:
            dummies += 1
            continue
        if (a == node) == (b == node):
            continue
        try:
            mult = spice_num(params.get("m", "1"))
            if model == MIM_MODEL:
                w, l = spice_num(params["w"]), spice_num(params["l"])
                c += mult * ca * (w + dw) * (l + dw)
                mims += 1
            else:
                v = mult * spice_num(params["c"])
                c += v
                celem_c += v
                celems += 1
        except (KeyError, ValueError) as e:
            raise Problem(f"{path} ({model}): cannot read its size ({e})")
    if c <= 0:
        raise Problem(f"no capacitance on VOUT ({node}) in {', '.join(deck['includes'])}")
    return c, mims, celems, celem_c, dummies


def stress_figures(run, fig):
    """Each MOS device's largest |Vgs|, |Vgd|, |Vds| over the deck's record window: ({(device, pair): V},
    {device: (d, g, s)}) with device the path below xdut and its terminals' nets as the block names them
    (below xdut without the prefix, a bench net as the block's port it is on), all in lower case. A flat
    extracted block reads the same way: its devices are X lines of the one .subckt; its parasitic C
    lines and the MiM devices are no MOS device."""
    deck, w, t = fig["deck"], fig["w"], fig["w"]["time"]
    if "xdut" not in deck["inst"]:
        raise Problem(f"{deck['path']} has no XDUT instance")
    nets, sub = deck["inst"]["xdut"]
    defs, files = {}, set()
    for f in deck["includes"]:
        read_subckts(f, defs, files)
    devs = [d[:3] for d in flatten(defs, sub, nets, "xdut") if "fet" in d[1]]
    port_of = dict(zip(nets, defs[sub][0]))

    def net_name(n):
        return n[len("xdut."):] if n.startswith("xdut.") else port_of.get(n, n)
    t0, t1 = deck["window"]
    raw = os.path.join(run, "out.raw")
    newer = sorted(f for f in files if os.path.getmtime(f) > os.path.getmtime(raw))

    def volts(n):
        if f"v({n})" in w:
            return span(t, w[f"v({n})"], t0, t1)
        if n in deck["dc"]:
            return np.full(len(span(t, t, t0, t1)), deck["dc"][n])
        raise Problem(f"{raw} holds no v({n}) and the deck sets no DC source on it: cannot read the stress"
                      + (f" ({', '.join(newer)} changed after the run: rerun it)" if newer else ""))

    out, terminals = {}, {}
    for path, model, nodes in devs:
        dn, gn, sn = (volts(n) for n in nodes[:3])
        name = path[len("xdut."):]
        terminals[name] = tuple(net_name(n) for n in nodes[:3])
        out[(name, "gs")] = float(np.max(np.abs(gn - sn)))
        out[(name, "gd")] = float(np.max(np.abs(gn - dn)))
        out[(name, "ds")] = float(np.max(np.abs(dn - sn)))
    return out, terminals


def step_bw(run, spec_cond):
    """The track bandwidth from the step bench: the step must come inside a track phase (clear of its
    edges) and the record must end in the same phase; the tail's time constant gives the -3 dB point."""
    deck = read_deck(run)
    if "step_at" not in deck:
        raise Problem(f"{run}/deck.cir has no VIN pulse() step")
    w = read_raw(os.path.join(run, "out.raw"))
    t, v, vin = w["time"], vec(w, "v(vout)", run), vec(w, "v(vin)", run)
    ts = deck["step_at"]
    if not (t[0] < ts < t[-1]):
        raise Problem(f"the step at {ts:.6g} s is outside the waveform {t[0]:.3g}..{t[-1]:.6g} s")
    ck = clock(t, vec(w, "v(clk)", run), vin, v, spec_cond)
    T = ck["T"]
    # The track phase the step falls in; the waveform may end before that phase's closing edge.
    starts, closing = (ck["down"], ck["up"]) if ck["hold_high"] else (ck["up"], ck["down"])
    before = starts[starts <= ts]
    if not len(before):
        raise Problem(f"the step at {ts:.6g} s comes before the first track phase")
    a = before[-1]
    later = closing[closing > a]
    b = later[0] if len(later) else a + T / 2
    if ts > b:
        raise Problem(f"the step at {ts:.6g} s lies in a hold phase (track {a:.6g}..{b:.6g} s)")
    if ts - a < EDGE_MARGIN * T:
        raise Problem(f"the step at {ts:.6g} s is {(ts - a) / T:.3g} of a period after the track phase opens, under {EDGE_MARGIN}")
    if t[-1] > b:
        raise Problem(f"the step's record runs to {t[-1]:.6g} s, past the end of its track phase at {b:.6g} s")
    # In track the network from VIN to VOUT has unit DC gain: VOUT ends where VIN went.
    v0, v1 = np.interp(ts, t, v), vin[-1]
    y = (v - v0) / (v1 - v0)
    if y[-1] < 0.9:
        raise Problem(f"VOUT covers {100 * y[-1]:.3g}% of the step by the end of the record: the block is not tracking")
    # The settling tail is the dominant pole, the one that sets the -3 dB point: fit ln(1 - y)
    # against time where the response is between 20% and 90% of the step.
    sel = (t > ts) & (y > 0.2) & (y < 0.9)
    if sel.sum() < 5:
        raise Problem(f"{run}: too few points on the step's tail to fit")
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
        if row == "ripple" and kit >= RIPPLE_FLOOR and ref >= RIPPLE_FLOOR:
            return True, f"both past {RIPPLE_FLOOR:g} dB", " (no deviation: past the solver's floor)"
        return abs(kit - ref) <= tol, detail, ""
    if row == "idd" and abs(kit) < IDD_FLOOR and abs(ref) < IDD_FLOOR:
        return True, "both below 1 pA", ""
    if row == "vgs" and abs(kit) < VGS_FLOOR and abs(ref) < VGS_FLOOR:
        return True, f"both below {VGS_FLOOR:g} V", " (no variation)"
    rel = abs(kit - ref) / max(abs(ref), 1e-300)
    return rel <= tol, f"rel diff {rel:.3g}, tol {tol}", ""


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def user_blocks(spec_dir, rows):
    """A user's blocks (spec/user_blocks.tsv, when there), read as spec/ says they run: every row of rows.tsv
    (vgs only with a gate node), every view with a GDS and the views under cells/ without, the gate node
    inside the adapter's instance XU of the user's subcircuit, and the layout's area from the user's GDS and
    top cell (paths from the repository's root, or absolute)."""
    f = os.path.join(spec_dir, "user_blocks.tsv")
    if not os.path.isfile(f):
        return [], {}
    table, layouts = [], {}
    for u in read_tsv(f):
        gate, gds = u.get("gate", "-"), u.get("gds", "-")
        table.append({"block": u["block"], "status": "schematic" if gds == "-" else "built",
                      "gate": "-" if gate == "-" else "XU." + gate,
                      "rows": ",".join(r for r in rows if not (r == "vgs" and gate == "-"))})
        if gds != "-":
            layouts[u["block"]] = (gds if os.path.isabs(gds) else os.path.join(ROOT, gds), u["top"])
    return table, layouts


def families(spec_dir):
    """spec/families.tsv as numpy reads it: [{family, dir (its folder), short (its short corners, or None for
    every corner of its table)}], the first family's folder spec/ itself. Without the table (an older spec/),
    spec/ is the one family."""
    f = os.path.join(spec_dir, "families.tsv")
    if not os.path.isfile(f):
        return [{"family": "-", "dir": spec_dir, "rel": "", "short": None}]
    out = []
    for n, r in enumerate(read_tsv(f)):
        d = r.get("dir", "")
        if (n == 0) != (d == "."):
            fail(f"{f}: family {r.get('family')}: dir `{d}` (the first family's is `.`, spec/ itself; no other's)")
        short = re.findall(r"\S+", r.get("short", "*"))
        out.append({"family": r["family"], "dir": spec_dir if d == "." else os.path.join(spec_dir, d),
                    "rel": "" if d == "." else d + "/", "short": None if short == ["*"] else short})
    if not out:
        fail(f"{f}: no family")
    return out


def corners_run(table, short):
    """The corners of one family's table this run covers, by CORNERS (see the usage above)."""
    names = [r["corner"] for r in table]
    asked = re.findall(r"[^\s,]+", os.environ.get("CORNERS", ""))
    if not asked:
        return names
    if asked == ["short"]:
        if short is None:
            return names
        asked = short
    return [c for c in names if c in asked]


def routed(row):
    """recheck has a route for the row: the track-and-holds' here, the amplifiers' in checker/amp.py, the SC
    integrators' in checker/sci.py."""
    return row in TOL or row in amp.ROWS or row in sci.ROWS


def plan(spec_dir, blocks=None):
    """What spec/ asks of the blocks this run covers (default: every block not planned), over every family of
    spec/families.tsv. Returns the planned figures as {(block, view, corner, row): [what numpy needs]}, a run
    folder relative to --runs or 'GDS' for the layout; the lines of blocks and rows skipped; the (block, row)
    pairs that a block lists but recheck has no route for; each block's gate node; the GDS and top cell of
    each user's block (spec/user_blocks.tsv, of the first family); and each block's family:
    {block: {family, cond, corners (name -> line of its corners.tsv), block (its line of blocks.tsv)}}."""
    fams = families(spec_dir)
    views = read_tsv(os.path.join(spec_dir, "views.tsv"))
    rows, table, fam_of = {}, [], {}
    layouts = {}
    for i, fm in enumerate(fams):
        frows = {r["row"]: r for r in read_tsv(os.path.join(fm["dir"], "rows.tsv"))}
        for r in frows:
            if r in rows:
                fail(f"{spec_dir}/{fm['rel']}rows.tsv: row `{r}` is a row of another family too (a row's name is the kit's)")
        rows.update(frows)
        info = {"family": fm["family"], "rel": fm["rel"],
                "cond": {r["name"]: r["value"] for r in read_tsv(os.path.join(fm["dir"], "conditions.tsv"))},
                "corners": {r["corner"]: r for r in read_tsv(os.path.join(fm["dir"], "corners.tsv"))}}
        info["run"] = corners_run(list(info["corners"].values()), fm["short"])
        # Its element views (elements.tsv, when it has one): `<element>_only`, each at every corner the run covers.
        ef = os.path.join(fm["dir"], "elements.tsv")
        info["elements"] = [e["element"] + "_only" for e in read_tsv(ef)] if os.path.isfile(ef) else []
        fblocks = read_tsv(os.path.join(fm["dir"], "blocks.tsv"))
        if i == 0:
            users, layouts = user_blocks(spec_dir, frows)
            fblocks = fblocks + users
        for b in fblocks:
            if b["block"] in fam_of:
                fail(f"{spec_dir}/{fm['rel']}blocks.tsv: block `{b['block']}` is a block of another family too")
            fam_of[b["block"]] = dict(info, block=b)
        table += fblocks
    known = {b["block"]: b for b in table}
    if blocks is None:
        blocks = [b["block"] for b in table if b.get("status") != "planned"]
    else:
        for name in blocks:
            if name not in known:
                where = [f"{spec_dir}/{fm['rel']}blocks.tsv ({', '.join(b for b in fam_of if fam_of[b]['family'] == fm['family'])})"
                         for fm in fams]
                fail(f"--blocks: `{name}` is not a block of {' nor of '.join(where)}")
            if known[name].get("status") == "planned":
                fail(f"--blocks: block `{name}` is planned, not built: nothing of it to recheck")
    out, skips, unrouted, gates = {}, [], set(), {}
    for b in table:
        block, status = b["block"], b.get("status")
        if status == "planned":
            skips.append(f"skip     {block}: status planned, not built: nothing to recheck")
            continue
        if block not in blocks:
            skips.append(f"skip     {block}: not among the blocks of this run (--blocks {' '.join(blocks)})")
            continue
        rel = fam_of[block]["rel"]
        if status not in ("built", "schematic"):
            fail(f"{spec_dir}/{rel}blocks.tsv: block {block} has status `{status}`, not planned, schematic or built")
        gates[block] = b.get("gate", "-")
        # A built block runs on every view; a schematic-only one on the views whose netlist is under
        # cells/ (its schematic) and has no layout rows.
        vnames = [v["view"] for v in views if status == "built" or v["netlist"].startswith("cells/")]
        benched, layout = [], []
        for row in [r for r in b["rows"].split(",") if r]:
            if row not in rows:
                fail(f"{spec_dir}/{rel}blocks.tsv: block {block} names row `{row}`, which spec/{rel}rows.tsv does not hold")
            if not routed(row):
                skips.append(f"skip     {block} {row}: no bench measures it yet and recheck has no route for it")
                unrouted.add((block, row))
            elif rows[row]["bench"] == "layout":
                if status == "built":
                    layout.append(row)
            else:
                benched.append(row)
        for view, corner in ([(v, c) for v in vnames + fam_of[block]["elements"] for c in fam_of[block]["run"]]
                             + [("ideal", "nom")]):
            # A corner whose table gives `rows` (not `*`) measures those rows only (a grid's worst point).
            crow = fam_of[block]["corners"].get(corner, {}).get("rows", "*") if corner != "nom" else "*"
            for row in benched:
                if crow not in ("*", "") and row not in crow.split(","):
                    continue
                benches = [rows[row]["bench"]] + ([rows[row]["route2"]] if rows[row].get("route2", "-") != "-" else [])
                if row in ROUTE2_ALSO and len(benches) > 1:
                    benches.append(ROUTE2_ALSO[row])
                out[(block, view, corner, row)] = [os.path.join(block, view, corner, be) for be in benches]
        for row in layout:
            out[(block, "lay", "-", row)] = ["GDS"]
    return out, skips, unrouted, gates, layouts, fam_of


def build_default(*parts):
    return os.path.join(os.environ.get("BUILD") or "build", *parts)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", default=build_default("report", "results.tsv"))
    ap.add_argument("--runs", default=build_default("runs"))
    ap.add_argument("--spec", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
    ap.add_argument("--gds", default=build_default("gds"))
    ap.add_argument("--benches", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
    ap.add_argument("--blocks", default=None, help="space-separated blocks this run covers")
    a = ap.parse_args(argv)
    cond = {r["name"]: r["value"] for r in read_tsv(os.path.join(a.spec, "conditions.tsv"))}
    corner_temp = {r["corner"]: float(r["temp_c"]) for r in read_tsv(os.path.join(a.spec, "corners.tsv"))}
    blocks = a.blocks.split() if a.blocks is not None and a.blocks.strip() else None
    planned, skips, unrouted, gates, layouts, fam_of = plan(a.spec, blocks)
    windows = noise_windows(a.benches)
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

    def cached(kind, run, fn):
        if (kind, run) not in cache:
            try:
                cache[(kind, run)] = fn()
            except (Problem, ValueError, OSError) as e:
                cache[(kind, run)] = Problem(str(e))
        return cache[(kind, run)]

    def second(row, kit, runs, gate, temp_c=None):
        return second_route(row, kit, runs, cond, gate, temp_c, cached)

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
        elif key[0] not in gates:
            bad += 1
            print(f"DISAGREE extra: {what} (block {key[0]} is not among the blocks this run covers: "
                  f"{' '.join(gates) or 'none'})")
        else:
            bad += 1
            print(f"DISAGREE extra: {what} (not in the plan of spec/: this run's blocks' rows on their "
                  f"views (views.tsv; a schematic-only block: those under cells/) x corners.tsv, "
                  f"ideal nom, and lay - for a built block's layout)")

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
        gds, top = layouts.get(block, (os.path.join(a.gds, block + ".gds"), block))
        where = [(gds,) * 2 if n == "GDS" else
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
        note = have[key][0].get("note", "-")
        runs = [os.path.join(a.runs, n) for n in needs]
        # The ideal reference's gate node is G (benches/th_ideal.spice), the node th_boot's gate is named by too;
        # a user's block names its own inside the adapter (XU.<node>).
        gate = IDEAL_GATE if view == "ideal" and gates[block] != "-" else gates[block]
        # The switch's gate found in the circuit of the netlist each deck includes, held against the deck's probe.
        import switch_gate
        gate, why = switch_gate.hook(runs, view, gate, cache)
        if why:
            report(False, what, why)
            continue
        if row in amp.ROWS or row in sci.ROWS:
            fam = fam_of[block]
            # The ideal reference runs at 27 C on the family's supply, with no model library.
            where = ({"temp_c": amp.IDEAL_TEMP_C, "vdd_v": float(fam["cond"]["vdd"]), "lib": ""} if view == "ideal" else
                     {"temp_c": float(fam["corners"][corner]["temp_c"]), "vdd_v": float(fam["corners"][corner]["vdd_v"]),
                      "lib": fam["corners"][corner]["lib"]})
            ok, detail = (amp if row in amp.ROWS else sci).check(row, kit, note, runs, {"view": view, "cond": fam["cond"],
                                                                                          "where": where, "block": fam["block"]})
            report(ok, what, detail)
            continue
        if row in ("sfdr", "idd", "vgs", "stress"):
            run = runs[0]
            if ("tran", run) not in cache:
                cache[("tran", run)] = tran_figures(run, cond, gate)
            fig = cache[("tran", run)]
            if row in fig["problem"]:
                report(False, what, fig["problem"][row])
                continue
            if row == "sfdr":
                why = samples_problem(run, {"vout": fig["samples"]})
                if why:
                    report(False, what, why)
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
            if row == "vgs":
                if "vgs" not in fig:
                    report(False, what, f"block {block} names no gate node (spec/blocks.tsv `gate` is -)")
                    continue
                ramp = cached("vramp", runs[1], lambda: vramp_vgs(runs[1], cond, gate)) if len(runs) > 1 else None
                if isinstance(ramp, Problem):
                    report(False, what, f"second route (vramp): {ramp}")
                    continue
                ok, detail, flag = agree(row, kit, fig["vgs"])
                line = f"kit {kit:.6g} V, numpy tran {fig['vgs']:.6g} V ({detail})"
                if ramp is not None:
                    both_zero = fig["vgs"] < VGS_FLOOR and ramp < VGS_FLOOR
                    ratio = ramp / fig["vgs"] if fig["vgs"] > 0 else math.inf
                    rok = both_zero or (VRAMP_RATIO[0] <= ratio <= VRAMP_RATIO[1])
                    line += (f"; vramp {ramp:.6g} V" + (" (both no variation)" if both_zero else
                             f", vramp/tran {ratio:.3g}, tol {VRAMP_RATIO[0]:g}..{VRAMP_RATIO[1]:g}"))
                    if not rok:
                        line += ": the slow ramp's p-p does not agree with the sine's"
                    ok = ok and rok
                report(ok, what, line + flag)
                continue
            if row == "stress":
                got = cached("stress", run, lambda: stress_figures(run, fig))
                if isinstance(got, Problem):
                    report(False, what, str(got))
                    continue
                got, terminals = got
                if not got:
                    ok = abs(kit) < STRESS_FLOOR
                    ok2, text2 = second(row, kit, runs, gate)
                    report(ok and ok2, what, f"kit {kit:.6g} V ({note}), numpy: no MOS device in the netlist"
                           + ("" if ok else ": the stress must be 0") + text2)
                    continue
                top = max(got, key=got.get)
                best = got[top]
                # `dev Vxy`, optionally with the device's nets: `dev Vxy (d NET, g NET, s NET)`.
                m = re.match(r"^(\S+) (\|V(gs|gd|ds)\||V(gs|gd|ds))(?: \(d (\S+), g (\S+), s (\S+)\))?$", note)
                named = (m.group(1).lower(), m.group(3) or m.group(4)) if m else None
                said = tuple(x.lower() for x in m.group(5, 6, 7)) if m and m.group(5) else None
                ok, detail, _ = agree(row, kit, best)
                head = f"kit {kit:.6g} V ({note}), numpy {best:.6g} V ({top[0]} |V{top[1]}|; {detail})"
                if named is None:
                    report(False, what, head + ": the kit's note names no device and pair as `dev Vxy` or `dev |Vxy|`")
                elif named not in got:
                    report(False, what, head + f": the kit names {note}, not a device of the netlist")
                elif got[named] < best * (1 - TOL["stress"][1]):
                    report(False, what, head + f": the kit names {note}, which numpy reads at {got[named]:.6g} V, "
                           f"not the largest")
                elif said is not None and said != terminals[named[0]]:
                    report(False, what, head + f": the kit puts {named[0]} on d {said[0]}, g {said[1]}, s {said[2]}; "
                           f"numpy's flattening on d {terminals[named[0]][0]}, g {terminals[named[0]][1]}, "
                           f"s {terminals[named[0]][2]}")
                else:
                    ok2, text2 = second(row, kit, runs, gate)
                    report(ok and ok2, what, head + text2)
                continue
            ok, detail, flag = agree(row, kit, fig[row])
            ok2, text2 = second(row, kit, runs, gate)
            report(ok and ok2, what, f"kit {kit:.6g}, numpy {fig[row]:.6g} ({detail}){flag}{text2}")
        elif row == "snr":
            run = runs[0]
            temp_c = IDEAL_TEMP_C if view == "ideal" else corner_temp.get(corner)
            if temp_c is None:
                report(False, what, f"corner {corner} is not in {a.spec}/corners.tsv")
                continue
            fig = cached("snr", run, lambda: snr_figures(run, cond, temp_c))
            if isinstance(fig, Problem):
                report(False, what, str(fig))
                continue
            cols = {"vout": fig["x"]} | ({"voutq": fig["xq"]} if "xq" in fig else {})
            why = samples_problem(run, cols)
            if why:
                report(False, what, why)
                continue
            if fig["vn"] is None or fig["vn"] <= 0:
                report(False, what, f"{run}/ngspice.log holds no `vn = ...` line from .noise")
                continue
            ktc = fig["ktc"]
            off = 20 * math.log10(fig["noise_rms"] / ktc)
            try:
                wlo, whi, wrow = noise_window(windows, "snr", block, view)
            except Problem as e:
                report(False, what, str(e))
                continue
            tol, lo = TOL["snr"][1], fig["snr"] - fig["allow"] - TOL["snr"][1]
            ok = lo <= kit <= fig["snr"] + tol
            extra = (f"; HD{KIT_HARMONICS + 1}..HD{HARMONICS} as noise would read {fig['allow']:.2g} dB lower"
                     if KIT_HARMONICS < HARMONICS else "")
            line = (f"kit {kit:.6g} dB, numpy {fig['snr']:.6g} dB (harmonics 2..{HARMONICS} out{extra}; kit must be within {lo:.4g}.."
                    f"{fig['snr'] + tol:.4g} dB, tol {tol} dB); noise {fig['noise_rms']:.4g} V rms ({fig['noise_how']}), "
                    f"kT/C {ktc:.4g} V rms of {fig['c'] * 1e12:.6g} pF ({fig['c_how']}) at {fig['temp_k']:g} K "
                    f"({off:+.2f} dB, window {wlo:+g}..{whi:+g} dB, {NOISE_TOL} `{wrow}`); .noise vn {fig['vn']:.4g} V rms "
                    f"({20 * math.log10(fig['vn'] / ktc):+.2f} dB against kT/C, not checked)")
            na = fig["na"]
            if not isinstance(na, float):
                report(False, what, line + f": the deck gives its noise source no amplitude (`alterparam na = {na}`)")
                continue
            if abs(na / ktc - 1) > NA_TOL:
                report(False, what, line + f": the deck sizes its noise source to {na:.6g} V rms, "
                       f"{na / ktc:.4g} x numpy's kT/C (tol {NA_TOL:g})")
                continue
            if not wlo <= off <= whi:
                report(False, what, line + ": noise source sized wrong against kT/C")
                continue
            if len(runs) > 1:
                # The snr bench's .noise total against numpy's own integral of snr2's spectrum.
                fig2 = cached("snr2", runs[1], lambda: snr2_figures(runs[1], cond, temp_c))
                if not isinstance(fig2, Problem):
                    r = fig["vn"] / fig2["vn"]
                    vok = abs(r - 1) <= SNR2_VN_TOL
                    line = line.replace(", not checked)", f"; numpy's integral of {os.path.basename(runs[1])}'s spectrum "
                                        f"{fig2['vn']:.4g} V rms, ratio {r:.4g}, tol {SNR2_VN_TOL:g})", 1)
                    if not vok:
                        line += ": the .noise total disagrees with numpy's integral of the spectrum"
                    ok = ok and vok
            ok2, text2 = second(row, kit, runs, gate, temp_c)
            report(ok and ok2, what, line + text2)
        elif row == "ripple":
            run = runs[0]
            fig = cached("ripple", run, lambda: ripple_figures(run, cond))
            if isinstance(fig, Problem):
                report(False, what, str(fig))
                continue
            why = samples_problem(run, {"vout": fig["x"], "voutr": fig["xr"]})
            if why:
                report(False, what, why)
                continue
            ok, detail, flag = agree(row, kit, fig["ripple"])
            ok2, text2 = second(row, kit, runs, gate)
            report(ok and ok2, what, f"kit {kit:.6g} dB, numpy {fig['ripple']:.6g} dB (held deviation "
                   f"{fig['pp']:.3g} V p-p; {detail}){flag}{text2}")
        elif row == "area":
            ref = gds_area(gds, top)
            ok, detail, _ = agree(row, kit, ref)
            report(ok, what, f"kit (Magic) {kit:.6g} um2, KLayout on the GDS {ref:.6g} um2 ({detail})")
        elif row == "bw":
            ref = cached("step", runs[1], lambda: step_bw(runs[1], cond))
            if isinstance(ref, Problem):
                report(False, what, str(ref))
                continue
            ok, detail, _ = agree(row, kit, ref)
            report(ok, what, f"kit .ac {kit:.6g} Hz, numpy step {ref:.6g} Hz ({detail})")
    print(f"recheck: {good} agree, {bad} disagree")
    return 1 if bad or not good else 0


if __name__ == "__main__":
    sys.exit(main())

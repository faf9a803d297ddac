"""sci: numpy's second reading of the SC integrators (spec/families.tsv, family `sci`; its rows in spec/sci/rows.tsv),
called by recheck.py for every figure of a block of that family, on every view: the schematic, each element view
(spec/sci/elements.tsv, `<element>_only`) at every corner, and the ideal reference.

numpy reads each run's raw files with amp.py's reader, each deck.cir, the netlists the deck includes and spec/; of
the kit's meta.tsv only the instants and counts a bench writes there (the record's N and t0, t1; the tone's bin k;
the step bench's ta, tb, ty0, ti0, ti1, and tb1 where it has one), each held first against numpy's own reading of the CLK waveform and the
deck (a wrong instant or count written there by the kit cannot agree with itself). The held output is VOUT where
CLK starts to rise (the end of phi2), the sampled input VIN where CLK starts to fall before it (the end of phi1),
each instant found by numpy on v(clk) itself: the midpoint of each edge less half its 10..90% time over 0.8.
  gain_err, int_offset  the least-squares line of the held outputs over the sampled inputs of sci_tran's record
                        (slope against spec/sci/conditions.tsv ratio; intercept at VCM); again from sci_dc, the
                        staircase: each flat level of v(vin) and the held output at the last rising CLK edge on it.
  settle                sci_step: ya where the last normal phi2 would have ended (the last falling edge plus half
                        a period), the settled value at the end of the held phi2 (or, where the deck also reads
                        yb1 inside it, the held phi2's straight line taken back to ya's instant), y0 mid phi1 of
                        that period, each linear between the simulator's points; 100 |ya - ys| / |ys - y0|.
  int_sfdr              numpy's FFT of its own held samples of sci_tran (the tone its largest bin, held against the
                        deck's sine and meta's k), and of sci_snr's noiseless twin (voutq, another length and bin).
  phi2_gain, phi2_pm    sci_loop's T recomputed from both injections as the deck does; the gain |v(oa) / v(s)| at
                        the first point, the margin 180 deg plus T's phase where |T| falls through 1 (interpolated
                        in log f; the least of them, should it fall more than once). Again from sci_cl: H = v(vout) / v(vcm), T = H / (H0 - H), the
                        margin at its crossing (H0: see CL_PLATEAU). The gain is held against the loop bench's T
                        over its feedback factor v(s) / v(na) at the first point; sci_cl's first point is read and
                        printed, not held (see ROUTE2_TOL).
  int_snr               sci_snr: the tone's power over the FFT noise of the held samples (the two-sided bins but DC,
                        the tone and harmonics 2..HARMONICS, scaled to the band but DC and the tone, as the kit's
                        fft::noise scales) plus vn^2, vn numpy's own integral of noise.raw's onoise_spectrum squared,
                        held against the log's `vn`; the deck's source against kT/C1 at its temperature.
  int_ripple            sci_ripple: the p-p of v(voutr) - v(vout) at the held instants, against ripple_vpp (the
                        square's own p-p on v(vddr) held to it); held on that p-p in volts.
  int_idd               the time-weighted mean of -i(vdd) over sci_tran's whole periods of the record, and again
                        over sci_step's periods from the first rising edge to the held phi2.
  int_stress            each MOS device's largest |Vgs|, |Vgd|, |Vds| over sci_tran's record, from the nodes its raw
                        holds, by recheck.py's own flattening of the netlist the deck includes; a node the raw does
                        not hold and no DC source sets is refused, never guessed.
Every deck must run at the figure's corner (amp.py's check_corner: temperature, supply, model sections). A missing,
garbled or cut raw file fails every row that reads it, naming the file.
"""
import math, os, re
import numpy as np
import amp

Problem = amp.Problem

ROWS = ("gain_err", "settle", "int_sfdr", "phi2_gain", "phi2_pm", "int_snr", "int_ripple", "int_idd", "int_stress",
        "int_offset")

# The kit's figure against numpy's first reading, of the row's own bench's raw. Measured on sc_int's schematic and its
# three element views (sw_only, cap_only, amp_only) at tt, ss, ff, hh and ll, and on its ideal reference (21 runs of
# each bench). The kit reads its samples from ngspice's `meas ... find v(node) at=`, printed in the log to 7 digits,
# and those differ from numpy's linear reading of the raw's own points by up to 4.7e-7 V (the ideal): that, not
# numpy's arithmetic, sets each first band. Each band holds the measured agreement with room and still fails 1.02 x
# itself, a factor of 2 either way of every figure above twice the band, the sign turned and a worst for a best.
TOL = {
    # The line's slope: kit higher by 5.8e-6..2.4e-5 % (sch tt; the samples' rounding). A factor 2 of the least
    # figure, the ideal's 2.29e-4 %, moves it 1.1e-4 %.
    "gain_err": ("abs", 8e-5),
    # The intercept at VCM: within 1.0e-7 V (sch ss; the ideal's 2.7e-6 V offset: 7.7e-8 V).
    "int_offset": ("abs", 3e-7),
    # |ya - ys| / |ys - y0|: within 2.5e-4 % (sw_only ss; sch 3.2e-6..2.0e-4 %). The kit reads ya, yb1 and yb from the
    # log's 7 digits (1.4 V: 5e-7 V each), and its settled value ys = 1.5 yb1 - 0.5 yb, so |ya - ys| carries up to
    # 1.5e-6 V, 3.7e-4 % of a 0.41 V step: on sch at tt (0.0014 %, numpy 0.0013 %) the kit's figure is read to 11%.
    # A factor 2 of the schematic's least figure (tt) moves it 7.1e-4 %.
    "settle": ("abs", 4e-4),
    # Held on the largest spur over the tone, linear (10^(-SFDR/20)), the quantity the samples' error moves alike at
    # any SFDR: within 1.24e-7 (amp_only ff, 104.47 dB against 104.29 dB), 7.4e-8 on sch (ff, ll). In dB that is
    # under 0.007 dB at 72..82 dB (sch), 0.027 dB at 98 dB (amp_only hh), 0.27 dB at 115 dB (the ideal). A factor
    # 2 (6.02 dB) is caught up to 124 dB.
    "int_sfdr": ("spur", 3e-7),
    # |v(tv_oa) / v(tv_s)| at the first point: within 2.2e-5 dB (the log prints 1.199898e+02: steps of 1e-4 dB).
    "phi2_gain": ("abs", 1.5e-4),
    # The margin: numpy interpolates in log f, ngspice's meas linearly in f, between points 6% apart: within 4.2e-6
    # deg (the log prints 9.415474e+01: steps of 1e-5 deg). The schematic's corners lie 0.75..3.95 deg apart.
    "phi2_pm": ("abs", 2e-4),
    # The same held samples (noise bins and tone), numpy's own .noise integral: within 6.5e-3 dB (sw_only tt; sch
    # under 1.7e-3 dB): 48 held samples of about 80 uV rms noise, each read 5e-7 V apart.
    "int_snr": ("abs", 0.02),
    # Held on the held deviation's p-p (V), not on its dB: within 7.5e-7 V (sch ll: 55 mV p-p; cap_only 7.1e-7 V of
    # 14.6 uV, 0.43 dB; the ideal 5.9e-7 V, 0.39 dB). A factor 2 of the least p-p (the ideal's 13 uV) is 13 uV.
    "int_ripple": ("abs", 1.5e-6),
    # -i(vdd) over the record's whole periods: within 1.4e-7 relative (the log's 7 digits; the ideal's ibias exact).
    "int_idd": ("rel", 1e-6),
    # The most stressed device's largest terminal voltage: within 1.5e-7 relative on sw_only (five corners), the one
    # view with MOS devices whose sci_tran record holds every node they touch (sch and amp_only: see stress_figures).
    "int_stress": ("rel", 2e-6),
}
# The second simulations (spec/sci/rows.tsv route2), each held against the kit's figure and numpy's first reading.
ROUTE2_TOL = {
    # sci_dc's staircase of 9 levels against sci_tran's sine: kit - sci_dc -8.2e-4 (sch ll)..+1.86e-3 % (sw_only ss;
    # sch -8.2e-4..+1.29e-3, amp_only -1.6e-4..+9.7e-5, the ideal and cap_only within 7.1e-5 %). A factor 2 of the
    # schematic's 0.052..0.057 % is 0.026 % and more.
    "gain_err": ("abs", 3e-3),
    # The staircase's intercept: kit - sci_dc -4.2e-6 (sch ll)..+1.16e-5 V (sw_only ss); the schematic's offset is
    # 3.8..5.5 mV.
    "int_offset": ("abs", 2e-5),
    # sci_snr's noiseless twin (48 held samples, tone at bin 5) against sci_tran's (64, bin 7), in dB: kit - twin
    # -0.89 (amp_only hh, 98.5 dB)..-0.10 dB (sw_only ff) under SFDR_FLOOR (sch -0.48..-0.28); where all three lie
    # past it (the ideal, cap_only, amp_only but at hh) not held. A factor 2 is 6.02 dB.
    "int_sfdr": ("abs", 1.5),
    # sci_step's periods (the output stepping each phi2) against sci_tran's: kit / sci_step 0.9914 (amp_only ll)
    # ..1.0000 (sch 0.9925..0.9933, sw_only 0.9989..0.9998, the ideal and cap_only ibias exactly).
    "int_idd": ("rel", 0.012),
    # The loop bench's T over its feedback factor at the first point against |v(oa) / v(s)|: within 2.2e-5 dB.
    # sci_cl's closed loop cannot read the gain (see check): 1 / Re(1/H - 1) at its first point reads 77.30..77.60 dB
    # on amp_only (the OTA's gain 76.49..77.32 dB), 113.43 dB on cap_only and the ideal (120.0 dB), and no gain at
    # all on sch and sw_only (Re(1/H) = 0.99602..0.99615: RDC against the switches' leakage).
    "phi2_gain": ("abs", 1e-3),
    # sci_cl's T = H / (H0 - H) against the loop bench's Middlebrook T: kit - sci_cl -3.02..+1.2e-4 deg (sch
    # -2.68..-2.50, amp_only -3.02..-2.15, sw_only -0.14..-0.05, cap_only and the ideal 1.2e-4): the closed loop
    # also carries the feedthrough of C1 and C2 past the OTA to its load, which the broken loop does not. H0 at the
    # first point instead (1 Hz, see CL_PLATEAU) reads 0..+7.24 deg (sch +4.21..+7.24, amp_only +5.85..+6.11). A
    # factor 2 of the least margin (88.8 deg) is 44 deg.
    "phi2_pm": ("abs", 4.5),
}
SFDR_FLOOR = 100.0     # dB: benches/settings.tsv sfdr_floor, recheck.py's SFDR_FLOOR: past it the spurs are the
                       # solver's error (reltol 1e-4); the second simulation is not held where all three readings
                       # lie past it
# The log's `vn` (ngspice's own integral) against numpy's integral of noise.raw: ratio 1.000000..1.000195.
VN_TOL = 1e-3
NA_TOL = 1e-3          # the deck's source amplitude (6 digits) against numpy's kT/C1
HARMONICS = 7          # benches/settings.tsv snr_harmonics, 7 in both forms: harmonics 2..7 left out of the noise
COHERENT_TOL = 1e-6    # bins: the deck's tone on a whole bin of numpy's record
RIPPLE_AMP_TOL = 0.01  # the square on v(vddr) against ripple_vpp, relative
INSTANT_TOL = 1e-6     # periods: meta.tsv's instants against numpy's reading of CLK
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
MAGNITUDES = ("gain_err", "int_offset", "settle", "int_stress")   # |...|: never negative
STRESS_FLOOR = 1e-12   # V: a view with no MOS device reads 0
BOLTZMANN = 1.380649e-23
IDEAL_IDD_TOL = 1e-3   # the ideal reference draws the bench's ibias alone (relative)
# sci_cl's H0, the closed loop's gain where C1 and C2 alone close it (1 + Cs/C2, Cs the summing node's own
# capacitance): the point of least |Im(1/H)| before the loop rolls off, its 1 / Re(1/H). The first point (1 Hz) is
# under the corner of RDC (1 GOhm) with C2 (0.918 pF: 173 Hz), where RDC and the summing node's leakage set H instead
# (H(1 Hz) = 1.0039 on sch and sw_only; the plateau 1.18..1.23 near 10 kHz on sch and amp_only, 1.017 near 4 kHz on
# sw_only, 1.0000 where the OTA and the switches are ideal).
CL_PLATEAU = "least |Im(1/H)| before the roll-off"


# --- What a run holds ---------------------------------------------------------------------------------------

def meta(run):
    """meta.tsv as {key: value}; a run without one cannot be read."""
    p = os.path.join(run, "meta.tsv")
    if not os.path.isfile(p):
        raise Problem(f"no {p}")
    out = {}
    for line in open(p, errors="replace"):
        if line.startswith("#") or "\t" not in line:
            continue
        k, v = line.rstrip("\n").split("\t", 1)
        out[k] = v
    return out


def meta_num(m, key, run):
    try:
        return float(m[key])
    except (KeyError, ValueError):
        raise Problem(f"{run}/meta.tsv holds no number `{key}`")


def deck(run):
    """What numpy reads of a deck: its lines (continuations joined), the `meas ... find v(node) at=` instants by
    name, each `meas` window, each sine source's frequency, .temp, `alterparam na`, the includes, XDUT."""
    import recheck
    path = os.path.join(run, "deck.cir")
    if not os.path.isfile(path):
        raise Problem(f"no deck {path}")
    d = {"path": path, "finds": {}, "windows": {}, "sines": {}, "includes": [], "dc": {"0": 0.0, "gnd": 0.0}}
    for l in recheck.spice_lines(path):
        m = re.match(r"(?i)^meas\s+tran\s+(\w+)\s+find\s+v\((\w+)\)\s+at=(\S+)$", l)
        if m:
            d["finds"][m.group(1).lower()] = (m.group(2).lower(), amp.num(m.group(3)))
        m = re.match(r"(?i)^meas\s+tran\s+(\w+)\s+avg\s+i\(vdd\)\s+from=(\S+)\s+to=(\S+)$", l)
        if m:
            d["windows"][m.group(1).lower()] = (amp.num(m.group(2)), amp.num(m.group(3)))
        m = re.match(r"(?i)^(v\w*)\s+\S+\s+\S+\s+.*\bsin\(\s*(\S+)\s+(\S+)\s+([^\s)]+)", l)
        if m:
            d["sines"][m.group(1).lower()] = amp.num(m.group(4))
        m = re.match(r"(?i)^\.temp\s+(\S+)$", l)
        if m:
            d["temp"] = amp.num(m.group(1))
        m = re.match(r"(?i)^alterparam\s+na\s*=\s*(\S+)$", l)
        if m:
            d["na"] = amp.num(m.group(1))
        m = re.match(r"(?i)^\.inc(?:lude)?\s+(\S+)", l)
        if m:
            f = m.group(1).strip("\"'")
            d["includes"].append(f if os.path.isabs(f) else os.path.join(run, f))
        m = re.match(r"(?i)^v\S*\s+(\S+)\s+(0|gnd)\s+(?:dc\s+)?([-+0-9.]\S*)$", l)
        if m:
            try:
                d["dc"][m.group(1).lower()] = amp.num(m.group(3))
            except ValueError:
                pass
        if re.match(r"(?i)^xdut\s", l):
            toks = [t.lower() for t in l.split() if "=" not in t]
            d["xdut"] = (toks[1:-1], toks[-1])
    return d


def samples_named(d, prefix, node):
    """The instants of the deck's `meas tran <prefix><i> find v(<node>) at=...`, i = 0.., in order."""
    got = {int(k[len(prefix):]): at for k, (n, at) in d["finds"].items()
           if re.fullmatch(re.escape(prefix) + r"\d+", k) and n == node}
    if sorted(got) != list(range(len(got))):
        raise Problem(f"{d['path']}: its samples {prefix}<i> of v({node}) are not {prefix}0..{prefix}{len(got) - 1}")
    return [got[i] for i in range(len(got))]


_RAW = {}


def raw(run, name="out.raw"):
    p = os.path.join(run, name)
    if p not in _RAW:
        try:
            _RAW[p] = amp.read_raw(p)
        except Problem as e:
            _RAW[p] = e
    if isinstance(_RAW[p], Problem):
        raise _RAW[p]
    return _RAW[p]


def volts(w, name, path):
    return np.real(amp.vec(w, name, path))


# --- The clock --------------------------------------------------------------------------------------------

def edges(t, clk, vdd, path):
    """(rising, falling): the instants CLK starts each edge, read from v(clk) alone: the edge's 50% crossing less
    half its 10..90% time over 0.8 (a linear edge's start). Edges the record cuts are left out."""
    def cross(level, rising):
        s = clk - level
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
        return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    out = []
    for rising in (True, False):
        mid = cross(0.5 * vdd, rising)
        lo, hi = cross(EDGE_LOW * vdd, rising), cross(EDGE_HIGH * vdd, rising)
        first, last = (lo, hi) if rising else (hi, lo)
        starts = []
        for tm in mid:
            a = first[first <= tm]
            b = last[last >= tm]
            if not len(a) or not len(b):
                continue
            starts.append(tm - 0.5 * (b[0] - a[-1]) / (EDGE_HIGH - EDGE_LOW))
        out.append(np.array(starts))
    if len(out[0]) < 2:
        raise Problem(f"{path}: v(clk) makes {len(out[0])} rising edges (0.1, 0.5 and 0.9 of VDD {vdd:g} V): no clock to read")
    return out[0], out[1]


def record(run, w, path, vdd, n, t_last=None):
    """The record's held instants (the last N rising CLK edges), each one's input instant (the falling edge half a
    period before it) and the period T, numpy's own reading of v(clk)."""
    t = amp.axis(w, "time", path)
    rise, fall = edges(t, volts(w, "v(clk)", path), vdd, path)
    T = float(np.median(np.diff(rise)))
    if len(rise) < n:
        raise Problem(f"{path}: v(clk) makes {len(rise)} rising edges, the record needs {n}")
    held = rise[-n:]
    if np.max(np.abs(np.diff(held) - T)) > INSTANT_TOL * T:
        raise Problem(f"{path}: the record's last {n} rising CLK edges are not one period {T:.6g} s apart")
    ins = []
    for th in held:
        f = fall[(fall < th) & (fall > th - T)]
        if len(f) != 1:
            raise Problem(f"{path}: no falling CLK edge in the period before the held instant {th:.6g} s")
        ins.append(f[0])
    return {"t": t, "held": held, "ins": np.array(ins), "T": T, "rise": rise, "fall": fall}


def held_at(w, rec, node, path, at=None):
    return np.interp(rec["held"] if at is None else at, rec["t"], volts(w, f"v({node})", path))


def same(a, b, T, what, run):
    if abs(a - b) > INSTANT_TOL * T:
        raise Problem(f"{run}/meta.tsv: {what} {a:.9g} s, numpy reads {b:.9g} s on v(clk) and the deck")


def tran_record(run, cond, vdd):
    """sci_tran's record (or sci_ripple's): N from meta.tsv, held against the deck's sample lines; the window t0..t1
    (the last N periods) against meta.tsv's and the deck's supply window where it has one."""
    p = os.path.join(run, "out.raw")
    w = raw(run)
    m = meta(run)
    d = deck(run)
    n = int(meta_num(m, "N", run))
    s_at = samples_named(d, "s", "vout")
    if len(s_at) != n:
        raise Problem(f"{run}/meta.tsv: N {n}, the deck reads {len(s_at)} held samples s<i> of v(vout)")
    rec = record(run, w, p, vdd, n)
    T = rec["T"]
    rec["t1"], rec["t0"] = float(rec["held"][-1]), float(rec["held"][-1]) - n * T
    if "t0" in m or "t1" in m:
        same(meta_num(m, "t0", run), rec["t0"], T, "t0", run)
        same(meta_num(m, "t1", run), rec["t1"], T, "t1", run)
    if "idd" in d["windows"]:
        a, b = d["windows"]["idd"]
        if abs(a - rec["t0"]) > INSTANT_TOL * T or abs(b - rec["t1"]) > INSTANT_TOL * T:
            raise Problem(f"{d['path']}: its supply window {a:.6g}..{b:.6g} s is not the record's {rec['t0']:.6g}..{rec['t1']:.6g} s")
    rec.update(w=w, path=p, meta=m, deck=d, n=n)
    return rec


def tone_bin(rec, x, sine, run):
    """The tone's bin: numpy's largest bin of the held samples, the deck's sine on a whole bin of the record, and
    meta.tsv's k, all one."""
    n, T = len(x), rec["T"]
    d = rec["deck"]
    if sine not in d["sines"]:
        raise Problem(f"{d['path']} has no sine source {sine.upper()}")
    kd = d["sines"][sine] * n * T
    mag = np.abs(np.fft.rfft(x))
    k = 1 + int(np.argmax(mag[1:]))
    km = int(meta_num(rec["meta"], "k", run))
    if abs(kd - round(kd)) > COHERENT_TOL or round(kd) != k or km != k:
        raise Problem(f"{run}: numpy's FFT of {n} held samples puts the tone at bin {k}; the deck's sine "
                      f"{d['sines'][sine]:.6g} Hz is bin {kd:.6g} of {n} periods of {T:.6g} s; meta.tsv says k {km}")
    return k


def sfdr(x, k):
    """Tone over the largest other bin of 1..N/2 (DC out), dB; and that bin."""
    mag = np.abs(np.fft.rfft(x))
    other = np.delete(np.arange(1, len(mag)), k - 1)
    b = other[int(np.argmax(mag[other]))]
    return 20 * math.log10(mag[k] / max(mag[b], 1e-300)), int(b)


def line(u, s, vcm):
    """Least-squares slope and the intercept at VCM of the held outputs S over the sampled inputs U."""
    if len(u) < 2 or np.ptp(u) == 0:
        raise Problem(f"a line through {len(u)} points that share one input")
    g, c = np.polyfit(np.asarray(u) - vcm, np.asarray(s), 1)
    return float(g), float(c)


# --- The rows' readings -------------------------------------------------------------------------------------

def tran_figures(run, cond, vdd):
    """sci_tran: gain_err, int_offset, int_sfdr, int_idd (and the record, for the stress)."""
    rec = tran_record(run, cond, vdd)
    w, p = rec["w"], rec["path"]
    s = held_at(w, rec, "vout", p)
    u = held_at(w, rec, "vin", p, rec["ins"])
    vcm, ratio = float(cond["vcm"]), float(cond["ratio"])
    g, c = line(u, s, vcm)
    k = tone_bin(rec, s, "vin", run)
    sf, sb = sfdr(s, k)
    idd = -amp.mean_over(rec["t"], volts(w, "i(vdd)", p), rec["t0"], rec["t1"])
    return {"gain_err": 100 * abs(g / ratio - 1), "slope": g, "int_offset": abs(c - vcm), "intercept": c,
            "int_sfdr": sf, "spur": sb, "k": k, "n": rec["n"], "int_idd": idd, "rec": rec}


def dc_figures(run, cond, vdd):
    """sci_dc: each flat level of v(vin), the held output at the last rising CLK edge on it; the line through them."""
    p = os.path.join(run, "out.raw")
    w = raw(run)
    m = meta(run)
    d = deck(run)
    t = amp.axis(w, "time", p)
    vin = volts(w, "v(vin)", p)
    rise, _ = edges(t, volts(w, "v(clk)", p), vdd, p)
    T = float(np.median(np.diff(rise)))
    levels = amp.input_levels(t, vin)
    n = int(meta_num(m, "N", run))
    if len(levels) != n or len(samples_named(d, "d", "vout")) != n:
        raise Problem(f"{p}: v(vin) holds {len(levels)} flat levels; meta.tsv N {n}, the deck reads "
                      f"{len(samples_named(d, 'd', 'vout'))} held samples d<i>")
    u, s, at = [], [], []
    for a, b, v in levels:
        on = rise[(rise > a + 0.5 * T) & (rise <= b + INSTANT_TOL * T)]
        if not len(on):
            raise Problem(f"{p}: no rising CLK edge on the level {v:.6g} V ({a:.6g}..{b:.6g} s)")
        u.append(v)
        at.append(on[-1])
    s = np.interp(at, t, volts(w, "v(vout)", p))
    vcm, ratio = float(cond["vcm"]), float(cond["ratio"])
    half = float(cond["tone_vpp"]) / ratio / 2
    if abs(min(u) - (vcm - half)) > 1e-3 or abs(max(u) - (vcm + half)) > 1e-3:
        raise Problem(f"{p}: the staircase spans {min(u):.6g}..{max(u):.6g} V, not the tone's input range "
                      f"{vcm - half:g}..{vcm + half:g} V")
    g, c = line(u, s, vcm)
    return {"gain_err": 100 * abs(g / ratio - 1), "slope": g, "int_offset": abs(c - vcm), "intercept": c, "n": n}


def step_figures(run, cond, vdd):
    """sci_step: settle and int_idd. ta (where the last normal phi2 would have ended: its falling edge plus half a
    period), ty0 (mid phi1 of that period, ta - 0.75 T), ti0 (the first rising edge) and ti1 (ta) are numpy's
    reading of v(clk); tb (the end of the held phi2, which CLK does not mark) is meta.tsv's, held against the deck's
    and inside the held low phase, and so is tb1 where the deck reads the held phi2's straight line (yb1 at tb1,
    yb at tb, taken back to ta: the settled value without the drift of the switches' leakage); else the settled
    value is yb itself."""
    p = os.path.join(run, "out.raw")
    w = raw(run)
    m = meta(run)
    d = deck(run)
    t = amp.axis(w, "time", p)
    clk = volts(w, "v(clk)", p)
    rise, fall = edges(t, clk, vdd, p)
    T = float(np.median(np.diff(rise)))
    if not len(fall) or fall[-1] < rise[-1]:
        raise Problem(f"{p}: v(clk) does not end in a held low phase (phi2) after its last rising edge")
    ta = float(fall[-1]) + 0.5 * T
    ty0 = ta - 0.75 * T
    ti0, ti1 = float(rise[0]), ta
    for key, mine in (("ta", ta), ("ty0", ty0), ("ti0", ti0), ("ti1", ti1)):
        same(meta_num(m, key, run), mine, T, key, run)
    tb = meta_num(m, "tb", run)
    tb1 = meta_num(m, "tb1", run) if "tb1" in m or "yb1" in d["finds"] else None
    reads = [("ya", ta), ("yb", tb), ("y0", ty0)] + ([("yb1", tb1)] if tb1 is not None else [])
    for key, mine in reads:
        if key not in d["finds"] or d["finds"][key][0] != "vout" or abs(d["finds"][key][1] - mine) > INSTANT_TOL * T:
            raise Problem(f"{d['path']}: its {key} is not v(vout) at {mine:.9g} s")
    win = d["windows"].get("iavg")
    if win is None or abs(win[0] - ti0) > INSTANT_TOL * T or abs(win[1] - ti1) > INSTANT_TOL * T:
        raise Problem(f"{d['path']}: its supply window iavg is not {ti0:.6g}..{ti1:.6g} s")
    held = span_of(t, clk, fall[-1] + 0.01 * T, tb)
    if not tb > ta or tb > t[-1] or np.max(held) > EDGE_LOW * vdd:
        raise Problem(f"{p}: tb {tb:.9g} s (meta.tsv) is not the end of a phi2 held low past ta {ta:.9g} s in the record")
    if tb1 is not None and not ta < tb1 < tb:
        raise Problem(f"{run}/meta.tsv: tb1 {tb1:.9g} s is not inside the held phi2 {ta:.9g}..{tb:.9g} s")
    v = volts(w, "v(vout)", p)
    y0, ya, yb = (float(np.interp(x, t, v)) for x in (ty0, ta, tb))
    if tb1 is None:
        ys, how = yb, f"v(vout) at the end of the held phi2, {tb:.6g} s"
    else:
        yb1 = float(np.interp(tb1, t, v))
        ys = yb1 - (yb - yb1) * (tb1 - ta) / (tb - tb1)
        how = f"the held phi2's line through {tb1:.6g} and {tb:.6g} s taken back to ta"
    step = ys - y0
    if abs(step) < 0.5 * float(cond["step_out"]):
        raise Problem(f"{p}: the output steps {step:.4g} V from y0 to its settled value, not the step_out "
                      f"{cond['step_out']} V of spec/sci/conditions.tsv")
    return {"settle": 100 * abs(ya - ys) / abs(step), "y0": y0, "ya": ya, "ys": ys, "how": how,
            "int_idd": -amp.mean_over(t, volts(w, "i(vdd)", p), ti0, ti1), "ti": (ti0, ti1)}


def span_of(t, y, a, b):
    inner = (t > a) & (t < b)
    return np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))


def loop_figures(run):
    p = os.path.join(run, "out.raw")
    w = raw(run)
    f = amp.axis(w, "frequency", p)
    oa, na, s = (amp.vec(w, f"v({n})", p) for n in ("tv_oa", "tv_na", "tv_s"))
    iy, ix = -amp.vec(w, "i(vz)", p), amp.vec(w, "i(vx)", p)
    tv = -oa / na
    T = (-tv * iy - ix) / ((tv + 2) * ix - iy)
    fc, pm, n = least_margin(f, T, f"{p} (loop gain)")
    beta = s[0] / na[0]
    return {"phi2_gain": 20 * math.log10(abs(oa[0] / s[0])), "phi2_pm": pm, "fc": fc, "n": n, "f0": float(f[0]),
            "t_over_beta": 20 * math.log10(abs(T[0] / beta))}


def cl_figures(run):
    """sci_cl: the margin of T = H / (H0 - H), H0 the closed loop's plateau (CL_PLATEAU)."""
    p = os.path.join(run, "out.raw")
    w = raw(run)
    f = amp.axis(w, "frequency", p)
    H = amp.vec(w, "v(vout)", p) / amp.vec(w, "v(vcm)", p)
    inv = 1 / H
    # The plateau: the point of least |Im(1/H)| before the closed loop rolls off (|H - H(f0)| under 1/2).
    flat = np.nonzero(np.abs(H - H[0]) < 0.5)[0]
    flat = flat[flat == np.arange(len(flat))]
    j = int(flat[np.argmin(np.abs(np.imag(inv[flat])))])
    H0 = 1 / float(np.real(inv[j]))
    T = H[j + 1:] / (H0 - H[j + 1:])
    fc, pm, n = least_margin(f[j + 1:], T, f"{p} (closed loop)")
    return {"phi2_pm": pm, "fc": fc, "n": n, "H0": H0, "fp": float(f[j]), "first": float(-20 * math.log10(abs(np.real(inv[0]) - 1)))
            if np.real(inv[0]) > 1 else None, "Hf0": complex(H[0])}


def noise_integral(f, s):
    """rms of the density s over f: s^2 integrated as a power law between neighbouring points."""
    p = s ** 2
    tot = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p1 <= 0 or p2 <= 0:
            tot += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        a = math.log(p2 / p1) / math.log(f2 / f1)
        r = f2 / f1
        tot += p1 * f1 * (math.log(r) if abs(a + 1) < 1e-9 else (r ** (a + 1) - 1) / (a + 1))
    return math.sqrt(tot)


def log_vn(run):
    log = os.path.join(run, "ngspice.log")
    if not os.path.isfile(log):
        raise Problem(f"no {log}")
    for l in open(log, errors="replace"):
        m = re.match(r"^\s*vn\s*=\s*(\S+)\s*$", l)
        if m:
            try:
                return float(m.group(1))
            except ValueError:
                break
    raise Problem(f"{log} holds no `vn = ...` line from .noise")


def twin_figures(run, cond, vdd):
    """sci_snr's out.raw alone: XDUT's held samples (vout), its noiseless twin's (voutq), the tone's bin, and the
    twin's SFDR (int_sfdr's second simulation)."""
    rec = tran_record(run, cond, vdd)
    w, p = rec["w"], rec["path"]
    x = held_at(w, rec, "vout", p)
    q = held_at(w, rec, "voutq", p)
    if len(samples_named(rec["deck"], "q", "voutq")) != rec["n"]:
        raise Problem(f"{rec['deck']['path']}: its twin's held samples q<i> are not {rec['n']}")
    k = tone_bin(rec, q, "vsig", run)
    return {"x": x, "q": q, "k": k, "n": len(x), "T": rec["T"], "deck": rec["deck"], "twin_sfdr": sfdr(q, k)[0]}


def snr_figures(run, cond, vdd, c1, temp_c):
    """int_snr: the held samples' tone over their FFT noise and numpy's integral of noise.raw (the log's vn held
    against it), the deck's source against kT/C1 at the corner's temperature."""
    tw = cached("twin", run, lambda: twin_figures(run, cond, vdd))
    x, k, n = tw["x"], tw["k"], tw["n"]
    P = np.abs(np.fft.fft(x)) ** 2
    out = {0, k, n - k} | {b for h in range(2, HARMONICS + 1) for b in ((h * k) % n, (-h * k) % n)}
    used = [b for b in range(n) if b not in out]
    noise = float(np.mean(P[used])) * (n - 3) / n ** 2
    sig = 2 * float(P[k]) / n ** 2
    pn = os.path.join(run, "noise.raw")
    wn = raw(run, "noise.raw")
    f = amp.axis(wn, "frequency", pn)
    dens = volts(wn, "onoise_spectrum", pn)
    if np.any(dens < 0):
        raise Problem(f"{pn}: a negative noise density")
    if abs(f[0] * n * tw["T"] - 1) > 1e-6:
        raise Problem(f"{pn}: the .noise sweep starts at {f[0]:.6g} Hz, not the record's bin spacing fs / N {1 / (n * tw['T']):.6g} Hz")
    vn = noise_integral(f, dens)
    vlog = log_vn(run)
    d = tw["deck"]
    if d.get("temp") is None or abs(d["temp"] - temp_c) > 1e-9:
        raise Problem(f"{d['path']} runs at .temp {d.get('temp')}, the corner's is {temp_c:g} C")
    ktc = math.sqrt(BOLTZMANN * (temp_c + 273.15) / c1)
    return {"int_snr": 10 * math.log10(sig / (noise + vn ** 2)), "fft_noise": math.sqrt(noise), "vn": vn, "vn_log": vlog,
            "na": d.get("na"), "ktc": ktc, "k": k, "n": n}


def ripple_figures(run, cond, vdd):
    rec = tran_record(run, cond, vdd)
    w, p = rec["w"], rec["path"]
    if len(samples_named(rec["deck"], "r", "voutr")) != rec["n"]:
        raise Problem(f"{rec['deck']['path']}: its rippled copy's held samples r<i> are not {rec['n']}")
    vpp = float(cond["ripple_vpp"])
    vr = volts(w, "v(vddr)", p)
    seen = float(vr.max() - vr.min())
    if abs(seen - vpp) > RIPPLE_AMP_TOL * vpp:
        raise Problem(f"{p}: the rippled supply v(vddr) swings {seen:.4g} V p-p, spec/sci/conditions.tsv ripple_vpp {vpp:g} V")
    pp = peak_to_peak(held_at(w, rec, "voutr", p) - held_at(w, rec, "vout", p))
    return {"int_ripple": 20 * math.log10(vpp / pp) if pp > 0 else math.inf, "pp": pp, "n": rec["n"]}


def stress_figures(run, rec):
    """({(device, pair): V}, {device: (d, g, s)}) over the record t0..t1, by recheck.py's flattening of the netlist
    the deck includes; a node's voltage from the raw, or from the deck's DC source on it. A node neither holds is
    refused, never guessed: sci_tran writes the inner nodes its stress lines read and the pins CLK, VIN and VOUT, not
    IBIAS (benches/sci_tran.tcl leaves every pin out of its list), so the OTA's bias diode and tail source, on IBIAS,
    cannot be read from the schematic's or amp_only's record."""
    import recheck
    d, w, t = rec["deck"], rec["w"], rec["t"]
    if "xdut" not in d:
        raise Problem(f"{d['path']} has no XDUT instance")
    nets, sub = d["xdut"]
    defs = {}
    for f in d["includes"]:
        recheck.read_subckts(f, defs)
    devs = [x[:3] for x in recheck.flatten(defs, sub, nets, "xdut") if "fet" in x[1]]
    port_of = dict(zip(nets, defs[sub][0]))

    def node(n):
        if f"v({n})" in w:
            return span_of(t, np.real(w[f"v({n})"]), rec["t0"], rec["t1"])
        if n in d["dc"]:
            return np.full(len(span_of(t, t, rec["t0"], rec["t1"])), d["dc"][n])
        raise Problem(f"{rec['path']} holds no v({n}) and the deck sets no DC source on it: cannot read the stress")

    out, terminals = {}, {}
    for path, model, nodes in devs:
        dn, gn, sn = (node(n) for n in nodes[:3])
        name = path[len("xdut."):]
        terminals[name] = tuple(n[len("xdut."):] if n.startswith("xdut.") else port_of.get(n, n) for n in nodes[:3])
        out[(name, "gs")] = float(np.max(np.abs(gn - sn)))
        out[(name, "gd")] = float(np.max(np.abs(gn - dn)))
        out[(name, "ds")] = float(np.max(np.abs(dn - sn)))
    return out, terminals


# --- The worst of several readings: each a function of its own, so that it is tested on unequal inputs ---------

def largest(got):
    """The (key, value) of the largest value of {key: value}: the stress is the most stressed device's pair."""
    if not got:
        raise Problem("no reading to take the largest of")
    top = max(got, key=got.get)
    return top, got[top]


def peak_to_peak(d):
    """Highest less lowest of a sequence (the held deviation's p-p, never negative)."""
    d = np.asarray(d, dtype=float)
    return float(np.max(d) - np.min(d))


def least_margin(f, T, what):
    """(crossing, margin, how many): over every fall of |T| through 1 (interpolated in log f), the least margin,
    180 deg plus T's phase there (unwrapped from the first point, taken into (-360, 0] as a loop's phase is):
    a loop that crosses more than once is held to its worst crossing."""
    db = 20 * np.log10(np.maximum(np.abs(T), 1e-300))
    ph = np.degrees(np.unwrap(np.angle(T)))
    down = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if db[0] <= 0 or not len(down):
        raise Problem(f"{what}: |T| does not fall through 1 between {f[0]:g} and {f[-1]:g} Hz")
    best = None
    for i in down:
        a = db[i] / (db[i] - db[i + 1])
        fc = 10 ** (math.log10(f[i]) + a * math.log10(f[i + 1] / f[i]))
        pc = float(ph[i] + a * (ph[i + 1] - ph[i]))
        pc -= 360.0 * math.ceil(pc / 360.0)
        if best is None or 180.0 + pc < best[1]:
            best = (fc, 180.0 + pc)
    return best[0], best[1], len(down)


# --- Holding the kit's figures ------------------------------------------------------------------------------

def cached(kind, run, fn):
    return amp.cached("sci-" + kind, run, fn)


def near(row, tol, a, b):
    """(ok, text) of A against B in the band TOL (abs or rel); the text says the band."""
    kind, t = tol
    if kind == "spur":
        # dB figures held on the spur over the tone, linear: 10^(-dB/20).
        d = abs(10 ** (-a / 20) - 10 ** (-b / 20))
        return d <= t, f"the spur over the tone's |diff| {d:.3g}, tol {t:g}"
    d = abs(a - b) if kind == "abs" else abs(a - b) / max(abs(b), 1e-300)
    return d <= t, f"{'|diff|' if kind == 'abs' else 'rel diff'} {d:.3g}, tol {t:g}"


def g(x):
    return f"{x:.10g}"


def check(row, kit, note, runs, ctx):
    """(ok, detail) of the kit's figure of ROW against numpy. runs: the row's run folders (its bench, then its
    route2's); ctx: view, cond (spec/sci/conditions.tsv), where (the corner: temp_c, vdd_v, lib), block (its line
    of spec/sci/blocks.tsv)."""
    try:
        return _check(row, kit, note, runs, ctx)
    except Problem as e:
        return False, str(e)


def first_route(row, kit, mine, unit, how, bench):
    ok, d = near(row, TOL[row], kit, mine)
    line = f"kit {g(kit)} {unit}, numpy {g(mine)} {unit} ({how}; {d})"
    if not ok:
        line += f": the kit's figure does not agree with numpy's reading of {bench}"
    return ok, line


def second_route(row, kit, first, mine, unit, how, bench, floor=None):
    """The second simulation's reading MINE held against the kit's figure and numpy's first reading FIRST."""
    if floor is not None and min(kit, first, mine) >= floor:
        return True, (f"; second simulation ({bench}) {g(mine)} {unit} ({how}; all past the solver's floor "
                      f"{floor:g} {unit}: not held)")
    ok2, d2 = near(row, ROUTE2_TOL[row], kit, mine)
    ok3, d3 = near(row, ROUTE2_TOL[row], first, mine)
    line = (f"; second simulation ({bench}) {g(mine)} {unit} ({how}; against the kit's: {d2}; against numpy's first "
            f"reading: {d3})")
    if not ok2:
        line += f": the kit's figure does not agree with the second simulation ({bench})"
    elif not ok3:
        line += f": numpy's first reading does not agree with the second simulation ({bench})"
    return ok2 and ok3, line


def _check(row, kit, note, runs, ctx):
    view, cond, where, blk = ctx["view"], ctx["cond"], ctx["where"], ctx["block"]
    vdd = where["vdd_v"]
    for run in runs:
        cached("corner", run, lambda: amp.check_corner(run, where))
    r0 = runs[0]
    bench = os.path.basename(r0)
    if row in MAGNITUDES and kit < 0:
        raise Problem(f"kit {g(kit)}: a negative figure of a magnitude (the sign is wrong)")
    need2 = {"gain_err": "sci_dc", "int_offset": "sci_dc", "int_sfdr": "sci_snr", "int_idd": "sci_step",
             "phi2_gain": "sci_cl", "phi2_pm": "sci_cl"}
    if row in need2 and len(runs) < 2:
        raise Problem(f"kit {g(kit)}: no second simulation ({need2[row]}) to read")
    r1 = runs[1] if len(runs) > 1 else None
    if row in ("gain_err", "int_offset"):
        tr = cached("tran", r0, lambda: tran_figures(r0, cond, vdd))
        dc = cached("dc", r1, lambda: dc_figures(r1, cond, vdd))
        unit = "%" if row == "gain_err" else "V"
        ok, line = first_route(row, kit, tr[row], unit, f"slope {tr['slope']:.7f}, held output {tr['intercept']:.7f} V at VCM, "
                               f"{tr['n']} held samples", bench)
        ok2, line2 = second_route(row, kit, tr[row], dc[row], unit, f"staircase of {dc['n']} levels, slope {dc['slope']:.7f}, "
                                  f"{dc['intercept']:.7f} V at VCM", os.path.basename(r1))
        return ok and ok2, line + line2
    if row == "int_sfdr":
        tr = cached("tran", r0, lambda: tran_figures(r0, cond, vdd))
        sn = cached("twin", r1, lambda: twin_figures(r1, cond, vdd))
        how = f"FFT of {tr['n']} held samples, tone at bin {tr['k']}, largest spur at bin {tr['spur']}"
        ok, line = first_route(row, kit, tr[row], "dB", how, bench)
        ok2, line2 = second_route(row, kit, tr[row], sn["twin_sfdr"], "dB", f"the noiseless twin's {sn['n']} held samples, "
                                  f"tone at bin {sn['k']}", os.path.basename(r1), SFDR_FLOOR)
        return ok and ok2, line + line2
    if row == "int_idd":
        tr = cached("tran", r0, lambda: tran_figures(r0, cond, vdd))
        st = cached("step", r1, lambda: step_figures(r1, cond, vdd))
        ok, line = first_route(row, kit, tr[row], "A", f"-i(vdd) over {tr['n']} whole periods "
                               f"{tr['rec']['t0']:.6g}..{tr['rec']['t1']:.6g} s", bench)
        if kit <= 0 or tr[row] <= 0:
            ok, line = False, line + ": a supply current not drawn from VDD (the sign is wrong)"
        ok2, line2 = second_route(row, kit, tr[row], st[row], "A", f"-i(vdd) over {st['ti'][0]:.6g}..{st['ti'][1]:.6g} s",
                                  os.path.basename(r1))
        line += line2
        if view == "ideal":
            ib = float(cond["ibias"])
            ok3 = abs(tr[row] / ib - 1) <= IDEAL_IDD_TOL
            line += f"; the ideal draws the bench's ibias {ib:g} A alone (rel diff {abs(tr[row] / ib - 1):.3g}, tol {IDEAL_IDD_TOL:g})"
            if not ok3:
                line += ": the ideal reference draws more than the bench's bias current"
            ok2 = ok2 and ok3
        return ok and ok2, line
    if row == "settle":
        st = cached("step", r0, lambda: step_figures(r0, cond, vdd))
        how = (f"y0 {st['y0']:.7f} V, ya {st['ya']:.7f} V, settled {st['ys']:.7f} V ({st['how']})")
        ok, line = first_route(row, kit, st[row], "%", how, bench)
        return ok, line
    if row in ("phi2_gain", "phi2_pm"):
        lp = cached("loop", r0, lambda: loop_figures(r0))
        cl = cached("cl", r1, lambda: cl_figures(r1))
        unit = "dB" if row == "phi2_gain" else "deg"
        if row == "phi2_gain":
            ok, line = first_route(row, kit, lp[row], unit, f"|v(tv_oa) / v(tv_s)| at the first point {lp['f0']:g} Hz", bench)
            ok2, d2 = near(row, ROUTE2_TOL[row], kit, lp["t_over_beta"])
            ok3, d3 = near(row, ROUTE2_TOL[row], lp[row], lp["t_over_beta"])
            line += (f"; the loop bench's T over its feedback factor v(tv_s) / v(tv_na) at the first point "
                     f"{g(lp['t_over_beta'])} dB (against the kit's: {d2}; against numpy's first reading: {d3})")
            if not ok2:
                line += ": the kit's figure does not agree with the loop's T over its feedback factor"
            elif not ok3:
                line += ": the OTA's gain does not agree with the loop's T over its feedback factor"
            first = (f"1 / Re(1/H - 1) {cl['first']:.4g} dB" if cl["first"] is not None else
                     f"Re(1/H) {(1 / cl['Hf0']).real:.6f}, under 1: no gain")
            line += (f"; {os.path.basename(r1)}'s closed loop at its first point: {first}, not held (VCM drives the "
                     f"OTA's INP and C1 together, so 1 - H there carries the OTA's common-mode path and the summing "
                     f"node's leakage against RDC besides 1/A)")
            return ok and ok2 and ok3, line
        ok, line = first_route(row, kit, lp[row], unit, f"T from both injections, crossing at {lp['fc']:.4g} Hz"
                               + (f", the least of {lp['n']} crossings" if lp["n"] > 1 else ""), bench)
        ok2, line2 = second_route(row, kit, lp[row], cl[row], unit, f"T = H / (H0 - H), H0 {cl['H0']:.6f} the plateau at "
                                  f"{cl['fp']:.3g} Hz, crossing at {cl['fc']:.4g} Hz" + (f", the least of {cl['n']} crossings"
                                  if cl["n"] > 1 else ""), os.path.basename(r1))
        return ok and ok2, line + line2
    if row == "int_snr":
        sn = cached("snr", r0, lambda: snr_figures(r0, cond, vdd, float(blk["ideal_c1"]), where["temp_c"]))
        how = (f"tone over FFT noise {sn['fft_noise']:.4g} V rms of {sn['n']} held samples and .noise {sn['vn']:.6g} V rms, "
               f"numpy's integral of noise.raw")
        ok, line = first_route(row, kit, sn[row], "dB", how, bench)
        r = sn["vn"] / sn["vn_log"]
        line += f"; the log's vn {sn['vn_log']:.7g} V rms, numpy's integral over it {r:.6f} (tol {VN_TOL:g})"
        if abs(r - 1) > VN_TOL:
            ok, line = False, line + ": the .noise total disagrees with numpy's integral of the spectrum"
        na = sn["na"]
        line += f"; the source {na if na is not None else 'none'} V rms against kT/C1 {sn['ktc']:.6g} V rms (tol {NA_TOL:g})"
        if na is None or abs(na / sn["ktc"] - 1) > NA_TOL:
            ok, line = False, line + ": the sampling path's source is not sized to kT/C1"
        return ok, line
    if row == "int_ripple":
        rp = cached("ripple", r0, lambda: ripple_figures(r0, cond, vdd))
        vpp = float(cond["ripple_vpp"])
        pk = vpp / 10 ** (kit / 20)
        ok, d = near(row, TOL[row], pk, rp["pp"])
        line = (f"kit {g(kit)} dB ({pk:.6g} V p-p), numpy {g(rp[row])} dB (held deviation {g(rp['pp'])} V p-p over "
                f"{rp['n']} held samples; the p-p's {d} V)")
        if not ok:
            line += f": the kit's figure does not agree with numpy's reading of {bench}"
        return ok, line
    if row == "int_stress":
        tr = cached("tran", r0, lambda: tran_figures(r0, cond, vdd))
        got, terminals = cached("stress", r0, lambda: stress_figures(r0, tr["rec"]))
        if not got:
            ok = abs(kit) < STRESS_FLOOR
            return ok, f"kit {g(kit)} V ({note}), numpy: no MOS device in the netlist" + ("" if ok else ": the stress must be 0")
        top, best = largest(got)
        ok, line = first_route(row, kit, best, "V", f"{top[0]} |V{top[1]}| of {len(terminals)} MOS devices", bench)
        line = line.replace(f"kit {g(kit)} V", f"kit {g(kit)} V ({note})", 1)
        m = re.match(r"^(\S+) (\|V(gs|gd|ds)\||V(gs|gd|ds))(?: \(d (\S+), g (\S+), s (\S+)\))?$", note)
        named = (m.group(1).lower(), m.group(3) or m.group(4)) if m else None
        said = tuple(x.lower() for x in m.group(5, 6, 7)) if m and m.group(5) else None
        if named is None:
            return False, line + ": the kit's note names no device and pair as `dev Vxy`"
        if named not in got:
            return False, line + f": the kit names {note}, not a device of the netlist"
        if got[named] < best * (1 - TOL[row][1]):
            return False, line + f": the kit names {note}, which numpy reads at {got[named]:.6g} V, not the largest"
        if said is not None and said != terminals[named[0]]:
            return False, line + (f": the kit puts {named[0]} on d {said[0]}, g {said[1]}, s {said[2]}; numpy's flattening "
                                  f"on d {terminals[named[0]][0]}, g {terminals[named[0]][1]}, s {terminals[named[0]][2]}")
        return ok, line
    return False, f"no route for row {row}"

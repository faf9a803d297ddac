"""amp: numpy's second reading of the amplifier family (spec/families.tsv, family `amp`; its rows in
spec/amp/rows.tsv), called by recheck.py for every figure of a block of that family.

It reads only each run's deck.cir, its raw files (its own reader: complex .ac, real .op, .dc, .noise and
transient plots) and spec/; never the kit's meta.tsv or its code. For each row:
  gain, ugf, pm      Middlebrook's loop gain recomputed from loopgain's out.raw (T from both injections), and
                     again the open loop from openloop's out.raw (A = -v(outo)/v(inno)): the first point, the
                     0 dB crossing interpolated in log f, 180 deg plus the unwrapped phase there.
  swing_lo, swing_hi the DC slope of OUT over INN between each level's copy and its twin (openloop's op.raw),
                     each edge where that gain falls 6 dB under its value at Vcm, walking out from Vcm.
  slew_rise/fall     the input's steps found on v(inp), the output's settled levels before and after each, its
                     20% and 80% crossings (slew's out.raw).
  offset, isupply    the row's own figure (the dc bench's .op) held against the slew record's settled first
                     level (|OUT - INP|, and the supply's time-weighted mean current over its second half).
  noise              the input-referred spectrum at noise_f (log-log), and the output noise above noise_f over
                     the closed loop's noise bandwidth there (noise.raw with the same deck's ac.raw).
  psrr               the central slope of OUT over the .dc sweep of VDD (dc.raw).
  vterm              each MOS device's largest |Vgs|, |Vgd|, |Vds| over the slew record, from the nodes the
                     slew bench writes, by recheck.py's own flattening of the netlist the deck includes.
Every row but offset and isupply has a second simulation too (spec/amp/rows.tsv route2), a deck of its own that must
give the same figure, read from its own raw files and held against the kit's figure and numpy's first reading
(ROUTE2_TOL):
  gain, ugf, pm      openloop's second .ac (above).
  swing_lo, swing_hi olsweep's .dc sweep of the open loop (closed at DC only, OUT walked over 0.1 V .. VDD - 0.1 V
                     in one sweep): the gain -dOUT/dINN between neighbouring points, each edge 6 dB under Vcm's.
  slew_rise/fall     follower's transient on a finer time axis, from its own operating point at step_lo.
  vterm              the same follower record, every device's terminals.
  noise              olsweep's .noise of the open loop, input-referred from its INN source, at noise_f.
  psrr               follower's .tf from VDD at Vcm (op.raw says the operating point's INP).
  offset, isupply    the slew record (above).
Every run's deck must run at the figure's corner (spec/amp/corners.tsv: temperature, supply, model sections),
and the slew record must settle at the end of each input level it reads (a follower that rings or oscillates
gives no slew, offset or supply figure). The ideal reference is held, beside the kit, to what benches/amp_ideal.spice is: gain 20 log10(ideal_gain),
ugf ideal_ugf, pm 90 deg, the swing at the ends of the levels, no supply path (psrr past the floor), no
noise, no device, and the bench's bias current alone drawn from VDD.
"""
import math, os, re
import numpy as np
import library


class Problem(Exception):
    """A run that cannot be read honestly: the reason is the DISAGREE line (recheck.py's Problem too)."""


ROWS = ("gain", "ugf", "pm", "swing_lo", "swing_hi", "slew_rise", "slew_fall", "noise", "offset", "psrr",
        "isupply", "vterm")

# How far the kit's figure may sit from numpy's reading of the same runs. Measured on ota sch at tt, ss, ff, sf
# and fs and on its ideal, three netlists: the block (cells/ota.spice: pm 68.5..69.3 deg), and, on the earlier
# benches (loopgain with two copies, openloop without the replica load), a draft of it (its nulling pfet, gate on
# VSS, is off, so the follower oscillates: pm -13 deg) and a stable copy of the draft (the nulling device an nfet
# that conducts: pm 94..105 deg). Each tolerance still catches a factor of 2 (6.02 dB) with room.
TOL = {
    # gain: the same .ac points, numpy's T against ngspice's meas of db(T) at the first point: within 4.6e-6 dB
    # on sch, 4.1e-5 dB on the ideal (the log's 7 digits of 120 dB). A factor 2 in linear terms is 6.02 dB.
    "gain": ("abs", 0.05),
    # ugf: numpy interpolates |T| in log f, ngspice's meas linearly in f, between points 6% apart (40 a
    # decade): within 4.1e-4 relative (7.1e-5 on the ideal).
    "ugf": ("rel", 0.01),
    # pm: the phase at that crossing, the same two interpolations: within 5.4e-5 deg. A factor 2 of a 60 deg
    # margin is 30 deg; the largest of the corners' pm sits 0.40 deg above tt's on the block (0.29 on the draft,
    # 0.83 on the stable copy), which 0.1 deg tells apart.
    "pm": ("abs", 0.1),
    # swing: the kit's .ac gain at 10 Hz at each level against numpy's DC slope over the level's twin 10 mV
    # above it, both edges interpolated between levels 50 mV apart: within 0.0018 V on sch; on the ideal
    # 0.005 V (numpy puts each level at the middle of the copy and its twin, the kit at the copy). A factor 2
    # of the ideal's 0.1 V edge is 0.1 V; lo for hi is over 1 V.
    "swing_lo": ("abs", 0.02), "swing_hi": ("abs", 0.02),
    # slew: the kit's levels one instant 10 ns before the next step, numpy's the mean of the level's last
    # tenth, the crossings interpolated on the same points: within 4.7e-5 relative (4.5e-5 on sch). Rise and
    # fall differ by 66..81% on the block, 11..41% on the stable copy (the ideal's are equal: one pole).
    "slew_rise": ("rel", 0.01), "slew_fall": ("rel", 0.01),
    # noise: the same .noise, the kit's run at noise_f alone against numpy's log-log interpolation of the
    # sweep (noise_f on its grid): within 2.4e-7 relative.
    "noise": ("rel", 0.01),
    # offset: the dc bench's .op against the slew record's settled first level: within 2.9e-7 relative (the
    # draft's record never settles: no figure).
    "offset": ("rel", 0.05),
    # psrr: .ac at 1 Hz against the slope of a line through the .dc sweep (VDD +-10 mV, 5 mV steps): within
    # 0.28 dB (ota sch tt at 91 dB, where the solver's 40 nV on each point is 2% of OUT's move over the
    # sweep), 0.03 dB elsewhere. A factor 2 of the slope is 6.02 dB.
    "psrr": ("abs", 1.0),
    # isupply: the .op against the transient's time-weighted mean: within 1.2e-7 relative.
    "isupply": ("rel", 0.01),
    # vterm: the kit's meas of the same node differences on the same points: within 3.4e-7 relative.
    "vterm": ("rel", 0.01),
}
# The second routes against numpy's first reading.
ROUTE2_TOL = {
    # The open loop (its low-pass closes it at DC only) against numpy's loop gain and against the kit's: on the
    # block gain within 1.8e-7 and 3.9e-6 dB, ugf within 5.3e-4 and 9.4e-4 relative, pm within 0.014 deg; on
    # the earlier openloop bench (OUT without the replica of INN's load) ugf within 0.0114 and pm within 0.28 deg.
    "gain": ("abs", 0.1),
    "ugf": ("rel", 0.05),
    "pm": ("abs", 1.0),
    # noise_band (the noise row, within its own run): the output noise from noise_f up over the closed loop's noise
    # bandwidth there (onoise over |H|^2 of the deck's own .ac), against the same band of the input-referred spectrum
    # weighted by |H|^2: within 2e-16 (ngspice refers the noise through the gain its .ac reads). Against the density at noise_f it is not held:
    # it reads 0.68..0.69 x that density on the draft (flicker still falling at 1 MHz), 0.83..1.00 x on the
    # stable copy, 1.64..1.66 x on the block (its input-referred density rises past 1 MHz): no window holds
    # all three and still catches a factor of 2.
    "noise_band": ("rel", 0.01),
    # The second simulations of the rows the openloop, slew, noise and dc benches measure (spec/amp/rows.tsv route2:
    # olsweep, follower), each held against the kit's figure and against numpy's first reading. Measured on ota sch at
    # tt, ss, ff, sf, fs, at the row's worst point of the grid (spec/amp/corners.tsv) and on the ideal:
    # swing: olsweep's .dc sweep in 10 mV steps against the kit's .ac gain at levels 50 mV apart (its edges
    # interpolated in dB between them): within 3.41..3.63 mV (lo) and 5.28..5.90 mV (hi) at the five fet corners,
    # 2.72 mV (lo) and 1.14 mV (hi) at their worst points, 3e-7 V on the ideal (both read the range's end); against
    # numpy's DC slope within 5.44 mV (5.0 mV on the ideal, whose slope numpy places between a level and its twin).
    # 12 mV is twice the largest; a factor of 2 of the ideal's 0.1 V edge is 0.1 V, lo for hi over 1 V, the best
    # corner's swing_lo for the worst's 48 mV, swing_hi's 195 mV.
    "swing_lo": ("abs", 0.012), "swing_hi": ("abs", 0.012),
    # slew: the follower's transient at 0.25 ns steps from its own operating point at step_lo, against the slew
    # bench's at 1 ns from Vcm: within 2.0e-4..3.0e-4 relative (rise) and 1.9e-5..9.9e-5 (fall) at the fet corners,
    # 1.9e-4 and 7.0e-5 at the worst points, 2.2e-4 on the ideal (its one pole's exponential on the finer axis);
    # against numpy's first reading within 2.9e-4. Rise and fall differ by 60% on the block; the best corner's rate
    # sits 23% (rise) and 17% (fall) above the worst point's.
    "slew_rise": ("rel", 0.005), "slew_fall": ("rel", 0.005),
    # noise: the open loop's input-referred .noise (INN driven, OUT loaded by cload alone) against the follower's
    # (onoise over the closed loop's gain from INP): within 3.5e-5..9.0e-5 relative at the fet corners, 1.07e-4 at
    # the worst point; the ideal reads 0 in both (under NOISE_FLOOR). The worst point reads 33% over the best corner.
    "noise": ("rel", 0.005),
    # psrr: the follower's .tf from VDD at Vcm against the dc bench's .ac at 1 Hz: within 8.6e-5..2.4e-4 dB at the
    # fet corners, 1e-6 dB at the worst point (70.0 dB); against numpy's line through the .dc sweep within 0.063 dB
    # (sf_m40C_1v62; the solver's noise on each point of the sweep). The ideal's .tf reads 0 (past PSRR_FLOOR with the
    # others). A factor of 2 of the slope is 6.02 dB, its sign (a gain for a rejection) about 200 dB, the best corner
    # for the worst point 31 dB.
    "psrr": ("abs", 0.3),
    # vterm: the largest terminal voltage over the follower's record against the slew bench's (the same device,
    # XMP7's Vds, at every corner): within 1.9e-5..6.9e-5 relative at the fet corners, 6.1e-6 at the worst point;
    # the ideal has no device (0 in both). The worst point reads 25% over the least stressed corner.
    "vterm": ("rel", 0.005),
    # In the long form (FORM=long: the kit's levels 25 mV apart and slew steps of 0.2 ns, the second simulations'
    # 5 mV and 0.1 ns) each agrees closer: swing within 0.97 mV, slew within 6.6e-5, vterm within 3.0e-6 (noise and
    # psrr as in the short form).
}

# The ideal reference against its own design (benches/amp_ideal.spice): gain 20 log10(ideal_gain) within 0.0193
# dB (its pole at ideal_ugf / ideal_gain, 15 Hz, is 0.019 dB down at the first point, 1 Hz), ugf within 5e-13,
# pm within 5.7e-5 deg, its supply current ibias exactly.
IDEAL_TOL = {"gain": ("abs", 0.1), "ugf": ("rel", 0.01), "pm": ("abs", 0.5), "isupply": ("rel", 0.01)}
NOISE_FLOOR = 1e-15    # V/rtHz: the ideal's devices are noiseless (noisy=0): both routes under it read no noise
PSRR_FLOOR = 200.0     # dB: the ideal has no path from VDD to OUT; the kit floors |v(out)| at 1e-15 V (300 dB),
                       # numpy's line through the sweep reads 1.3e-16 V/V (318 dB, rounding). Both past this
                       # floor agree, flagged; one alone is held to the tolerance.
OFFSET_FLOOR = 1e-5    # V: under this both read no offset (the ideal's is Vcm / ideal_gain, 0.9 uV)
VTERM_FLOOR = 1e-12    # V: the ideal reference has no device; its vterm is 0
IDEAL_TEMP_C = 27.0    # the ideal reference runs at 27 C (the kit's `nom`)
SETTLE_TAIL = 0.10     # the last tenth of an input level is where numpy reads the output as settled
SETTLE_PP = 0.01       # of the step: the output's peak-to-peak over that tenth; more is a follower that rings
                       # or oscillates, whose slew and settled figures read nothing (measured: under 1e-7 V on
                       # the block and the stable copy at every level, 0.17..0.26 V on the draft)
LEVEL_TOL = 1e-3       # V: the input's levels read from v(inp) against spec/amp/conditions.tsv
IDEAL_PM = 90.0        # deg: one pole
SWING_DROP = 6.0       # dB under the gain at Vcm (spec/amp/rows.tsv swing_lo)
SWING_SPAN_TOL = 0.02  # V: the olsweep bench's OUT must reach within this of 0.1 V and VDD - 0.1 V (its sweep's ends
                       # sit at OUT = shift + INN, INN within the offset of Vcm)


# --- Raw files -------------------------------------------------------------------------------------------

def read_raw(path):
    """One plot of an ngspice binary raw file: {vector (lower case): array}, complex for a complex plot.
    The data must be exactly the announced points, every value finite."""
    if not os.path.isfile(path):
        raise Problem(f"no raw file {path}")
    data = open(path, "rb").read()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise Problem(f"{path} is not a binary ngspice raw file (no `Binary:` line)")
    head = data[:at].decode(errors="replace").splitlines()
    try:
        nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
        flags = next(l for l in head if l.startswith("Flags")).split(":")[1].split()
        v0 = head.index("Variables:")
        names = [head[v0 + 1 + i].split()[1].lower() for i in range(nvar)]
    except (StopIteration, ValueError, IndexError) as e:
        raise Problem(f"{path}: unreadable raw header ({e})")
    cplx = "complex" in flags
    width = 16 if cplx else 8
    body = len(data) - at - len(b"Binary:\n")
    if body != width * nvar * npts:
        raise Problem(f"{path}: {body} bytes of data, its header announces {npts} points of {nvar} "
                      f"{'complex' if cplx else 'real'} vectors ({width * nvar * npts} bytes)")
    arr = np.frombuffer(data[at + 8:], dtype="<f8").reshape(npts, nvar, 2 if cplx else 1)
    if not np.all(np.isfinite(arr)):
        raise Problem(f"{path}: {int(np.sum(~np.isfinite(arr)))} values are not finite numbers (garbled)")
    arr = arr[..., 0] + 1j * arr[..., 1] if cplx else arr[..., 0]
    return {n: arr[:, i] for i, n in enumerate(names)}


def vec(w, name, path):
    if name not in w:
        raise Problem(f"{path} holds no vector {name} ({', '.join(sorted(w))})")
    return w[name]


def axis(w, name, path, strict=True):
    """The plot's scale (frequency, time, the sweep), real and increasing."""
    x = np.real(vec(w, name, path))
    d = np.diff(x)
    if len(x) < 2 or (np.any(d <= 0) if strict else np.any(d < 0)):
        raise Problem(f"{path}: its {name} does not increase from point to point")
    return x


# --- The deck --------------------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def num(s):
    """A SPICE number: 4.75e-6, 0.2n, 1meg (units after the scale letter are ignored, as SPICE does); recheck.py's
    spice_num too."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", s.strip().lower())
    if not m:
        raise ValueError(f"`{s}` is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_facts(run):
    """What numpy needs from a deck: .temp, the model library's sections, the supply's DC value."""
    path = os.path.join(run, "deck.cir")
    if not os.path.isfile(path):
        raise Problem(f"no deck {path}")
    out = {"path": path, "libs": []}
    for line in open(path, errors="replace"):
        l = line.strip()
        m = re.match(r"(?i)^\.temp\s+(\S+)$", l)
        if m:
            out["temp"] = num(m.group(1))
        m = re.match(r"(?i)^\.lib\s+(\S+)\s+(\S+)$", l)
        if m:
            out["libs"].append(m.group(2).lower())
            out.setdefault("libfiles", []).append((m.group(1).strip('"\''), m.group(2)))
        m = re.match(r"(?i)^vdd\s+vdd\s+0\s+(?:dc\s+)?(\S+)", l)
        if m:
            out["vdd"] = num(m.group(1))
    return out


def check_corner(run, where):
    """The deck runs at the figure's corner: its temperature, supply and model sections (spec/amp/corners.tsv;
    the ideal at 27 C and the family's vdd, with no model library)."""
    d = deck_facts(run)
    if d.get("temp") is None or abs(d["temp"] - where["temp_c"]) > 1e-9:
        raise Problem(f"{d['path']} runs at .temp {d.get('temp')}, the corner's temperature is {where['temp_c']:g} C")
    if d.get("vdd") is None or abs(d["vdd"] - where["vdd_v"]) > 1e-9:
        raise Problem(f"{d['path']}: VDD at {d.get('vdd')} V, the corner's supply is {where['vdd_v']:g} V")
    want = [s.lower() for s in where["lib"].split("/")] if where["lib"] else []
    if len(want) != 2:
        # The library itself: the PDK's sky130.lib.spice, or a mirror's that holds to it (checker/library.py).
        for path, sec in d.get("libfiles", []):
            try:
                library.check_lib(path, sec)
            except library.LibraryProblem as e:
                raise Problem(f"{d['path']}: {e}")
    if len(want) == 2:
        # FET/RC: a library the kit composed; numpy reads it and the model library's own sections itself.
        return check_composed(d, want[0], want[1])
    if sorted(want) != sorted(d["libs"]):
        raise Problem(f"{d['path']} loads the sections {' '.join(d['libs']) or 'none'} of the model library, "
                      f"the corner's are {' '.join(want) or 'none'}")


def lib_section(path, section):
    """The lines of SECTION of a SPICE library file (between `.lib SECTION` and `.endl`), stripped; [] when absent."""
    out, inside = [], False
    for line in open(path, errors="replace"):
        l = line.strip()
        m = re.match(r"(?i)^\.lib\s+(\S+)$", l)
        if m:
            inside = m.group(1).lower() == section.lower()
            continue
        if re.match(r"(?i)^\.endl\b", l):
            inside = False
            continue
        if inside and l:
            out.append(l)
    return out


def includes(lines, libdir):
    """The files a section's lines include, as absolute paths (relative ones from the library's folder)."""
    out = []
    for l in lines:
        m = re.match(r"(?i)^\.include\s+(\S+)$", l)
        if m:
            f = m.group(1).strip('"\'')
            out.append(os.path.normpath(f if os.path.isabs(f) else os.path.join(libdir, f)))
    return out


def check_composed(d, fet, rc):
    """A FET/RC corner: the deck loads one section of one file, which must include exactly what the model library's
    section RC includes, with its fet files (parameters_fet_*, the legacy corners/ models) those of section FET."""
    if len(d.get("libfiles", [])) != 1:
        raise Problem(f"{d['path']} loads {len(d.get('libfiles', []))} libraries, not the one composed for {fet}/{rc}")
    path, section = d["libfiles"][0]
    if not os.path.isfile(path):
        raise Problem(f"{d['path']} loads {path}, which is not there")
    pdk = library.pdk_combined()
    models = os.path.join(pdk, "sky130.lib.spice")
    fetlike = lambda f: f.startswith("continuous/parameters_fet_") or f.startswith("corners/")
    # Each include by its path within its own combined/ folder: the PDK's, or a mirror of it (checker/library.py),
    # which must hold to the PDK's (its models_fet.spice the PDK's text with whole fet blocks left out).
    fet_inc = [f for f in map(library.rel, includes(lib_section(models, fet), pdk)) if fetlike(f)]
    rc_inc = [library.rel(f) for f in includes(lib_section(models, rc), pdk)]
    if not fet_inc or not rc_inc:
        raise Problem(f"{models} has no section {fet if not fet_inc else rc}")
    want = sorted([f for f in rc_inc if not fetlike(f)] + fet_inc)
    inc = includes(lib_section(path, section), os.path.dirname(path))
    folders = set()
    for f in inc:
        try:
            folders.add(library.check(f)[0])
        except library.LibraryProblem as e:
            raise Problem(f"{d['path']}: its library {path} includes {f}: {e}")
    if len(folders) > 1:
        raise Problem(f"{d['path']}: its library {path} includes files of {len(folders)} model folders: {', '.join(sorted(folders))}")
    got = sorted(library.rel(f) for f in inc)
    if got != want:
        raise Problem(f"{d['path']}: its library {path} section {section} includes {len(got)} files, not section {rc}'s "
                      f"with section {fet}'s fets ({len(want)}): " + ", ".join(os.path.basename(f) for f in sorted(set(got) ^ set(want))))


# --- Loop gain and open loop -----------------------------------------------------------------------------

def loop_figures(f, T, what):
    """gain (dB at the first point), ugf (the first fall of |T| through 1, interpolated in log f) and pm
    (180 deg plus the unwrapped phase, interpolated there too)."""
    db = 20 * np.log10(np.maximum(np.abs(T), 1e-300))
    ph = np.degrees(np.unwrap(np.angle(T)))
    if db[0] <= 0:
        raise Problem(f"{what}: |T| is {db[0]:.3g} dB at the first point {f[0]:g} Hz: no loop gain to read")
    down = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if not len(down):
        raise Problem(f"{what}: |T| never falls through 0 dB up to {f[-1]:g} Hz")
    i = down[0]
    a = db[i] / (db[i] - db[i + 1])
    lf = math.log10(f[i]) + a * (math.log10(f[i + 1]) - math.log10(f[i]))
    return {"gain": float(db[0]), "ugf": 10 ** lf, "pm": 180.0 + float(ph[i] + a * (ph[i + 1] - ph[i])), "f0": float(f[0])}


def loopgain_figures(run):
    p = os.path.join(run, "out.raw")
    w = read_raw(p)
    f = axis(w, "frequency", p)
    if "v(tv_oa)" in w or "tv_oa" in w:
        # One copy, two .ac runs (benches/loopgain.cir): the voltage injection's v(oa), v(na) saved as tv_oa,
        # tv_na; the current injection's VZ (from na to oa) carries OUT's side's current as -i(vz), the 0 V
        # ammeter VX the current from na into INN as i(vx).
        tv = -w.get("v(tv_oa)", w.get("tv_oa")) / vec(w, "v(tv_na)" if "v(tv_oa)" in w else "tv_na", p)
        iy, ix = -vec(w, "i(vz)", p), vec(w, "i(vx)", p)
    else:
        # Two copies in one .ac: VZA's voltage injection, VYB and VXB the ammeters of IZB's current injection.
        tv = -vec(w, "v(oa)", p) / vec(w, "v(na)", p)
        iy, ix = vec(w, "i(vyb)", p), vec(w, "i(vxb)", p)
    # Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), Ti = -iy / ix, written so that ix = 0 gives T = Tv.
    T = (-tv * iy - ix) / ((tv + 2) * ix - iy)
    return loop_figures(f, T, f"{p} (loop gain)")


def openloop_ac(run):
    p = os.path.join(run, "out.raw")
    w = read_raw(p)
    f = axis(w, "frequency", p)
    A = -vec(w, "v(outo)", p) / vec(w, "v(inno)", p)
    return loop_figures(f, A, f"{p} (open loop)")


def swing_curve(run):
    """{level: gain dB} from op.raw: each level's copy and its twin, the gain their DC slope."""
    p = os.path.join(run, "op.raw")
    w = read_raw(p)
    ks = sorted(int(m.group(1)) for m in (re.fullmatch(r"v\(outl(\d+)\)", n) for n in w) if m)
    if len(ks) < 3:
        raise Problem(f"{p} holds {len(ks)} level copies v(outl<k>): too few for a curve")
    pts = []
    for k in ks:
        ol, il, ot, it = (float(np.real(vec(w, f"v({n}{k})", p))[0]) for n in ("outl", "innl", "outt", "innt"))
        if ot == ol:
            raise Problem(f"{p}: level {k}'s copy and its twin sit at the same output {ol:.6g} V")
        g = -(ot - ol) / (it - il) if it != il else math.inf
        pts.append((0.5 * (ol + ot), 20 * math.log10(g) if g > 0 else -400.0))
    return sorted(pts)


def swing_edges(curve, vcm, drop=SWING_DROP):
    """(lo, hi, gain at Vcm, fell_lo, fell_hi): where the gain falls DROP dB under its value at Vcm, walking out
    from Vcm, linear in level between the last level within and the first past it; the curve's end if never."""
    g0 = None
    for (x0, y0), (x1, y1) in zip(curve[:-1], curve[1:]):
        if x0 <= vcm <= x1:
            g0 = y0 if x1 == x0 else y0 + (y1 - y0) * (vcm - x0) / (x1 - x0)
            break
    if g0 is None:
        raise Problem(f"the levels {curve[0][0]:.4g}..{curve[-1][0]:.4g} V do not span Vcm {vcm:g} V")
    th = g0 - drop
    out = []
    for side in (-1, 1):
        pts = [p for p in curve if (p[0] <= vcm if side < 0 else p[0] >= vcm)]
        if side < 0:
            pts = pts[::-1]
        edge, fell, prev = pts[-1][0], False, (vcm, g0)
        for p in pts:
            if p[1] < th:
                (xa, ya), (xb, yb) = prev, p
                edge, fell = xa + (xb - xa) * (ya - th) / (ya - yb), True
                break
            prev = p
        out += [edge, fell]
    return out[0], out[2], g0, out[1], out[3]


# --- Slew record -----------------------------------------------------------------------------------------

def mean_over(t, y, a, b):
    """Time-weighted mean of y over [a, b], trapezoidal on the simulator's own points."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def span(t, y, a, b):
    inner = (t > a) & (t < b)
    return np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))


def input_levels(t, vin):
    """The input's flat levels and the steps between them, read from v(inp): [(start, end, volts)] of each
    level (end = where the next step starts, or the record's end)."""
    moving = np.abs(np.diff(vin)) > 1e-9
    levels, i, n = [], 0, len(vin)
    while i < n - 1:
        j = i
        while j < n - 1 and not moving[j]:
            j += 1
        if j > i:
            levels.append((t[i], t[j], float(vin[i])))
        while j < n - 1 and moving[j]:
            j += 1
        i = j
    return levels


def settled(t, v, lev, step, what, bench="slew"):
    """The output's mean over the last tenth of an input level; its peak-to-peak there must be settled."""
    a, b = lev[1] - SETTLE_TAIL * (lev[1] - lev[0]), lev[1]
    s = span(t, v, a, b)
    pp = float(s.max() - s.min())
    if pp > SETTLE_PP * abs(step):
        raise Problem(f"{bench}'s v(out) is not settled at the end of the {what} level ({lev[2]:.4g} V, {lev[0]:.4g}..{lev[1]:.4g} s): "
                      f"{pp:.3g} V p-p over its last tenth, over {SETTLE_PP:g} of the {abs(step):.3g} V step "
                      f"(the follower rings or oscillates)")
    return mean_over(t, v, a, b)


def first_crossing(t, v, level, rising, after):
    s = v - level
    idx = np.nonzero(((s[:-1] < 0) & (s[1:] >= 0)) if rising else ((s[:-1] >= 0) & (s[1:] < 0)))[0]
    idx = idx[t[idx + 1] > after]
    if not len(idx):
        return None
    i = idx[0]
    return float(t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))


def slew_figures(run, cond):
    """slew_rise, slew_fall, offset and isupply from slew's out.raw, the steps found on v(inp)."""
    p = os.path.join(run, "out.raw")
    w = cached("slewraw", run, lambda: read_raw(p))
    t = axis(w, "time", p)
    vin, vout, idd = vec(w, "v(inp)", p), vec(w, "v(out)", p), vec(w, "i(vdd)", p)
    lv = input_levels(t, vin)
    if len(lv) < 4:
        raise Problem(f"{p}: v(inp) holds {len(lv)} flat levels, not the first level and three steps")
    vcm, lo, hi = float(cond["vcm"]), float(cond["step_lo"]), float(cond["step_hi"])
    seen = [x[2] for x in lv]
    if abs(seen[0] - vcm) > LEVEL_TOL:
        raise Problem(f"{p}: v(inp)'s first level is {seen[0]:.6g} V, spec/amp/conditions.tsv vcm {vcm:g} V")
    out = {"levels": seen, "why": {}}
    first = lv[0]
    a = first[1] - SETTLE_TAIL * (first[1] - first[0])
    try:
        settled(t, vout, first, hi - lo, "first")
        out["offset"] = abs(mean_over(t, vout, a, first[1]) - mean_over(t, vin, a, first[1]))
        # The source's current flows into its + node: the supply delivering current reads negative.
        out["isupply"] = -mean_over(t, np.real(idd), 0.5 * (first[0] + first[1]), first[1])
    except Problem as e:
        out["why"]["offset"] = out["why"]["isupply"] = str(e)
    # The steps: from the lowest level to the highest (rise) and back (fall), as the input's own levels say.
    for name, rising in (("slew_rise", True), ("slew_fall", False)):
        k = next((i for i in range(1, len(lv)) if (lv[i][2] > lv[i - 1][2] if rising else lv[i][2] < lv[i - 1][2])
                  and abs(lv[i][2] - lv[i - 1][2]) >= 0.999 * (hi - lo)), None)
        if k is None:
            raise Problem(f"{p}: v(inp) makes no {'rising' if rising else 'falling'} step of {hi - lo:g} V "
                          f"(step_lo..step_hi) between its levels {' '.join(f'{x:.4g}' for x in seen)} V")
        want = (lo, hi) if rising else (hi, lo)
        if abs(lv[k - 1][2] - want[0]) > LEVEL_TOL or abs(lv[k][2] - want[1]) > LEVEL_TOL:
            raise Problem(f"{p}: v(inp)'s {'rising' if rising else 'falling'} step goes {lv[k - 1][2]:.6g} to {lv[k][2]:.6g} V, "
                          f"spec/amp/conditions.tsv {want[0]:g} to {want[1]:g} V")
        step = lv[k][2] - lv[k - 1][2]
        try:
            v0 = settled(t, vout, lv[k - 1], step, "preceding")
            v1 = settled(t, vout, lv[k], step, "following")
        except Problem as e:
            out["why"][name] = str(e)
            continue
        p20, p80 = v0 + 0.2 * (v1 - v0), v0 + 0.8 * (v1 - v0)
        t20 = first_crossing(t, vout, p20, rising, lv[k - 1][1])
        t80 = first_crossing(t, vout, p80, rising, lv[k - 1][1])
        if t20 is None or t80 is None or t80 <= t20:
            raise Problem(f"{p}: v(out) does not cross 20% then 80% of its step after the input's step at {lv[k - 1][1]:.6g} s")
        out[name] = 0.6 * abs(v1 - v0) / (t80 - t20)
        out[name + "_how"] = f"{v0:.4g} to {v1:.4g} V, 20%..80% at {t20:.6g}..{t80:.6g} s"
    return out


def vterm_figures(run, w):
    """Each MOS device's largest |Vgs|, |Vgd|, |Vds| over the whole slew record: ({(device, pair): V},
    {device: (d, g, s)}), the device named below XDUT and its nets as the block names them (a bench net as
    the block's pin it is on), lower case. The devices by recheck.py's own flattening (read_subckts, flatten) of
    the netlist the deck includes; each node's voltage from the raw, or the deck's DC source on it."""
    import recheck
    path = os.path.join(run, "deck.cir")
    includes, inst, dc = [], None, {"0": 0.0, "gnd": 0.0}
    for l in recheck.spice_lines(path):
        m = re.match(r"(?i)^\.inc(?:lude)?\s+(\S+)", l)
        if m:
            f = m.group(1).strip("\"'")
            includes.append(f if os.path.isabs(f) else os.path.join(run, f))
        if re.match(r"(?i)^xdut\s", l):
            toks = [t.lower() for t in l.split() if "=" not in t]
            inst = (toks[1:-1], toks[-1])
        m = re.match(r"(?i)^v\S*\s+(\S+)\s+(0|gnd)\s+(?:dc\s+)?([-+0-9.]\S*)$", l)
        if m:
            try:
                dc[m.group(1).lower()] = num(m.group(3))
            except ValueError:
                pass
    if inst is None:
        raise Problem(f"{path} has no XDUT instance")
    nets, sub = inst
    defs = {}
    for f in includes:
        recheck.read_subckts(f, defs)
    devs = [d[:3] for d in recheck.flatten(defs, sub, nets, "xdut") if "fet" in d[1]]
    port_of = dict(zip(nets, defs[sub][0]))
    n_pts = len(w["time"])

    def volts(n):
        if f"v({n})" in w:
            return np.real(w[f"v({n})"])
        if n in dc:
            return np.full(n_pts, dc[n])
        raise Problem(f"{run}/out.raw holds no v({n}) and the deck sets no DC source on it: cannot read vterm "
                      f"(the slew and follower benches write the nodes of every device's terminals)")

    out, terminals = {}, {}
    for dpath, model, nodes in devs:
        dn, gn, sn = (volts(n) for n in nodes[:3])
        name = dpath[len("xdut."):]
        terminals[name] = tuple(n[len("xdut."):] if n.startswith("xdut.") else port_of.get(n, n) for n in nodes[:3])
        out[(name, "gs")] = float(np.max(np.abs(gn - sn)))
        out[(name, "gd")] = float(np.max(np.abs(gn - dn)))
        out[(name, "ds")] = float(np.max(np.abs(dn - sn)))
    return out, terminals


# --- The second simulations: the follower and olsweep benches --------------------------------------------------

def follower_tf(run, vcm):
    """psrr from the follower bench's .tf: -20 log10 |dOUT/dVDD| of the follower linearized at its operating point,
    which op.raw must put at Vcm (VINP's DC value)."""
    po, pt = os.path.join(run, "op.raw"), os.path.join(run, "tf.raw")
    wo = read_raw(po)
    vin = float(np.real(vec(wo, "v(inp)", po))[0])
    if abs(vin - vcm) > LEVEL_TOL:
        raise Problem(f"{po}: the .tf's operating point has INP at {vin:.6g} V, not Vcm {vcm:g} V")
    wt = read_raw(pt)
    tf = float(np.real(vec(wt, "v(transfer_function)", pt))[0])
    return {"psrr": -20 * math.log10(abs(tf)) if tf != 0 else math.inf, "tf": tf}


def follower_steps(run, cond):
    """slew_rise and slew_fall from the follower bench's transient (out.raw): its input starts at step_lo, steps to
    step_hi and back, as v(inp) says; each step's 20%..80% crossings between the settled levels about it."""
    p = os.path.join(run, "out.raw")
    w = cached("followerraw", run, lambda: read_raw(p))
    t = axis(w, "time", p)
    vin, vout = np.real(vec(w, "v(inp)", p)), np.real(vec(w, "v(out)", p))
    lv = input_levels(t, vin)
    lo, hi = float(cond["step_lo"]), float(cond["step_hi"])
    seen = [x[2] for x in lv]
    if len(lv) != 3 or any(abs(a - b) > LEVEL_TOL for a, b in zip(seen, (lo, hi, lo))):
        raise Problem(f"{p}: v(inp)'s levels are {' '.join(f'{x:.4g}' for x in seen)} V, not step_lo, step_hi, step_lo "
                      f"({lo:g} {hi:g} {lo:g} V, spec/amp/conditions.tsv)")
    out = {}
    for name, k, rising in (("slew_rise", 1, True), ("slew_fall", 2, False)):
        step = lv[k][2] - lv[k - 1][2]
        v0 = settled(t, vout, lv[k - 1], step, "preceding", "follower")
        v1 = settled(t, vout, lv[k], step, "following", "follower")
        t20 = first_crossing(t, vout, v0 + 0.2 * (v1 - v0), rising, lv[k - 1][1])
        t80 = first_crossing(t, vout, v0 + 0.8 * (v1 - v0), rising, lv[k - 1][1])
        if t20 is None or t80 is None or t80 <= t20:
            raise Problem(f"{p}: v(out) does not cross 20% then 80% of its step after the input's step at {lv[k - 1][1]:.6g} s")
        out[name] = 0.6 * abs(v1 - v0) / (t80 - t20)
    return out


def follower_vterm(run):
    """The largest |Vgs|, |Vgd|, |Vds| of any MOS device over the follower bench's transient (0 with no device)."""
    w = cached("followerraw", run, lambda: read_raw(os.path.join(run, "out.raw")))
    got, _ = vterm_figures(run, w)
    if not got:
        return {"vterm": 0.0, "who": "no MOS device"}
    top = max(got, key=got.get)
    return {"vterm": got[top], "who": f"{top[0]} |V{top[1]}|"}


def olsweep_swing(run, vcm, vdd, drop=SWING_DROP):
    """(lo, hi, gain at Vcm, fell_lo, fell_hi, points) from the olsweep bench's .dc sweep (swing.raw): the open loop
    closed at DC only, OUT - INN the sweep's shift at every point; the gain -dOUT/dINN between neighbouring points,
    at the middle of their OUT; each edge where it falls DROP dB under its value at Vcm, walking out from Vcm; an
    edge that never falls is the sweep's own end."""
    p = os.path.join(run, "swing.raw")
    w = read_raw(p)
    s = axis(w, "v(v-sweep)", p)
    o, i = np.real(vec(w, "v(out)", p)), np.real(vec(w, "v(inn)", p))
    loop = float(np.max(np.abs(o - i - s)))
    if loop > 1e-6:
        raise Problem(f"{p}: OUT - INN is not the sweep's shift ({loop:.3g} V off): the loop is not closed at DC as the deck says")
    if np.any(np.diff(o) <= 0):
        raise Problem(f"{p}: v(out) does not rise with the shift at every point")
    if o[0] > 0.1 + SWING_SPAN_TOL or o[-1] < vdd - 0.1 - SWING_SPAN_TOL:
        raise Problem(f"{p}: OUT spans {o[0]:.4g}..{o[-1]:.4g} V, not 0.1 V .. VDD - 0.1 V ({vdd - 0.1:g} V)")
    di = np.diff(i)
    g = np.where(di != 0, -np.diff(o) / np.where(di != 0, di, 1.0), np.inf)
    gdb = np.where(g > 0, 20 * np.log10(np.maximum(g, 1e-300)), -400.0)
    curve = sorted(zip((0.5 * (o[1:] + o[:-1])).tolist(), gdb.tolist()))
    lo, hi, g0, flo, fhi = swing_edges(curve, vcm, drop)
    return (lo if flo else float(o[0]), hi if fhi else float(o[-1]), g0, flo, fhi, len(o))


def olsweep_noise(run, cond):
    """The open loop's input-referred density at noise_f (olsweep's noise.raw, log-log between its points)."""
    p = os.path.join(run, "noise.raw")
    w = read_raw(p)
    f = axis(w, "frequency", p)
    return {"noise": loglog(f, np.real(vec(w, "inoise_spectrum", p)), float(cond["noise_f"]))}


# --- Noise and supply rejection -----------------------------------------------------------------------------

def loglog(f, y, at):
    if not f[0] <= at <= f[-1]:
        raise Problem(f"noise_f {at:g} Hz lies outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    lf, ly = np.log(f), np.log(np.maximum(y, 1e-300))
    return float(np.exp(np.interp(math.log(at), lf, ly))) if np.all(y > 0) else float(np.interp(at, f, y))


def band(f, y2, lo):
    """Integral of y2 over f from lo to the sweep's end: trapezoid in ln f of y2 f, from lo interpolated."""
    sel = f > lo
    ff = np.concatenate(([lo], f[sel]))
    yy = np.concatenate(([np.interp(math.log(lo), np.log(f), y2 * f) / lo], y2[sel])) * ff
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(np.log(ff))))


def noise_figures(run, cond):
    pn, pa = os.path.join(run, "noise.raw"), os.path.join(run, "ac.raw")
    wn, wa = read_raw(pn), read_raw(pa)
    f = axis(wn, "frequency", pn)
    fa = axis(wa, "frequency", pa)
    on, inn = np.real(vec(wn, "onoise_spectrum", pn)), np.real(vec(wn, "inoise_spectrum", pn))
    H = vec(wa, "v(out)", pa)
    if len(fa) != len(f) or np.max(np.abs(fa / f - 1)) > 1e-9:
        raise Problem(f"{pa} and {pn} are not on the same frequencies")
    nf = float(cond["noise_f"])
    density = loglog(f, inn, nf)
    den = band(f, np.abs(H) ** 2, nf)
    if den <= 0:
        raise Problem(f"{pa}: the closed loop passes nothing above noise_f {nf:g} Hz")
    num_ = band(f, on ** 2, nf)
    # The same band from the input-referred spectrum, each frequency weighted by the closed loop's |H|^2.
    via_in = band(f, inn ** 2 * np.abs(H) ** 2, nf)
    return {"noise": density, "band": math.sqrt(num_ / den), "band_in": math.sqrt(via_in / den), "nbw": den,
            "f_end": float(f[-1])}


def dc_figures(run, vdd):
    p = os.path.join(run, "dc.raw")
    w = read_raw(p)
    s = axis(w, "v(v-sweep)", p)
    v = np.real(vec(w, "v(out)", p))
    if len(s) < 3 or abs(0.5 * (s[0] + s[-1]) - vdd) > 1e-9 or abs(float(np.median(s)) - vdd) > 1e-9:
        raise Problem(f"{p}: the sweep {s[0]:.6g}..{s[-1]:.6g} V ({len(s)} points) is not centred on the corner's VDD {vdd:g} V")
    # The slope at VDD: a straight line through every point of the sweep, centred on VDD. The solver leaves each
    # point's v(out) some 40 nV off (ota sch tt: steps of 5 mV read slopes 1.9e-5..3.6e-5 around a fit of
    # 2.6e-5); the line over all points reads 91.62 dB there, the middle three 92.84 dB, the kit's .ac 91.34 dB.
    slope = float(np.polyfit(s - vdd, v, 1)[0])
    return {"psrr": -20 * math.log10(abs(slope)) if slope != 0 else math.inf, "slope": slope, "n": len(s)}


# --- Holding the kit's figures ------------------------------------------------------------------------------

_CACHE = {}


def cached(kind, run, fn):
    if (kind, run) not in _CACHE:
        try:
            _CACHE[(kind, run)] = fn()
        except (Problem, ValueError, OSError, KeyError) as e:
            _CACHE[(kind, run)] = Problem(str(e) if not isinstance(e, KeyError) else f"missing {e}")
    got = _CACHE[(kind, run)]
    if isinstance(got, Problem):
        raise got
    return got


def near(kind_tol, a, b):
    kind, tol = kind_tol
    if kind == "abs":
        d = abs(a - b)
        return d <= tol, f"|diff| {d:.3g}, tol {tol}"
    d = abs(a - b) / max(abs(b), 1e-300)
    return d <= tol, f"rel diff {d:.3g}, tol {tol}"


def second_route(row, kit, first, unit, ok, line, runs, bench, read):
    """The row's second simulation (spec/amp/rows.tsv route2, runs[1]) held against the kit's figure and against numpy's
    first reading (FIRST), each to ROUTE2_TOL[row]; READ() gives (its figure, how). OK and LINE: the first route's."""
    if len(runs) < 2:
        return False, line + f"; no second simulation ({bench}) to read"
    mine, how = read()
    ok2, d2 = near(ROUTE2_TOL[row], kit, mine)
    ok3, d3 = near(ROUTE2_TOL[row], first, mine)
    line += (f"; second simulation ({bench}) {mine:.6g} {unit} ({how}; against the kit's: {d2}; against numpy's first "
             f"reading: {d3})")
    if not ok2:
        line += f": the kit's figure does not agree with the second simulation ({bench})"
    elif not ok3:
        line += f": numpy's first reading does not agree with the second simulation ({bench})"
    return ok and ok2 and ok3, line


def check(row, kit, note, runs, ctx):
    """(ok, detail) of the kit's figure of ROW against numpy. runs: the row's run folders (its bench, then
    its route2's); ctx: view, cond (spec/amp/conditions.tsv), where (the corner: temp_c, vdd_v, lib) and block
    (its line of spec/amp/blocks.tsv)."""
    try:
        return _check(row, kit, note, runs, ctx)
    except Problem as e:
        return False, str(e)


def _check(row, kit, note, runs, ctx):
    view, cond, where, blk = ctx["view"], ctx["cond"], ctx["where"], ctx["block"]
    vdd = where["vdd_v"]
    ideal = view == "ideal"
    for run in runs:
        cached("corner", run, lambda: check_corner(run, where))
    tol = TOL[row]
    if row in ("gain", "ugf", "pm"):
        lg = cached("loopgain", runs[0], lambda: loopgain_figures(runs[0]))
        ol = cached("openloop-ac", runs[1], lambda: openloop_ac(runs[1])) if len(runs) > 1 else None
        unit = {"gain": "dB", "ugf": "Hz", "pm": "deg"}[row]
        ok, d = near(tol, kit, lg[row])
        line = f"kit {kit:.6g} {unit}, numpy loop gain {lg[row]:.6g} {unit} ({d})"
        if ol is None:
            return False, line + ": no second route (openloop) to read"
        ok2, d2 = near(ROUTE2_TOL[row], ol[row], lg[row])
        ok4, d4 = near(ROUTE2_TOL[row], kit, ol[row])
        line += f"; open loop {ol[row]:.6g} {unit} (against numpy's loop gain: {d2}; against the kit's: {d4})"
        if not (ok2 and ok4):
            line += ": the open loop does not agree with the loop gain"
        ok = ok and ok2 and ok4
        if ideal:
            want = {"gain": 20 * math.log10(float(blk["ideal_gain"])), "ugf": float(blk["ideal_ugf"]), "pm": IDEAL_PM}[row]
            ok3, d3 = near(IDEAL_TOL[row], lg[row], want)
            line += f"; the ideal's {want:.6g} {unit} ({d3})"
            if not ok3:
                line += ": the ideal reference does not read its own design"
            ok = ok and ok3
        return ok, line
    if row in ("swing_lo", "swing_hi"):
        curve = cached("swing", runs[0], lambda: swing_curve(runs[0]))
        lo, hi, g0, flo, fhi = swing_edges(curve, float(cond["vcm"]))
        mine, fell = (lo, flo) if row == "swing_lo" else (hi, fhi)
        ok, d = near(tol, kit, mine)
        where = f"falls {SWING_DROP:g} dB there" if fell else f"never falls {SWING_DROP:g} dB: the curve's end"
        line = f"kit {kit:.6g} V, numpy DC slope {mine:.6g} V ({d}; {len(curve)} levels, {g0:.4g} dB at Vcm, {where})"
        if ideal and fell:
            line += ": the ideal reference's gain falls with its output level"
            ok = False
        # The second simulation: olsweep's .dc sweep of the open loop.
        def second():
            lo2, hi2, g02, flo2, fhi2, n2 = cached("olsweep-swing", runs[1], lambda: olsweep_swing(runs[1], float(cond["vcm"]), vdd))
            mine2, fell2 = (lo2, flo2) if row == "swing_lo" else (hi2, fhi2)
            return mine2, (f"{n2} points, {g02:.4g} dB at Vcm, "
                           + (f"falls {SWING_DROP:g} dB there" if fell2 else f"never falls {SWING_DROP:g} dB: the sweep's end"))
        return second_route(row, kit, mine, "V", ok, line, runs, "olsweep", second)
    if row in ("slew_rise", "slew_fall", "offset", "isupply"):
        # The slew bench's record: slew_rise and slew_fall's own run; offset and isupply's second route (runs[1]).
        srun = runs[0] if row in ("slew_rise", "slew_fall") else runs[-1]
        sl = cached("slew", srun, lambda: slew_figures(srun, cond))
        if row in sl["why"]:
            raise Problem(sl["why"][row])
        unit = {"slew_rise": "V/s", "slew_fall": "V/s", "offset": "V", "isupply": "A"}[row]
        if row == "offset" and abs(kit) < OFFSET_FLOOR and sl[row] < OFFSET_FLOOR:
            return True, f"kit {kit:.6g} V, numpy slew {sl[row]:.6g} V (both under {OFFSET_FLOOR:g} V: no offset)"
        ok, d = near(tol, kit, sl[row])
        how = {"slew_rise": "slew " + sl.get("slew_rise_how", ""), "slew_fall": "slew " + sl.get("slew_fall_how", ""),
               "offset": "slew's settled first level", "isupply": "slew's mean over the first level's second half"}[row]
        line = f"kit {kit:.6g} {unit}, numpy {sl[row]:.6g} {unit} ({how}; {d})"
        if row == "isupply":
            if kit <= 0 or sl[row] <= 0:
                return False, line + ": a supply current that is not drawn from VDD (the sign is wrong)"
            if ideal:
                ib = float(cond["ibias"])
                ok3, d3 = near(IDEAL_TOL["isupply"], sl[row], ib)
                line += f"; the ideal draws ibias {ib:g} A alone ({d3})"
                if not ok3:
                    line += ": the ideal reference draws more than the bench's bias current"
                ok = ok and ok3
        if row in ("slew_rise", "slew_fall"):
            # The second simulation: the follower bench's transient on its finer time axis.
            return second_route(row, kit, sl[row], unit, ok, line, runs, "follower",
                                lambda: (cached("follower-steps", runs[1], lambda: follower_steps(runs[1], cond))[row], "its own record"))
        return ok, line
    if row == "noise":
        nz = cached("noise", runs[0], lambda: noise_figures(runs[0], cond))
        if ideal or (abs(kit) < NOISE_FLOOR and nz["noise"] < NOISE_FLOOR):
            if len(runs) < 2:
                return False, f"kit {kit:.6g} V/rtHz: no second simulation (olsweep) to read"
            ol = cached("olsweep-noise", runs[1], lambda: olsweep_noise(runs[1], cond))["noise"]
            both = abs(kit) < NOISE_FLOOR and nz["noise"] < NOISE_FLOOR and nz["band"] < NOISE_FLOOR and ol < NOISE_FLOOR
            return both, (f"kit {kit:.6g} V/rtHz, numpy {nz['noise']:.6g} V/rtHz, band {nz['band']:.6g} V/rtHz, second "
                          f"simulation (olsweep) {ol:.6g} V/rtHz "
                          + ("(all under the floor: no noise)" if both else f": {'the ideal reference is noiseless' if ideal else 'one alone'} "
                             f"under {NOISE_FLOOR:g} V/rtHz"))
        ok, d = near(tol, kit, nz["noise"])
        ok2, d2 = near(ROUTE2_TOL["noise_band"], nz["band"], nz["band_in"])
        line = (f"kit {kit:.6g} V/rtHz, numpy input-referred {nz['noise']:.6g} V/rtHz ({d}); over the closed loop's noise "
                f"bandwidth from noise_f to {nz['f_end']:g} Hz: the output noise {nz['band']:.6g} V/rtHz, the input-referred "
                f"spectrum {nz['band_in']:.6g} V/rtHz ({d2}; {nz['band'] / nz['noise']:.3g} x the density at noise_f, not held)")
        if not ok2:
            line += ": the output noise over the loop's bandwidth does not agree with the input-referred spectrum's"
        return second_route(row, kit, nz["noise"], "V/rtHz", ok and ok2, line, runs, "olsweep",
                            lambda: (cached("olsweep-noise", runs[1], lambda: olsweep_noise(runs[1], cond))["noise"],
                                     "the open loop's input-referred .noise"))
    if row == "psrr":
        dc = cached("dc", runs[0], lambda: dc_figures(runs[0], where["vdd_v"]))
        ref = dc["psrr"]
        if len(runs) < 2:
            return False, f"kit {kit:.6g} dB: no second simulation (follower) to read"
        tf = cached("follower-tf", runs[1], lambda: follower_tf(runs[1], float(cond["vcm"])))
        head = f"kit {kit:.6g} dB, numpy .dc slope {dc['slope']:.4g} V/V over {dc['n']} points: {ref:.6g} dB"
        if kit >= PSRR_FLOOR and ref >= PSRR_FLOOR and tf["psrr"] >= PSRR_FLOOR:
            return True, head + (f", second simulation (follower) .tf {tf['tf']:.4g} V/V (all past {PSRR_FLOOR:g} dB: no path "
                                 f"from VDD, past the solver's floor)")
        ok, d = near(tol, kit, ref)
        line = head + f" ({d})"
        if ideal:
            line += ": the ideal reference has no path from VDD"
            ok = False
        return second_route(row, kit, ref, "dB", ok, line, runs, "follower",
                            lambda: (tf["psrr"], f".tf {tf['tf']:.4g} V/V at Vcm"))
    if row == "vterm":
        w = cached("slewraw", runs[0], lambda: read_raw(os.path.join(runs[0], "out.raw")))
        got, terminals = cached("vterm", runs[0], lambda: vterm_figures(runs[0], w))
        if not got:
            ok = abs(kit) < VTERM_FLOOR
            line = f"kit {kit:.6g} V ({note}), numpy: no MOS device in the netlist" + ("" if ok else ": vterm must be 0")
            if len(runs) < 2:
                return False, line + "; no second simulation (follower) to read"
            v2 = cached("follower-vterm", runs[1], lambda: follower_vterm(runs[1]))
            ok2 = v2["vterm"] < VTERM_FLOOR
            return ok and ok2, line + f"; second simulation (follower) {v2['vterm']:.6g} V ({v2['who']})" + (
                "" if ok2 else ": the second simulation reads a device where numpy's flattening finds none")
        top = max(got, key=got.get)
        best = got[top]
        ok, d = near(tol, kit, best)
        head = f"kit {kit:.6g} V ({note}), numpy {best:.6g} V ({top[0]} |V{top[1]}|; {d})"
        m = re.match(r"^(\S+) (\|V(gs|gd|ds)\||V(gs|gd|ds))(?: \(d (\S+), g (\S+), s (\S+)\))?$", note)
        named = (m.group(1).lower(), m.group(3) or m.group(4)) if m else None
        said = tuple(x.lower() for x in m.group(5, 6, 7)) if m and m.group(5) else None
        if named is None:
            return False, head + ": the kit's note names no device and pair as `dev Vxy`"
        if named not in got:
            return False, head + f": the kit names {note}, not a device of the netlist"
        if got[named] < best * (1 - tol[1]):
            return False, head + f": the kit names {note}, which numpy reads at {got[named]:.6g} V, not the largest"
        if said is not None and said != terminals[named[0]]:
            return False, head + (f": the kit puts {named[0]} on d {said[0]}, g {said[1]}, s {said[2]}; numpy's flattening "
                                  f"on d {terminals[named[0]][0]}, g {terminals[named[0]][1]}, s {terminals[named[0]][2]}")
        return second_route(row, kit, best, "V", ok, head, runs, "follower",
                            lambda: (lambda v: (v["vterm"], v["who"]))(cached("follower-vterm", runs[1], lambda: follower_vterm(runs[1]))))
    return False, f"no route for row {row}"

#!/usr/bin/env python3
"""ds_numpy.py: the datasheet's plots read again by numpy, for tests/datasheet.test. It reads ngspice's binary raw
file itself (its own parser: the header, then float64 values point by point, two per value when the file is complex)
and shares no code with the kit (kit/datasheet.tcl, kit/fft.tcl) or with the checker (checker/).

  ds_numpy.py spectrum DECK RAW   the held samples of v(vout) at the instants of the deck's `meas tran sN find
                                  v(vout) at=T` lines (linear between the solver's points), their FFT (numpy's
                                  rfft, no window: the record is coherent); prints `N n`, `tone k` (the largest bin
                                  past DC), `sfdr x` (dB: the tone over the largest other bin past DC) and one
                                  `bin b dbc` line a bin 0..N/2 (dB against the tone)
  ds_numpy.py ac RAW              the .ac magnitude of v(vout) against its first point (dB); prints `f3db x`, the
                                  first falling crossing of -3 dB, linear in log10(f) between the two points about
                                  it (`f3db none` when it never falls through), and one `point f db` line a point
  ds_numpy.py cross F DB          the same crossing of a curve given as two comma-separated lists (a plot's data)

Several jobs may follow one another on one command line (python and numpy then load once); each job's lines
follow a line `job N`, N counted from 0. Every line is tab-separated. A file it cannot read is an error (exit 1, one line on stderr).
"""
import re
import sys

import numpy as np


def die(msg):
    sys.stderr.write("ds_numpy: %s\n" % msg)
    sys.exit(1)


def read_raw(path):
    """{name: array} of an ngspice binary raw file (one plot); complex vectors as complex arrays."""
    with open(path, "rb") as fh:
        data = fh.read()
    at = data.find(b"Binary:\n")
    if at < 0:
        die("%s is not a binary raw file" % path)
    head = data[:at].decode("latin-1").split("\n")
    nvar = npts = None
    flags = "real"
    names = []
    in_vars = False
    for line in head:
        m = re.match(r"No\. Variables:\s*(\d+)", line)
        if m:
            nvar = int(m.group(1))
        m = re.match(r"No\. Points:\s*(\d+)", line)
        if m:
            npts = int(m.group(1))
        m = re.match(r"Flags:\s*(.*)", line)
        if m:
            flags = m.group(1)
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            f = line.split()
            if len(f) >= 2 and f[0].isdigit():
                names.append(f[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        die("%s: header without its variables or point count" % path)
    cplx = "complex" in flags
    per = 2 if cplx else 1
    want = nvar * npts * per
    start = at + len(b"Binary:\n")
    if len(data) - start < want * 8:
        die("%s holds fewer than its %d points of %d vectors" % (path, npts, nvar))
    vals = np.frombuffer(data, dtype="<f8", count=want, offset=start)
    vals = vals.reshape(npts, nvar * per)
    out = {}
    for i, n in enumerate(names):
        out[n] = vals[:, 2 * i] + 1j * vals[:, 2 * i + 1] if cplx else vals[:, i]
    return out


def vec(w, name, path):
    if name not in w:
        die("no %s in %s" % (name, path))
    return w[name]


def spectrum(deck, raw):
    inst = {}
    with open(deck) as fh:
        for line in fh:
            m = re.match(r"\s*meas\s+tran\s+s(\d+)\s+find\s+v\(vout\)\s+at=(\S+)", line, re.I)
            if m:
                inst[int(m.group(1))] = float(m.group(2))
    if not inst or sorted(inst) != list(range(len(inst))):
        die("%s: no sample instants s0..sN-1 of v(vout)" % deck)
    t = np.array([inst[i] for i in range(len(inst))])
    w = read_raw(raw)
    x = np.interp(t, vec(w, "time", raw), vec(w, "v(vout)", raw))
    n = len(x)
    m = np.abs(np.fft.rfft(x))
    k = 1 + int(np.argmax(m[1:]))
    dbc = 20 * np.log10(np.maximum(m, 1e-300) / m[k])
    others = np.delete(np.arange(1, len(m)), k - 1)
    sfdr = -float(np.max(dbc[others]))
    print("N\t%d" % n)
    print("tone\t%d" % k)
    print("sfdr\t%.6f" % sfdr)
    for b, v in enumerate(dbc):
        print("bin\t%d\t%.6f" % (b, max(v, -300.0)))


def crossing(f, db, level=-3.0):
    for i in range(1, len(f)):
        if db[i - 1] > level and db[i] <= level:
            # np.interp wants its x rising: the segment read from its lower level up.
            return 10 ** float(np.interp(level, [db[i], db[i - 1]], [np.log10(f[i]), np.log10(f[i - 1])]))
    return None


def ac(raw):
    w = read_raw(raw)
    f = np.real(vec(w, "frequency", raw))
    g = 20 * np.log10(np.maximum(np.abs(vec(w, "v(vout)", raw)), 1e-300))
    g = g - g[0]
    x = crossing(f, g)
    print("f3db\t%s" % ("none" if x is None else "%.9g" % x))
    for fi, gi in zip(f, g):
        print("point\t%.9g\t%.6f" % (fi, gi))


def main(argv):
    # One or more jobs in turn, each printed after a line `job N` (N from 0): python and numpy load once for all.
    jobs = []
    i = 1
    while i < len(argv):
        kind = argv[i]
        n = {"spectrum": 2, "ac": 1, "cross": 2}.get(kind)
        if n is None:
            die("usage: ds_numpy.py JOB... ; JOB: spectrum DECK RAW | ac RAW | cross F,... DB,...")
        args = argv[i + 1:i + 1 + n]
        if len(args) != n:
            die("%s wants %d arguments, %d given" % (kind, n, len(args)))
        jobs.append((kind, args))
        i += 1 + n
    if not jobs:
        die("usage: ds_numpy.py JOB... ; JOB: spectrum DECK RAW | ac RAW | cross F,... DB,...")
    for j, (kind, args) in enumerate(jobs):
        print("job\t%d" % j)
        if kind == "spectrum":
            spectrum(*args)
        elif kind == "ac":
            ac(*args)
        else:
            f = np.array([float(v) for v in args[0].split(",")])
            db = np.array([float(v) for v in args[1].split(",")])
            if len(f) != len(db) or len(f) < 2:
                die("cross: %d frequencies, %d levels" % (len(f), len(db)))
            x = crossing(f, db)
            print("f3db\t%s" % ("none" if x is None else "%.9g" % x))


if __name__ == "__main__":
    main(sys.argv)

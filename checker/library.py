"""The model library a deck loads, read by numpy itself: the PDK's libs.tech/combined/ folder, or a mirror of it
that the kit builds under BUILD/models/fets-<tag>/combined/ so that a deck loads only the fets its netlist names.

A mirror holds, for each entry of the PDK's combined/ folder, a symlink to the PDK's own entry, except
continuous/: a folder of symlinks to the PDK's continuous/ files, except models_fet.spice, whose text must be the
PDK's with whole .subckt ... .ends blocks left out and nothing else changed (every line outside a block, and
every block it keeps, byte for byte). check(path) holds a library file (or a file it includes) to that; within
a combined/ folder, files are compared by their path inside it (rel)."""

import os
import re

_CHECKED = {}
_PIECES = {}


class LibraryProblem(Exception):
    pass


def pdk_combined():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


def split_combined(path):
    """(the combined/ folder PATH is in, PATH's path inside it), by the last `combined` component of the
    normalized path (symlinks not followed, so a mirror stays a mirror); None when PATH is in none."""
    parts = os.path.normpath(os.path.abspath(path)).split(os.sep)
    for i in range(len(parts) - 1, -1, -1):
        if parts[i] == "combined":
            return os.sep.join(parts[: i + 1]) or os.sep, "/".join(parts[i + 1:])
    return None


def rel(path):
    """PATH's path inside its own combined/ folder (the PDK's or a mirror's); PATH itself outside any."""
    s = split_combined(path)
    return s[1] if s else os.path.normpath(os.path.abspath(path))


def pieces(text, what):
    """TEXT as a list of ("out", text) and ("sub", name, text): the lines outside any .subckt block, and each
    block from its .subckt line to its .ends line, every line with its newline (joined, they are TEXT)."""
    out, cur, name = [], [], None
    for n, line in enumerate(text.splitlines(keepends=True), 1):
        m = re.match(r"(?i)^[ \t]*\.subckt[ \t]+(\S+)", line)
        if m:
            if name is not None:
                raise LibraryProblem(f"{what} line {n}: .subckt {m.group(1)} inside the block of {name}")
            if cur:
                out.append(("out", "".join(cur)))
            cur, name = [line], m.group(1).lower()
            continue
        cur.append(line)
        if re.match(r"(?i)^[ \t]*\.ends\b", line):
            if name is None:
                raise LibraryProblem(f"{what} line {n}: .ends outside a .subckt block")
            out.append(("sub", name, "".join(cur)))
            cur, name = [], None
    if name is not None:
        raise LibraryProblem(f"{what}: the block of {name} has no .ends")
    if cur:
        out.append(("out", "".join(cur)))
    return out


def read_bytes_text(path):
    with open(path, "rb") as fh:
        return fh.read().decode("latin-1")


def pdk_fet_pieces():
    p = os.path.join(pdk_combined(), "continuous", "models_fet.spice")
    if p not in _PIECES:
        _PIECES[p] = pieces(read_bytes_text(p), p)
    return _PIECES[p]


def fets_kept(models_fet):
    """The fet subcircuits a mirror's models_fet.spice keeps, after holding its text to the PDK's: every line
    outside a block as the PDK's, every block kept the PDK's block of that name, in the PDK's order."""
    mine = pieces(read_bytes_text(models_fet), models_fet)
    keep = [p[1] for p in mine if p[0] == "sub"]
    pdk = pdk_fet_pieces()
    names = {p[1] for p in pdk if p[0] == "sub"}
    alien = [k for k in keep if k not in names]
    if alien:
        raise LibraryProblem(f"{models_fet} holds subcircuits the PDK's models_fet.spice has not: {', '.join(alien)}")
    want = "".join(p[1] if p[0] == "out" else (p[2] if p[1] in keep else "") for p in pdk)
    if read_bytes_text(models_fet) != want:
        raise LibraryProblem(f"{models_fet} is not the PDK's models_fet.spice with the blocks of {', '.join(keep) or 'no fet'} "
                             f"alone (a line outside a block or inside a kept one differs)")
    return sorted(keep)


def check(path):
    """Hold the combined/ folder that PATH (a library, or a file of the library) lies in to the PDK's: the PDK's
    own, or a mirror as above. Returns (folder, the fets its models_fet.spice keeps, or None for the PDK's own).
    Raises LibraryProblem naming what differs."""
    s = split_combined(path)
    if not s:
        raise LibraryProblem(f"{path} is in no combined/ folder: not the PDK's model library nor a mirror of it")
    top = s[0]
    if top in _CHECKED:
        return top, _CHECKED[top]
    pdk = pdk_combined()
    if os.path.realpath(top) == os.path.realpath(pdk):
        _CHECKED[top] = None
        return top, None
    if not os.path.isdir(top) or os.path.islink(top):
        raise LibraryProblem(f"{top} is not a folder: no mirror of the PDK's model library")
    for sub, skip in (("", "continuous"), ("continuous", "models_fet.spice")):
        a, b = os.path.join(pdk, sub), os.path.join(top, sub)
        want, have = sorted(os.listdir(a)), sorted(os.listdir(b))
        if want != have:
            raise LibraryProblem(f"{b} holds {', '.join(sorted(set(want) ^ set(have)))} against the PDK's {a}")
        for e in want:
            if e == skip:
                continue
            p = os.path.join(b, e)
            if not os.path.islink(p):
                raise LibraryProblem(f"{p} is not a symlink to the PDK's {os.path.join(a, e)}")
            if not os.path.exists(p) or os.path.realpath(p) != os.path.realpath(os.path.join(a, e)):
                raise LibraryProblem(f"{p} does not point to the PDK's {os.path.join(a, e)}")
    c = os.path.join(top, "continuous")
    if os.path.islink(c) or not os.path.isdir(c):
        raise LibraryProblem(f"{c} is not a folder of its own")
    mf = os.path.join(c, "models_fet.spice")
    if os.path.islink(mf) or not os.path.isfile(mf):
        raise LibraryProblem(f"{mf} is not a file of its own")
    _CHECKED[top] = fets_kept(mf)
    return top, _CHECKED[top]


def section_lines(path, section):
    """The lines of SECTION of the library PATH (between `.lib SECTION` and `.endl`), stripped, blank ones left out."""
    out, inside, found = [], False, False
    for line in open(path, errors="replace"):
        l = line.strip()
        m = re.match(r"(?i)^\.lib\s+(\S+)$", l)
        if m:
            inside = m.group(1).lower() == section.lower()
            found = found or inside
            continue
        if re.match(r"(?i)^\.endl\b", l):
            inside = False
        elif inside and l:
            out.append(l)
    if not found:
        raise LibraryProblem(f"{path} has no section {section}")
    return out


def pdk_sections():
    """The sections of the PDK's sky130.lib.spice, lower case."""
    lib = os.path.join(pdk_combined(), "sky130.lib.spice")
    return {m.group(1).lower() for m in (re.match(r"(?i)^\.lib\s+(\S+)\s*$", l) for l in open(lib, errors="replace")) if m}


def check_lib(path, section):
    """A deck's .lib line (PATH, SECTION): the PDK's sky130.lib.spice itself, or a mirror's (a symlink to it in a
    mirror that holds), or a library of that one section written beside a mirror (the kit's pdk::lib_of): the
    PDK's section line for line, each include the file of the same path within a combined/ folder that holds
    (the PDK's or a mirror's). A library composed of two sections (FET/RC) is amp.check_composed's. Returns the
    combined/ folder the section's files come from and the fets its models_fet.spice keeps (None: all)."""
    pdk_lib = os.path.join(pdk_combined(), "sky130.lib.spice")
    if os.path.realpath(path) == os.path.realpath(pdk_lib):
        top, fets = check(path)
        section_lines(path, section)
        return top, fets
    want = section_lines(pdk_lib, section)
    got = section_lines(path, section)
    if len(got) != len(want):
        raise LibraryProblem(f"{path}: its section {section} has {len(got)} lines, the PDK's {len(want)}")
    tops = set()
    fets = None
    for g, w in zip(got, want):
        mg = re.match(r"(?i)^\.include\s+(\S+)$", g)
        mw = re.match(r"(?i)^\.include\s+(\S+)$", w)
        if bool(mg) != bool(mw):
            raise LibraryProblem(f"{path}: `{g}` where the PDK's section {section} reads `{w}`")
        if not mg:
            if g != w:
                raise LibraryProblem(f"{path}: `{g}` where the PDK's section {section} reads `{w}`")
            continue
        f = mg.group(1).strip("\"'")
        f = os.path.normpath(f if os.path.isabs(f) else os.path.join(os.path.dirname(path), f))
        if rel(f) != mw.group(1).strip("\"'"):
            raise LibraryProblem(f"{path}: includes {f} ({rel(f)}) where the PDK's section {section} includes {mw.group(1)}")
        if not os.path.isfile(f):
            raise LibraryProblem(f"{path}: includes {f}, which is not there")
        top, fets = check(f)
        tops.add(top)
    if len(tops) > 1:
        raise LibraryProblem(f"{path}: its section {section} includes files of {len(tops)} model folders: {', '.join(sorted(tops))}")
    return (tops.pop() if tops else None), fets

"""switch_gate.py: numpy's own finding of a track-and-hold's switch and its gate, held against the gate a
deck probes.

The benches read the switch's gate as v(xdut.<gate>) (the vgs row, the .ac/.noise hold, the stress row's
names), with <gate> from spec/blocks.tsv. On an extracted netlist that name is a layout label, which LVS does
not compare: a label on another net is probed as if it were the gate. Here the switch is found in the
circuit itself, by recheck.py's flattening (read_subckts, flatten) of the netlist each deck includes: the MOS
devices (an M element, or a leaf whose model is a fet) with one source/drain terminal on the net at XDUT's
VIN pin and the other on the net at its VOUT pin. They must share one gate (a switch drawn as fingers is
several devices); none, or two gates, is a problem named in full. Every gate a figure's first deck probes (a
`let vg...` line, a hold resistor Rhold_xdut) and the gate of spec/ must be that net, and so must every gate its
other decks probe (vramp beside tran); the gate numpy then reads is the one it found, not spec's.

recheck.py calls hook() for each figure, where it sets the gate; the ideal reference keeps its own gate
(benches/th_ideal.spice: a behavioural node, no MOS device) and is not looked at.
"""
import os
import re


class Problem(Exception):
    """The switch or its gate cannot be found, or the deck probes another net: the DISAGREE line's reason."""


def _recheck():
    import recheck
    return recheck


def is_mos(path, model):
    """A leaf of the flattening that is a MOS device: an M element, or a subcircuit model that is a fet."""
    return path.rsplit(".", 1)[-1].startswith("m") or "fet" in model


def find(defs, sub, nets, prefix="xdut"):
    """The switch of subcircuit SUB flattened as PREFIX on NETS: (gate net, [device paths], model), names in
    lower case as recheck.py's flattening gives them (xdut.g, xdut.xu.g; a bench net such as vdd when the gate
    sits on a pin)."""
    if sub not in defs:
        raise Problem(f"no subcircuit `{sub}` in the netlist")
    ports = defs[sub][0]
    at = {}
    for pin in ("vin", "vout"):
        if pin not in ports or ports.index(pin) >= len(nets):
            raise Problem(f"subcircuit `{sub}` has no {pin.upper()} pin: no switch to find")
        at[pin] = nets[ports.index(pin)]
    by_gate = {}
    for path, model, nodes, _ in _recheck().flatten(defs, sub, nets, prefix):
        if not is_mos(path, model) or len(nodes) < 3:
            continue
        d, g, s = nodes[:3]
        if sorted((d, s)) == sorted((at["vin"], at["vout"])):
            by_gate.setdefault(g, []).append((path, model))
    if not by_gate:
        raise Problem(f"no MOS device of `{sub}` has one source/drain on VIN ({at['vin']}) and the other on VOUT "
                      f"({at['vout']}): no switch to find the gate of")
    if len(by_gate) > 1:
        each = "; ".join(f"{', '.join(p for p, _ in devs)} (gate {g})" for g, devs in by_gate.items())
        raise Problem(f"{sum(len(v) for v in by_gate.values())} MOS devices of `{sub}` join VIN and VOUT on "
                      f"{len(by_gate)} different gates, not one switch: {each}")
    (gate, devs), = by_gate.items()
    return gate, [p for p, _ in devs], devs[0][1]


PROBE = re.compile(r"(?i)^let\s+vg\w*\s*=.*?\bv\(xdut\.([^)\s]+)\)")
HOLD = re.compile(r"(?i)^rhold_xdut\s+xdut\.(\S+)")


def probes(deck_path):
    """The gate nodes a deck probes below XDUT (lower case, with the xdut. prefix): the gate-source lines
    (`let vg... = v(xdut.<gate>) - ...`) and the bench-side hold (`Rhold_xdut xdut.<gate> ...`)."""
    out = []
    for l in _recheck().spice_lines(deck_path):
        m = PROBE.match(l) or HOLD.match(l)
        if m:
            n = "xdut." + m.group(1).lower()
            if n not in out:
                out.append(n)
    return out


def deck_switch(run):
    """The switch of the netlist RUN's deck includes, on the deck's own XDUT instance: (gate, devices,
    model, netlist files)."""
    rc = _recheck()
    deck = rc.read_deck(run)
    if "xdut" not in deck["inst"]:
        raise Problem(f"{deck['path']} has no XDUT instance")
    nets, sub = deck["inst"]["xdut"]
    defs = {}
    for f in deck["includes"]:
        rc.read_subckts(f, defs)
    return find(defs, sub, nets) + (deck["includes"],)


def check_run(run, spec_gate):
    """Whether the gate RUN's deck probes (and spec's SPEC_GATE, `-` for none) is the switch's gate that numpy
    finds: (None or why not, the found gate without the xdut. prefix or None). A deck or netlist that cannot be
    read is a why, never a pass."""
    try:
        deck_path = os.path.join(run, "deck.cir")
        if not os.path.isfile(deck_path):
            raise Problem(f"no deck {deck_path}")
        probed = probes(deck_path)
        if spec_gate == "-" and not probed:
            return None, None
        gate, devs, model, files = deck_switch(run)
    except Exception as e:  # this module's Problem, recheck's (raised from its own module), a file not read
        return f"switch gate: {e}", None
    named = [(f"spec's gate {spec_gate} is v(xdut.{spec_gate.lower()})", "xdut." + spec_gate.lower())] if spec_gate != "-" else []
    named += [(f"the deck probes v({p})", p) for p in probed]
    wrong = [what for what, node in named if node != gate]
    if wrong:
        return (f"switch gate: {'; '.join(wrong)}, but numpy's flattening of {', '.join(files)} finds the switch "
                f"between VIN and VOUT, {', '.join(d[len('xdut.'):] for d in devs)} ({model}), with its gate on "
                f"{gate}"), None
    return None, gate[len("xdut."):] if gate.startswith("xdut.") else gate


def hook(runs, view, gate, cache):
    """recheck.py's hook where a figure's gate is set: (the gate numpy reads, why the figure fails or None).
    The figure's first run (the tran run of vgs, sfdr, idd and stress; the ac run of bw; ...) is held in full
    (check_run, cached by run in CACHE); every other run of the figure (vramp beside tran) must probe that same
    gate: its own reading is the second route's, which recheck.py holds against the first by value. The ideal
    reference is not looked at. A run without a deck is not read here (recheck.py names it missing)."""
    if view == "ideal":
        return gate, None
    with_deck = [r for r in runs if os.path.isfile(os.path.join(r, "deck.cir"))]
    if not with_deck:
        return gate, None
    first = with_deck[0]
    if ("switch_gate", first) not in cache:
        cache[("switch_gate", first)] = check_run(first, gate)
    why, found = cache[("switch_gate", first)]
    if why:
        return gate, why
    for run in with_deck[1:]:
        try:
            probed = probes(os.path.join(run, "deck.cir"))
        except Exception as e:
            return gate, f"switch gate: {e}"
        other = [p for p in probed if found is None or p != "xdut." + found]
        if other:
            return gate, (f"switch gate: {run}/deck.cir probes {', '.join(f'v({p})' for p in other)}, not the switch's "
                          f"gate {'xdut.' + found if found else '(none found: spec names no gate)'} that numpy finds for "
                          f"{first}")
    return (found if gate != "-" and found else gate), None


def main(argv=None):
    """On its own: `switch_gate.py RUN... [--gate G]` holds each run folder's deck against the switch numpy finds
    (G: spec's gate, `-` for none); `switch_gate.py --netlist FILE --subckt S` finds the switch of S, its ports
    taken as the nets. One line each; exit 1 when any is a problem."""
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("runs", nargs="*")
    ap.add_argument("--gate", default="-")
    ap.add_argument("--netlist")
    ap.add_argument("--subckt")
    a = ap.parse_args(argv)
    bad = 0
    for run in a.runs:
        why, g = check_run(run, a.gate)
        print(f"{run}: {why}" if why else f"{run}: switch gate {g}")
        bad += why is not None
    if a.netlist:
        try:
            defs = _recheck().read_subckts(a.netlist)
            sub = (a.subckt or "").lower()
            if sub not in defs:
                raise Problem(f"no subcircuit `{a.subckt}` in {a.netlist}")
            gate, devs, model = find(defs, sub, defs[sub][0])
            print(f"{a.netlist}: switch {', '.join(devs)} ({model}), gate {gate}")
        except Exception as e:
            print(f"{a.netlist}: switch gate: {e}")
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())

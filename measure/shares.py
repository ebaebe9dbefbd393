"""Post script of the ac bench: each noise source's share of F - 1 at 1 GHz.

    python3 -m measure.shares

Reads $SIGNOFF_DIR/shares_1g.txt, which the ac deck writes with ngspice's `print all`
after a one-point .noise at 1 GHz with a summary: one line `onoise... = value` for each
device, its output noise in V/sqrt(Hz). A source's share of F - 1 is its output noise
power over the 50-ohm source resistor's, both at the run's temperature, corrected to the
290 K source of F by measure.noise's rule (T/290, since the devices stay at the run's
temperature while the source is referred to 290 K):

    share_i = (onoise_i / onoise_rs)^2 * T/290

Devices are grouped by the nets they touch, never by their names: an extraction renames
every device (one per finger or array unit, in the layout's order), but keeps the
schematic's net names (design review R5). The nets come from the run's netlist of the leaf
cells ($SIGNOFF_NETLIST, the schematic or the extraction that signoff simulated) and the
cells' instance names from spice/lna.spice. The four groups that must be found are told
by the cells' ports alone (x, vbn, d3), which keep their names whatever the drawing:

    share_m1      lna_match: the NMOS whose gate is x (M1's residue after cancellation)
    share_m2      lna_cancel: the thin-oxide NMOS whose gate is x
    share_m2c     lna_cancel: the NMOS whose gate is vbc and whose drain (or source) is out
    share_m3      lna_cancel: the NMOS on d3 (the follower, its drain a port)
    share_bleed   lna_cancel: every device on a net of the bleed and its mirror (DR2)
    share_rf      lna_match: the feedback resistor, the one on x that is not on vbn (Rgb)
    share_rg      lna: the drawn gate resistances Rg2, Rg3, Rg2c (R4)
    share_other   all the rest (RL, the coil, the bias, the test path, ...)
    f_minus_1     their sum, which must equal (onoise_total^2 - onoise_rs^2)/onoise_rs^2 * T/290
                  within 0.1 %: a line counted twice or left out fails the script
"""

from __future__ import annotations

import os
import re
import sys

from . import post
from .netlist import NetlistError, read_subckts

LINE = re.compile(r"^(onoise\S*)\s*=\s*(\S+)$")
# a MOSFET's total line has its parts below it (.id, .rbpb, .1overf, ...); a line ending in
# _thermal or _1overf splits a resistor's line already counted
PART = re.compile(r"\.(id|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb|rd|rs|rg|1overf)$")
SUMMARY = ("onoise_spectrum", "onoise_total", "onoise_rs")
BLEED_NETS = {"pg", "pgf", "n", "m2rd", "sb", "spr", "spm", "rls0"}   # rls0: Rls to Msl
GROUPS = ("share_m1", "share_m2", "share_m2c", "share_m3", "share_bleed", "share_rf",
          "share_rg", "share_other")
SUM_RTOL = 1e-3
LNA_SPICE = os.path.join("spice", "lna.spice")


def read_contributions(path):
    """{name: V/sqrt(Hz)} from a `print all` of a one-point .noise run."""
    vals = {}
    for n, line in enumerate(open(path), 1):
        m = LINE.match(line.strip())
        if not m:
            continue  # ngspice prints non-noise vectors too (frequency, inoise_spectrum)
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise post.PostError(f"{path}:{n}: unparsable value in '{line.strip()}'")
    for name in ("onoise_rs", "onoise_spectrum"):
        if name not in vals:
            raise post.PostError(f"{path}: no {name} line")
    return vals


def read_cells(path):
    """{subcircuit: {device: (model, [nodes])}} of every .subckt in a netlist, lower case
    (measure.netlist.read_subckts: an X line's nodes are its words up to the first
    'name=value', the last of them being the model or subcircuit; R and C lines have two
    nodes)."""
    try:
        cells = read_subckts(path)
    except NetlistError as exc:
        raise post.PostError(str(exc)) from None
    return {name: {dev: (model, nodes) for dev, (model, nodes, _) in devices.items()}
            for name, (_, devices) in cells.items()}


def read_instances(path):
    """{instance: cell} of the X lines of every .subckt in spice/lna.spice (lna_stages
    holds xmatch and xcancel, lna holds xstages and xbias)."""
    try:
        cells = read_subckts(path)
    except NetlistError as exc:
        raise post.PostError(str(exc)) from None
    inst = {dev: model for _, devices in cells.values()
            for dev, (model, _, _) in devices.items() if dev.startswith("x")}
    if "xmatch" not in inst or "xcancel" not in inst:
        raise post.PostError(f"{path}: no instances xmatch and xcancel of the drawn cells")
    return inst


GENERATED = re.compile(r"^net_?\d")


def merge_chains(devices):
    """{device: (model, nets)} with each resistor given the nets of its whole series chain.

    A long resistor is drawn as segments in series, joined by nets that no label names
    (net_..., as the extraction or xschem numbers them): each segment takes the named nets
    at the chain's ends, so that it lands in the group of the resistor it is part of."""
    parent = {}

    def root(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a

    res = {d: nets for d, (model, nets) in devices.items()
           if not _is_mos(model) and model not in ("c",) and "cap" not in model}
    for d, nets in res.items():
        for n in nets[:2]:
            if GENERATED.match(n):
                parent[root(d)] = root(("net", n))
    named = {}
    for d, nets in res.items():
        named.setdefault(root(d), set()).update(n for n in nets if not GENERATED.match(n))
    out = {}
    for d, (model, nets) in devices.items():
        if d in res:
            out[d] = (model, list(nets) + sorted(named[root(d)] - set(nets)))
        else:
            out[d] = (model, nets)
    return out


def _is_mos(model):
    return "nfet" in model or "pfet" in model


def group_of(cell, model, nodes):
    """The group of one device of a leaf cell, from its model and nets."""
    if cell == "lna_match":
        if _is_mos(model) and nodes[1] == "x":
            return "share_m1"
        if not _is_mos(model) and "res" in model and "x" in nodes[:2] and "vbn" not in nodes[:2]:
            return "share_rf"
    if cell == "lna_cancel":
        if BLEED_NETS & set(nodes):
            return "share_bleed"
        if _is_mos(model) and "nfet" in model:
            d, g = nodes[0], nodes[1]
            if g == "x" and "lvt" not in model:
                return "share_m2"
            if g == "vbc" and "out" in (d, nodes[2]):
                return "share_m2c"
            if "d3" in (d, nodes[2]):
                return "share_m3"
    return "share_other"


def classify(key, instances, cells):
    """The group of one noise line, such as 'onoise.m.xdut.xlna.xstages.xcancel.x3.msky...':
    the device below the first instance of a leaf cell of the netlist, grouped by its nets
    (cells as merge_chains gives them)."""
    words = key.split(".")
    for j, w in enumerate(words[1:-1], 1):
        cell = instances.get(w)
        if cell in cells:
            dev = words[j + 1]
            if dev not in cells[cell]:
                raise post.PostError(f"noise line {key}: no device {dev} in .subckt {cell}")
            model, nodes = cells[cell][dev]
            return group_of(cell, model, nodes)
    # an element of lna's own levels: the drawn gate resistances, the coil's resistor, ...
    if words[0] == "onoise_r" and "xlna" in words and words[-1].startswith("rg"):
        return "share_rg"
    return "share_other"


def shares(vals, temp_c, instances, cells):
    """{group: share of F - 1 at 290 K}, and f_minus_1, their sum checked against ngspice's
    total output noise."""
    rs = vals["onoise_rs"] ** 2
    scale = (temp_c + 273.15) / 290.0
    cells = {name: merge_chains(devices) for name, devices in cells.items()}
    out = {g: 0.0 for g in GROUPS}
    for k, v in vals.items():
        if k in SUMMARY or k.startswith("onoise_rs"):
            continue
        if k.endswith(("_1overf", "_thermal")):
            continue
        if k.startswith("onoise.m.") and PART.search(k):
            continue
        out[classify(k, instances, cells)] += v * v / rs * scale
    total = sum(out.values())
    expect = (vals["onoise_spectrum"] ** 2 - rs) / rs * scale
    if abs(total - expect) > SUM_RTOL * abs(expect):
        raise post.PostError(f"the device lines sum to F - 1 = {total:.6g}, but ngspice's "
                             f"total output noise gives {expect:.6g}")
    found = [g for g in ("share_m1", "share_m2", "share_m3", "share_rf") if out[g] == 0.0]
    if found:
        raise post.PostError("no noise line for " + ", ".join(found) + " (no device on "
                             "those nets in the netlist)")
    out["f_minus_1"] = total
    return out


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    temp_c = post.env_float("SIGNOFF_TEMP")
    netlist = post.env("SIGNOFF_NETLIST")
    if not os.path.isfile(netlist):
        raise post.PostError(f"SIGNOFF_NETLIST = {netlist} is not a file")
    if not os.path.isfile(LNA_SPICE):
        raise post.PostError(f"{LNA_SPICE} is missing (run from the project's root)")
    vals = read_contributions(post.run_file("shares_1g.txt"))
    figs = shares(vals, temp_c, read_instances(LNA_SPICE), read_cells(netlist))
    post.emit(sorted(figs.items()))


def main(argv=None):
    return post.run_main("measure.shares", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

"""Electromigration check of the drawn core: the em bench of signoff/core.toml.

    $PYTHON_EXE -m measure.em deck  RUN_DIR    writes the operating point's deck
    $PYTHON_EXE -m measure.em check RUN_DIR    currents, widths and cuts, use; prints figures

benches/em.sh runs both around ngspice. Only the standard library here, and KLayout's
Python module (klayout.db) for the GDS, imported where it is used: $PYTHON_EXE (default
/opt/eda/bin/python) has it.

The limits are the kit's average DC currents at a junction temperature of 90 C (tech LEF
sky130_fd_sc_hd__nom.tlef; the Tool notes for Libnac, section Electromigration): met1 and met2 2.8 mA
per um of width, met3 and met4 6.8 mA/um, met5 10.17 mA/um; mcon 0.36 mA a cut, via
0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA. li1 and licon carry no DC current by the
contract, so they are no layer of a segment.

1. deck: lna of spice/lna.spice (the two drawn stages with the gate resistances, the wire
   loads, Vd3 and the coil, and lna_bias from its schematic) with the bench's 100 uA into
   ibias: the template benches/em_op.sp, the run's header ($SIGNOFF_HEADER) and a copy of
   the run's netlist ($SIGNOFF_NETLIST) in which each drawn cell's .subckt is renamed CELL_em
   and wrapped in a level named CELL that puts a 0 V source on every port (the port
   currents). Then one `op` and a print of each device current that a named current sums
   (`@m...[id]` of the kit's MOS inside each X instance), with em_devices.json saying which
   device each print is.
2. check: the named DC currents (the contract of the em sidecars), from the devices by
   their model, gate net and channel nets, never by a device name, and from the port
   sources:

       i_m1    lna_match  nfet_01v8 with gate x, from m1d to vss        (M1)
       i_m2    lna_cancel nfet_01v8 with gate x, from m2d to vss        (M2, also M2c's)
       i_m3    lna_cancel nfet_01v8_lvt with gate ys, from d3 to out    (M3)
       i_mb    lna_cancel pfet_01v8 with gate pgf, from sb to out       (the bleed Mb)
       i_mpr   lna_cancel pfet_01v8 with gate pg, from spr to n         (the bleed's reference)
       i_m2r   lna_cancel nfet_01v8 with gate vbn, from m2rd to vss     (M2r, also M2rc's)
       i_mls   lna_cancel nfet_01v8 with gate n, from vdd to pg         (Mls, also Rls's and
                                                                        the switch Msl's)
       i_vdd   lna_cancel: into its vdd port
       i_vss   lna_cancel: out of its vss port

   A device current is the sum of |@m[id]| over its devices: ngspice's BSIM4 gives [id] in
   the device's own forward sense, the same value whichever way the extraction wrote a
   finger's drain and source (seen on this kit: x0 and x14 of lna_match, written
   m1d-x-vss and vss-x-m1d, both read +71.5 uA). Kirchhoff checks each sum within 1 %, so
   a device counted twice or missed fails: i_m1 against the current into lna_match's port
   ld and against its port vss, i_m3 against lna_cancel's port d3, i_m2 against i_m3 + i_mb +
   lna_cancel's port out (M2c's drains, M3's source and the bleed's drains meet on out),
   i_m2r against i_mpr (the replica branch: n joins Mpr's drain, M2rc's drain and Mls's
   gate only), i_mb + i_mpr + i_mls against lna_cancel's port vdd and i_m2 + i_m2r + i_mls
   against its port vss. The last two and lna_match's vss show that the named currents are
   every DC current of the two cells: a DC path with no named current fails. Then, for
   each cell, build/gds/CELL.gds (flattened top cell) and the sidecar CELL.em that the
   layout script writes beside it (folder $EM_SIDECAR_DIR, default build/gds; the variable
   is for trying the bench with a sidecar of one's own). One line a segment:

       # path  layer  x1 y1 x2 y2  flow  current  share
       y       met2   136.0 132.1 150.0 133.4  x  i_m1  1

   A metal segment's width is the least, over the box, of the summed width of the layer's
   merged metal clipped to the box, across a line perpendicular to the flow (x or y); a cut
   segment (flow 'cuts') counts the cuts of its layer whose centre lies in the box (Magic
   writes each cut as its own square; a cut of another size fails). Then

       limit = width x mA/um  or  cuts x mA/cut
       use   = 100 x current x share / limit            (in %)

   Prints em_i_NAME_ma for each current, em_use_CELL_PATH_pct for each path (its largest
   segment use), em_use_max_pct over both cells; writes em_table.md into the run folder.

Anything that can't be measured stops the bench with a message on stderr and exit 1: a
missing GDS or sidecar, a line that does not parse, an unknown layer, path or current name,
a path with no segment, a box with no metal or no cut of its layer, metal that does not
cross its box, a failed operating point, a current that is zero (but those of MAY_BE_ZERO),
negative or not finite, a sum of device currents that a port's current does not match.
"""

from __future__ import annotations

import json
import math
import os
import re
import sys

from measure.netlist import NetlistError
from measure.netlist import read_subckts as _read_subckts

ROOT_GDS = os.path.join("build", "gds")
LNA_SPICE = os.path.join("spice", "lna.spice")
TEMPLATE = os.path.join("benches", "em_op.sp")
CELLS = ("lna_match", "lna_cancel")

# the kit's DC limits at a 90 C junction (tech LEF), mA per um of width or mA per cut
METAL_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
CUT_MA = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
# GDS layer/datatype of each (the kit's KLayout map, libs.tech/klayout/tech/sky130A.map)
GDS_LAYER = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
             "met5": (72, 20), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44),
             "via3": (70, 44), "via4": (71, 44)}
# the side of one cut square as Magic writes it for sky130 (um)
CUT_SIDE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}

# each cell's paths (every one must have a segment) and the currents its sidecar may name
PATHS = {
    "lna_match": ("m1_drain", "y", "ld", "vss"),
    "lna_cancel": ("m2_drain", "m2_source", "m2c_drain", "out", "m3_drain", "m3_source",
                   "bleed", "replica", "shifter", "vdd", "vss"),
}
CURRENTS = {
    "lna_match": ("i_m1",),
    "lna_cancel": ("i_m2", "i_m3", "i_mb", "i_mpr", "i_m2r", "i_mls", "i_vdd", "i_vss"),
}
# device currents: cell, model, gate net, channel from, channel to
DEVICE_CURRENTS = {
    "i_m1": ("lna_match", "sky130_fd_pr__nfet_01v8", "x", "m1d", "vss"),
    "i_m2": ("lna_cancel", "sky130_fd_pr__nfet_01v8", "x", "m2d", "vss"),
    "i_m3": ("lna_cancel", "sky130_fd_pr__nfet_01v8_lvt", "ys", "d3", "out"),
    "i_mb": ("lna_cancel", "sky130_fd_pr__pfet_01v8", "pgf", "sb", "out"),
    "i_mpr": ("lna_cancel", "sky130_fd_pr__pfet_01v8", "pg", "spr", "n"),
    "i_m2r": ("lna_cancel", "sky130_fd_pr__nfet_01v8", "vbn", "m2rd", "vss"),
    "i_mls": ("lna_cancel", "sky130_fd_pr__nfet_01v8", "n", "vdd", "pg"),
}
# port currents: cell, port, sign (+1: into the cell's port, -1: out of it)
PORT_CURRENTS = {"i_vdd": ("lna_cancel", "vdd", 1), "i_vss": ("lna_cancel", "vss", -1)}
# a device sum must equal what the ports give within 1 %
CROSS_RTOL = 0.01
ZERO_A = 1e-9   # a current below 1 nA counts as none
# currents that may read none: Mls is cut off at ss_cold (its gate n at 0.22 V, pg at 0 V:
# the bleed's reference loop at its rail), which the port sums on vdd and vss still check
MAY_BE_ZERO = ("i_mls",)

DEVICES_JSON = "em_devices.json"
OP_DECK = "em_op.sp"
OP_LOG = "em_op.log"
CELLS_SPICE = "em_cells.spice"
TABLE = "em_table.md"


class EmError(Exception):
    """The check can't be made."""


# ---- the use arithmetic -------------------------------------------------------------------

def is_cut(layer):
    return layer in CUT_MA


def limit_ma(layer, amount):
    """The layer's DC limit in mA for a least width (um, metal) or a cut count."""
    if layer in METAL_MA_PER_UM:
        return amount * METAL_MA_PER_UM[layer]
    if layer in CUT_MA:
        return amount * CUT_MA[layer]
    raise EmError(f"unknown layer '{layer}'")


def use_pct(current_ma, share, layer, amount):
    """100 x current x share / limit, in %."""
    lim = limit_ma(layer, amount)
    if not lim > 0:
        raise EmError(f"{layer}: no {'cut' if is_cut(layer) else 'width'} (limit 0 mA)")
    return 100.0 * current_ma * share / lim


# ---- the sidecar --------------------------------------------------------------------------

class Segment:
    __slots__ = ("cell", "path", "layer", "box", "flow", "current", "share", "where")

    def __init__(self, cell, path, layer, box, flow, current, share, where):
        self.cell, self.path, self.layer, self.box = cell, path, layer, box
        self.flow, self.current, self.share, self.where = flow, current, share, where


def _number(text, what, where):
    try:
        v = float(text)
    except ValueError:
        raise EmError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(v):
        raise EmError(f"{where}: {what} '{text}' is not finite")
    return v


def read_sidecar(path, cell):
    """The segments of one cell's sidecar file; EmError on any line that does not parse or
    names an unknown layer, path or current, and on a path of the cell with no segment."""
    if not os.path.isfile(path):
        raise EmError(f"{path} is missing (the layout script writes it beside the GDS)")
    segs = []
    with open(path, encoding="utf-8", errors="replace") as f:
        for n, raw in enumerate(f, 1):
            where = f"{path}:{n}"
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            w = line.split()
            if len(w) != 9:
                raise EmError(f"{where}: {len(w)} fields, not 9 (path layer x1 y1 x2 y2 "
                              f"flow current share): '{raw.rstrip()}'")
            p, layer, flow, cur = w[0], w[1], w[6], w[7]
            if p not in PATHS[cell]:
                raise EmError(f"{where}: unknown path '{p}' for {cell} (one of "
                              f"{', '.join(PATHS[cell])})")
            if layer not in GDS_LAYER:
                raise EmError(f"{where}: unknown layer '{layer}' (one of "
                              f"{', '.join(GDS_LAYER)})")
            if cur not in CURRENTS[cell]:
                raise EmError(f"{where}: unknown current '{cur}' for {cell} (one of "
                              f"{', '.join(CURRENTS[cell])})")
            if is_cut(layer) and flow != "cuts":
                raise EmError(f"{where}: {layer} is a cut layer: its flow must be 'cuts', "
                              f"not '{flow}'")
            if not is_cut(layer) and flow not in ("x", "y"):
                raise EmError(f"{where}: {layer} is a metal: its flow must be x or y, "
                              f"not '{flow}'")
            x1, y1, x2, y2 = (_number(t, "coordinate", where) for t in w[2:6])
            if not (x2 > x1 and y2 > y1):
                raise EmError(f"{where}: the box needs x1 < x2 and y1 < y2")
            share = _number(w[8], "share", where)
            if not 0 < share <= 1:
                raise EmError(f"{where}: share {share:g} is not in (0, 1]")
            segs.append(Segment(cell, p, layer, (x1, y1, x2, y2), flow, cur, share, where))
    missing = [p for p in PATHS[cell] if not any(s.path == p for s in segs)]
    if missing:
        raise EmError(f"{path}: no segment for the path(s) {', '.join(missing)} of {cell}")
    return segs


# ---- the GDS ------------------------------------------------------------------------------

def _klayout():
    try:
        import klayout.db as db
    except ImportError:
        raise EmError(f"{sys.executable} has no klayout module: run this with $PYTHON_EXE "
                      f"(default /opt/eda/bin/python)") from None
    return db


class Gds:
    """The flattened top cell of one GDS, its layers read on demand."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise EmError(f"{path} is missing (make gds builds it)")
        db = _klayout()
        self.db, self.path = db, path
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise EmError(f"{path}: {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self._merged, self._cuts = {}, {}

    def _region(self, layer):
        ln, dt = GDS_LAYER[layer]
        li = self.layout.find_layer(ln, dt)
        if li is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(li))

    def metal(self, layer):
        if layer not in self._merged:
            self._merged[layer] = self._region(layer).merged()
        return self._merged[layer]

    def cuts(self, layer):
        """Each cut of the layer as (doubled centre x, doubled centre y) in dbu, exact
        repeats (a cut written twice) once; EmError for a shape that is no single cut."""
        if layer not in self._cuts:
            side = round(CUT_SIDE[layer] / self.dbu)
            centres, odd = set(), []
            for poly in self._region(layer).each():
                b = poly.bbox()
                if not (poly.is_box() and b.width() == side and b.height() == side):
                    odd.append(b)
                    continue
                centres.add((b.left + b.right, b.bottom + b.top))
            self._cuts[layer] = (centres, odd)
        return self._cuts[layer]

    def box(self, seg):
        x1, y1, x2, y2 = (round(v / self.dbu) for v in seg.box)
        return self.db.Box(x1, y1, x2, y2)

    def count_cuts(self, seg):
        """Cuts of the segment's layer with their centre in its box (edges included)."""
        b = self.box(seg)
        centres, odd = self.cuts(seg.layer)
        inside = [o for o in odd if b.contains(o.center())]
        if inside:
            o = inside[0]
            raise EmError(f"{seg.where}: a {seg.layer} shape of {o.width() * self.dbu:g} x "
                          f"{o.height() * self.dbu:g} um at ({o.center().x * self.dbu:g}, "
                          f"{o.center().y * self.dbu:g}) is not one {CUT_SIDE[seg.layer]:g} um "
                          f"cut: can't count it")
        n = sum(1 for cx, cy in centres
                if 2 * b.left <= cx <= 2 * b.right and 2 * b.bottom <= cy <= 2 * b.top)
        if n == 0:
            raise EmError(f"{seg.where}: no {seg.layer} cut in the box")
        return n

    def least_width(self, seg):
        """The least summed width (um) of the merged metal clipped to the box, across a
        line perpendicular to the flow, and where along the flow it is (um)."""
        db = self.db
        b = self.box(seg)
        clip = self.metal(seg.layer) & db.Region(b)
        if clip.is_empty():
            raise EmError(f"{seg.where}: no {seg.layer} in the box")
        along_x = seg.flow == "x"
        lo, hi = (b.left, b.right) if along_x else (b.bottom, b.top)
        stops = {lo, hi}
        for poly in clip.each():
            pts = list(poly.each_point_hull())
            for h in range(poly.holes()):
                pts += list(poly.each_point_hole(h))
            stops.update(p.x if along_x else p.y for p in pts)
        stops = sorted(s for s in stops if lo <= s <= hi)
        best = None
        # the summed width is constant between two vertex coordinates (a Manhattan drawing),
        # or linear (45-degree edges): a slab one dbu wide at each end of each interval
        for a, c in zip(stops, stops[1:]):
            for s in {a, c - 1}:
                slab = db.Box(s, b.bottom, s + 1, b.top) if along_x else \
                    db.Box(b.left, s, b.right, s + 1)
                width = (clip & db.Region(slab)).area()   # dbu^2 over a 1-dbu slab: dbu
                if best is None or width < best[0]:
                    best = (width, s)
        width_um, at_um = best[0] * self.dbu, (best[1] + 0.5) * self.dbu
        if width_um <= 0:
            raise EmError(f"{seg.where}: the {seg.layer} does not cross the box along its "
                          f"flow ({seg.flow}): nothing at {seg.flow} = {at_um:g} um")
        return width_um, at_um


# ---- the operating point ------------------------------------------------------------------

def read_subckts(path):
    """measure.netlist.read_subckts, its failure as EmError."""
    try:
        return _read_subckts(path)
    except NetlistError as exc:
        raise EmError(str(exc)) from None


def instance_paths(lna_spice):
    """{cell: instance path below the deck's Xdut}: the deck's Xdut is an lna, whose one
    lna_stages instance holds each drawn cell once (spice/lna.spice)."""
    cells = read_subckts(lna_spice)

    def holds(parent, child):
        return [d for d, (m, _, _) in cells.get(parent, ([], {}))[1].items() if m == child]
    stages = holds("lna", "lna_stages")
    if len(stages) != 1:
        raise EmError(f"{lna_spice}: lna holds {len(stages)} lna_stages, not one")
    found = {}
    for c in CELLS:
        inst = holds("lna_stages", c)
        if len(inst) != 1:
            raise EmError(f"{lna_spice}: lna_stages holds {len(inst)} {c}, not one")
        found[c] = inst[0]
    return {c: f"xdut.{stages[0]}.{found[c]}" for c in CELLS}


def select_devices(name, cells):
    """The devices summed into one device current: those of the model with the gate net,
    each of which must have its channel on the 'from' and 'to' nets."""
    cell, model, gate, frm, to = DEVICE_CURRENTS[name]
    if cell not in cells:
        raise EmError(f"{name}: the netlist has no .subckt {cell}")
    out = []
    for dev, (m, nodes, params) in sorted(cells[cell][1].items()):
        if m != model or len(nodes) != 4 or nodes[1] != gate:
            continue
        d, s = nodes[0], nodes[2]
        if {d, s} != {frm, to}:
            raise EmError(f"{name}: {cell} device {dev} ({model}, gate {gate}) has its "
                          f"channel on {d} and {s}, not on {frm} and {to}")
        for p in params:
            k, v = p.split("=", 1)
            if k in ("m", "mult") and v not in ("1", "1.0"):
                raise EmError(f"{name}: {cell} device {dev} has {p}: the bench reads one "
                              f"device per instance")
        out.append(dev)
    if not out:
        raise EmError(f"{name}: no {model} with gate {gate} in {cell}")
    return out


def write_deck(run_dir, header, netlist, root="."):
    """em_cells.spice, em_op.sp and em_devices.json in run_dir."""
    for p, what in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        if not os.path.isfile(p):
            raise EmError(f"{what} = {p} is not a file")
    cells = read_subckts(netlist)
    paths = instance_paths(os.path.join(root, LNA_SPICE))
    # the netlist, each drawn cell renamed CELL_em, then the wrapping levels
    text = open(netlist, encoding="ascii", errors="replace").read()
    out = []
    for c in CELLS:
        if c not in cells:
            raise EmError(f"{netlist}: no .subckt {c}")
        pat = re.compile(rf"^(\.subckt\s+){c}(?=\s)", re.I | re.M)
        text, n = pat.subn(rf"\g<1>{c}_em", text)
        if n != 1:
            raise EmError(f"{netlist}: {n} .subckt {c} lines, not one")
        text = re.sub(rf"^(\.ends\s+){c}\s*$", rf"\g<1>{c}_em", text, flags=re.I | re.M)
    out.append(text.rstrip("\n"))
    for c in CELLS:
        ports = cells[c][0]
        out.append(f"* {c}: the extracted cell with a 0 V source on each port (em bench)")
        out.append(f".subckt {c} {' '.join(ports)}")
        for p in ports:
            out.append(f"Vem_{p} {p} em_{p} 0")
        out.append(f"xc {' '.join('em_' + p for p in ports)} {c}_em")
        out.append(f".ends {c}")
    with open(os.path.join(run_dir, CELLS_SPICE), "w") as f:
        f.write("\n".join(out) + "\n")
    # the prints: every port current, then each device of each device current
    lets, devices = [], {}
    k = 0
    for c in CELLS:
        for p in cells[c][0]:
            v = f"em_port_{c}_{p}"
            lets.append(f"let {v} = i(v.{paths[c]}.vem_{p})")
            lets.append(f"print {v}")
    for name in DEVICE_CURRENTS:
        cell, model = DEVICE_CURRENTS[name][:2]
        for dev in select_devices(name, cells):
            v = f"em_dev_{k}"
            k += 1
            lets.append(f"let {v} = @m.{paths[cell]}.xc.{dev}.m{model}[id]")
            lets.append(f"print {v}")
            devices[v] = {"current": name, "cell": cell, "device": dev}
    with open(os.path.join(run_dir, DEVICES_JSON), "w") as f:
        json.dump({"devices": devices,
                   "ports": {c: cells[c][0] for c in CELLS}}, f, indent=1)
    tpl = open(os.path.join(root, TEMPLATE)).read().split("\n")
    body = "\n".join(tpl[1:])
    # the template's includes are the project's own files, relative to its root
    body = re.sub(r"^\.include (?!/)", f".include {os.path.abspath(root)}/", body,
                  flags=re.M)
    if body.count("@PRINTS@") != 1:
        raise EmError(f"{TEMPLATE}: needs one @PRINTS@ line")
    body = body.replace("@PRINTS@", "\n".join(lets))
    deck = "\n".join([tpl[0], f".include {os.path.abspath(header)}",
                      f".include {os.path.abspath(os.path.join(run_dir, CELLS_SPICE))}",
                      body])
    with open(os.path.join(run_dir, OP_DECK), "w") as f:
        f.write(deck)


PRINT = re.compile(r"^(em_(?:port|dev)_\S+)\s*=\s*(\S+)\s*$")
LOG_ERRORS = re.compile(r"^(error|fatal)|error:|no such vector|singular matrix|"
                        r"simulation\(s\) aborted|source stepping failed|"
                        r"timestep too small|could not find", re.I)


def read_log(path):
    """{name: value} of the em_* prints of the operating point's log; EmError when ngspice
    reported an error there."""
    if not os.path.isfile(path):
        raise EmError(f"{path} is missing (the operating point did not run)")
    vals = {}
    with open(path, encoding="utf-8", errors="replace") as f:
        for n, line in enumerate(f, 1):
            if LOG_ERRORS.search(line):
                raise EmError(f"{path}:{n}: the operating point failed: {line.strip()}")
            m = PRINT.match(line.strip())
            if m:
                vals[m.group(1)] = _number(m.group(2), m.group(1), f"{path}:{n}")
    return vals


def currents(run_dir):
    """{name: current in A} of the contract, from the operating point's log."""
    meta = json.load(open(os.path.join(run_dir, DEVICES_JSON)))
    vals = read_log(os.path.join(run_dir, OP_LOG))

    def val(v):
        if v not in vals:
            raise EmError(f"{OP_LOG}: no print of {v}")
        return vals[v]

    out = {name: 0.0 for name in DEVICE_CURRENTS}
    seen = {name: 0 for name in DEVICE_CURRENTS}
    for v, d in meta["devices"].items():
        out[d["current"]] += abs(val(v))
        seen[d["current"]] += 1
    for name, n in seen.items():
        if n == 0:
            raise EmError(f"{name}: no device printed")
    ports = {(c, p): val(f"em_port_{c}_{p}") for c in CELLS for p in meta["ports"][c]}
    for name, (c, p, sign) in PORT_CURRENTS.items():
        if (c, p) not in ports:
            raise EmError(f"{name}: {c} has no port {p}")
        out[name] = sign * ports[(c, p)]
    for name, v in out.items():
        if not math.isfinite(v) or (v < ZERO_A and name not in MAY_BE_ZERO):
            raise EmError(f"{name} = {v:g} A: zero, negative or not finite (the operating "
                          f"point or the device selection is wrong)")
    # Kirchhoff on the nets that a port reaches: a device counted twice or missed fails
    checks = [("i_m1", out["i_m1"], "lna_match's port ld", ports[("lna_match", "ld")]),
              ("i_m1", out["i_m1"], "lna_match's port vss", -ports[("lna_match", "vss")]),
              ("i_m3", out["i_m3"], "lna_cancel's port d3", ports[("lna_cancel", "d3")]),
              ("i_m2", out["i_m2"], "i_m3 + i_mb + lna_cancel's port out",
               out["i_m3"] + out["i_mb"] + ports[("lna_cancel", "out")]),
              ("i_m2r", out["i_m2r"], "i_mpr", out["i_mpr"]),
              ("i_mb + i_mpr + i_mls", out["i_mb"] + out["i_mpr"] + out["i_mls"],
               "lna_cancel's port vdd", ports[("lna_cancel", "vdd")]),
              ("i_m2 + i_m2r + i_mls", out["i_m2"] + out["i_m2r"] + out["i_mls"],
               "lna_cancel's port vss", -ports[("lna_cancel", "vss")])]
    for name, v, what, ref in checks:
        if abs(v - ref) > CROSS_RTOL * abs(v):
            raise EmError(f"{name} = {v * 1e3:.4g} mA from its devices, but {what} gives "
                          f"{ref * 1e3:.4g} mA")
    return out


# ---- the check ----------------------------------------------------------------------------

def measure(segs, gds, amps):
    """[(segment, width um or cuts, where, limit mA, load mA, use %)] for one cell."""
    rows = []
    for s in segs:
        if is_cut(s.layer):
            amount, at = gds.count_cuts(s), None
        else:
            amount, at = gds.least_width(s)
        load = amps[s.current] * 1e3 * s.share
        rows.append((s, amount, at, limit_ma(s.layer, amount), load,
                     use_pct(amps[s.current] * 1e3, s.share, s.layer, amount)))
    return rows


def figures(rows_by_cell, amps):
    figs = [(f"em_{n}_ma", amps[n] * 1e3) for n in
            list(DEVICE_CURRENTS) + list(PORT_CURRENTS)]
    worst = []
    for cell in CELLS:
        for p in PATHS[cell]:
            u = max(r[5] for r in rows_by_cell[cell] if r[0].path == p)
            figs.append((f"em_use_{cell}_{p}_pct", u))
            worst.append(u)
    figs.append(("em_use_max_pct", max(worst)))
    return figs


def table(rows_by_cell, amps, sidecar_dir):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# Electromigration at corner {corner} (em bench, measure.em)", "",
             "Limits: the kit's DC currents at a 90 C junction (met1/met2 2.8 mA/um, "
             "met3/met4 6.8, met5 10.17; mcon 0.36 mA a cut, via 0.29, via2/via3 0.48, "
             "via4 2.49). Widths are the least summed width across the flow inside the "
             "segment's box, cuts those with their centre in it; GDS build/gds/CELL.gds, "
             f"sidecars {sidecar_dir}/CELL.em.", "",
             "Currents (operating point of the extracted stages with lna_bias, 100 uA into ibias): " +
             ", ".join(f"{n} {amps[n] * 1e3:.3f} mA" for n in
                       list(DEVICE_CURRENTS) + list(PORT_CURRENTS)), "",
             "| cell | path | segment | layer | least width (um) or cuts | limit (mA) "
             "| current x share (mA) | use (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for s, amount, at, lim, load, use in rows_by_cell[cell]:
            seg = (f"({s.box[0]:g}, {s.box[1]:g})-({s.box[2]:g}, {s.box[3]:g}) "
                   f"line {s.where.rsplit(':', 1)[1]}")
            amt = f"{amount} cut{'' if amount == 1 else 's'}" if is_cut(s.layer) else \
                f"{amount:.3f} (at {s.flow} = {at:.3f})"
            lines.append(f"| {cell} | {s.path} | {seg} | {s.layer} | {amt} | {lim:.3f} | "
                         f"{amps[s.current] * 1e3:.3f} x {s.share:g} = {load:.3f} "
                         f"({s.current}) | {use:.1f} |")
    return "\n".join(lines) + "\n"


def check(run_dir, root="."):
    sidecar_dir = os.environ.get("EM_SIDECAR_DIR", "").strip() or os.path.join(root, ROOT_GDS)
    sidecar_dir = os.path.normpath(sidecar_dir)
    segs = {c: read_sidecar(os.path.join(sidecar_dir, f"{c}.em"), c) for c in CELLS}
    gds = {c: Gds(os.path.normpath(os.path.join(root, ROOT_GDS, f"{c}.gds"))) for c in CELLS}
    amps = currents(run_dir)
    rows = {c: measure(segs[c], gds[c], amps) for c in CELLS}
    with open(os.path.join(run_dir, TABLE), "w") as f:
        f.write(table(rows, amps, sidecar_dir))
    return figures(rows, amps)


def emit(figs):
    bad = [n for n, v in figs if not math.isfinite(v)]
    if bad:
        raise EmError("not a finite number: " + ", ".join(bad))
    for n, v in figs:
        print(f"{n} = {v:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2 or argv[0] not in ("deck", "check"):
            raise EmError("usage: python -m measure.em deck|check RUN_DIR")
        run_dir = argv[1]
        if not os.path.isdir(run_dir):
            raise EmError(f"{run_dir} is not a folder")
        if argv[0] == "deck":
            write_deck(run_dir, os.environ.get("SIGNOFF_HEADER", ""),
                       os.environ.get("SIGNOFF_NETLIST", ""))
        else:
            emit(check(run_dir))
    except EmError as exc:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"measure.em: error (corner {corner}): {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

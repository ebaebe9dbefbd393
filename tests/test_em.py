"""measure.em, the em bench's check: widths and cuts measured in small GDS files built here
with KLayout (in pytest's tmp folder, never committed), the sidecar's reading, the currents
from an operating point's log, and the use arithmetic against hand figures.

The GDS parts run in a Python that has the klayout module: python3 itself, else $PYTHON_EXE
(default /opt/eda/bin/python), in a subprocess. With neither, those tests fail.
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import em

ROOT = Path(__file__).resolve().parent.parent

# The test GDS (um, dbu 1 nm), top cell 'top':
#   met1  a 10 x 2 um strip with a 1 um long neck 0.5 um wide in its middle (flow x)
#   met2  two strips 1.0 and 0.7 um wide, 1 um apart, along x
#   met3  a strip 1.2 um wide along y
#   via2  a 0.2 um cut in its own cell, placed as a 3 x 4 array (0.4 um pitch) at (30, 0)
#   via   one 0.5 x 0.5 um square at (40, 0): no single cut of the kit's 0.15 um
BUILD = r"""
import sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("top")
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
box(top, (68, 20), 0, 0, 4, 2)
box(top, (68, 20), 4, 0.75, 5, 1.25)
box(top, (68, 20), 5, 0, 10, 2)
box(top, (69, 20), 0, 10, 10, 11)
box(top, (69, 20), 0, 12, 10, 12.7)
box(top, (70, 20), 20, 0, 21.2, 10)
cut = ly.create_cell("cut")
box(cut, (69, 44), 0, 0, 0.2, 0.2)
top.insert(db.DCellInstArray(cut.cell_index(), db.DTrans(db.DVector(30, 0)),
                             db.DVector(0.4, 0), db.DVector(0, 0.4), 3, 4))
box(top, (68, 44), 40, 0, 40.5, 0.5)
ly.write(sys.argv[1])
"""

# Measure each segment [layer, [x1, y1, x2, y2], flow] of the GDS: its least width (um) or
# cut count, or the error's text.
MEASURE = r"""
import json, sys
from measure import em
g = em.Gds(sys.argv[1])
out = []
for layer, box, flow in json.loads(sys.argv[2]):
    s = em.Segment("top", "p", layer, tuple(box), flow, "i", 1.0, "seg")
    try:
        out.append(g.count_cuts(s) if em.is_cut(layer) else g.least_width(s)[0])
    except em.EmError as exc:
        out.append("error: " + str(exc))
print(json.dumps(out))
"""


def _has_klayout(py):
    try:
        return subprocess.run([py, "-c", "import klayout.db"],
                              capture_output=True).returncode == 0
    except OSError:
        return False


@pytest.fixture(scope="module")
def kpython():
    """A Python with the klayout module: python3 itself, else $PYTHON_EXE."""
    for py in (sys.executable, os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"):
        if py and (os.path.isfile(py) or shutil.which(py)) and _has_klayout(py):
            return py
    pytest.fail("neither python3 nor $PYTHON_EXE (default /opt/eda/bin/python) has the "
                "klayout module: the em bench's GDS check can't be tested")


def _run(py, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    res = subprocess.run([py, *args], cwd=ROOT, capture_output=True, text=True, env=env)
    assert res.returncode == 0, res.stdout + res.stderr
    return res.stdout


@pytest.fixture(scope="module")
def gds(kpython, tmp_path_factory):
    path = tmp_path_factory.mktemp("em_gds") / "t.gds"
    _run(kpython, "-c", BUILD, str(path))
    return path


def measure(kpython, gds, segs):
    return json.loads(_run(kpython, "-c", MEASURE, str(gds), json.dumps(segs)))


def test_widths_and_cuts(kpython, gds):
    got = measure(kpython, gds, [
        ["met1", [0, 0, 10, 2], "x"],        # the neck's 0.5 um, not the strip's 2 um
        ["met1", [0, -1, 3.5, 3], "x"],      # clipped to the box: the wide part only
        ["met2", [0, 9.5, 10, 13], "x"],     # two parallel strips: 1.0 + 0.7 um
        ["met3", [19, 1, 23, 9], "y"],       # along y: 1.2 um
        ["via2", [29.9, -0.1, 31.2, 1.6], "cuts"],   # the 3 x 4 array, flattened: 12
        ["via2", [29.9, -0.1, 30.7, 0.7], "cuts"],   # centres in the box only: 2 x 2
    ])
    assert got[0] == pytest.approx(0.5, abs=1e-9)
    assert got[1] == pytest.approx(2.0, abs=1e-9)
    assert got[2] == pytest.approx(1.7, abs=1e-9)
    assert got[3] == pytest.approx(1.2, abs=1e-9)
    assert got[4] == 12
    assert got[5] == 4


def test_gds_failures(kpython, gds):
    got = measure(kpython, gds, [
        ["met1", [50, 50, 60, 60], "x"],     # no metal in the box
        ["via2", [50, 50, 60, 60], "cuts"],  # no cut in the box
        ["met1", [8, 0, 12, 2], "x"],        # the strip ends inside the box along its flow
        ["via", [39.9, -0.1, 40.6, 0.6], "cuts"],   # a shape that is no single cut
    ])
    assert all(isinstance(g, str) and g.startswith("error:") for g in got), got
    assert "no met1 in the box" in got[0]
    assert "no via2 cut" in got[1]
    assert "does not cross the box" in got[2]
    assert "not one 0.15 um cut" in got[3]


def test_missing_gds_fails(kpython, tmp_path):
    code = ("import sys\nfrom measure import em\ntry:\n    em.Gds(sys.argv[1])\n"
            "except em.EmError as e:\n    print('error:', e)\n")
    out = _run(kpython, "-c", code, str(tmp_path / "none.gds"))
    assert out.startswith("error:") and "missing" in out


# ---- the sidecar --------------------------------------------------------------------------

FULL_MATCH = """# path layer x1 y1 x2 y2 flow current share
m1_drain via2 130.2 121.5 147.3 122.6 cuts i_m1 1
y        met2 136.0 132.1 150.0 133.4 x    i_m1 1   # the y bus
ld       met4 142.6 141.0 143.4 208.0 y    i_m1 1
vss      met2 141.0 20.0 155.0 100.0  y    i_m1 0.5
"""


def _sidecar(tmp_path, text):
    p = tmp_path / "lna_match.em"
    p.write_text(text)
    return str(p)


def test_sidecar_reads(tmp_path):
    segs = em.read_sidecar(_sidecar(tmp_path, FULL_MATCH), "lna_match")
    assert [s.path for s in segs] == ["m1_drain", "y", "ld", "vss"]
    assert segs[1].layer == "met2" and segs[1].flow == "x" and segs[1].box == (136.0, 132.1,
                                                                                 150.0, 133.4)
    assert segs[3].share == 0.5


@pytest.mark.parametrize("bad, says", [
    ("y met2 136.0 132.1 150.0 133.4 x i_m1\n", "8 fields, not 9"),        # truncated
    ("y met2 136.0 132.1 150.0\n", "5 fields, not 9"),                     # truncated
    ("y li1 136.0 132.1 150.0 133.4 x i_m1 1\n", "unknown layer 'li1'"),
    ("y metal2 136.0 132.1 150.0 133.4 x i_m1 1\n", "unknown layer 'metal2'"),
    ("y met2 136.0 132.1 150.0 133.4 x i_m9 1\n", "unknown current 'i_m9'"),
    ("y met2 136.0 132.1 150.0 133.4 x i_m2 1\n", "unknown current 'i_m2'"),  # lna_cancel's
    ("why met2 136.0 132.1 150.0 133.4 x i_m1 1\n", "unknown path 'why'"),
    ("y met2 136.0 132.1 150.0 133.4 cuts i_m1 1\n", "flow must be x or y"),
    ("y via2 136.0 132.1 150.0 133.4 x i_m1 1\n", "flow must be 'cuts'"),
    ("y met2 150.0 132.1 136.0 133.4 x i_m1 1\n", "x1 < x2"),
    ("y met2 136.0 132.1 150.0 133.4 x i_m1 1.5\n", "not in (0, 1]"),
    ("y met2 136.0 132.1 150.0 1e2x x i_m1 1\n", "is not a number"),
])
def test_sidecar_failures(tmp_path, bad, says):
    with pytest.raises(em.EmError, match=None) as exc:
        em.read_sidecar(_sidecar(tmp_path, FULL_MATCH + bad), "lna_match")
    assert says in str(exc.value)
    assert "lna_match.em:6" in str(exc.value)


def test_sidecar_path_without_segment(tmp_path):
    text = "".join(l + "\n" for l in FULL_MATCH.splitlines() if not l.startswith("ld"))
    with pytest.raises(em.EmError) as exc:
        em.read_sidecar(_sidecar(tmp_path, text), "lna_match")
    assert "no segment for the path(s) ld" in str(exc.value)


def test_sidecar_missing(tmp_path):
    with pytest.raises(em.EmError) as exc:
        em.read_sidecar(str(tmp_path / "lna_cancel.em"), "lna_cancel")
    assert "missing" in str(exc.value)


# ---- the use arithmetic -------------------------------------------------------------------

@pytest.mark.parametrize("current_ma, share, layer, amount, limit, use", [
    (6.7, 1, "via2", 10, 4.8, 139.583333),     # 10 via2 cuts x 0.48 mA
    (2.9, 1, "met2", 0.6, 1.68, 172.619048),   # 0.6 um of met2 x 2.8 mA/um
    (3.5, 1, "via", 9, 2.61, 134.099617),      # 9 via cuts x 0.29 mA
    (4.755, 1, "met3", 1.0, 6.8, 69.926471),
    (10.0, 0.5, "met5", 2.0, 20.34, 24.582104),
    (0.5, 0.25, "mcon", 2, 0.72, 17.361111),
    (3.0, 1, "via4", 1, 2.49, 120.481928),
    (2.0, 0.5, "met1", 0.5, 1.4, 71.428571),
    (3.0, 1, "met4", 0.6, 4.08, 73.529412),
    (3.0, 1, "via3", 4, 1.92, 156.25),
])
def test_use_arithmetic(current_ma, share, layer, amount, limit, use):
    assert em.limit_ma(layer, amount) == pytest.approx(limit, rel=1e-9)
    assert em.use_pct(current_ma, share, layer, amount) == pytest.approx(use, rel=1e-6)


def test_use_unknown_layer():
    with pytest.raises(em.EmError):
        em.limit_ma("li1", 1.0)


# ---- the currents -------------------------------------------------------------------------

NETLIST = """* two cells as an extraction writes them: one device per finger, drains either way
.subckt lna_match rfin x y ld vbn vbc vss
X0 m1d x vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=6.5 l=0.15
X1 vss x m1d vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=6.5 l=0.15
X2 m1d vbc y vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=6.5 l=0.15
X3 ld y vss sky130_fd_pr__res_high_po_5p73 l=2.25
.ends lna_match
.subckt lna_cancel x y out vbn vbc vdd vss
+ d3 wk
X0 vss x m2d vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X1 m2d x vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X2 out vbc m2d vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X3 d3 ys out out sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X4 out pgf sb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3
X5 n pg spr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3
X6 vss vbn m2rd vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X7 pg n vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X8 n vbc m2rd vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X9 rls0 vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X10 x wk vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends lna_cancel
"""


def _run_dir(tmp_path, values, ports=None, extra=""):
    """A run folder as measure.em deck and ngspice leave it: em_devices.json from NETLIST
    and an em_op.log printing values {device: A} and the port currents."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* header\n")
    em.write_deck(str(tmp_path), str(tmp_path / "header.spice"),
                  str(tmp_path / "cells.spice"), root=str(ROOT))
    meta = json.loads((tmp_path / em.DEVICES_JSON).read_text())
    lines = []
    for v, d in meta["devices"].items():
        lines.append(f"{v} = {values[(d['cell'], d['device'])]:.10e}")
    # the ports as Kirchhoff has them with GOOD: vdd = i_mb + i_mpr + i_mls,
    # vss = -(i_m2 + i_m2r + i_mls), lna_match's vss = -ld
    p = {("lna_match", "ld"): 2e-3, ("lna_match", "vss"): -2e-3, ("lna_cancel", "d3"): 1e-3,
         ("lna_cancel", "out"): 0.0, ("lna_cancel", "vdd"): 3.11e-3,
         ("lna_cancel", "vss"): -4.11e-3}
    p.update(ports or {})
    for c, plist in meta["ports"].items():
        for q in plist:
            lines.append(f"em_port_{c}_{q} = {p.get((c, q), 0.0):.10e}")
    (tmp_path / em.OP_LOG).write_text(extra + "\n".join(lines) + "\n")
    return str(tmp_path)


GOOD = {("lna_match", "x0"): 1e-3, ("lna_match", "x1"): 1e-3,
        ("lna_cancel", "x0"): 2e-3, ("lna_cancel", "x1"): 2e-3,
        ("lna_cancel", "x3"): 1e-3, ("lna_cancel", "x4"): 3e-3, ("lna_cancel", "x5"): 1e-4,
        ("lna_cancel", "x6"): -1e-4, ("lna_cancel", "x7"): 1e-5}


def test_deck_and_currents(tmp_path):
    run = _run_dir(tmp_path, GOOD)
    deck = (tmp_path / em.OP_DECK).read_text()
    # the cells renamed and wrapped, the devices by their nets: M1's two fingers, not M1c
    cells = (tmp_path / em.CELLS_SPICE).read_text()
    assert ".subckt lna_match_em rfin" in cells and ".subckt lna_cancel_em x" in cells
    assert "Vem_d3 d3 em_d3 0" in cells
    assert "@m.xdut.xstages.xmatch.xc.x0.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "@m.xdut.xstages.xmatch.xc.x2." not in deck
    assert "@m.xdut.xstages.xcancel.xc.x3.msky130_fd_pr__nfet_01v8_lvt[id]" in deck
    # M2r by its gate vbn, Mls by its gate n; M2rc (gate vbc, like M2c) is no device current
    assert "@m.xdut.xstages.xcancel.xc.x6.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "@m.xdut.xstages.xcancel.xc.x7.msky130_fd_pr__nfet_01v8[id]" in deck
    assert "@m.xdut.xstages.xcancel.xc.x8." not in deck
    # the switches: Msl (gate vbc, in Mls's path) and Mwk (drain on x, gate wk) are no device
    # current of their own
    assert "@m.xdut.xstages.xcancel.xc.x9." not in deck
    assert "@m.xdut.xstages.xcancel.xc.x10." not in deck
    assert "i(v.xdut.xstages.xcancel.vem_vdd)" in deck
    assert deck.count("\nop\n") == 1 and "\ntran " not in deck
    amps = em.currents(run)
    assert amps["i_m1"] == pytest.approx(2e-3)
    assert amps["i_m2"] == pytest.approx(4e-3)
    assert amps["i_m3"] == pytest.approx(1e-3)
    assert amps["i_mb"] == pytest.approx(3e-3)
    assert amps["i_mpr"] == pytest.approx(1e-4)
    assert amps["i_m2r"] == pytest.approx(1e-4)
    assert amps["i_mls"] == pytest.approx(1e-5)
    assert amps["i_vdd"] == pytest.approx(3.11e-3)
    assert amps["i_vss"] == pytest.approx(4.11e-3)


def test_currents_sign_free(tmp_path):
    # [id] reads the same whichever way a finger is written; a negative print counts too
    vals = dict(GOOD)
    vals[("lna_match", "x1")] = -1e-3
    assert em.currents(_run_dir(tmp_path, vals))["i_m1"] == pytest.approx(2e-3)


@pytest.mark.parametrize("change, ports, says", [
    ({("lna_match", "x1"): 0.5e-3}, {}, "port ld"),            # a finger missed
    ({("lna_cancel", "x4"): 2e-3}, {}, "i_m3 + i_mb"),          # the bleed wrong
    ({}, {("lna_cancel", "vdd"): 0.0}, "i_vdd = 0"),            # a zero current
    ({("lna_cancel", "x5"): float("nan")}, {}, "not finite"),
    ({("lna_cancel", "x5"): 0.0}, {}, "i_mpr = 0"),             # only i_mls may be none
    ({("lna_cancel", "x6"): 0.5e-4}, {}, "i_m2r"),              # the replica's two ends differ
    # a DC path that no named current holds: 0.1 mA more at a supply port
    ({}, {("lna_cancel", "vdd"): 3.21e-3}, "lna_cancel's port vdd"),
    ({}, {("lna_cancel", "vss"): -4.21e-3}, "lna_cancel's port vss"),
    ({}, {("lna_match", "vss"): -2.1e-3}, "lna_match's port vss"),
])
def test_currents_failures(tmp_path, change, ports, says):
    vals = dict(GOOD)
    vals.update(change)
    with pytest.raises(em.EmError) as exc:
        em.currents(_run_dir(tmp_path, vals, ports))
    assert says in str(exc.value)


def test_mls_cut_off(tmp_path):
    # Mls cut off (ss_cold): i_mls reads none and the supply sums still hold
    vals = dict(GOOD)
    vals[("lna_cancel", "x7")] = 3e-13
    amps = em.currents(_run_dir(tmp_path, vals, {("lna_cancel", "vdd"): 3.1e-3,
                                                 ("lna_cancel", "vss"): -4.1e-3}))
    assert amps["i_mls"] == pytest.approx(3e-13)
    assert em.use_pct(amps["i_mls"] * 1e3, 1, "via", 1) == pytest.approx(1.034e-7, rel=1e-3)


def test_failed_operating_point(tmp_path):
    run = _run_dir(tmp_path, GOOD, extra="Error: no convergence in op\n"
                                         "op simulation(s) aborted\n")
    with pytest.raises(em.EmError) as exc:
        em.currents(run)
    assert "operating point failed" in str(exc.value)


def test_device_on_other_nets_fails(tmp_path):
    bad = NETLIST.replace("X1 m2d x vss vss", "X1 m2d x out vss")
    (tmp_path / "cells.spice").write_text(bad)
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(em.EmError) as exc:
        em.write_deck(str(tmp_path), str(tmp_path / "header.spice"),
                      str(tmp_path / "cells.spice"), root=str(ROOT))
    assert "not on m2d and vss" in str(exc.value)

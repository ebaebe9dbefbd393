"""measure.allowance and docs/input_allowance.py without a simulator: SPICE numbers and
signoff's `where` words, the values.csv reader, and the input's largest passing
capacitance (design review R14) on made-up figures.

tests/cases/allowance_values.csv is a made-up values.csv in signoff's format (two corners,
no wire and 1 nH, 0-300 fF), with one row of another bench that the reader must skip. With
no wire, S11 at ff_hot_rh crosses -8 dB between 150 fF (-8.20) and 300 fF (-7.21), at
150 + 150 * 0.20 / 0.99 = 180.3 fF; behind 1 nH every point passes."""

from __future__ import annotations

import math
import shutil

import pytest

import conftest
from conftest import CASES, ROOT
from measure.allowance import (AllowanceError, Limit, allowance, crossing, parse_where,
                               read_values, spice_number)

ROWS = {"s11_pkg", "nf_pkg", "gain_pkg"}
LIMITS = [Limit("s11_pkg", max=-8), Limit("nf_pkg", max=5), Limit("gain_pkg", min=11)]
F = 1e-15


def script():
    return conftest.load_docs_script("input_allowance")


@pytest.mark.parametrize("text, value", [
    ("0.0", 0.0), ("0", 0.0), ("300f", 300e-15), ("1n", 1e-9), ("1.5n", 1.5e-9),
    ("75F", 75e-15), ("1e-9", 1e-9), ("2.5e-13", 2.5e-13), ("1meg", 1e6), ("1m", 1e-3),
    (".5n", 0.5e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "n", "1x", "1 n", "f300"])
def test_spice_number_refuses(text):
    with pytest.raises(AllowanceError):
        spice_number(text)


def test_parse_where():
    corner, params = parse_where("ff_hot_rh cpad=300f lbw=0.0")
    assert corner == "ff_hot_rh"
    assert params == pytest.approx({"cpad": 300e-15, "lbw": 0.0})
    assert parse_where("tt") == ("tt", {})
    with pytest.raises(AllowanceError):
        parse_where("cpad=300f lbw=0.0")
    with pytest.raises(AllowanceError):
        parse_where("tt cpad")


def test_read_values_case():
    got = read_values(CASES / "allowance_values.csv", ROWS)
    assert len(got) == 2 * 2 * 3
    assert all(set(v) == ROWS for v in got.values())
    key = next(k for k in got if k[0] == "ff_hot_rh" and k[1] == 0.0
               and math.isclose(k[2], 300e-15))
    assert got[key] == {"s11_pkg": -7.21, "nf_pkg": 4.67, "gain_pkg": 15.89}
    # the other bench's row 'gain' at plain 'tt' (no lbw, no cpad) was skipped: read as a
    # point it would have stopped the reader
    with pytest.raises(AllowanceError, match="lacks"):
        read_values(CASES / "allowance_values.csv", ROWS | {"gain"})


def test_read_values_needs_both_parameters(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\ns11_pkg,tt cpad=75f,-9,dB,schematic\n")
    with pytest.raises(AllowanceError, match="lbw"):
        read_values(p, ROWS)


def test_limit():
    assert Limit("s", max=-8).holds(-8.0) and not Limit("s", max=-8).holds(-7.99)
    assert Limit("g", min=11).holds(11.0) and not Limit("g", min=11).holds(10.9)
    assert not Limit("s", max=-8).holds(float("nan"))
    with pytest.raises(AllowanceError):
        Limit("x")
    with pytest.raises(AllowanceError):
        Limit("x", max=1, min=0)


def test_crossing():
    assert crossing(150, -8.20, 300, -7.21, -8) == pytest.approx(150 + 150 * 0.20 / 0.99)
    assert crossing(0, 4.8, 75, 5.2, 5) == pytest.approx(37.5)
    assert crossing(0, 1.0, 75, 1.0, 5) == 75          # flat: the failing point
    assert crossing(0, 4.0, 75, float("nan"), 5) == 75  # a figure that is not a number


def figs(table, corners=("a", "b")):
    """{(corner, cap): {row: value}} from {cap_ff: {corner: (s11, nf, gain)}}."""
    return {(k, c * F): dict(zip(("s11_pkg", "nf_pkg", "gain_pkg"), table[c][k]))
            for c in table for k in corners}


def test_allowance_edge_from_the_failing_corner():
    t = {0: {"a": (-12, 3, 17), "b": (-9.0, 4.0, 15)},
         75: {"a": (-12, 3, 17), "b": (-8.5, 4.4, 15)},
         150: {"a": (-11, 3, 17), "b": (-7.5, 4.8, 15)},
         225: {"a": (-10, 3, 17), "b": (-7.0, 5.2, 15)}}
    e = allowance(figs(t), [c * F for c in t], ["a", "b"], LIMITS)
    assert e.largest == pytest.approx(75 * F)
    assert e.first_fail == pytest.approx(150 * F)
    assert e.failures == [("s11_pkg", "b", -7.5)]
    assert e.edge == pytest.approx(112.5 * F)
    assert e.edge_by == ("s11_pkg", "b")


def test_allowance_least_edge_of_two_failing_rows():
    t = {0: {"a": (-9, 4.0, 17), "b": (-9.0, 4.9, 15)},
         100: {"a": (-8, 4.5, 17), "b": (-7.0, 5.9, 15)}}
    e = allowance(figs(t), [c * F for c in t], ["a", "b"], LIMITS)
    assert e.largest == 0
    assert {(r, k) for r, k, _ in e.failures} == {("s11_pkg", "b"), ("nf_pkg", "b")}
    assert e.edge == pytest.approx(10 * F)           # NF's 5 dB at 10 fF, before S11's 50
    assert e.edge_by == ("nf_pkg", "b")


def test_allowance_stops_at_the_first_failure():
    """A pass above a failing capacitance does not count: the allowance is a range from 0."""
    t = {0: {"a": (-9, 4, 17), "b": (-9, 4, 15)},
         75: {"a": (-9, 4, 17), "b": (-9, 4, 10.5)},
         150: {"a": (-9, 4, 17), "b": (-9, 4, 15)}}
    e = allowance(figs(t), [c * F for c in t], ["a", "b"], LIMITS)
    assert e.largest == 0 and e.first_fail == pytest.approx(75 * F)
    assert e.failures == [("gain_pkg", "b", 10.5)]


def test_allowance_fails_at_zero_and_passes_everywhere():
    bad = {0: {"a": (-7, 4, 17), "b": (-9, 4, 15)}, 75: {"a": (-9, 4, 17), "b": (-9, 4, 15)}}
    e = allowance(figs(bad), [0, 75 * F], ["a", "b"], LIMITS)
    assert e.largest is None and e.first_fail == 0 and e.edge is None
    good = {0: {"a": (-9, 4, 17), "b": (-9, 4, 15)}, 75: {"a": (-9, 4, 17), "b": (-9, 4, 15)}}
    e = allowance(figs(good), [75 * F, 0], ["a", "b"], LIMITS)
    assert e.largest == pytest.approx(75 * F) and e.first_fail is None


def test_allowance_refuses_a_missing_point():
    t = figs({0: {"a": (-9, 4, 17), "b": (-9, 4, 15)}})
    del t[("b", 0)]["nf_pkg"]
    with pytest.raises(AllowanceError, match="nf_pkg"):
        allowance(t, [0], ["a", "b"], LIMITS)
    whole = figs({0: {"a": (-9, 4, 17), "b": (-9, 4, 15)}})
    with pytest.raises(AllowanceError, match="no figures at a, 75 fF"):
        allowance(whole, [0, 75 * F], ["a", "b"], LIMITS)


def test_script_on_the_case(tmp_path):
    """docs/input_allowance.py's table and plot from the made-up case, as if each corner's
    signoff sim had written it."""
    ia = script()
    corners = ["tt", "ff_hot_rh"]
    for k in corners:
        (tmp_path / "run" / k / "spec").mkdir(parents=True)
        shutil.copy(CASES / "allowance_values.csv", tmp_path / "run" / k / "spec" / "values.csv")
    limits = dict(zip(("s11", "nf", "gain"), LIMITS))
    wires, caps = [0.0, 1e-9], [0.0, 150 * F, 300 * F]
    data = ia.collect(corners, wires, caps, limits, str(tmp_path / "run"))
    text = ia.table(data, wires, caps, corners, limits, "the test's case")
    assert "| no bond wire | 150 fF | 300 fF: s11_pkg -7.21 at ff_hot_rh | 180 fF (s11_pkg, ff_hot_rh) |" in text
    assert "| 1 nH bond wire | 300 fF (the sweep's top) or more | none |  |" in text
    assert "| 300 fF | -7.21 / 4.67 / 15.89 | -10.00 / 4.13 / 16.35 |" in text
    assert ia.worst_corner(data, wires, caps, corners, "s11", limits["s11"]) == ("ff_hot_rh", 6)
    png = tmp_path / "allowance.png"
    ia.plot(data, wires, caps, corners, limits, "ff_hot_rh", "ff_hot_rh", "the test's case", png)
    assert png.stat().st_size > 0


def test_script_refuses_a_point_off_the_grid(tmp_path):
    ia = script()
    (tmp_path / "run" / "tt" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "allowance_values.csv", tmp_path / "run" / "tt" / "spec" / "values.csv")
    limits = dict(zip(("s11", "nf", "gain"), LIMITS))
    with pytest.raises(SystemExit, match="off the sweep's grid"):
        ia.collect(["tt"], [0.0, 1e-9], [0.0, 100 * F, 300 * F], limits, str(tmp_path / "run"))

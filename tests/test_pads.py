"""The resistive T pads ahead of rfin (design review R9): benches/pad6.inc and the pads that
docs/plot_selftest_sweep.py writes, each simulated (tests/cases/pad_check.sp) between a 1 V
source and a 50-ohm load: a matched pad shows the source 50 ohm (100 ohm with its own
resistor) and takes its loss from the available 0.5 V."""

from __future__ import annotations

import pytest

import conftest

from conftest import ROOT, run_ngspice
from measure.selftest import parse_values


def script():
    return conftest.load_sweep_script()


def check(tmp_path, text):
    wd = run_ngspice("pad_check.sp", tmp_path, {"pad.inc": text}, expect=("pad_check.txt",))
    v = parse_values(wd / "pad_check.txt")
    return v["rin"], v["loss_db"]


def test_tee_pad_formula():
    r1, r2 = script().tee_pad(6.0)
    assert r1 == pytest.approx(16.614, abs=1e-3)
    assert r2 == pytest.approx(66.931, abs=1e-3)
    r1, r2 = script().tee_pad(20 * 0.30102999566)      # K = 2: 50/3 and 200/3
    assert (r1, r2) == (pytest.approx(50 / 3), pytest.approx(200 / 3))


def test_pad6_inc_is_a_matched_6db_pad(tmp_path):
    rin, loss = check(tmp_path, (ROOT / "benches" / "pad6.inc").read_text())
    assert rin == pytest.approx(100.0, abs=0.02)      # its values are given to 0.01 ohm
    assert loss == pytest.approx(6.0, abs=0.002)


@pytest.mark.parametrize("loss_db", [0, 1, 6, 12, 2.5])
def test_sweep_pads_are_matched(tmp_path, loss_db):
    rin, loss = check(tmp_path, script().pad_network(loss_db))
    assert rin == pytest.approx(100.0, abs=1e-3)
    assert loss == pytest.approx(loss_db, abs=1e-4)


def test_sweep_pad_replaces_the_source_resistor():
    """benches/selftest.sh needs the network to join src to rfin; a 0 dB pad is its own line."""
    mod = script()
    assert "Rs src rfin 50" in mod.pad_network(0).splitlines()
    lines = mod.pad_network(6).splitlines()
    assert lines[-4].startswith("Rs src ") and lines[-1].split()[2] == "rfin"
    with pytest.raises(ValueError):
        mod.tee_pad(0)

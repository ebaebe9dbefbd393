"""measure.touchstone against scikit-rf: a Touchstone file written from measure's S reads
back in skrf.Network with the same S, frequencies and 50-ohm ports.

The networks are the sp cases of tests/cases (tests/cases/sp_bench.sp, simulated by ngspice
through conftest's sp_run, the same sweep as the sp bench): the resistive 6 dB pads are
reciprocal and passive, with |S21| = |S12| = the pad's loss; gm_stage (S21 != S12) shows
that S21 and S12 stand in Touchstone's order. The command line is run on a run folder laid
out as signoff's (sp1.raw, sp2.raw, run.sp, cells.spice). Broken files are cut or edited
copies of a written one: the reader refuses each, and the writer refuses arrays that
disagree.
"""

from __future__ import annotations

import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT, skrf_two_port
from measure.sp import sp_figures
from measure.sparams import db20, read_s
from measure.touchstone import TouchstoneError, read_touchstone, write_touchstone

PAD_DB_TOL = 1e-3   # dB


def measured(sp_run, cell):
    wd = sp_run(cell)
    return read_s(wd / "sp1.raw", wd / "sp2.raw")


def written(sp_run, cell, tmp_path):
    f, s = measured(sp_run, cell)
    path = tmp_path / f"{cell}.s2p"
    write_touchstone(path, f, s, [f"case {cell}"])
    return f, s, path


@pytest.mark.parametrize("cell", ["tee6db", "pi6db", "gm_stage"])
def test_reads_back_in_scikit_rf(sp_run, tmp_path, cell):
    """Frequencies, every S and the 50-ohm ports as measure computed them."""
    f, s, path = written(sp_run, cell, tmp_path)
    ntw = skrf.Network(str(path))
    assert ntw.nports == 2 and len(ntw.f) == 151
    np.testing.assert_array_equal(ntw.f, f)
    np.testing.assert_array_equal(ntw.s, s)
    np.testing.assert_array_equal(ntw.z0, np.full((151, 2), 50.0))
    assert "case " + cell in ntw.comments
    f2, s2, z0, _ = read_touchstone(path)
    assert z0 == 50.0
    np.testing.assert_array_equal(f2, f)
    np.testing.assert_array_equal(s2, s)


@pytest.mark.parametrize("cell", ["tee6db", "pi6db"])
def test_pad_is_reciprocal_passive_with_its_loss(sp_run, tmp_path, cell):
    """A resistive pad read back: S21 = S12, passive, and |S21| the pad's loss (the tee
    exactly 1/2, -6.0206 dB; the pi of E96 values as scikit-rf builds it from its
    resistors, within 0.05 dB of 6 dB)."""
    f, _, path = written(sp_run, cell, tmp_path)
    ntw = skrf.Network(str(path))
    assert ntw.is_reciprocal(tol=1e-9)
    assert ntw.is_passive(tol=1e-9)
    np.testing.assert_allclose(ntw.s[:, 1, 0], ntw.s[:, 0, 1], atol=1e-9, rtol=0)
    loss = skrf_two_port(cell, f).s_db[:, 1, 0]
    np.testing.assert_allclose(ntw.s_db[:, 1, 0], loss, atol=PAD_DB_TOL)
    np.testing.assert_allclose(ntw.s_db[:, 0, 1], loss, atol=PAD_DB_TOL)
    np.testing.assert_allclose(ntw.s_db[:, 1, 0], -6.0206, atol=0.05)
    if cell == "tee6db":
        np.testing.assert_allclose(ntw.s_db[:, 1, 0], -20 * np.log10(2), atol=PAD_DB_TOL)


def test_gm_stage_keeps_s21_and_s12_apart(sp_run, tmp_path):
    """gm_stage is not reciprocal: the file's S21 is measure's S21, not its S12."""
    f, s, path = written(sp_run, "gm_stage", tmp_path)
    ntw = skrf.Network(str(path))
    assert np.min(np.abs(s[:, 1, 0] - s[:, 0, 1])) > 0.5
    assert not ntw.is_reciprocal(tol=1e-3)
    ref = skrf_two_port("gm_stage", f)
    np.testing.assert_allclose(ntw.s[:, 1, 0], ref.s[:, 1, 0], atol=1e-6, rtol=0)
    np.testing.assert_allclose(ntw.s[:, 0, 1], ref.s[:, 0, 1], atol=1e-6, rtol=0)


RUN_SP = "* run at tt, 1.8 V, 27 C\n.include cells.spice\n"
CELLS_SPICE = ("* The cells of bench sp\n* lna_match, extracted by Magic\n"
               ".subckt lna_match a b\nr1 a b 1\n.ends\n* pkdet\n.subckt pkdet a b\n"
               "r1 a b 1\n.ends\n")


def run_folder(sp_run, cell, parent, corner="tt", cells=CELLS_SPICE):
    """A run folder named after its corner, as signoff lays one out for the sp bench."""
    wd = parent / corner
    wd.mkdir()
    for name in ("sp1.raw", "sp2.raw"):
        shutil.copy(sp_run(cell) / name, wd / name)
    (wd / "run.sp").write_text(RUN_SP)
    (wd / "cells.spice").write_text(cells)
    return wd


def export(run_dir, out):
    return subprocess.run([sys.executable, "-m", "measure.touchstone", str(run_dir),
                           str(out)], cwd=ROOT, capture_output=True, text=True)


def test_command_on_a_run_folder(sp_run, tmp_path):
    """python3 -m measure.touchstone RUN_FOLDER OUT.s2p: the header names corner, netlist,
    date and command, and the S is read_s's of the folder's raw files."""
    wd = run_folder(sp_run, "gm_stage", tmp_path)
    out = tmp_path / "gm.s2p"
    res = export(wd, out)
    assert res.returncode == 0, res.stderr
    ntw = skrf.Network(str(out))
    f, s = measured(sp_run, "gm_stage")
    np.testing.assert_array_equal(ntw.s, s)
    text = ntw.comments
    assert "corner: tt (tt, 1.8 V, 27 C)" in text
    assert "netlist: lna_match extracted by Magic; pkdet schematic" in text
    assert "date: " in text
    assert f"written by: python3 -m measure.touchstone {wd} {out}" in text
    k_min = dict(sp_figures(f, s))["k_min"]
    assert f"k_min = {k_min:.5g} " in text
    assert f"S21 at 1 GHz = {db20(s[100, 1, 0]):.4f} dB" in text


def test_command_refuses_a_missing_raw(sp_run, tmp_path):
    wd = run_folder(sp_run, "tee6db", tmp_path)
    (wd / "sp2.raw").unlink()
    out = tmp_path / "x.s2p"
    res = export(wd, out)
    assert res.returncode == 1 and "sp2.raw is missing" in res.stderr
    assert not out.exists()


def test_command_refuses_an_unnamed_cell(sp_run, tmp_path):
    """cells.spice must say of each cell whether it is extracted."""
    wd = run_folder(sp_run, "tee6db", tmp_path, cells=".subckt pkdet a b\nr1 a b 1\n.ends\n")
    out = tmp_path / "x.s2p"
    res = export(wd, out)
    assert res.returncode == 1 and "pkdet" in res.stderr
    assert not out.exists() and not (tmp_path / "x.s2p.tmp").exists()


def _edit(text, how):
    lines = text.splitlines(keepends=True)
    data = [i for i, ln in enumerate(lines) if ln[0].isdigit()]
    if how == "cut mid-line":
        return text[: len(text) - len(lines[-1]) // 2]
    if how == "cut at a line end":
        return "".join(lines[:-1])
    if how == "no points line":
        return "".join(ln for ln in lines if not ln.startswith("! points:"))
    if how == "magnitude-angle option":
        return text.replace("# Hz S RI R 50", "# Hz S MA R 50")
    if how == "75-ohm option":
        return text.replace("# Hz S RI R 50", "# Hz S RI R 75")
    if how == "no option line":
        return "".join(ln for ln in lines if not ln.startswith("#"))
    if how == "not a number":
        parts = lines[data[5]].split()
        parts[3] = "1.2.3"
        lines[data[5]] = " ".join(parts) + "\n"
        return "".join(lines)
    if how == "eight numbers":
        lines[data[5]] = " ".join(lines[data[5]].split()[:8]) + "\n"
        return "".join(lines)
    if how == "frequencies out of order":
        i, j = data[5], data[6]
        lines[i], lines[j] = lines[j], lines[i]
        return "".join(lines)
    if how == "nan":
        parts = lines[data[5]].split()
        parts[1] = "nan"
        lines[data[5]] = " ".join(parts) + "\n"
        return "".join(lines)
    raise KeyError(how)


@pytest.mark.parametrize("how, words", [
    ("cut mid-line", "cut short"),
    ("cut at a line end", "150 data lines, '! points:' says 151"),
    ("no points line", "no '! points: N' line"),
    ("magnitude-angle option", "option line"),
    ("75-ohm option", "option line"),
    ("no option line", "data before the option line"),
    ("not a number", "not a number"),
    ("eight numbers", "8 numbers"),
    ("frequencies out of order", "not positive and rising"),
    ("nan", "not finite"),
])
def test_reader_refuses(sp_run, tmp_path, how, words):
    _, _, path = written(sp_run, "tee6db", tmp_path)
    broken = tmp_path / "broken.s2p"
    broken.write_text(_edit(path.read_text(), how))
    with pytest.raises(TouchstoneError, match=words.replace("(", r"\(")):
        read_touchstone(broken)


def test_writer_refuses(tmp_path):
    f = np.logspace(7, 10, 151)
    s = np.zeros((151, 2, 2), dtype=complex)
    out = tmp_path / "x.s2p"
    cases = [
        (f[:-1], s, "expected \\(150, 2, 2\\)"),
        (f, s[:, 0, :], "S has shape"),
        (f[::-1], s, "do not rise"),
        (np.r_[0.0, f[1:]], s, "not a positive finite"),
        (f, np.where(np.arange(151)[:, None, None] == 7, np.nan, s), "not finite"),
        (f.reshape(151, 1), s, "1-D"),
    ]
    for ff, ss, words in cases:
        with pytest.raises(TouchstoneError, match=words):
            write_touchstone(out, ff, ss)
        assert not out.exists() and not (tmp_path / "x.s2p.tmp").exists()

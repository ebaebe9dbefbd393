"""measure.touchstone against scikit-rf: a two-port file with S-parameters and noise
parameters, written by scikit-rf from measure's S and measure.noiseparams' fit, reads back
in skrf.Network with the same S, frequencies, 50-ohm ports and noise data; and NF at 50 ohm
from the file equals the deck's own .noise NF with a 50-ohm source.

The networks are cases of tests/cases simulated by ngspice through conftest: their S from
sp_bench.sp (the sp bench's sweep), their noise from noiseparams_bench.sp (the sp_noise
bench's terminations) and their NF at 50 ohm from noise_bench.sp (a noisy 50-ohm source
corrected to 290 K, as the ac bench). The resistive 6 dB pads are reciprocal and passive,
with |S21| = |S12| = the pad's loss; gm_stage (S21 != S12, with feedback) shows that S21
and S12 stand in Touchstone's order and that the noise data holds for an active two-port.
The commands run on run folders laid out as signoff's (spec/sp/tt, spec/sp_noise/tt,
spec/ac/tt, each with run.sp and cells.spice).
"""

from __future__ import annotations

import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT, skrf_two_port
from measure import noiseparams
from measure import touchstone as ts
from measure.sp import sp_figures
from measure.sparams import db20, read_s

PAD_DB_TOL = 1e-3   # dB
CELLS = ["tee6db", "pi6db", "gm_stage"]


def measured(sp_run, np_run, cell):
    wd = sp_run(cell)
    f, s = read_s(wd / "sp1.raw", wd / "sp2.raw")
    return f, s, noiseparams.from_run(np_run(cell, 27.0))


def written(sp_run, np_run, cell, tmp_path):
    f, s, noise = measured(sp_run, np_run, cell)
    path = tmp_path / f"{cell}.s2p"
    ts.write_network(path, ts.network(f, s, noise, [f"case {cell}"]))
    return f, s, noise, path


@pytest.mark.parametrize("cell", CELLS)
def test_reads_back_in_scikit_rf(sp_run, np_run, tmp_path, cell):
    """Frequencies, every S and the 50-ohm ports exactly; the noise frequencies exactly
    and NFmin, Gamma_opt and Rn as measure.noiseparams computed them."""
    f, s, noise, path = written(sp_run, np_run, cell, tmp_path)
    ntw = skrf.Network(str(path))
    assert ntw.nports == 2 and len(ntw.f) == 151
    np.testing.assert_array_equal(ntw.f, f)
    np.testing.assert_array_equal(ntw.s, s)
    np.testing.assert_array_equal(ntw.z0, np.full((151, 2), 50.0))
    assert "case " + cell in ntw.comments
    assert ntw.noisy
    np.testing.assert_array_equal(ntw.noise_freq.f, noise.f)
    at = ntw.interpolate(ntw.noise_freq)
    np.testing.assert_allclose(at.nfmin_db, noise.nfmin_db, rtol=1e-9, atol=0)
    np.testing.assert_allclose(at.g_opt, noise.gamma_opt, rtol=0, atol=1e-9)
    np.testing.assert_allclose(at.rn, noise.rn, rtol=1e-9, atol=0)


def test_the_file_is_touchstone_1_with_a_noise_block(sp_run, np_run, tmp_path):
    """'# Hz S RI R 50.0', 151 lines of nine numbers, then 41 noise lines of five numbers
    whose first frequency lies below the last S frequency (how version 1 marks the noise
    block), Rn normalised to 50 ohm."""
    _, _, noise, path = written(sp_run, np_run, "gm_stage", tmp_path)
    lines = [ln.split() for ln in path.read_text().splitlines()
             if ln.strip() and not ln.startswith("!")]
    assert lines[0] == ["#", "Hz", "S", "RI", "R", "50.0"]
    data = lines[1:]
    assert [len(d) for d in data] == [9] * 151 + [5] * 41
    assert float(data[151][0]) == pytest.approx(0.4e9)
    assert float(data[151][0]) < float(data[150][0])
    rn = np.array([float(d[4]) for d in data[151:]])
    np.testing.assert_allclose(rn * 50, noise.rn, rtol=1e-12)


@pytest.mark.parametrize("cell", ["tee6db", "pi6db"])
def test_pad_is_reciprocal_passive_with_its_loss(sp_run, np_run, tmp_path, cell):
    """A resistive pad read back: S21 = S12, passive, and |S21| the pad's loss (the tee
    exactly 1/2, -6.0206 dB; the pi of E96 values as scikit-rf builds it from its
    resistors, within 0.05 dB of 6 dB)."""
    f, _, _, path = written(sp_run, np_run, cell, tmp_path)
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


def test_gm_stage_keeps_s21_and_s12_apart(sp_run, np_run, tmp_path):
    """gm_stage is not reciprocal: the file's S21 is measure's S21, not its S12."""
    f, s, _, path = written(sp_run, np_run, "gm_stage", tmp_path)
    ntw = skrf.Network(str(path))
    assert np.min(np.abs(s[:, 1, 0] - s[:, 0, 1])) > 0.5
    assert not ntw.is_reciprocal(tol=1e-3)
    ref = skrf_two_port("gm_stage", f)
    np.testing.assert_allclose(ntw.s[:, 1, 0], ref.s[:, 1, 0], atol=1e-6, rtol=0)
    np.testing.assert_allclose(ntw.s[:, 0, 1], ref.s[:, 0, 1], atol=1e-6, rtol=0)


# Run folders as signoff lays them out.
RUN_SP = ("* run at tt, 1.8 V, 27 C\n.temp 27\n.include cells.spice\n"
          ".subckt lna a b\nr1 a b 1\n.ends\nXdut rfin out lna\n")
CELLS_BODY = ("* lna_match, extracted by Magic\n.subckt lna_match a b\nr1 a b 1\n.ends\n"
              "* pkdet\n.subckt pkdet a b\nr1 a b 1\n.ends\n")


def _folder(parent, bench, corner, raws, src, run_sp=RUN_SP, cells=CELLS_BODY):
    wd = parent / "spec" / bench / corner
    wd.mkdir(parents=True)
    for name in raws:
        shutil.copy(src / name, wd / name)
    (wd / "run.sp").write_text(run_sp)
    (wd / "cells.spice").write_text(f"* The cells of bench {bench}\n" + cells)
    return wd


NP_RAWS = [f"{kind}{k}.raw" for k in range(1, 6) for kind in ("zs", "nz")]


def run_folders(sp_run, np_run, noise_run, cell, parent, corner="tt", **kw):
    """(sp run, sp_noise run, ac run) of the cell, named after the corner."""
    sp = _folder(parent, "sp", corner, ["sp1.raw", "sp2.raw"], sp_run(cell))
    spn = _folder(parent, "sp_noise", corner, NP_RAWS, np_run(cell, 27.0), **kw)
    ac = _folder(parent, "ac", corner, ["noise.raw"], noise_run(cell, 27.0))
    return sp, spn, ac


def command(*args):
    return subprocess.run([sys.executable, "-m", "measure.touchstone", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_write_command_on_run_folders(sp_run, np_run, noise_run, tmp_path):
    """write SP_RUN NOISE_RUN OUT.s2p: the comments name corner, netlist, run folders, date
    and command; S is read_s's of the folder's raw files, the noise data the fit's."""
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "gm_stage", tmp_path)
    out = tmp_path / "gm.s2p"
    res = command("write", sp, spn, out)
    assert res.returncode == 0, res.stderr
    ntw = skrf.Network(str(out))
    f, s, noise = measured(sp_run, np_run, "gm_stage")
    np.testing.assert_array_equal(ntw.s, s)
    np.testing.assert_allclose(ntw.interpolate(ntw.noise_freq).nfmin_db, noise.nfmin_db,
                               rtol=1e-9)
    text = ntw.comments
    assert "corner: tt (tt, 1.8 V, 27 C)" in text
    assert "netlist: lna_match extracted by Magic; pkdet schematic" in text
    assert f"S run folder: {sp}" in text and f"noise run folder: {spn}" in text
    assert "5 noiseless source terminations" in text
    assert "date: " in text
    assert "\n commit: " in text
    assert f"written by: python3 -m measure.touchstone write {sp} {spn} {out}" in text
    k_min = dict(sp_figures(f, s))["k_min"]
    assert f"k_min = {k_min:.5g} " in text
    assert f"S21 at 1 GHz = {db20(s[100, 1, 0]):.4f} dB" in text
    assert f"NF at 50 ohm = {noise.nf_db(50)[12]:.4f} dB" in text
    assert not list(tmp_path.glob("*.tmp.s2p"))


@pytest.mark.parametrize("cell", CELLS)
def test_nf50_from_the_file_equals_the_decks_noise_run(sp_run, np_run, noise_run, tmp_path,
                                                       cell):
    """check OUT.s2p AC_RUN: scikit-rf's nf(50) from the file against the deck's own .noise
    NF with a noisy 50-ohm source (measure.noise, 290 K) within 0.1 dB at 0.4, 1 and
    2.4 GHz, and NFmin at most NF(50); the two agree far closer (1e-4 dB)."""
    sp, spn, ac = run_folders(sp_run, np_run, noise_run, cell, tmp_path)
    out = tmp_path / f"{cell}.s2p"
    assert command("write", sp, spn, out).returncode == 0
    rows = ts.check_against_ac(out, ac)
    assert [r[0] for r in rows] == [0.4e9, 1.0e9, 2.4e9]
    for _, nf50, nf_ac, nfmin, ok in rows:
        assert ok and abs(nf50 - nf_ac) < 1e-4 and nfmin <= nf50
    res = command("check", out, ac)
    assert res.returncode == 0, res.stdout + res.stderr
    assert res.stdout.count(": ok") == 3


def test_check_fails_on_another_two_ports_noise(sp_run, np_run, noise_run, tmp_path):
    """gm_stage's file against the pad's ac run: NF differs by dB, the check fails."""
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "gm_stage", tmp_path)
    out = tmp_path / "gm.s2p"
    assert command("write", sp, spn, out).returncode == 0
    other = _folder(tmp_path / "other", "ac", "tt", ["noise.raw"], noise_run("tee6db", 27.0))
    res = command("check", out, other)
    assert res.returncode == 1 and res.stdout.count("FAILS") == 3


def test_check_refuses_another_corners_ac_run(sp_run, np_run, noise_run, tmp_path):
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "gm_stage", tmp_path)
    out = tmp_path / "gm.s2p"
    assert command("write", sp, spn, out).returncode == 0
    hot = _folder(tmp_path / "hot", "ac", "ff_hot", ["noise.raw"], noise_run("gm_stage", 27.0))
    res = command("check", out, hot)
    assert res.returncode == 1 and "not of corner ff_hot" in res.stderr


def test_check_refuses_another_netlists_ac_run(sp_run, np_run, noise_run, tmp_path):
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "gm_stage", tmp_path)
    out = tmp_path / "gm.s2p"
    assert command("write", sp, spn, out).returncode == 0
    sch = _folder(tmp_path / "sch", "ac", "tt", ["noise.raw"], noise_run("gm_stage", 27.0),
                  cells=CELLS_BODY.replace(", extracted by Magic", ""))
    res = command("check", out, sch)
    assert res.returncode == 1 and "does not name the ac run's netlist" in res.stderr


def test_write_refuses_a_missing_raw(sp_run, np_run, noise_run, tmp_path):
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "tee6db", tmp_path)
    (sp / "sp2.raw").unlink()
    out = tmp_path / "x.s2p"
    res = command("write", sp, spn, out)
    assert res.returncode == 1 and "sp2.raw is missing" in res.stderr
    assert not out.exists()


def test_write_refuses_an_unnamed_cell(sp_run, np_run, noise_run, tmp_path):
    """cells.spice must say of each cell whether it is extracted."""
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "tee6db", tmp_path)
    for wd in (sp, spn):
        (wd / "cells.spice").write_text("* The cells\n.subckt pkdet a b\nr1 a b 1\n.ends\n")
    out = tmp_path / "x.s2p"
    res = command("write", sp, spn, out)
    assert res.returncode == 1 and "pkdet" in res.stderr
    assert not out.exists() and not (tmp_path / "x.tmp.s2p").exists()


@pytest.mark.parametrize("what, run_sp, cells, words", [
    ("cells", RUN_SP, CELLS_BODY.replace("r1 a b 1", "r1 a b 2", 1), "cells differ"),
    ("DUT", RUN_SP.replace("Xdut rfin out lna", "Xdut rfin out2 lna"), CELLS_BODY,
     "DUT instance differ"),
    ("models", RUN_SP.replace(".temp 27", ".temp 85"), CELLS_BODY,
     "conditions and models differ"),
    ("subcircuits", RUN_SP.replace("r1 a b 1", "r1 a b 3"), CELLS_BODY,
     "subcircuits differ"),
])
def test_write_refuses_two_netlists(sp_run, np_run, noise_run, tmp_path, what, run_sp, cells,
                                    words):
    """The S and the noise data must come from one netlist."""
    sp, spn, _ = run_folders(sp_run, np_run, noise_run, "tee6db", tmp_path, run_sp=run_sp,
                             cells=cells)
    out = tmp_path / "x.s2p"
    res = command("write", sp, spn, out)
    assert res.returncode == 1 and words in res.stderr, (what, res.stderr)
    assert not out.exists()


def test_write_refuses_two_corners(sp_run, np_run, noise_run, tmp_path):
    sp, _, _ = run_folders(sp_run, np_run, noise_run, "tee6db", tmp_path)
    spn = _folder(tmp_path / "b", "sp_noise", "ss_cold", NP_RAWS, np_run("tee6db", 27.0))
    res = command("write", sp, spn, tmp_path / "x.s2p")
    assert res.returncode == 1 and "different corners" in res.stderr


def test_a_failed_read_back_leaves_no_file(sp_run, np_run, tmp_path, monkeypatch):
    f, s, noise = measured(sp_run, np_run, "tee6db")
    ntw = ts.network(f, s, noise)
    monkeypatch.setattr(ts, "same_network", lambda a, b: "S differs")
    out = tmp_path / "x.s2p"
    with pytest.raises(ts.TouchstoneError, match="reads back other numbers.*S differs"):
        ts.write_network(out, ntw)
    assert not out.exists() and not (tmp_path / "x.tmp.s2p").exists()


def test_same_network_sees_each_difference(sp_run, np_run):
    f, s, noise = measured(sp_run, np_run, "gm_stage")
    a = ts.network(f, s, noise, ["case gm_stage", "corner: tt (tt, 1.8 V, 27 C)"])
    assert ts.same_network(a, a.copy()) is None
    b = a.copy()
    b.s[7, 1, 0] += 1e-15
    assert ts.same_network(a, b) == "S differs"
    b = a.copy()
    b.noise = b.noise * (1 + 1e-6)
    assert "noise data differs" in ts.same_network(a, b)
    b = a.copy()
    b.noise = None
    assert "noise data" in ts.same_network(a, b)
    b = a.copy()
    b.comments = "another"
    assert ts.same_network(a, b) == "the comment lines differ"


def test_reader_refuses(sp_run, np_run, tmp_path):
    f, s, noise, path = written(sp_run, np_run, "tee6db", tmp_path)
    text = path.read_text()
    bare = tmp_path / "bare.s2p"
    bare.write_text(text[:text.index("! Noise Data")])
    with pytest.raises(ts.TouchstoneError, match="no noise data"):
        ts.read_network(bare)
    ohm75 = tmp_path / "ohm75.s2p"
    ohm75.write_text(text.replace("# Hz S RI R 50.0", "# Hz S RI R 75.0"))
    with pytest.raises(ts.TouchstoneError, match="not 50 ohm"):
        ts.read_network(ohm75)
    with pytest.raises(ts.TouchstoneError, match="named \\*.s2p"):
        ts.write_network(tmp_path / "x.txt", ts.network(f, s, noise))


def test_network_refuses():
    f = np.logspace(7, 10, 151)
    s = np.zeros((151, 2, 2), dtype=complex)
    fn = np.linspace(0.4e9, 2.4e9, 41)
    noise = noiseparams.NoiseParams(fn, np.full(41, 1e-18), np.full(41, 1e-21),
                                    np.full(41, 1e-20 + 0j), np.zeros(41), 5)
    for ff, ss, nn, words in [
        (f[:-1], s, noise, "shape"),
        (f[::-1], s, noise, "rising"),
        (f, np.where(np.arange(151)[:, None, None] == 7, np.nan, s), noise, "not finite"),
        (f[:60], s[:60], noise, "outside the S sweep"),
    ]:
        with pytest.raises(ts.TouchstoneError, match=words):
            ts.network(ff, ss, nn)


def test_noise_plot_generator(sp_run, np_run, noise_run, tmp_path, capsys):
    """docs/plot_noise_params.py on five files (gm_stage at four corners, the 6 dB pad at
    ff_hot): a 600 x 400 PNG, and a table of tt and the worst corner (the pad, whose NF at
    50 ohm is highest) at 0.4, 1 and 2.4 GHz, naming the files' commit."""
    from matplotlib.image import imread

    from conftest import load_docs_script
    gen = load_docs_script("plot_noise_params")
    folder = tmp_path / "ts"
    folder.mkdir()
    for corner in gen.corners():
        cell = "tee6db" if corner == "ff_hot" else "gm_stage"
        sp, spn, _ = run_folders(sp_run, np_run, noise_run, cell, tmp_path / corner, corner)
        ts.export(str(sp), str(spn), str(folder / f"libnac_{corner}.s2p"), "test")
    png = tmp_path / "np.png"
    gen.main([str(folder), "-o", str(png), "--no-table"])
    assert "worst corner ff_hot" in capsys.readouterr().out
    assert imread(png).shape[:2] == (400, 600)
    runs = gen.load(str(folder))
    dates, commit = gen.run_name(runs)
    lines = gen.table(runs, ["tt", "ff_hot"], dates, commit)
    rows = [ln for ln in lines if ln.startswith("| tt ") or ln.startswith("| ff_hot ")]
    assert len(rows) == 6 and f"on {commit}:" in lines[0]
    pad = [ln for ln in rows if ln.startswith("| ff_hot | 1 GHz")][0]
    assert "| 6.13 dB | 6.13 dB | 0.00 at" in pad

"""docs/plot_selftest_sweep.py without a simulator: the sweep's figures and the mismatch
panel read from made-up run folders in signoff's layout (OUT/run/spec/<bench>/tt/command.log
and SPEC/<bench>/tt_sample_<n>/command.log), as the selftest bench prints them."""

from __future__ import annotations

import csv
import pytest

import conftest

from conftest import ROOT


def script():
    return conftest.load_sweep_script()


def log(code, gain, read=None, zero=0.1, error=None):
    err = abs(6.5 + code - gain) if error is None else error
    lines = [f"zero_ac_mv = {zero:.6e}", "done = 1", f"code = {code:.10e}",
             f"gain_1g_db = {gain:.10e}", f"code_gain_db = {6.5 + code:g}",
             f"code_error_db = {err:g}"]
    if read is not None:
        lines += [f"gain_read_db = {gain + read:.6f}", f"read_offset_db = {read:.6f}"]
    return "\n".join(lines) + "\n"


def sweep_folder(tmp_path, mod, runs):
    out = tmp_path / "sweep"
    for pad, text in runs.items():
        d = out / "run" / "spec" / mod.bench_name(pad) / "tt"
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    (out / "run.txt").write_text("a made-up run\n")
    return out


def test_sweep_without_the_reading_says_so(tmp_path, capsys):
    mod = script()
    out = sweep_folder(tmp_path, mod, {0: log(12, 18.41), 6: log(6, 12.41)})
    png = tmp_path / "s.png"
    mod.main(["--pads", "0,6", "--out", str(out), "--no-sim", "--png", str(png)])
    said = capsys.readouterr().out
    assert "prints no gain_read_db" in said
    assert png.stat().st_size > 1000
    rows = list(csv.reader(l for l in (out / "figures.csv").open() if not l.startswith("#")))
    assert rows[1][:4] == ["0", "12", "18.4100", "0.0900"]
    assert rows[2][4] == ""                  # no reading: an empty cell, never 0


def test_sweep_with_the_reading(tmp_path, capsys):
    mod = script()
    out = sweep_folder(tmp_path, mod, {0: log(12, 18.41, read=0.2), 6: log(6, 12.41, read=-0.3)})
    mod.main(["--pads", "0,6", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png")])
    assert "prints no gain_read_db" not in capsys.readouterr().out
    rows = list(csv.reader(l for l in (out / "figures.csv").open() if not l.startswith("#")))
    assert rows[2][4] == "-0.3000"


def test_a_missing_pad_stops_the_script(tmp_path):
    mod = script()
    out = sweep_folder(tmp_path, mod, {0: log(12, 18.41)})
    with pytest.raises(SystemExit, match="missing"):
        mod.main(["--pads", "0,6", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png")])


def test_a_wrong_printed_error_stops_the_script(tmp_path):
    mod = script()
    out = sweep_folder(tmp_path, mod, {0: log(12, 18.41, error=0.5)})
    with pytest.raises(SystemExit, match="code_error_db"):
        mod.main(["--pads", "0", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png")])


def samples(spec, bench, n, skip=(), timed_out=()):
    for k in range(1, n + 1):
        if k in skip:
            continue
        d = spec / bench / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text("zero_ac_mv = 1.0\ncode = 6\n" if k in timed_out
                                       else log(5 + k % 3, 12.4 + 0.01 * k, zero=k - 15))


def test_mismatch_panel_from_a_run_and_its_reruns(tmp_path, capsys):
    mod = script()
    n = int(mod.row("gain_code_pad")["samples"])
    run, rerun = tmp_path / "run" / "spec", tmp_path / "rerun" / "spec"
    samples(run, "selftest_pad", n, timed_out={6})
    samples(rerun, "selftest_pad", 6, skip=range(1, 6))
    out = sweep_folder(tmp_path, mod, {6: log(6, 12.41)})
    mod.main(["--pads", "6", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png"),
              "--spec", str(run), "--spec", str(rerun)])
    assert "no samples of selftest at tt" in capsys.readouterr().out
    # sample 6 with figures in both folders is ambiguous
    (run / "selftest_pad" / "tt_sample_6" / "command.log").write_text(log(6, 12.4))
    with pytest.raises(SystemExit, match="sample 6 .*2 folders"):
        mod.main(["--pads", "6", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png"),
                  "--spec", str(run), "--spec", str(rerun)])


def test_a_sample_with_no_figures_stops_the_script(tmp_path):
    mod = script()
    n = int(mod.row("gain_code_pad")["samples"])
    run = tmp_path / "run" / "spec"
    samples(run, "selftest_pad", n, timed_out={22})
    out = sweep_folder(tmp_path, mod, {6: log(6, 12.41)})
    with pytest.raises(SystemExit, match="sample 22 .*0 folders"):
        mod.main(["--pads", "6", "--out", str(out), "--no-sim", "--png", str(tmp_path / "s.png"),
                  "--spec", str(run)])

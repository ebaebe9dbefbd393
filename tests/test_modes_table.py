"""docs/make_modes_table.py: the datasheet's modes table from a run's post logs; a corner
whose log or figure is missing stops it."""

import pytest

from conftest import load_docs_script

MODES = ("idd_test_ma = 10.95\nidd_mission_ma = 10.84\ntest_off_ua = 0.012\nidd_off_ua = 0.031\n"
         "wake_us = 1.234\nother = x\n")
AC_MODES = "band_shift_db = 0.0123\n"


def spec_folder(tmp_path, mod, drop=None):
    for corner in mod.CORNERS:
        for bench, text in (("modes", MODES), ("ac_modes", AC_MODES)):
            d = tmp_path / bench / corner
            d.mkdir(parents=True)
            if (bench, corner) != drop:
                (d / "post.log").write_text(text)
    return tmp_path


def test_table_has_every_corner_and_figure(tmp_path):
    mod = load_docs_script("make_modes_table")
    text = mod.table(str(spec_folder(tmp_path, mod)), "a made-up run")
    rows = [l for l in text.splitlines() if l.startswith("| ") and not l.startswith("| Corner")]
    assert [r.split("|")[1].strip() for r in rows] == mod.CORNERS
    assert rows[0] == "| tt | 10.950 | 10.840 | 0.012 | 0.031 | 1.234 | 0.012 |"
    assert "From a made-up run" in text


def test_missing_log_stops(tmp_path):
    mod = load_docs_script("make_modes_table")
    spec = spec_folder(tmp_path, mod, drop=("modes", "ss_cold"))
    with pytest.raises(SystemExit, match="modes/ss_cold/post.log is missing"):
        mod.table(str(spec), "a run")


def test_missing_figure_stops(tmp_path):
    mod = load_docs_script("make_modes_table")
    spec = spec_folder(tmp_path, mod)
    (spec / "modes" / "ff_hot" / "post.log").write_text(MODES.replace("wake_us = 1.234\n", ""))
    with pytest.raises(SystemExit, match="no 'wake_us"):
        mod.table(str(spec), "a run")

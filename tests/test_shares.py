"""measure.shares: noise shares grouped by the devices' nets, so that an extraction, which
renames every device, gives the same groups as the schematic (design review R5)."""

from __future__ import annotations

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from test_post import fails, post

RS = 4e-9  # the source resistor's output noise, V/sqrt(Hz)

# device line -> its output noise: (key, value); the groups these must land in
LINES = {
    "onoise.m.xdut.xlna.xstages.xmatch.x1.msky130_fd_pr__nfet_01v8": (1e-9, "share_m1"),
    "onoise.m.xdut.xlna.xstages.xmatch.x2.msky130_fd_pr__nfet_01v8": (1e-10, "share_other"),
    "onoise_r.xdut.xlna.xstages.xmatch.x5.rbody": (1.5e-9, "share_rf"),
    "onoise_r.xdut.xlna.xstages.xmatch.x5.rhead": (5e-10, "share_rf"),
    "onoise_r.xdut.xlna.xstages.xmatch.x3.rbody": (2e-10, "share_other"),
    "onoise.m.xdut.xlna.xstages.xcancel.x0.msky130_fd_pr__nfet_01v8": (2e-9, "share_m2"),
    "onoise.m.xdut.xlna.xstages.xcancel.x1.msky130_fd_pr__nfet_01v8": (2e-9, "share_m2"),
    "onoise.m.xdut.xlna.xstages.xcancel.x2.msky130_fd_pr__nfet_01v8": (3e-10, "share_m2c"),
    "onoise.m.xdut.xlna.xstages.xcancel.x3.msky130_fd_pr__nfet_01v8_lvt": (1.2e-9, "share_m3"),
    "onoise.m.xdut.xlna.xstages.xcancel.x5.msky130_fd_pr__nfet_01v8": (1e-10, "share_bleed"),
    "onoise.m.xdut.xlna.xstages.xcancel.x6.msky130_fd_pr__pfet_01v8": (8e-10, "share_bleed"),
    "onoise_r.xdut.xlna.xstages.xcancel.x7.rbody": (4e-10, "share_bleed"),
    "onoise_r.xdut.xlna.xstages.xcancel.x9.rbody": (1e-11, "share_bleed"),
    "onoise_r.xdut.xlna.xstages.xcancel.x12.rbody": (1e-11, "share_other"),
    "onoise.m.xdut.xlna.xstages.xcancel.x13.msky130_fd_pr__nfet_01v8": (2e-11, "share_bleed"),
    "onoise.m.xdut.xlna.xstages.xcancel.x14.msky130_fd_pr__nfet_01v8": (1e-12, "share_other"),
    "onoise_r.xdut.xlna.xstages.rg2": (1e-9, "share_rg"),
    "onoise_r.xdut.xlna.xstages.rpk": (1e-10, "share_other"),
    "onoise.m.xdut.xdet.xm1.msky130_fd_pr__nfet_01v8": (1e-11, "share_other"),
}


def noise_print(lines=LINES, total_scale=1.0):
    """A `print all` of a one-point .noise: each line with its parts, and the totals."""
    out = ["frequency = 1.0000000000e+09", "inoise_spectrum = 1.0e-09"]
    total = RS ** 2
    for key, (v, _) in lines.items():
        out.append(f"{key} = {v:.10e}")
        if key.startswith("onoise.m."):
            out += [f"{key}.id = {0.9 * v:.10e}", f"{key}.1overf = {0.3 * v:.10e}"]
        else:
            out += [f"{key}_thermal = {v:.10e}", f"{key}_1overf = 0.0000000000e+00"]
        total += v * v
    out += [f"onoise_rs = {RS:.10e}", f"onoise_rs_thermal = {RS:.10e}",
            f"onoise_spectrum = {(total * total_scale) ** 0.5:.10e}"]
    return "\n".join(out) + "\n"


def run(tmp_path, text, temp_c="27", netlist=CASES / "shares_renamed.spice"):
    (tmp_path / "shares_1g.txt").write_text(text)
    return post("shares", tmp_path, env={"SIGNOFF_TEMP": temp_c,
                                         "SIGNOFF_NETLIST": str(netlist)})


def expected(temp_c):
    want = {}
    for v, group in LINES.values():
        want[group] = want.get(group, 0.0) + (v / RS) ** 2 * (temp_c + 273.15) / 290
    return want


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_renamed_devices_group_by_nets(tmp_path, temp_c):
    rc, figs, err = run(tmp_path, noise_print(), temp_c=str(temp_c))
    assert rc == 0, err
    want = expected(temp_c)
    for group in ("share_m1", "share_m2", "share_m2c", "share_m3", "share_bleed",
                  "share_rf", "share_rg", "share_other"):
        assert figs[group] == pytest.approx(want.get(group, 0.0), rel=2e-5), group
    assert figs["f_minus_1"] == pytest.approx(sum(want.values()), rel=2e-5)


def test_a_line_left_out_of_the_total_fails(tmp_path):
    fails_text = noise_print(total_scale=1.05)
    (tmp_path / "shares_1g.txt").write_text(fails_text)
    fails("shares", tmp_path, "sum to", env={"SIGNOFF_TEMP": "27",
          "SIGNOFF_NETLIST": str(CASES / "shares_renamed.spice")})


def test_a_device_missing_from_the_netlist_fails(tmp_path):
    lines = dict(LINES)
    lines["onoise.m.xdut.xlna.xstages.xcancel.x99.msky130_fd_pr__nfet_01v8"] = (1e-10, "share_m2")
    (tmp_path / "shares_1g.txt").write_text(noise_print(lines))
    fails("shares", tmp_path, "no device x99", env={"SIGNOFF_TEMP": "27",
          "SIGNOFF_NETLIST": str(CASES / "shares_renamed.spice")})


def test_no_m2_on_its_nets_fails(tmp_path):
    lines = {k: v for k, v in LINES.items() if v[1] != "share_m2"}
    (tmp_path / "shares_1g.txt").write_text(noise_print(lines))
    fails("shares", tmp_path, "share_m2", env={"SIGNOFF_TEMP": "27",
          "SIGNOFF_NETLIST": str(CASES / "shares_renamed.spice")})


def test_needs_the_netlist(tmp_path):
    (tmp_path / "shares_1g.txt").write_text(noise_print())
    fails("shares", tmp_path, "SIGNOFF_NETLIST", env={"SIGNOFF_TEMP": "27",
          "SIGNOFF_NETLIST": None})


# ---- a stored print of the extraction ---------------------------------------------------
# tests/cases/extracted_shares_1g.txt: an ac run at tt on the extracted lna_match and
# lna_cancel (`signoff sim signoff/libnac.toml ac --corner tt`), written by
# make_extracted_case.py. That run's measure.ac printed nf_1g_db = 3.18558 from the same
# netlist. The nets come from a fresh extraction of the same layouts (`signoff extract`,
# after make netlists gds); no extraction output is kept in the project.
EXTRACTED_NF_1G_DB = 3.18558


@pytest.fixture(scope="session")
def extracted_netlist(tmp_path_factory):
    """The drawn cells extracted by signoff, joined into one netlist file."""
    for need in ("build/gds/lna_match.gds", "build/gds/lna_cancel.gds",
                 "build/xschem/lna_match.spice", "build/xschem/lna_cancel.spice"):
        if not (ROOT / need).is_file():
            pytest.fail(f"{need} is missing: run make netlists gds first")
    res = subprocess.run(["signoff", "extract", "signoff/core.toml", "lna_match", "lna_cancel"],
                         cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{res.stdout}{res.stderr}")
    path = tmp_path_factory.mktemp("extracted") / "cells.spice"
    path.write_text("".join((ROOT / "build" / "extracted" / f"{c}.spice").read_text()
                            for c in ("lna_match", "lna_cancel")))
    return path


def test_extracted_print_groups_by_nets(tmp_path, extracted_netlist):
    shutil.copy(CASES / "extracted_shares_1g.txt", tmp_path / "shares_1g.txt")
    text = (CASES / "extracted_shares_1g.txt").read_text()
    assert ".xcancel.xm2." not in text and ".xcancel.x" in text, "not an extraction's names"
    rc, figs, err = post("shares", tmp_path, env={
        "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(extracted_netlist)})
    assert rc == 0, (err + "\n(a changed layout renames its devices: write the stored print "
                     "again with tests/cases/make_extracted_case.py)")
    # the groups add up to the F - 1 that measure.ac found from inoise
    assert figs["f_minus_1"] == pytest.approx(10 ** (EXTRACTED_NF_1G_DB / 10) - 1, rel=1e-3)
    for group in ("share_m1", "share_m2", "share_m2c", "share_m3", "share_bleed",
                  "share_rf", "share_rg"):
        assert figs[group] > 0, group
    # M2's is the largest share, and nearly all of F - 1 sits in the named groups
    assert figs["share_m2"] == max(v for k, v in figs.items() if k.startswith("share_"))
    assert figs["share_other"] < 0.05 * figs["f_minus_1"]

"""The post scripts as signoff runs them: `python3 -m measure.NAME` from the project's root
with SIGNOFF_DIR and the corner's SIGNOFF_* set, printing `name = value`; a missing file,
vector or variable, or a bad number, exits non-zero with a message and prints no figure.

The ac and sp cases run on the networks of tests/cases and are held against scikit-rf."""

from __future__ import annotations

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, run_ngspice, skrf_noisy_pad, skrf_two_port
from measure.noise import kelvin

SIGNOFF_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


def post(module, run_dir=None, env=None, args=()):
    """Run python3 -m measure.MODULE; returns (exit status, {name: value}, stderr)."""
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(SIGNOFF_ENV)
    if run_dir is not None:
        e["SIGNOFF_DIR"] = str(run_dir)
    for k, v in (env or {}).items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    res = subprocess.run([sys.executable, "-m", f"measure.{module}", *args], cwd=ROOT,
                         env=e, capture_output=True, text=True)
    figures = {}
    for line in res.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"measure.{module} printed a line that is not 'name = value': {line}"
        figures[name] = float(value)
    return res.returncode, figures, res.stderr


def fails(module, run_dir, *words, env=None, args=()):
    rc, figs, err = post(module, run_dir, env, args)
    assert rc != 0, f"measure.{module} exited 0 (printed {figs})"
    assert not figs, f"measure.{module} failed but printed figures {figs}"
    for w in words:
        assert w in err, f"measure.{module}'s message does not say '{w}': {err}"


# ---- selftest ---------------------------------------------------------------------------

# The made-up ladder of tests/cases/selftest_reading.sp: vrep 0.6 V, 10 uA, vrep-t0 500 ohm,
# then 100 (k + 1) ohm from t_k to t_k+1.
CASE_VREP = 0.6
CASE_TAPS = CASE_VREP + 10e-6 * (500 + np.concatenate(([0], np.cumsum(100 * np.arange(1, 16)))))


def reading_text(vpk=0.6095, taps=CASE_TAPS, vrep=CASE_VREP, drop=()):
    """selftest.txt's reading lines (vpk_dec, vrep_dec, tap0..tap15) and the two parts'
    mismatch witness (ref_mv, ref_ac_mv, equal), leaving out drop."""
    lines = [("vpk_dec", vpk), ("vrep_dec", vrep)] + [(f"tap{k}", t) for k, t in
                                                       enumerate(taps)] + [
        ("ref_mv", 810.1), ("ref_ac_mv", 810.1)]
    return "".join(f"{n} = {v:.10e}\n" for n, v in lines if n not in drop)


def expected_read_db(vpk, taps=CASE_TAPS):
    """6 + k + (vpk - t_k)/(t_k+1 - t_k) on the bracketing segment, the end segment outside
    the ladder: written apart from measure.selftest, as the docstring states it."""
    taps = np.asarray(taps)
    if vpk < taps[0]:
        k = 0
    elif vpk >= taps[15]:
        k = 14
    else:
        k = int(np.searchsorted(taps, vpk, side="right")) - 1
    return 6 + k + (vpk - taps[k]) / (taps[k + 1] - taps[k])


def write(tmp_path, text, reading=True):
    """selftest.txt with text and, unless reading is False, the reading's lines."""
    (tmp_path / "selftest.txt").write_text(text + (reading_text() if reading else ""))
    return tmp_path


def test_selftest_on_ngspice_print_without_reading_fails(tmp_path):
    # the code and the gain alone, as the deck wrote them before the reading (R10): the
    # reading is part of the bench's answer, and its absence is never a pass
    wd = run_ngspice("selftest_print.sp", tmp_path, expect=("selftest.txt",))
    fails("selftest", wd, "no 'vpk_dec")


@pytest.mark.parametrize("vpk,where", [
    (0.6095, "between tap 2 and tap 3"),
    (0.611, "on tap 3"),
    (0.7005, "between tap 13 and tap 14"),
    (0.6035, "below tap 0"),
    (0.605, "on tap 0"),
    (0.725, "on tap 15"),
    (0.7325, "above tap 15"),
], ids=["inside", "on-tap", "top-segment", "below-t0", "on-t0", "on-t15", "above-t15"])
def test_selftest_reading_on_ngspice_print(tmp_path, vpk, where):
    wd = run_ngspice("selftest_reading.sp", tmp_path, {"vpk.cir": f".param vpk_at={vpk}\n"},
                     expect=("selftest.txt",))
    rc, figs, err = post("selftest", wd)
    assert rc == 0, err
    read = expected_read_db(vpk)
    assert figs == pytest.approx({"code_gain_db": 9.5, "code_error_db": 0.3,
                                  "gain_read_db": read, "read_offset_db": read - 9.2},
                                 abs=1e-4), where


def test_selftest_reading_values_of_the_case():
    # the extrapolation and the segment ends, by hand on the case's ladder
    assert expected_read_db(0.6095) == pytest.approx(8.5)
    assert expected_read_db(0.6035) == pytest.approx(4.5)
    assert expected_read_db(0.7325) == pytest.approx(21.5)
    assert expected_read_db(0.725) == pytest.approx(21.0)


def test_selftest_reading_case_has_the_bench_lines():
    # the stored case runs the bench's own reading lines, not a copy that may drift
    def block(path):
        text = path.read_text()
        a, b = text.index("* reading begins"), text.index("* reading ends")
        return text[a:b]
    assert block(ROOT / "tests" / "cases" / "selftest_reading.sp") == \
        block(ROOT / "benches" / "selftest_tran.sp")


def test_selftest_negative_error_is_a_magnitude(tmp_path):
    rc, figs, err = post("selftest", write(tmp_path, "code = 7.000000e+00\n"
                                                     "gain_1g_db = 1.700000e+01\n"))
    assert rc == 0, err
    assert figs == pytest.approx({"code_gain_db": 13.5, "code_error_db": 3.5,
                                  "gain_read_db": 8.5, "read_offset_db": -8.5})


def test_selftest_passes_blank_and_separator_lines(tmp_path):
    text = ("\n----------------------------------------\n"
            "code = 1.000000e+01\n\n"
            "gain_1g_db = 1.55e+01\nkick_mv = 3.1e-01\n")
    rc, figs, err = post("selftest", write(tmp_path, text))
    assert rc == 0, err
    assert figs == pytest.approx({"code_gain_db": 16.5, "code_error_db": 1.0,
                                  "gain_read_db": 8.5, "read_offset_db": -7.0})


def test_selftest_code_within_tolerance(tmp_path):
    rc, figs, err = post("selftest", write(tmp_path, "code = 5.004\ngain_1g_db = 12\n"))
    assert rc == 0, err
    assert figs["code_gain_db"] == 11.5


def swapped(taps, k):
    t = list(taps)
    t[k], t[k + 1] = t[k + 1], t[k]
    return t


@pytest.mark.parametrize("text,words", [
    ("gain_1g_db = 17\n", ["no 'code"]),
    ("code = 11\n", ["no 'gain_1g_db"]),
    ("code = 7.3\ngain_1g_db = 17\n", ["not an integer"]),
    ("code = 16\ngain_1g_db = 17\n", ["outside 0..15"]),
    ("code = -1\ngain_1g_db = 17\n", ["outside 0..15"]),
    ("code = nan\ngain_1g_db = 17\n", ["not a number"]),
    ("code = 11\ngain_1g_db = nan\n", ["not a number"]),
    ("code = 11\ngain_1g_db = 17\nIndex   time   v(vpk)\n", ["not 'name = number'"]),
    ("code = 11\ngain_1g_db = 17\ncode = 12\n", ["given twice"]),
    ("code = 11\ngain_1g_db = seventeen\n", ["not a number"]),
], ids=["no-code", "no-gain", "code-fraction", "code-16", "code-negative", "code-nan",
        "gain-nan", "table-line", "code-twice", "gain-word"])
def test_selftest_refuses(tmp_path, text, words):
    fails("selftest", write(tmp_path, text), *words)


@pytest.mark.parametrize("reading,words", [
    (reading_text(taps=swapped(CASE_TAPS, 7)), ["do not rise", "tap8"]),
    (reading_text(taps=swapped(CASE_TAPS, 14)), ["do not rise", "tap15"]),
    (reading_text(taps=[CASE_TAPS[0]] * 2 + list(CASE_TAPS[2:])), ["do not rise", "tap1"]),
    (reading_text(vrep=0.61), ["tap0", "not above vrep_dec"]),
    (reading_text(drop=("tap7",)), ["no 'tap7"]),
    (reading_text(drop=("tap15",)), ["no 'tap15"]),
    (reading_text(drop=("vpk_dec",)), ["no 'vpk_dec"]),
    (reading_text(drop=("vrep_dec",)), ["no 'vrep_dec"]),
    (reading_text(vpk=float("nan")), ["vpk_dec", "not a number"]),
    (reading_text(taps=list(CASE_TAPS[:5]) + [float("nan")] + list(CASE_TAPS[6:])),
     ["tap5", "not a number"]),
], ids=["non-monotonic", "top-swapped", "flat", "below-vrep", "missing-tap", "missing-top",
        "no-vpk", "no-vrep", "vpk-nan", "tap-nan"])
def test_selftest_reading_refuses(tmp_path, reading, words):
    fails("selftest", write(tmp_path, "code = 11\ngain_1g_db = 17\n" + reading,
                            reading=False), *words)


def test_selftest_missing_file(tmp_path):
    fails("selftest", tmp_path, "selftest.txt", "missing")


def test_selftest_missing_signoff_dir(tmp_path):
    fails("selftest", None, "SIGNOFF_DIR", env={"SIGNOFF_DIR": None})


# ---- ac ---------------------------------------------------------------------------------

BAND = (0.4e9, 2.4e9)


def skrf_ac_figures(f, temp_k):
    """What measure.ac must print for the pi pad, from scikit-rf."""
    net = skrf_two_port("pi6db", f)
    nf = 10 * np.log10(skrf_noisy_pad("pi6db", f, temp_k).nf(50))
    g, s11 = net.s_db[:, 1, 0], net.s_db[:, 0, 0]
    i1, i24 = np.argmin(abs(f - 1e9)), np.argmin(abs(f - 2.4e9))
    return {"gain_min_db": g.min(), "gain_1g_db": g[i1], "gain_2g4_db": g[i24],
            "gain_ripple_db": g.max() - g.min(), "s11_max_db": s11.max(),
            "nf_max_db": nf.max(), "nf_1g_db": nf[i1]}


@pytest.mark.parametrize("src_dtemp,args", [(0.0, ()), (-10.15, ("--source-at-t0",))],
                         ids=["corrected-27C", "source-dtemp"])
def test_ac_on_pi_pad_matches_scikit_rf(noise_run, src_dtemp, args):
    wd = noise_run("pi6db", 27.0, src_dtemp)
    rc, figs, err = post("ac", wd, args=args)
    assert rc == 0, err
    assert set(figs) == {"gain_min_db", "gain_1g_db", "gain_2g4_db", "gain_ripple_db",
                         "s11_max_db", "s11_max_ghz", "nf_max_db", "nf_max_ghz", "nf_1g_db"}
    f = np.linspace(*BAND, 21)
    ref = skrf_ac_figures(f, kelvin(27.0))
    for name, value in ref.items():
        assert figs[name] == pytest.approx(value, abs=0.01), name
    assert figs["gain_1g_db"] == pytest.approx(-6.0, abs=0.1)
    assert 0.4 <= figs["s11_max_ghz"] <= 2.4 and 0.4 <= figs["nf_max_ghz"] <= 2.4


def test_ac_needs_signoff_temp(noise_run):
    fails("ac", noise_run("pi6db", 27.0), "SIGNOFF_TEMP", env={"SIGNOFF_TEMP": None})


def test_ac_missing_noise_file(noise_run, tmp_path):
    wd = noise_run("pi6db", 27.0)
    (tmp_path / "ac.raw").write_bytes((wd / "ac.raw").read_bytes())
    fails("ac", tmp_path, "noise.raw", "missing")


def test_ac_missing_vector(noise_run, tmp_path):
    wd = noise_run("pi6db", 27.0)
    data = (wd / "ac.raw").read_bytes()
    assert b"\tv(rfin)\t" in data
    (tmp_path / "ac.raw").write_bytes(data.replace(b"\tv(rfin)\t", b"\tv(rfix)\t"))
    (tmp_path / "noise.raw").write_bytes((wd / "noise.raw").read_bytes())
    fails("ac", tmp_path, "v(rfin)")


def test_ac_truncated_raw(noise_run, tmp_path):
    wd = noise_run("pi6db", 27.0)
    data = (wd / "noise.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes((wd / "ac.raw").read_bytes())
    (tmp_path / "noise.raw").write_bytes(data[: len(data) // 2])
    fails("ac", tmp_path, "noise.raw", "truncated")


# ---- sp ---------------------------------------------------------------------------------

def test_sp_on_gm_stage_matches_scikit_rf(sp_run):
    wd = sp_run("gm_stage")
    rc, figs, err = post("sp", wd)
    assert rc == 0, err
    f = np.logspace(7, 10, 151)
    net = skrf_two_port("gm_stage", f)
    s = net.s
    d = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    mu_ref = (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - d * np.conj(s[:, 0, 0]))
                                           + abs(s[:, 0, 1] * s[:, 1, 0]))
    i1 = 100
    assert f[i1] == pytest.approx(1e9)
    assert figs["k_min"] == pytest.approx(net.stability.min(), rel=1e-5)
    assert figs["mu_min"] == pytest.approx(mu_ref.min(), rel=1e-5)
    assert figs["delta_max"] == pytest.approx(abs(d).max(), rel=1e-5)
    for name, (i, j) in {"s21_1g_db": (1, 0), "s11_1g_db": (0, 0), "s22_1g_db": (1, 1)}.items():
        assert figs[name] == pytest.approx(net.s_db[i1, i, j], abs=0.01), name
    assert 0.01 <= figs["k_min_ghz"] <= 10.0


def test_sp_missing_run_b(sp_run, tmp_path):
    wd = sp_run("gm_stage")
    (tmp_path / "sp1.raw").write_bytes((wd / "sp1.raw").read_bytes())
    fails("sp", tmp_path, "sp2.raw", "missing")


def test_sp_runs_swapped_in_files(sp_run, tmp_path):
    """sp1.raw and sp2.raw given the wrong way round: run A's port 1 is not driven."""
    wd = sp_run("gm_stage")
    (tmp_path / "sp1.raw").write_bytes((wd / "sp2.raw").read_bytes())
    (tmp_path / "sp2.raw").write_bytes((wd / "sp1.raw").read_bytes())
    fails("sp", tmp_path, "v(s1) is zero")


@pytest.mark.parametrize("drop,extra,words", [
    (("ref_mv",), "", ["no 'ref_mv", "witness"]),
    (("ref_ac_mv",), "", ["no 'ref_ac_mv", "witness"]),
    (("ref_ac_mv",), "ref_ac_mv = 811.1\n", ["ref_mv = 810.1 but ref_ac_mv = 811.1",
                                            "same sample"]),
], ids=["no-ref", "no-ref-ac", "other-sample"])
def test_selftest_mismatch_witness(tmp_path, drop, extra, words):
    # the transient and the .ac are two ngspice processes: a witness missing, or two that
    # differ by more than the tolerance (another mismatch sample), fails the bench
    (tmp_path / "selftest.txt").write_text("code = 11\ngain_1g_db = 17\n" + extra +
                                           reading_text(drop=drop))
    fails("selftest", tmp_path, *words)

"""measure.modes, the modes bench's post: the windows it averages, the tone's amplitude cycle by
cycle, the wake time of a known settling, and the runs it must refuse (a gain that never
settles, a run too short for a final value, a missing vector, edges that are not the bench's,
a coarse step, the reference in its knee). measure.ac_modes, the ac_modes bench's post: the
shifts between two runs, each read by measure.ac, and runs whose test_en is not as named.

Synthetic waveforms are built here as arrays on the bench's timeline and written as binary
ngspice raw files; one case runs benches/modes.sp itself (its sources, reference, step pacer
and control block) in ngspice on a made-up libnac with known currents and gain
(tests/cases/modes_dut.cir)."""

from __future__ import annotations

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import modes
from measure.post import PostError
from measure.raw import Plot
from test_post import fails, post
from measure import ac_modes

VDD = 1.8
F = 1e9
W = 2 * np.pi * F
A_SRC = 6.3246e-3                      # the bench's EMF, peak
T_TF, T_EF, T_ER = 200.05e-9, 1000.05e-9, 6020.05e-9   # the bench's edges at vdd/2
T_END = 9020e-9
G_TEST, G_MISSION = 10 ** (17.9 / 20), 10 ** (18 / 20)
TAU = 150e-9
# 20 log10(1 - 0.9 exp(-t/tau)) = -0.5 dB at t = tau ln(0.9 / (1 - 10^(-0.5/20)))
WAKE_US = TAU * np.log(0.9 / (1 - 10 ** (-0.5 / 20))) * 1e6

TYPES = {"i": "current", "v": "voltage"}


def timeline(dense=40e-12, coarse=1e-9, pace_off=(1000.2e-9, 5780e-9), end=T_END):
    """Time points as the bench takes them: dense where the tone is read, coarse while off."""
    a, b = pace_off
    parts = [np.arange(0, a, dense), np.arange(a, b, coarse), np.arange(b, end, dense), [end]]
    return np.unique(np.concatenate(parts))


def pwl(t, points):
    ts, vs = zip(*points)
    return np.interp(t, ts, vs)


def gain_envelope(t, after_rise):
    """The gain over the source's available voltage: test, mission, off, then after_rise(dt)."""
    g = np.where(t < T_TF, G_TEST, np.where(t < T_EF, G_MISSION, 0.01))
    return np.where(t < T_ER, g, after_rise(np.maximum(t - T_ER, 0)))


def settling(dt):
    return G_MISSION * (1 - 0.9 * np.exp(-dt / TAU))


def waves(t=None, after_rise=settling, out_dc=None, ibias_on=0.8):
    """{vector: array} of a synthetic modes run (the names measure.modes reads)."""
    t = timeline() if t is None else t
    en = pwl(t, [(0, VDD), (1000e-9, VDD), (1000.1e-9, 0), (6020e-9, 0), (6020.1e-9, VDD),
                 (1, VDD)])
    ten = pwl(t, [(0, VDD), (200e-9, VDD), (200.1e-9, 0), (1, 0)])
    src = A_SRC * np.sin(W * t)
    dc = 0.9 if out_dc is None else out_dc(t)
    out = dc + gain_envelope(t, after_rise) * A_SRC / 2 * np.sin(W * t - 0.7)
    s_en, s_ten = en / VDD, ten / VDD
    ripple = np.sin(W * t + 0.3)
    # supply: 12 mA in test mode, 11.9 in mission, 0.4 uA off; a 1 GHz ripple while on, and a
    # 1 mA spike in the 20 ns after each edge (outside every window)
    spike = sum(1e-3 * ((t > e) & (t < e + 20e-9)) for e in (T_TF, T_EF, T_ER))
    idd = 0.4e-6 + s_en * (11.9e-3 + 0.1e-3 * s_ten + 0.2e-3 * ripple) + spike
    itp = 0.05e-6 + s_en * (2e-6 + 78e-6 * s_ten + 5e-6 * ripple * s_ten)
    return {"time": t, "v(vdd)": np.full_like(t, VDD), "v(en)": en, "v(test_en)": ten,
            "v(src)": src, "v(out)": out, "v(ibias)": s_en * ibias_on,
            "i(vdd)": -idd, "i(v.xdut.vtp)": itp}


def as_plot(vectors):
    return Plot(name="Transient Analysis", title="synthetic", complex=False,
                vectors=dict(vectors), scale="time")


def write_raw(path, vectors, plotname="Transient Analysis"):
    """A binary ngspice raw file (real, one plot) of the vectors, the scale first."""
    names = list(vectors)
    n = len(vectors[names[0]])
    lines = ["Title: synthetic modes run", "Date: none", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else TYPES[name[0]]}"
              for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[k], dtype="<f8") for k in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + data.tobytes())
    return path


def expected(wake_us=WAKE_US):
    return {"idd_test_ma": 12.0004e-3 * 1e3, "idd_mission_ma": 11.9004, "idd_off_ua": 0.4,
            "test_on_ua": 80.05, "test_off_ua": 2.05, "test_pd_ua": 0.05,
            "wake_us": wake_us, "mission_gain_db": 18.0, "test_gain_db": 17.9,
            "final_gain_db": 18.0, "gain_step_db": 0.0}


def check(figs, want, wake_tol_us=1.5e-3):
    assert set(figs) == set(want), f"names: {sorted(figs)}"
    for name, value in want.items():
        if name == "wake_us":
            assert abs(figs[name] - value) <= wake_tol_us, (name, figs[name], value)
        elif name.endswith("_db"):
            assert abs(figs[name] - value) <= 2e-3, (name, figs[name], value)
        else:
            assert figs[name] == pytest.approx(value, rel=1e-5), (name, figs[name], value)


# ---- the pieces -------------------------------------------------------------------------

def test_cycle_amplitude_keeps_offset_and_slope_out():
    """A 25 mV tone on a DC that slews 50 mV in each cycle, sampled on the resampling's own
    grid: the fit gives the tone's amplitude, where a plain projection adds s T / pi = 15.9 mV
    to the tone's phasor (here 11.3 mV in all)."""
    t = np.arange(0, 20e-9 + 1e-15, 20e-12)
    y = 0.3 + 50e-3 / 1e-9 * t + 25e-3 * np.sin(W * t + 0.4)
    amp = modes.cycle_amplitudes(t, y, 0.0, 20)
    np.testing.assert_allclose(amp, 25e-3, rtol=1e-9)
    one = y[:50] - np.mean(y[:50])
    plain = 2 * abs(np.sum(one * np.exp(-1j * W * t[:50]))) / 50
    assert abs(plain - 25e-3) > 10e-3


def test_cycle_gain_is_over_the_available_voltage():
    t = np.arange(0, 10e-9 + 1e-15, 10e-12)
    g = modes.cycle_gains_db(t, 5 * A_SRC / 2 * np.cos(W * t), A_SRC * np.sin(W * t), 0.0, 10)
    np.testing.assert_allclose(g, 20 * np.log10(5), atol=1e-9)


def test_window_mean_of_pieces():
    """The mean of a piecewise-linear current over a window that cuts its points."""
    t = np.array([0, 1, 2, 3, 4.0])
    y = np.array([0, 2, 2, 6, 6.0])
    assert modes.window_mean(t, y, 0.5, 3.5) == pytest.approx((0.75 + 2 + 4 + 3) / 3)
    assert modes.window_mean(t, y, 1, 2) == pytest.approx(2)
    with pytest.raises(PostError, match="not inside the run"):
        modes.window_mean(t, y, -1, 2)


def test_window_mean_of_whole_cycles_drops_the_ripple():
    t = timeline(end=300e-9)
    y = 1e-3 + 0.2e-3 * np.sin(W * t + 1.1)
    assert modes.window_mean(t, y, 90.05e-9, 190.05e-9) == pytest.approx(1e-3, rel=1e-5)


def test_edges_of_the_bench():
    w = waves()
    assert modes.edges(w["time"], w["v(en)"], w["v(test_en)"], VDD / 2) == pytest.approx(
        (T_TF, T_EF, T_ER), abs=1e-15)


def test_settling_counts_cycles_to_the_last_exit():
    g = np.concatenate([[10.0] * 3, [17.0, 18.6, 18.2], [18.0] * 600])
    final, k = modes.settling(g)
    assert final == pytest.approx(18.0) and k == 5
    assert modes.settling([18.0] * 600) == (18.0, 0)


# ---- the figures of a synthetic run ------------------------------------------------------

def test_figures_of_a_known_settling():
    """Every figure of a synthetic run: windows set from the edges (the 1 mA spikes after
    each edge fall outside them), whole-cycle means, and the wake of a known exponential,
    within one cycle, with out's DC still slewing as the gain comes back."""
    w = waves(out_dc=lambda t: 0.9 - 0.5 * (t > T_ER) * np.exp(-(t - T_ER) / 300e-9))
    figs = dict(modes.modes_figures(as_plot(w)))
    check(figs, expected())


def test_wake_of_an_amplitude_step():
    """The gain steps from 40 dB under its final value to it 300.5 ns after en rises: cycle
    300 (300-301 ns) holds the step and is the last out of the band, so the wake is 301 ns."""
    def step(dt):
        return G_MISSION * np.where(dt < 300.5e-9, 0.01, 1.0)
    figs = dict(modes.modes_figures(as_plot(waves(after_rise=step))))
    assert figs["wake_us"] == pytest.approx(0.301, abs=1e-9)
    assert figs["final_gain_db"] == pytest.approx(18.0, abs=2e-3)


def test_post_prints_the_figures(tmp_path):
    write_raw(tmp_path / "modes.raw", waves())
    rc, figs, err = post("modes", tmp_path)
    assert rc == 0, err
    check(figs, expected())


def test_gain_never_settling_fails(tmp_path):
    """After en rises the gain swings +-1 dB in a square of 25 cycles each way: the final window's halves
    agree, but the gain leaves the band inside it."""
    def swinging(dt):
        return G_MISSION * 10 ** (np.where((dt // 25e-9) % 2 == 0, 1, -1) / 20)
    write_raw(tmp_path / "modes.raw", waves(after_rise=swinging))
    fails("modes", tmp_path, "does not settle", "told before the wake: idd_test_ma = 12.0004")


def test_run_too_short_fails(tmp_path):
    """A gain still rising with a 2 us constant at the run's end has no final value."""
    def slow(dt):
        return G_MISSION * (1 - 0.9 * np.exp(-dt / 2e-6))
    write_raw(tmp_path / "modes.raw", waves(after_rise=slow))
    fails("modes", tmp_path, "too short")


def test_gain_that_comes_back_low_fails(tmp_path):
    """A gain that settles fast to a plateau 1.7 dB under the mission gain (the IP waking on
    a slow bias, as the first circuits did): the final window is flat, but it is not final."""
    def plateau(dt):
        return G_MISSION * 10 ** (-1.7 / 20) * (1 - 0.9 * np.exp(-dt / TAU))
    write_raw(tmp_path / "modes.raw", waves(after_rise=plateau))
    fails("modes", tmp_path, "from the mission gain", "still waking")


def test_run_cut_before_a_final_window_fails(tmp_path):
    w = waves(t=timeline(end=6300e-9))
    write_raw(tmp_path / "modes.raw", w)
    fails("modes", tmp_path, "too short")


def test_missing_test_path_current_fails(tmp_path):
    w = waves()
    del w["i(v.xdut.vtp)"]
    write_raw(tmp_path / "modes.raw", w)
    fails("modes", tmp_path, "i(v.xdut.vtp)")


def test_en_that_never_rises_fails(tmp_path):
    w = waves()
    w["v(en)"] = pwl(w["time"], [(0, VDD), (1000e-9, VDD), (1000.1e-9, 0), (1, 0)])
    write_raw(tmp_path / "modes.raw", w)
    fails("modes", tmp_path, "en must fall once and then rise once")


def test_coarse_step_where_the_tone_is_read_fails(tmp_path):
    """100 ps steps for 100 ns while awake: the tone is not resolved there."""
    t = timeline()
    keep = (t < 7000e-9) | (t > 7100e-9)
    t = np.union1d(t[keep], np.arange(7000e-9, 7100e-9 + 1e-15, 100e-12))
    write_raw(tmp_path / "modes.raw", waves(t=t))
    fails("modes", tmp_path, "step reaches")


def test_reference_in_its_knee_fails(tmp_path):
    write_raw(tmp_path / "modes.raw", waves(ibias_on=VDD - 0.02))
    fails("modes", tmp_path, "compliance knee")


def test_missing_raw_fails(tmp_path):
    fails("modes", tmp_path, "modes.raw")


# ---- the bench's own deck on a made-up libnac --------------------------------------------

def bench_on_case(workdir):
    """benches/modes.sp with its spice/ includes replaced by tests/cases/modes_dut.cir and its
    benches/ includes by path, .param vdd=1.8 given as signoff would; run in workdir."""
    lines = (ROOT / "benches" / "modes.sp").read_text().splitlines()
    deck = [lines[0], f".param vdd={VDD}", f".include {CASES / 'modes_dut.cir'}"]
    for line in lines[1:]:
        if line.startswith(".include spice/"):
            continue
        if line.startswith(".include benches/"):
            line = f".include {ROOT / line.split()[1]}"
        deck.append(line)
    (workdir / "modes.sp").write_text("\n".join(deck) + "\n")
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the measurement tests need it")
    res = subprocess.run([exe, "-b", "modes.sp"], cwd=workdir, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (workdir / "modes.log").write_text(log)
    if res.returncode != 0 or "error" in log.lower() or not (workdir / "modes.raw").is_file():
        pytest.fail(f"ngspice failed on the modes bench with the made-up libnac:\n{log}")
    return workdir


def test_case_times_are_the_benchs_edges():
    """The made-up libnac's times are the crossings at vdd/2 of the bench's PWL edges."""
    deck = (ROOT / "benches" / "modes.sp").read_text()
    case = (CASES / "modes_dut.cir").read_text()

    def mid_edges(name):
        pts = re.search(rf"^{name} \S+ 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
        ts = [float(p.rstrip("n")) for p in pts[0::2]]
        return [(a + b) / 2 for a, b in zip(ts, ts[1:]) if b - a < 1]
    params = dict(re.findall(r"(t_\w+)=([\d.]+)n", case))
    assert mid_edges("Vten") == pytest.approx([float(params["t_tf"])], abs=1e-9)
    assert mid_edges("Ven") == pytest.approx([float(params["t_ef"]), float(params["t_er"])],
                                             abs=1e-9)


def test_bench_deck_on_a_made_up_libnac(tmp_path):
    """The bench's deck, reference and pacer through ngspice and measure.modes: the test
    path's current reads positive through libnac's Vtp, the reference draws nothing while en
    is low, the step in the read windows is the pacer's, and every figure is the case's."""
    wd = bench_on_case(tmp_path)
    rc, figs, err = post("modes", wd)
    assert rc == 0, err
    want = expected()
    want.update(idd_test_ma=11.18035, idd_mission_ma=11.10235, idd_off_ua=0.35,
                test_on_ua=80.05, test_off_ua=2.05, test_pd_ua=0.05)
    check(figs, want)


# ---- ac_modes ---------------------------------------------------------------------------

def write_test_en(path, ten_high=VDD):
    """test_en.txt as the deck prints it."""
    path.write_text(f"vdd_low = {VDD:.9e}\ntest_en_low = {0:.9e}\n"
                    f"vdd_high = {VDD:.9e}\ntest_en_high = {ten_high:.9e}\n")


def ac_modes_run(noise_run, tmp_path, low_cell, high_cell, ten_high=VDD):
    """An ac_modes run folder from the ac bench's case of two cells (tests/cases): low_cell's
    ac.raw and noise.raw as the test_en-low run, high_cell's as the high one."""
    for tag, cell in (("low", low_cell), ("high", high_cell)):
        wd = noise_run(cell, 27.0)
        for name in ("ac", "noise"):
            shutil.copy(wd / f"{name}.raw", tmp_path / f"{name}_{tag}.raw")
    write_test_en(tmp_path / "test_en.txt", ten_high)
    return tmp_path


def test_ac_modes_shifts_are_measure_acs(noise_run, tmp_path):
    """The shifts are the differences of measure.ac's own figures of each run (a 6 dB pi pad
    against an RC network), and band_shift_db is the largest."""
    wd = ac_modes_run(noise_run, tmp_path, "pi6db", "rc_asym")
    rc, figs, err = post("ac_modes", wd)
    assert rc == 0, err
    each = {}
    for cell in ("pi6db", "rc_asym"):
        rc, each[cell], err = post("ac", noise_run(cell, 27.0))
        assert rc == 0, err
    for shift, fig in (("gain_shift_db", "gain_min_db"), ("nf_shift_db", "nf_max_db"),
                       ("s11_shift_db", "s11_max_db")):
        assert figs[shift] == pytest.approx(abs(each["pi6db"][fig] - each["rc_asym"][fig]),
                                            abs=1e-4), shift
    assert figs["band_shift_db"] == max(figs[k] for k in ("gain_shift_db", "nf_shift_db",
                                                          "s11_shift_db"))
    assert figs["band_shift_db"] > 0.1


def test_ac_modes_same_run_twice_is_no_shift(noise_run, tmp_path):
    rc, figs, err = post("ac_modes", ac_modes_run(noise_run, tmp_path, "pi6db", "pi6db"))
    assert rc == 0, err
    assert figs == {"gain_shift_db": 0, "nf_shift_db": 0, "s11_shift_db": 0, "band_shift_db": 0}


def test_ac_modes_refuses_a_high_run_without_test_en(noise_run, tmp_path):
    """A second run whose test_en stayed low compared nothing: no figure, not a zero shift."""
    wd = ac_modes_run(noise_run, tmp_path, "pi6db", "pi6db", ten_high=0.0)
    fails("ac_modes", wd, "test path on")


def test_ac_modes_missing_run_fails(noise_run, tmp_path):
    wd = ac_modes_run(noise_run, tmp_path, "pi6db", "pi6db")
    (wd / "noise_high.raw").unlink()
    fails("ac_modes", wd, "noise_high.raw")


def test_ac_modes_shift_figures():
    low = {"gain_min_db": 17.2, "nf_max_db": 3.5, "s11_max_db": -12.0}
    high = {"gain_min_db": 17.23, "nf_max_db": 3.46, "s11_max_db": -11.99}
    got = dict(ac_modes.shift_figures(low, high))
    assert got == pytest.approx({"gain_shift_db": 0.03, "nf_shift_db": 0.04,
                                 "s11_shift_db": 0.01, "band_shift_db": 0.04})

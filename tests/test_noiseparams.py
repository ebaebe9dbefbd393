"""measure.noiseparams on stored cases: two-ports whose noise parameters are known in closed
form or from scikit-rf, simulated by ngspice through the sp_noise bench's own terminations
(tests/cases/noiseparams_bench.sp, held equal to benches/sp_noise.sp here).

- noiseless_check.sp: a resistor with noisy=0 makes no noise in this ngspice, also after
  `alter`, while the same divider with a default resistor reads 4 k T R.
- lnet (series 10 ohm, shunt 20 ohm): Rn = (T/T0) R1 (R1 + R2)/R2, Zopt = sqrt(R1 (R1 +
  R2)), Fmin = 1 + 2 Rn (1/Zopt + 1/(R1 + R2)), at T0 (the run at 16.85 C) and at 27 C.
- rlc_net (series R and L, shunt R and C): NFmin, Gamma_opt and Rn against scikit-rf's
  Circuit of the same elements at the run's temperature (Bosma's theorem), over the band.
- tee6db, the matched pad at T: Gamma_opt = 0 and Fmin = 1 + (L - 1) T/T0, as scikit-rf.
- gm_stage (an inverting transconductor with shunt feedback, noiseless gm): the correlation
  matrix of its resistors' short-circuit noise currents, 4 k T Re(Y) of the resistors,
  carried to the chain form (C_A = T C_Y T^H, T = [[0, B], [1, D]] of the two-port's ABCD),
  as scikit-rf reads noise; and its NF at 50 ohm from the fit against the deck's own .noise
  with a noisy 50-ohm source (tests/cases/noise_bench.sp, as the ac bench, measure.noise).

ngspice's Boltzmann constant (1.38064852e-23) is 3.5e-7 below scipy's; the tolerances are
far above that and above the fit's residual (below 1e-9 on these cases, which hold no
inductor; rlc_net's inductor reads about 2e-5, see failure note 82).
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf
from scipy.constants import k as K_BOLTZMANN
from skrf.circuit import Circuit

from conftest import (CASES, GM_STAGE, ROOT, Z0, gm_stage_y, run_ngspice, skrf_freq,
                      skrf_noisy_pad)
from measure import noiseparams
from measure.noise import T0, kelvin, nf_db
from measure.post import PostError
from measure.raw import find_plot, read_raw

F_CHECK = (0.4e9, 1.0e9, 2.4e9)


def idx(f, f0):
    i = int(np.argmin(np.abs(f - f0)))
    assert abs(f[i] - f0) < 1e-6 * f0
    return i


def test_noisy0_resistor_is_noiseless(tmp_path):
    """noisy=0 gives exactly zero noise, before and after `alter`; the default resistor
    in the same divider gives 4 k T R at 27 C (ngspice's constant, within 1e-6)."""
    wd = run_ngspice("noiseless_check.sp", tmp_path,
                     expect=("noise_a.raw", "noise_b.raw", "noise_n.raw"))
    for name in ("noise_a.raw", "noise_b.raw"):
        p = find_plot(wd / name, read_raw(wd / name), ["inoise_spectrum", "onoise_spectrum"])
        assert np.all(p["inoise_spectrum"] == 0) and np.all(p["onoise_spectrum"] == 0), name
    p = find_plot(wd / "noise_n.raw", read_raw(wd / "noise_n.raw"), ["inoise_spectrum"])
    np.testing.assert_allclose(p["inoise_spectrum"] ** 2, 4 * K_BOLTZMANN * kelvin(27) * 50,
                               rtol=1e-6)


def _bench_lines(text):
    """The termination and port elements and the control lines from termination 1 on."""
    lines = [ln.strip() for ln in text.splitlines()]
    elems = [ln for ln in lines if re.match(r"^(Vsrc|Rt|Ct|Rdc|Cb2|Rp2)\s", ln)]
    start = lines.index("* termination 1: 50 ohm")
    return elems, lines[start:]


def test_case_deck_is_the_bench():
    """The stored case runs the sp_noise bench's terminations, port-2 load and analyses."""
    bench = (ROOT / "benches" / "sp_noise.sp").read_text()
    case = (CASES / "noiseparams_bench.sp").read_text()
    b_elems, b_ctl = _bench_lines(bench)
    c_elems, c_ctl = _bench_lines(case)
    assert len(b_elems) == 6 and b_elems == c_elems
    assert b_ctl == c_ctl
    assert sum(1 for ln in b_ctl if ln.startswith("noise v(out) Vsrc lin 41 0.4g 2.4g")) == 5


def test_bench_has_the_sp_decks_dut():
    """sp_noise simulates the sp bench's netlist: the same includes, supply, enable, bias,
    DUT instance and idle test path."""
    def dut(text):
        return [ln.strip() for ln in text.splitlines()
                if re.match(r"^(\.include|VDD|Ven|Ibias|Xdut)\s", ln.strip())]
    sp = dut((ROOT / "benches" / "sp.sp").read_text())
    spn = dut((ROOT / "benches" / "sp_noise.sp").read_text())
    assert len(sp) == 7 and sp == spn


@pytest.mark.parametrize("temp_c", [16.85, 27.0])
def test_lnet_closed_form(np_run, temp_c):
    p = noiseparams.from_run(np_run("lnet", temp_c))
    t = kelvin(temp_c) / T0
    r1, r2 = 10.0, 20.0
    zopt = np.sqrt(r1 * (r1 + r2))
    rn = t * r1 * (r1 + r2) / r2
    fmin = 1 + 2 * rn * (1 / zopt + 1 / (r1 + r2))
    assert np.max(p.resid) < 1e-9
    np.testing.assert_allclose(p.rn, rn, rtol=1e-5)
    np.testing.assert_allclose(p.gamma_opt, (zopt - Z0) / (zopt + Z0), atol=1e-6, rtol=0)
    np.testing.assert_allclose(p.fmin, fmin, rtol=1e-5)
    if temp_c == 16.85:
        np.testing.assert_allclose(p.nfmin_db, 5.71947, atol=1e-4)


def _skrf_rlc_net(f, temp_k):
    freq = skrf_freq(f)
    w = 2 * np.pi * freq.f
    p1 = Circuit.Port(freq, "p1", z0=Z0)
    p2 = Circuit.Port(freq, "p2", z0=Z0)
    gnd = Circuit.Ground(freq, "gnd")
    z1 = Circuit.SeriesImpedance(freq, 20 + 1j * w * 5e-9, "z1", z0=Z0)
    z2 = Circuit.SeriesImpedance(freq, 1 / (1 / 100 + 1j * w * 2e-12), "z2", z0=Z0)
    cnx = [[(p1, 0), (z1, 0)], [(z1, 1), (z2, 0), (p2, 0)], [(z2, 1), (gnd, 0)]]
    return Circuit(cnx, temperature=temp_k).network


def test_rlc_net_matches_scikit_rf_circuit(np_run):
    p = noiseparams.from_run(np_run("rlc_net", 27.0))
    ref = _skrf_rlc_net(p.f, kelvin(27.0))
    np.testing.assert_allclose(p.nfmin_db, ref.nfmin_db, atol=0.002)
    np.testing.assert_allclose(p.gamma_opt, ref.g_opt, atol=1e-3, rtol=0)
    np.testing.assert_allclose(p.rn, ref.rn, rtol=1e-3)
    assert np.ptp(np.angle(p.gamma_opt, deg=True)) > 30  # it does move with frequency


def test_matched_pad_matches_scikit_rf(np_run):
    p = noiseparams.from_run(np_run("tee6db", 27.0))
    ref = skrf_noisy_pad("tee6db", p.f, kelvin(27.0))
    np.testing.assert_allclose(p.gamma_opt, 0, atol=1e-5)
    np.testing.assert_allclose(p.nfmin_db, ref.nfmin_db, atol=1e-4)
    np.testing.assert_allclose(p.rn, ref.rn, rtol=1e-5)
    np.testing.assert_allclose(p.nfmin_db, 10 * np.log10(1 + 3 * kelvin(27) / T0), atol=1e-4)


def _gm_stage_chain_noise(f, temp_k):
    """scikit-rf Network of gm_stage with the chain-form noise of its resistors."""
    w = 2 * np.pi * np.asarray(f)
    y = gm_stage_y(f)
    r1, rf, r2 = GM_STAGE["r1"], GM_STAGE["rf"], GM_STAGE["r2"]
    cy = 4 * K_BOLTZMANN * temp_k * np.array([[1 / r1 + 1 / rf, -1 / rf],
                                               [-1 / rf, 1 / rf + 1 / r2]])
    t = np.zeros((len(w), 2, 2), dtype=complex)
    t[:, 0, 1] = -1 / y[:, 1, 0]            # B
    t[:, 1, 0] = 1
    t[:, 1, 1] = -y[:, 0, 0] / y[:, 1, 0]   # D
    ca = t @ cy @ np.conj(np.transpose(t, (0, 2, 1)))
    ref = skrf.Network(frequency=skrf_freq(f), s=skrf.network.y2s(y, z0=Z0), z0=Z0)
    ref.noise = ca
    ref.noise_freq = skrf_freq(f)
    return ref


def test_gm_stage_matches_its_chain_noise(np_run):
    p = noiseparams.from_run(np_run("gm_stage", 27.0))
    ref = _gm_stage_chain_noise(p.f, kelvin(27.0))
    np.testing.assert_allclose(p.nfmin_db, ref.nfmin_db, atol=1e-4)
    np.testing.assert_allclose(p.gamma_opt, ref.g_opt, atol=1e-5, rtol=0)
    np.testing.assert_allclose(p.rn, ref.rn, rtol=1e-5)
    np.testing.assert_allclose(p.nf_db(Z0), 10 * np.log10(ref.nf(Z0)), atol=1e-4)


def test_gm_stage_nf50_equals_its_own_noise_run(np_run, noise_run):
    """The fit's NF at 50 ohm against the deck's own .noise with a noisy 50-ohm source at
    the run's temperature, corrected to 290 K (measure.noise, the ac bench's NF), within
    0.1 dB at 0.4, 1 and 2.4 GHz (it agrees to 1e-4 dB); NFmin is at most that NF."""
    p = noiseparams.from_run(np_run("gm_stage", 27.0))
    wd = noise_run("gm_stage", 27.0)
    plot = find_plot(wd / "noise.raw", read_raw(wd / "noise.raw"),
                     ["frequency", "inoise_spectrum"])
    fa = np.real(plot["frequency"])
    nf_ac = nf_db(plot["inoise_spectrum"], rs=50, temp_c=27.0)
    for f0 in F_CHECK:
        i, j = idx(p.f, f0), idx(fa, f0)
        assert abs(p.nf_db(Z0)[i] - nf_ac[j]) < 0.1
        assert abs(p.nf_db(Z0)[i] - nf_ac[j]) < 1e-4
        assert p.nfmin_db[i] <= p.nf_db(Z0)[i]


def test_nf_circle_formula(np_run):
    """F(Zs) from the fitted en, in (the model itself) equals Fmin + Rn/Gs |Ys - Yopt|^2 at
    sources all over the Smith chart."""
    p = noiseparams.from_run(np_run("rlc_net", 27.0))
    rng = np.random.default_rng(7)
    for gs in 0.9 * np.sqrt(rng.uniform(size=20)) * np.exp(2j * np.pi * rng.uniform(size=20)):
        zs = Z0 * (1 + gs) / (1 - gs)
        ys = 1 / zs
        f_circle = p.fmin + p.rn / ys.real * np.abs(ys - p.yopt) ** 2
        np.testing.assert_allclose(p.noise_factor(zs), f_circle, rtol=1e-9)
        assert np.all(p.noise_factor(zs) >= p.fmin * (1 - 1e-12))


def test_fit_refuses():
    f = np.array([1e9])
    z = np.array([[50], [25], [100], [50 - 100j]], dtype=complex)
    n2 = np.full((4, 1), 1e-18)
    with pytest.raises(ValueError, match="at least 4"):
        noiseparams.fit(f, z[:3], n2[:3])
    with pytest.raises(ValueError, match="differ in resistance and in reactance"):
        noiseparams.fit(f, np.array([[50], [25], [100], [75]], dtype=complex), n2)
    with pytest.raises(ValueError, match="positive finite"):
        noiseparams.fit(f, z, np.r_[n2[:3], [[0.0]]])
    with pytest.raises(ValueError, match="resistance is not positive"):
        noiseparams.fit(f, np.r_[z[:3], [[-5 - 100j]]], n2)


def _copy_run(src, dst):
    dst.mkdir()
    for name in os.listdir(src):
        if name.endswith(".raw"):
            shutil.copy(src / name, dst / name)
    return dst


def test_mixed_runs_are_refused(np_run, tmp_path):
    """A termination run of another two-port does not fit: the residual stops it."""
    wd = _copy_run(np_run("lnet", 27.0), tmp_path / "mixed")
    for name in ("zs3.raw", "nz3.raw"):
        shutil.copy(np_run("gm_stage", 27.0) / name, wd / name)
    with pytest.raises(PostError, match="does not fit one two-port"):
        noiseparams.from_run(wd)


def test_missing_runs_are_refused(np_run, tmp_path):
    wd = _copy_run(np_run("lnet", 27.0), tmp_path / "cut")
    (wd / "nz5.raw").unlink()
    with pytest.raises(PostError, match="termination 5 has one of its two runs"):
        noiseparams.from_run(wd)
    for name in ("zs5.raw", "zs4.raw", "nz4.raw"):
        (wd / name).unlink()
    with pytest.raises(PostError, match="3 terminations"):
        noiseparams.from_run(wd)


def test_a_noisy_termination_reads_wrong_but_fits(np_run, tmp_path):
    """Why the terminations must be noiseless: a source resistor's own 4 k T Rs has the form
    of the Re(Sie) term, so the fit takes it without a residual, and F reads T/T0 high (from
    6.93 to 7.76 dB here, about 1 dB on the amplifier). make touchstone's check against the
    ac bench's NF is what catches it."""
    src = np_run("lnet", 27.0)
    wd = _copy_run(src, tmp_path / "noisy")
    f, zs, n2 = noiseparams.read_runs(wd)
    noisy = n2 + 4 * K_BOLTZMANN * kelvin(27.0) * zs.real
    p = noiseparams.fit(f, zs, noisy)
    good = noiseparams.from_run(src)
    assert np.max(p.resid) < 1e-9
    np.testing.assert_allclose(p.noise_factor(Z0), good.noise_factor(Z0) + kelvin(27.0) / T0,
                               rtol=1e-9)


def test_post_prints_the_figures(np_run):
    wd = np_run("gm_stage", 27.0)
    env = dict(os.environ, SIGNOFF_DIR=str(wd), SIGNOFF_CORNER="tt")
    res = subprocess.run([sys.executable, "-m", "measure.noiseparams"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    p = noiseparams.from_run(wd)
    i = idx(p.f, 1e9)
    assert float(figs["nfmin_1g_db"]) == pytest.approx(p.nfmin_db[i], abs=1e-5)
    assert float(figs["nf50_1g_db"]) == pytest.approx(p.nf_db(Z0)[i], abs=1e-5)
    assert float(figs["terminations"]) == 5
    for name in ("nfmin_0g4_db", "gopt_mag_2g4", "gopt_deg_1g", "rn_2g4_ohm",
                 "nf50_minus_nfmin_min_db", "fit_resid_max"):
        assert name in figs

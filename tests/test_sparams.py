"""measure.sparams against scikit-rf: S from the sp bench's two .ac runs, port swaps,
Rollett K, Delta and Edwards-Sinsky mu.

Each network of tests/cases is simulated in tests/cases/sp_bench.sp (50-ohm ports, run A
drives port 1, run B port 2, 10 MHz-10 GHz at 50 points a decade) and built again in
scikit-rf from the same elements (conftest.skrf_two_port). The port-swap cases put the
same cell in the deck with its ports exchanged; measure's S of that run must be scikit-rf's
port flip of the first network. rc_asym (S11 != S22) shows a swap in the reflections,
gm_stage (S21 != S12, non-reciprocal) shows it in the transmissions.
"""

from __future__ import annotations

import numpy as np
import pytest

from conftest import skrf_two_port
from measure.sparams import db20, delta, mu, read_s, rollett_k

S_ATOL = 1e-6      # on complex S; ngspice's .ac is exact to rounding
DB_TOL = 0.01      # dB
NAMES = [(0, 0, "S11"), (1, 0, "S21"), (0, 1, "S12"), (1, 1, "S22")]


def measured(sp_run, cell, swapped=False):
    wd = sp_run(cell, swapped)
    return read_s(wd / "sp1.raw", wd / "sp2.raw")


def test_sweep_is_the_benchs(sp_run):
    f, s = measured(sp_run, "tee6db")
    assert s.shape == (151, 2, 2)
    np.testing.assert_allclose(f, np.logspace(7, 10, 151), rtol=1e-9)


@pytest.mark.parametrize("cell", ["tee6db", "pi6db", "rc_asym", "gm_stage"])
def test_s_matches_scikit_rf(sp_run, cell):
    f, s = measured(sp_run, cell)
    ref = skrf_two_port(cell, f)
    for i, j, name in NAMES:
        err = np.max(np.abs(s[:, i, j] - ref.s[:, i, j]))
        assert err < S_ATOL, f"{cell}: {name} differs from scikit-rf's by {err:.3g}"


def test_pad_is_6db_and_matched(sp_run):
    """The tee pad: |S21| = |S12| = 1/2 (-6.0206 dB), S11 = S22 = 0."""
    f, s = measured(sp_run, "tee6db")
    ref = skrf_two_port("tee6db", f)
    np.testing.assert_allclose(db20(s[:, 1, 0]), -20 * np.log10(2), atol=DB_TOL)
    np.testing.assert_allclose(db20(s[:, 1, 0]), ref.s_db[:, 1, 0], atol=DB_TOL)
    np.testing.assert_allclose(db20(s[:, 0, 1]), ref.s_db[:, 0, 1], atol=DB_TOL)
    assert np.max(np.abs(s[:, 0, 0])) < 1e-6 and np.max(np.abs(s[:, 1, 1])) < 1e-6


@pytest.mark.parametrize("cell", ["rc_asym", "gm_stage"])
def test_port_swap(sp_run, cell):
    """The cell with its ports exchanged in the deck: S11 <-> S22 and S21 <-> S12, and
    the result is scikit-rf's port flip of the unswapped network."""
    f, s = measured(sp_run, cell)
    f2, s_sw = measured(sp_run, cell, swapped=True)
    flip = skrf_two_port(cell, f).flipped()
    for i, j, name in NAMES:
        err = np.max(np.abs(s_sw[:, i, j] - flip.s[:, i, j]))
        assert err < S_ATOL, (f"{name} does not follow the port swap: {cell}'s swapped "
                              f"run differs from scikit-rf's flipped network by {err:.3g}")
        mirror = f"S{2 - j}{2 - i}"
        err = np.max(np.abs(s_sw[:, i, j] - s[:, 1 - i, 1 - j]))
        assert err < S_ATOL, (f"{name} does not follow the port swap: {cell}'s swapped "
                              f"{name} differs from the first run's {mirror} by {err:.3g}")


def test_cells_show_a_swap():
    """The cases can see a swap: rc_asym's reflections differ, gm_stage's transmissions."""
    f = np.logspace(7, 10, 151)
    rc, gm = skrf_two_port("rc_asym", f), skrf_two_port("gm_stage", f)
    assert np.min(np.abs(rc.s[:, 0, 0] - rc.s[:, 1, 1])) > 0.1
    assert np.min(np.abs(gm.s[:, 1, 0] - gm.s[:, 0, 1])) > 0.5


@pytest.mark.parametrize("cell", ["tee6db", "pi6db", "rc_asym", "gm_stage"])
def test_rollett_k_matches_scikit_rf(sp_run, cell):
    f, s = measured(sp_run, cell)
    ref = skrf_two_port(cell, f)
    np.testing.assert_allclose(rollett_k(s), ref.stability, rtol=1e-6)


def test_pad_k_delta_mu_closed_form(sp_run):
    """Matched pad, S11 = S22 = 0, S21 = S12 = 1/2: Delta = -1/4,
    K = (1 + 1/16)/(2/4) = 2.125, mu = 1/(0 + 1/4) = 4."""
    _, s = measured(sp_run, "tee6db")
    np.testing.assert_allclose(delta(s), -0.25, atol=1e-6)
    np.testing.assert_allclose(rollett_k(s), 2.125, rtol=1e-6)
    np.testing.assert_allclose(mu(s), 4.0, rtol=1e-6)


SYNTHETIC = {
    # A potentially unstable transistor-like two-port (K = 0.59, mu = 0.41) and a stable
    # one (K > 1, |Delta| < 1, mu > 1); magnitudes and angles in degrees.
    "unstable": ((0.8, -100), (0.12, 40), (4.0, 90), (0.5, -30)),
    "stable": ((0.3, -115), (0.05, 40), (2.0, 86), (0.4, -52)),
}


def _polar(mag_deg):
    return mag_deg[0] * np.exp(1j * np.deg2rad(mag_deg[1]))


@pytest.mark.parametrize("case", sorted(SYNTHETIC))
def test_mu_is_distance_to_unstable_loads(case):
    """mu is the distance from the Smith chart's centre to the nearest load GammaL with
    |Gamma_in| = |S11 + S12 S21 GammaL / (1 - S22 GammaL)| > 1: a circle of loads just
    inside mu is stable at every angle, one just outside is not."""
    s11, s12, s21, s22 = (_polar(x) for x in SYNTHETIC[case])
    s = np.array([[[s11, s12], [s21, s22]]])
    m = float(mu(s)[0])
    assert m < 0.9 / abs(s22), "test case: the pole 1/S22 must lie beyond the circles"
    th = np.linspace(0, 2 * np.pi, 200001)

    def worst_gin(r):
        gl = r * np.exp(1j * th)
        return np.max(np.abs(s11 + s12 * s21 * gl / (1 - s22 * gl)))

    assert worst_gin(0.999 * m) < 1 < worst_gin(1.001 * m)
    k = float(rollett_k(s)[0])
    assert (m > 1) == (k > 1 and abs(delta(s)[0]) < 1)
    assert (case == "stable") == (m > 1)

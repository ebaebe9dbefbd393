"""measure.noise against scikit-rf on the matched 6.0206 dB tee pad, and its gain and
S11 from the same run.

tests/cases/noise_bench.sp runs the pad between a 50-ohm source and a noiseless 50-ohm
load (.ac and .noise 0.4-2.4 GHz). scikit-rf gives the pad's NF from a Circuit of its
three resistors at a physical temperature (Bosma's theorem, Circuit(temperature=T)) and
Network.nf(50), always against T0 = 290 K: F = 1 + (L - 1) T / T0, so 6.0206 dB at 290 K
and 10 log10(1 + 3 * 300.15/290) = 6.1331 dB at 27 C.

Three ways to hold the source at T0, each against scikit-rf:
    run at 16.85 C (everything at 290 K), F corrected with the run's 16.85 C;
    run at 27 C with the source's dtemp = -10.15 (source at 290 K, pad at 300.15 K);
    run at 27 C, source at 300.15 K, F corrected with the run's 27 C.
"""

from __future__ import annotations

import numpy as np
import pytest

from conftest import skrf_noisy_pad, skrf_two_port
from measure.figures import s11_from_source, voltage_gain_db
from measure.noise import kelvin, nf_db, noise_factor
from measure.raw import find_plot, read_raw
from measure.sparams import db20

DB_TOL = 0.01
PAD_DB = 20 * np.log10(2)  # 6.0206 dB


def spectrum(wd):
    p = find_plot(wd / "noise.raw", read_raw(wd / "noise.raw"),
                  ["frequency", "inoise_spectrum"])
    return np.real(p["frequency"]), p["inoise_spectrum"]


@pytest.mark.parametrize("temp_c,src_dtemp,source_at_t0", [
    (16.85, 0.0, False),
    (27.0, -10.15, True),
    (27.0, 0.0, False),
], ids=["all-at-290K", "source-dtemp", "corrected-27C"])
def test_pad_nf_matches_scikit_rf(noise_run, temp_c, src_dtemp, source_at_t0):
    wd = noise_run("tee6db", temp_c, src_dtemp)
    f, inoise = spectrum(wd)
    nf = nf_db(inoise, rs=50, temp_c=temp_c, source_at_t0=source_at_t0)
    ref = skrf_noisy_pad("tee6db", f, kelvin(temp_c))
    ref_nf = 10 * np.log10(ref.nf(50))
    np.testing.assert_allclose(nf, ref_nf, atol=DB_TOL,
                               err_msg="NF differs from scikit-rf's Circuit noise")
    closed = 10 * np.log10(1 + 3 * kelvin(temp_c) / 290)
    np.testing.assert_allclose(nf, closed, atol=DB_TOL, err_msg="NF differs from 1+(L-1)T/T0")


def test_pad_nf_is_its_loss_at_290k(noise_run):
    """A matched passive pad at T0 has F = L: NF = 6.0206 dB."""
    f, inoise = spectrum(noise_run("tee6db", 16.85))
    np.testing.assert_allclose(nf_db(inoise, temp_c=16.85), PAD_DB, atol=DB_TOL)


def test_uncorrected_source_would_read_high(noise_run):
    """The correction matters: taking the 300.15 K source as if at 290 K reads high
    by 10 log10 of (1 + 3 * 300.15/290 + 10.15/290)/(1 + 3 * 300.15/290)."""
    f, inoise = spectrum(noise_run("tee6db", 27.0))
    wrong = nf_db(inoise, source_at_t0=True)
    right = nf_db(inoise, temp_c=27.0)
    np.testing.assert_allclose(wrong - right, 10 * np.log10((4.105 + 10.15 / 290) / 4.105),
                               atol=1e-3)


def test_noise_factor_formula():
    """F = 1 + (inoise^2 - 4 k Ts Rs)/(4 k T0 Rs): the source's own noise gives F = 1."""
    k = 1.380649e-23
    for temp_c in (-40.0, 27.0, 85.0):
        v_src = np.sqrt(4 * k * kelvin(temp_c) * 50)
        np.testing.assert_allclose(noise_factor(v_src, temp_c=temp_c), 1.0, rtol=1e-12)
    v0 = np.sqrt(4 * k * 290 * 50)
    np.testing.assert_allclose(noise_factor(2 * v0, source_at_t0=True), 4.0, rtol=1e-12)
    assert kelvin(16.85) == pytest.approx(290.0)


def test_pad_gain_and_s11_from_the_same_run(noise_run):
    """gain = |v(out)|/(|v(src)|/2) is |S21| into the 50-ohm load: -6.0206 dB; S11 = 0."""
    wd = noise_run("tee6db", 27.0)
    ac = find_plot(wd / "ac.raw", read_raw(wd / "ac.raw"), ["v(src)", "v(rfin)", "v(out)"])
    f = np.real(ac["frequency"])
    gain = voltage_gain_db(ac["v(out)"], ac["v(src)"])
    ref = skrf_two_port("tee6db", f)
    np.testing.assert_allclose(gain, -PAD_DB, atol=DB_TOL)
    np.testing.assert_allclose(gain, ref.s_db[:, 1, 0], atol=DB_TOL)
    s11 = s11_from_source(ac["v(rfin)"], ac["v(src)"])
    assert np.max(np.abs(s11 - ref.s[:, 0, 0])) < 1e-6


def test_pi_pad_s11_db_matches_scikit_rf(noise_run):
    wd = noise_run("pi6db", 27.0)
    ac = find_plot(wd / "ac.raw", read_raw(wd / "ac.raw"), ["v(src)", "v(rfin)", "v(out)"])
    f = np.real(ac["frequency"])
    ref = skrf_two_port("pi6db", f)
    s11_db = db20(s11_from_source(ac["v(rfin)"], ac["v(src)"]))
    np.testing.assert_allclose(s11_db, ref.s_db[:, 0, 0], atol=DB_TOL)

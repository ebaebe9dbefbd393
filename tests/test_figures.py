"""measure.figures: gain over the source's available voltage, S11, ripple, and the code and
model errors, which are magnitudes (their rows have only an upper limit, so a signed
-3.5 dB error would pass a 2 dB row wrongly)."""

from __future__ import annotations

import numpy as np
import pytest

from measure.figures import (code_error_db, code_gain_db, gain_error_db, ripple_db,
                             s11_from_source, voltage_gain_db)


def test_code_gain_is_middle_of_its_step():
    assert code_gain_db(0) == 6.5
    assert code_gain_db(11) == 17.5
    assert code_gain_db(15) == 21.5


def test_code_error_is_a_magnitude_below():
    """Code 7 reads 13.5 dB against a 17 dB transistor gain: error 3.5 dB, not -3.5."""
    assert code_error_db(7, 17.0) == pytest.approx(3.5)


def test_code_error_is_a_magnitude_above():
    assert code_error_db(12, 17.0) == pytest.approx(1.5)
    assert code_error_db(10, 17.0) == pytest.approx(0.5)


def test_gain_error_is_a_magnitude():
    """A model 3 dB below the transistors: error 3.0 dB, not -3.0."""
    assert gain_error_db(14.0, 17.0) == pytest.approx(3.0)
    assert gain_error_db(17.2, 17.0) == pytest.approx(0.2)


def test_errors_never_negative():
    codes = np.arange(16)
    for g in (5.0, 12.3, 17.0, 25.0):
        assert np.all(code_error_db(codes, g) >= 0)
        assert np.all(gain_error_db(codes + 3.0, g) >= 0)


def test_gain_over_available_voltage():
    """A 1 V source behind 50 ohm into 50 ohm gives 0.5 V: 0 dB; twice that, 6.02 dB."""
    v_src = np.array([1.0 + 0j, 2.0 + 0j])
    assert voltage_gain_db(0.5 * v_src, v_src) == pytest.approx([0.0, 0.0], abs=1e-12)
    assert voltage_gain_db(np.array([1j]), np.array([1.0])) == pytest.approx(
        20 * np.log10(2), abs=1e-12)


def test_s11_from_source():
    """Open: v(rfin) = v(src), S11 = 1; short: -1; match: 0."""
    v_src = np.array([2.0, 2.0, 2.0])
    np.testing.assert_allclose(s11_from_source(np.array([2.0, 0.0, 1.0]), v_src),
                               [1.0, -1.0, 0.0])


def test_ripple():
    assert ripple_db([17.0, 16.2, 18.1, 15.9]) == pytest.approx(2.2)
    assert ripple_db([12.0]) == 0.0

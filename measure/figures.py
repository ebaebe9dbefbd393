"""Gain, input match, ripple and the self-test's code figures.

The ac bench drives rfin from an ideal source node src through the 50-ohm source
resistor. Open-circuit source voltage v(src); the available voltage of a 50-ohm source
into a 50-ohm load is half of it, so

    gain [dB] = 20 log10( |v(out)| / (|v(src)| / 2) )
    S11       = 2 v(rfin) / v(src) - 1        (the incident wave is v(src)/2)
    ripple    = max(gain [dB]) - min(gain [dB])  over the band

The self-test's code k reads as the middle of its 1 dB step,

    code_gain_db(k)      = 6.5 + k  [dB]
    code_error_db(k, G)  = | code_gain_db(k) - G |          G: the 1 GHz gain, dB
    gain_error_db(M, G)  = | M - G |                        M: the model's gain, dB

The errors are magnitudes: their rows have only an upper limit, and a signed error of
-3.5 dB would pass one.
"""

from __future__ import annotations

import numpy as np

__all__ = ["voltage_gain_db", "s11_from_source", "ripple_db", "code_gain_db",
           "code_error_db", "gain_error_db", "CODE_OFFSET_DB", "CODE_STEP_DB"]

CODE_OFFSET_DB = 6.5  # code 0 reads as 6.5 dB, the middle of the 6-7 dB step
CODE_STEP_DB = 1.0


def voltage_gain_db(v_out, v_src):
    """20 log10( |v(out)| / (|v(src)|/2) ): gain over the source's available voltage."""
    return 20 * np.log10(np.abs(v_out) / (np.abs(v_src) / 2))


def s11_from_source(v_rfin, v_src):
    """S11 = 2 v(rfin)/v(src) - 1 with a 50-ohm source (reference impedance 50 ohm)."""
    return 2 * np.asarray(v_rfin) / np.asarray(v_src) - 1


def ripple_db(gain_db):
    """max - min of the gain in dB over the points given (the band)."""
    g = np.asarray(gain_db, dtype=float)
    return float(np.max(g) - np.min(g))


def code_gain_db(code):
    """6.5 + code [dB]: code k reads as the middle of its 1 dB step."""
    return CODE_OFFSET_DB + CODE_STEP_DB * code


def code_error_db(code, gain_1g_db):
    """| code_gain_db(code) - gain_1g_db |, in dB (a magnitude, never negative)."""
    return abs(code_gain_db(code) - gain_1g_db)


def gain_error_db(model_db, transistor_db):
    """| model_db - transistor_db |, in dB (a magnitude, never negative)."""
    return abs(model_db - transistor_db)

"""Noise figure from ngspice's input-referred noise.

ngspice's .noise refers the output noise to the input source's voltage generator:
inoise = onoise / |H|, in V/sqrt(Hz), and it includes the noise of the source resistor
Rs at its own temperature Ts. The noise factor is defined with the source at T0 = 290 K:

    F = (noise of the DUT + source's noise at T0) / (source's noise at T0)
      = 1 + (inoise^2 - 4 k Ts Rs) / (4 k T0 Rs)

Ts is the run's temperature, in kelvin, unless the deck already sets the source at
T0 (a resistor's dtemp = 16.85 C - the run's temperature), when F = inoise^2/(4 k T0 Rs).
NF = 10 log10 F.
"""

from __future__ import annotations

import numpy as np
from scipy.constants import k as K_BOLTZMANN
from scipy.constants import zero_Celsius

__all__ = ["T0", "K_BOLTZMANN", "kelvin", "noise_factor", "nf_db"]

T0 = 290.0  # K, the noise figure's reference temperature


def kelvin(temp_c):
    """T [K] = temp [C] + 273.15."""
    return float(temp_c) + zero_Celsius


def noise_factor(inoise, rs=50.0, temp_c=27.0, source_at_t0=False):
    """F = 1 + (inoise^2 - 4 k Ts Rs) / (4 k T0 Rs).

    inoise        input-referred noise density, V/sqrt(Hz) (ngspice's inoise_spectrum)
    rs            the source resistance, ohm
    temp_c        the run's temperature, C, at which the source resistor made its noise
                  (27, ngspice's default, only for direct use; the post scripts pass
                  the run's own)
    source_at_t0  True when the deck already holds the source resistor at T0 (dtemp):
                  then Ts = T0 and F = inoise^2 / (4 k T0 Rs)
    """
    inoise = np.asarray(inoise, dtype=float)
    ts = T0 if source_at_t0 else kelvin(temp_c)
    return 1.0 + (inoise ** 2 - 4 * K_BOLTZMANN * ts * rs) / (4 * K_BOLTZMANN * T0 * rs)


def nf_db(inoise, rs=50.0, temp_c=27.0, source_at_t0=False):
    """NF = 10 log10 F, F from noise_factor()."""
    f = noise_factor(inoise, rs=rs, temp_c=temp_c, source_at_t0=source_at_t0)
    with np.errstate(invalid="ignore", divide="ignore"):
        return 10 * np.log10(f)

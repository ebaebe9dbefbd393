"""Libnac's measurement code: ngspice raw files to the figures that sign-off judges.

    raw       ngspice raw files (binary and ASCII, real and complex, several plots)
    sparams   two-port S from two 50-ohm .ac runs; Rollett K, Delta, Edwards-Sinsky mu
    noise     F = 1 + (inoise^2 - 4 k Ts Rs) / (4 k T0 Rs), NF = 10 log10 F
    noiseparams  NFmin, Gamma_opt, Rn fitted to .noise runs with noiseless source
              terminations (post of the sp_noise bench)
    figures   gain over the source's available voltage, S11, ripple, code and model errors
    ac, sp, selftest   post scripts (python3 -m measure.NAME), printing `name = value`
    touchstone         the sp bench's S and the sp_noise bench's noise parameters as a
                       Touchstone file, written and read by scikit-rf, and its check
                       against the ac bench's NF (python3 -m measure.touchstone)

numpy and scipy are imported, and scikit-rf by touchstone only (its writer and reader); the
tests check the rest against scikit-rf.
"""

from .raw import RawError, Plot, read_raw, find_plot  # noqa: F401

__all__ = ["RawError", "Plot", "read_raw", "find_plot"]

"""Two-port S-parameters from two .ac runs with 50-ohm ports, and their stability figures.

The bench drives each port from an ideal source through its 50-ohm resistor:

    s1 --[50]-- p1 (port 1 plane)      DUT      p2 (port 2 plane) --[50]-- s2

Run A has V(s1) = ac 1, V(s2) = ac 0 (sp1.raw); run B has V(s1) = ac 0, V(s2) = ac 1
(sp2.raw). A source Vs behind Z0 sends the incident wave a = Vs/2 (in volts, waves
normalised to sqrt(Z0)), and the plane voltage is V = a + b, so

    S11 = 2 v(p1)/v(s1) - 1        S21 = 2 v(p2)/v(s1)        (run A, a2 = 0)
    S22 = 2 v(p2)/v(s2) - 1        S12 = 2 v(p1)/v(s2)        (run B, a1 = 0)

and S[:, i, j] = S(i+1)(j+1): S[:,0,0] = S11, S[:,0,1] = S12, S[:,1,0] = S21,
S[:,1,1] = S22 (scikit-rf's order).
"""

from __future__ import annotations

import numpy as np

from .raw import RawError, find_plot, read_raw

__all__ = ["SP_VECTORS", "s_from_runs", "read_s", "delta", "rollett_k", "mu",
           "db20"]

SP_VECTORS = ("frequency", "v(p1)", "v(p2)", "v(s1)", "v(s2)")


def s_from_runs(run_a, run_b):
    """(f, S) from the vectors of run A (port 1 driven) and run B (port 2 driven).

    run_a, run_b: mappings holding frequency, v(p1), v(p2), v(s1), v(s2).
    Returns f in Hz (real, N) and S (complex, N x 2 x 2)."""
    fa = np.real(np.asarray(run_a["frequency"]))
    fb = np.real(np.asarray(run_b["frequency"]))
    if fa.shape != fb.shape or not np.allclose(fa, fb, rtol=1e-9, atol=0):
        raise ValueError("the two runs have different frequency points")
    vs1 = np.asarray(run_a["v(s1)"], dtype=complex)
    vs2 = np.asarray(run_b["v(s2)"], dtype=complex)
    if np.any(vs1 == 0):
        raise ValueError("run A: v(s1) is zero (port 1 not driven)")
    if np.any(vs2 == 0):
        raise ValueError("run B: v(s2) is zero (port 2 not driven)")
    if np.any(np.asarray(run_a["v(s2)"]) != 0) or np.any(np.asarray(run_b["v(s1)"]) != 0):
        raise ValueError("the undriven port's source is not zero (a1 or a2 is not 0)")
    s11 = 2 * np.asarray(run_a["v(p1)"]) / vs1 - 1
    s21 = 2 * np.asarray(run_a["v(p2)"]) / vs1
    s22 = 2 * np.asarray(run_b["v(p2)"]) / vs2 - 1
    s12 = 2 * np.asarray(run_b["v(p1)"]) / vs2
    s = np.empty((len(fa), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return fa, s


def read_s(path_a, path_b):
    """(f, S) from the raw files of run A (sp1.raw) and run B (sp2.raw)."""
    a = find_plot(path_a, read_raw(path_a), SP_VECTORS)
    b = find_plot(path_b, read_raw(path_b), SP_VECTORS)
    if not (a.complex and b.complex):
        raise RawError(path_a if not a.complex else path_b, "the sp plot is not complex "
                       "(not an .ac run)")
    try:
        return s_from_runs(a.vectors, b.vectors)
    except ValueError as exc:
        raise RawError(f"{path_a} + {path_b}", str(exc)) from None


def delta(s):
    """Delta = S11 S22 - S12 S21."""
    s = np.asarray(s)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)."""
    s = np.asarray(s)
    d = delta(s)
    return ((1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(d) ** 2)
            / (2 * abs(s[:, 0, 1] * s[:, 1, 0])))


def mu(s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|).

    mu > 1 alone is necessary and sufficient for unconditional stability."""
    s = np.asarray(s)
    d = delta(s)
    return ((1 - abs(s[:, 0, 0]) ** 2)
            / (abs(s[:, 1, 1] - d * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0])))


def db20(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))

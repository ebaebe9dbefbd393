"""Post script of the sp bench: stability and 1 GHz S-parameters, 10 MHz-10 GHz.

    python3 -m measure.sp

Reads $SIGNOFF_DIR/sp1.raw (run A, port 1 driven) and $SIGNOFF_DIR/sp2.raw (run B,
port 2 driven), each with frequency, v(p1), v(p2), v(s1), v(s2) (measure.sparams).

Prints, over every point of the sweep:
    k_min, k_min_ghz    least Rollett K and where
    mu_min              least Edwards-Sinsky mu
    delta_max           most |Delta| = |S11 S22 - S12 S21|
and at 1 GHz: s21_1g_db, s11_1g_db, s22_1g_db (20 log10 |S|).
"""

from __future__ import annotations

import sys

import numpy as np

from . import post
from .sparams import db20, delta, mu, read_s, rollett_k

F_1G = 1.0e9


def sp_figures(f, s):
    """The sp bench's figures, as a list of (name, value), from (f, S)."""
    if len(f) == 0:
        raise post.PostError("sp runs hold no points")
    k = rollett_k(s)
    if np.any(np.isnan(k)):
        raise post.PostError("Rollett K is nan at "
                             f"{f[np.isnan(k)][0] / 1e9:g} GHz (S12 S21 = 0 and 0/0?)")
    ik = int(np.argmin(k))
    i1g = post.index_at(f, F_1G, "sp1.raw/sp2.raw")
    return [
        ("k_min", k[ik]),
        ("k_min_ghz", f[ik] / 1e9),
        ("mu_min", np.min(mu(s))),
        ("delta_max", np.max(np.abs(delta(s)))),
        ("s21_1g_db", db20(s[i1g, 1, 0])),
        ("s11_1g_db", db20(s[i1g, 0, 0])),
        ("s22_1g_db", db20(s[i1g, 1, 1])),
    ]


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    path_a = post.run_file("sp1.raw")
    path_b = post.run_file("sp2.raw")
    f, s = read_s(path_a, path_b)
    post.emit(sp_figures(f, s))


def main(argv=None):
    return post.run_main("measure.sp", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

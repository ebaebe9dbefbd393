#!/usr/bin/env python3
"""Generator of docs/k_mu.png: the amplifier's stability with 50-ohm ports from 10 MHz to
10 GHz at every corner, from the raw files of the sp bench's runs.

    python3 docs/plot_sp.py [SPEC_FOLDER ...]    (default build/signoff/libnac/spec)

Input: SPEC_FOLDER/sp/<corner>/sp1.raw and sp2.raw (written by benches/sp.sp) for each
corner of signoff/libnac.limits.toml. A sign-off run's spec folder holds every corner; a
`signoff sim ... --out DIR` run holds its corners in DIR/spec, so several may be given
(e.g. build/touchstone/run/spec after `make touchstone`, which holds all five). Every
corner must be found, and in one folder only.
Output: docs/k_mu.png (or the file given with -o).

Left: Rollett K (measure.sparams.rollett_k, the k_min row's figure), with the row's limit
from the locked limits. Right: Edwards-Sinsky mu (measure.sparams.mu: the distance from the
Smith chart's centre to the nearest unstable load) and mu' (the same for the source: mu of
the port-swapped two-port, S11 <-> S22, S12 <-> S21); either above 1 alone means
unconditional stability.
"""
import argparse
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from measure.sparams import mu, read_s, rollett_k  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "libnac.limits.toml")


def limits():
    """(corner names, the k_min row's least K) from the locked limits."""
    with open(LIMITS, "rb") as fh:
        lim = tomllib.load(fh)
    corners = [c["name"] for c in lim["corner"]]
    rows = [r for r in lim["spec"] if r["name"] == "k_min"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SystemExit(f"{LIMITS}: no single k_min row with a min")
    return corners, float(rows[0]["min"])


def find_runs(spec_folders, corners):
    """{corner: sp run folder}, each corner in exactly one of spec_folders."""
    runs = {}
    for corner in corners:
        hits = [os.path.join(d, "sp", corner) for d in spec_folders
                if os.path.isfile(os.path.join(d, "sp", corner, "sp1.raw"))]
        if len(hits) != 1:
            raise SystemExit(f"corner {corner}: {len(hits)} sp runs in "
                             f"{', '.join(spec_folders)} ({', '.join(hits) or 'none'}), "
                             "expected one")
        runs[corner] = hits[0]
    return runs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="*",
                    default=[os.path.join("build", "signoff", "libnac", "spec")])
    ap.add_argument("-o", "--out", default=os.path.join("docs", "k_mu.png"))
    args = ap.parse_args(argv)
    corners, k_limit = limits()
    runs = find_runs(args.spec, corners)
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.4))
    for n, corner in enumerate(corners):
        run = runs[corner]
        f, s = read_s(os.path.join(run, "sp1.raw"), os.path.join(run, "sp2.raw"))
        k = rollett_k(s)
        color = f"C{n}"
        i = int(np.argmin(k))
        ax[0].loglog(f / 1e9, k, color=color, lw=1,
                     label=f"{corner}: least {k[i]:.2f} at {f[i] / 1e9:.2f} GHz")
        ax[1].loglog(f / 1e9, mu(s), color=color, lw=1, label=corner)
        ax[1].loglog(f / 1e9, mu(s[:, ::-1, ::-1]), color=color, lw=1, ls=":")
    ax[0].axhline(k_limit, color="k", ls="--", lw=0.8)
    ax[0].set_title(f"Rollett K, 50-ohm ports (row k_min: at least {k_limit:g})", fontsize=10)
    ax[1].axhline(1.0, color="k", ls="--", lw=0.8)
    ax[1].set_title("mu (solid, loads) and mu' (dotted, sources): stable above 1",
                    fontsize=10)
    ax[1].set_ylim(bottom=0.8)
    for a in ax:
        a.set_xlabel("frequency (GHz)")
        a.set_xlim(0.01, 10)
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=7)
    ax[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)
    print(f"wrote {args.out} from {', '.join(runs[c] for c in corners)}")


if __name__ == "__main__":
    main()

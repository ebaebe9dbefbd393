#!/usr/bin/env python3
"""Generator of docs/ac_corners.png, the datasheet's main curves: gain, NF and S11 over
0.4-2.4 GHz at each corner, from the raw files of a sign-off run of the ac bench.

    python3 docs/plot_ac.py [RUN_FOLDER]    (default build/signoff/libnac/spec/ac)

Reads RUN_FOLDER/<corner>/ac.raw and noise.raw (written by benches/ac.sp) with measure/.
"""
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import figures, noise  # noqa: E402
from measure.raw import find_plot, read_raw  # noqa: E402
from measure.sparams import db20  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def corners():
    """{corner: temperature in C}, in the order of the locked limits (signoff/libnac.limits.toml)."""
    with open(os.path.join(ROOT, "signoff", "libnac.limits.toml"), "rb") as fh:
        return {c["name"]: float(c["temp"]) for c in tomllib.load(fh)["corner"]}


def main(run=os.path.join("build", "signoff", "libnac", "spec", "ac"),
         out=os.path.join("docs", "ac_corners.png")):
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner, temp in corners().items():
        ap = os.path.join(run, corner, "ac.raw")
        npth = os.path.join(run, corner, "noise.raw")
        a = find_plot(ap, read_raw(ap), ("frequency", "v(src)", "v(rfin)", "v(out)"))
        n = find_plot(npth, read_raw(npth), ("frequency", "inoise_spectrum"))
        f = np.real(a["frequency"]) / 1e9
        ax[0].plot(f, figures.voltage_gain_db(a["v(out)"], a["v(src)"]), label=corner)
        ax[1].plot(np.real(n["frequency"]) / 1e9,
                   noise.nf_db(np.real(n["inoise_spectrum"]), temp_c=temp), label=corner)
        ax[2].plot(f, db20(figures.s11_from_source(a["v(rfin)"], a["v(src)"])), label=corner)
    for a_, title, lim in zip(ax, ("gain (dB)", "NF (dB)", "S11 (dB)"),
                              ((11, "min"), (5, "max"), (-8, "max"))):
        a_.axhline(lim[0], color="k", ls="--", lw=0.8)
        a_.set_title(title + f", limit {lim[0]}")
        a_.set_xlabel("frequency (GHz)")
        a_.grid(True, lw=0.3)
    ax[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])

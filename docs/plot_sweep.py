#!/usr/bin/env python3
"""Generator of docs/iip3_sweep.png: the long two-tone sweep on the amplifier's model at
typical (make iip3-sweep).

    python3 docs/plot_sweep.py SWEEP_FOLDER FIT_TXT [OUT.png]

Reads SWEEP_FOLDER/sweep.csv and band.csv (written by measure.lna_model sweep from the runs
of benches/iip3_sweep.sp) and FIT_TXT (the model bench's fit.txt at tt, make model's
build/model/fit_tt.txt). Left: fundamental and IM3 at out against the input power of each
tone (1.5 GHz and 1.505 GHz), with their slope-1 and slope-3 lines fitted below -30 dBm and
the intercept where they meet; the transistors' 1 dB point (single tone) is marked. Right:
the model's IIP3 with the tone pair stepped over the band at -27 dBm a tone, beside the
transistors' cubic intercepts (from their compression runs) at 0.4, 1.5 and 2.4 GHz, and
the iip3 row's limit.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.lna_model import _read_values  # noqa: E402

IIP3_MIN_DBM = -12.0      # the iip3 row's limit (the specification, section Binding rows)


def read_csv(path):
    data = np.genfromtxt(path, delimiter=",", comments="#", names=True)
    if data.size < 3:
        raise SystemExit(f"{path}: fewer than 3 rows")
    return data


def main(folder, fit_path, out=os.path.join("docs", "iip3_sweep.png")):
    sw = read_csv(os.path.join(folder, "sweep.csv"))
    band = read_csv(os.path.join(folder, "band.csv"))
    fit = _read_values(fit_path)
    p, fund, im3 = sw["p_in_dbm"], sw["fund_dbv"], sw["im3_dbv"]
    low = p <= -30
    c1 = np.mean(fund[low] - p[low])          # fundamental: p + c1
    c3 = np.mean(im3[low] - 3 * p[low])       # IM3: 3 p + c3
    p_ip = (c1 - c3) / 2
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    ax[0].plot(p, fund, "b-", label="fundamental")
    ax[0].plot(p, im3, "r-", label="IM3 (2f1-f2, 2f2-f1)")
    px = np.linspace(p.min(), p_ip + 2, 50)
    ax[0].plot(px, px + c1, "b:", lw=0.8)
    ax[0].plot(px, 3 * px + c3, "r:", lw=0.8)
    ax[0].plot([p_ip], [p_ip + c1], "ko")
    ax[0].annotate(f"IIP3 {p_ip:.1f} dBm", (p_ip, p_ip + c1), xytext=(-70, -25),
                   textcoords="offset points")
    ax[0].axvline(fit["p1db_tran_dbm"], color="g", ls="--", lw=0.8)
    ax[0].text(fit["p1db_tran_dbm"] - 0.5, im3.min() + 20, "transistors' P1dB", color="g",
               ha="right", fontsize=8)
    ax[0].set_ylim(im3.min() - 5, max(fund.max(), p_ip + c1) + 5)
    ax[0].set_xlabel("input power a tone (dBm, available)")
    ax[0].set_ylabel("at out (dBV rms)")
    ax[0].set_title("model, 1.5 GHz and 1.505 GHz, tt")
    ax[0].legend(loc="lower right", fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].plot(band["f1_ghz"], band["iip3_dbm"], "b.-", label="model, -27 dBm a tone")
    tf = [0.4, 1.5, 2.4]
    tv = [fit[k] for k in ("iip3_a3_0g4_dbm", "iip3_a3_1g5_dbm", "iip3_a3_2g4_dbm")]
    ax[1].plot(tf, tv, "ks", mfc="none", label="transistors, cubic intercept")
    ax[1].axhline(IIP3_MIN_DBM, color="k", ls="--", lw=0.8, label="iip3 row (min)")
    ax[1].set_xlabel("f1 (GHz)")
    ax[1].set_ylabel("IIP3 (dBm)")
    ax[1].set_title("over the band")
    ax[1].legend(loc="lower left", fontsize=8)
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"{out}: IIP3 {p_ip:.2f} dBm from the sweep's lines")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

#!/usr/bin/env python3
"""Generator of docs/noise_params.png and of the noise-parameter table in docs/datasheet.md:
NFmin and NF with a 50-ohm source against frequency, at tt and at the worst corner, from the
Touchstone files that `make touchstone` writes.

    python3 docs/plot_noise_params.py [TS_FOLDER]     (default build/touchstone)

Input: TS_FOLDER/libnac_<corner>.s2p for every corner of signoff/libnac.limits.toml, each
read by scikit-rf (measure.touchstone.read_network: two ports of 50 ohm with noise data).
The worst corner is the one with the highest NF at 50 ohm over the noise band (the nf row's
worst). Every figure is scikit-rf's, from the file's noise data: nfmin_db, g_opt, rn and
nf(z) at the noise frequencies.
Output: docs/noise_params.png (or the file given with -o), about 600 x 400 pixels, which
names its run (the files' date and commit); and the table between the lines
'<!-- noise-params begin -->' and '<!-- noise-params end -->' of docs/datasheet.md (not
with --no-table): NFmin, NF at 50 ohm, Gamma_opt, Zopt and Rn at 0.4, 1 and 2.4 GHz, and the
least and most NF over sources of VSWR 2 (|Gamma_s| = 1/3, every phase), at tt and the
worst corner; then a line on all five corners (NF at 50 ohm above NFmin, the ranges of
|Gamma_opt| and Rn, and what a VSWR-2 source adds at its worst phase).
"""
import argparse
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from measure.touchstone import Z0, read_network  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "libnac.limits.toml")
DATASHEET = os.path.join(ROOT, "docs", "datasheet.md")
BEGIN, END = "<!-- noise-params begin -->", "<!-- noise-params end -->"
F_TABLE = (0.4e9, 1.0e9, 2.4e9)
VSWR2 = 1 / 3          # |Gamma_s| of a VSWR-2 source
PHASES = 360


def corners():
    with open(LIMITS, "rb") as fh:
        return [c["name"] for c in tomllib.load(fh)["corner"]]


def comment(ntw, key, path):
    """The value of a '! key: value' comment line of the file."""
    for line in (ntw.comments or "").splitlines():
        line = line.strip()
        if line.startswith(key + ": "):
            return line[len(key) + 2:]
    raise SystemExit(f"{path}: no '{key}:' comment line")


def noise_view(ntw):
    """(f, NFmin dB, NF(50) dB, Gamma_opt, Rn, NF over a VSWR-2 circle dB [phase, f]) at the
    file's noise frequencies, all from scikit-rf."""
    at = ntw.interpolate(ntw.noise_freq)
    gs = VSWR2 * np.exp(2j * np.pi * np.arange(PHASES) / PHASES)
    circle = np.array([10 * np.log10(at.nf(Z0 * (1 + g) / (1 - g))) for g in gs])
    return (at.f, at.nfmin_db, 10 * np.log10(at.nf(Z0)), at.g_opt, at.rn, circle)


def load(folder):
    runs = {}
    for c in corners():
        path = os.path.join(folder, f"libnac_{c}.s2p")
        if not os.path.isfile(path):
            raise SystemExit(f"{path} is missing: make touchstone writes every corner's file")
        ntw = read_network(path)
        runs[c] = (path, ntw, noise_view(ntw))
    return runs


def at_f(f, f0):
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > 1e-4 * f0:
        raise SystemExit(f"no noise point at {f0 / 1e9:g} GHz")
    return i


def run_name(runs):
    """(dates, commit) of the files' 'date:' and 'commit:' lines: one commit for all."""
    dates = sorted({comment(n, "date", p).split()[0] for p, n, _ in runs.values()})
    commits = {comment(n, "commit", p) for p, n, _ in runs.values()}
    if len(commits) != 1:
        raise SystemExit(f"the files come from different commits: {', '.join(sorted(commits))}")
    return ", ".join(dates), commits.pop()


def table(runs, shown, dates, commit):
    lines = [f"(From `make touchstone`, {dates}, on {commit}: build/touchstone/"
             f"libnac_<corner>.s2p read by scikit-rf; table and plot made by `python3 "
             f"docs/plot_noise_params.py`.)", "",
             "| Corner | Frequency | NFmin | NF at 50 ohm | Gamma_opt | Zopt | Rn | NF from a "
             "VSWR-2 source, least-most |",
             "|---|---|---|---|---|---|---|---|"]
    for c in shown:
        _, _, (f, nfmin, nf50, gopt, rn, circle) = runs[c]
        for f0 in F_TABLE:
            i = at_f(f, f0)
            g = gopt[i]
            z = Z0 * (1 + g) / (1 - g)
            lines.append(f"| {c} | {f0 / 1e9:g} GHz | {nfmin[i]:.2f} dB | {nf50[i]:.2f} dB | "
                         f"{abs(g):.2f} at {np.degrees(np.angle(g)):.0f} deg | "
                         f"{z.real:.0f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.0f} ohm | "
                         f"{rn[i]:.1f} ohm | {circle[:, i].min():.2f}-{circle[:, i].max():.2f} "
                         f"dB |")
    return lines


def summary(runs):
    """Lines on all the corners: how far NF at 50 ohm lies above NFmin, where Gamma_opt and
    Rn lie, and how much a VSWR-2 source can add at its worst phase."""
    gap_low = gap_top = add_1g = add_top = 0.0
    gmag, rns = [], []
    for _, _, (f, nfmin, nf50, gopt, rn, circle) in runs.values():
        low = f <= 1e9 * (1 + 1e-4)
        i1, itop = at_f(f, 1e9), at_f(f, 2.4e9)
        gap_low = max(gap_low, np.max((nf50 - nfmin)[low]))
        gap_top = max(gap_top, nf50[itop] - nfmin[itop])
        add_1g = max(add_1g, circle[:, i1].max() - nf50[i1])
        add_top = max(add_top, circle[:, itop].max() - nf50[itop])
        gmag += list(np.abs(gopt))
        rns += list(rn)
    return [
        "",
        f"Over the five corners of the same run: NF at 50 ohm lies at most {gap_low:.2f} dB "
        f"above NFmin up to 1 GHz and {gap_top:.2f} dB at 2.4 GHz; |Gamma_opt| is "
        f"{min(gmag):.2f}-{max(gmag):.2f} and Rn {min(rns):.0f}-{max(rns):.0f} ohm over the "
        f"band; a VSWR-2 source at its worst phase adds at most {add_1g:.2f} dB to NF at "
        f"1 GHz and {add_top:.2f} dB at 2.4 GHz.",
    ]


def write_table(lines):
    with open(DATASHEET, encoding="utf-8") as fh:
        text = fh.read()
    m = re.search(re.escape(BEGIN) + r"\n.*?" + re.escape(END), text, flags=re.S)
    if not m:
        raise SystemExit(f"{DATASHEET}: no '{BEGIN}' ... '{END}' lines")
    text = text[:m.start()] + BEGIN + "\n" + "\n".join(lines) + "\n" + END + text[m.end():]
    with open(DATASHEET, "w", encoding="utf-8") as fh:
        fh.write(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=os.path.join("build", "touchstone"))
    ap.add_argument("-o", "--out", default=os.path.join("docs", "noise_params.png"))
    ap.add_argument("--no-table", action="store_true", help="leave docs/datasheet.md alone")
    args = ap.parse_args(argv)
    runs = load(args.folder)
    worst = max(runs, key=lambda c: np.max(runs[c][2][2]))
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    dates, commit = run_name(runs)
    name = f"make touchstone, {dates}, on {commit}"
    fig, ax = plt.subplots(figsize=(6, 4))
    for n, c in enumerate(shown):
        _, _, (f, nfmin, nf50, *_rest) = runs[c]
        color = "C0" if c == "tt" else "C3"
        label = c if c == "tt" else f"{c} (worst)"
        ax.plot(f / 1e9, nf50, color=color, lw=1.5, label=f"{label}: NF, 50-ohm source")
        ax.plot(f / 1e9, nfmin, color=color, lw=1.2, ls="--", label=f"{label}: NFmin")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_xlim(0.4, 2.4)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("Noise figure at 50 ohm and NFmin (source at 290 K)", fontsize=10)
    fig.text(0.01, 0.01, name + "; from build/touchstone/libnac_<corner>.s2p by scikit-rf",
             fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(args.out, dpi=100)
    print(f"wrote {args.out} ({name}); worst corner {worst}")
    lines = table(runs, shown, dates, commit) + summary(runs)
    print("\n".join(lines))
    if not args.no_table:
        write_table(lines)
        print(f"wrote the table into {DATASHEET}")


if __name__ == "__main__":
    main()

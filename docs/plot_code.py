#!/usr/bin/env python3
"""Generator of docs/code_error.png: the self-test's code error, the gain that the 4-bit
code reads (code_gain_db = 6.5 + code) minus the 1 GHz gain of the same netlist
(gain_1g_db), at each corner and over the mismatch samples at typical.

    python3 docs/plot_code.py [SPEC_FOLDER ...]    (default build/signoff/libnac/spec)

Input: the figures that the selftest bench printed (benches/selftest.sh and
measure.selftest, `name = number` a line), in SPEC_FOLDER/selftest/<corner>/command.log for
each corner of signoff/libnac.limits.toml and SPEC_FOLDER/selftest/tt_sample_<n>/command.log
for n = 1 to the samples of the gain_code_mismatch row (30). A sign-off run's spec folder
holds them all; `signoff sim ... --out DIR` runs hold theirs in DIR/spec, so several may be
given. Every run must be found, and in one folder only; a line of a log that is not
`name = number`, a missing figure, or a printed code_error_db that is not |code_gain_db -
gain_1g_db| stops the script.
Output: docs/code_error.png (or the file given with -o).

The rows gain_code and gain_code_mismatch hold |error| to their limit (2 dB, from the locked
limits, drawn at +-2 dB); +-0.5 dB, half of the code's 1 dB step, is the least error that a
1 dB code can promise.
"""
import argparse
import math
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from measure.figures import CODE_STEP_DB, code_gain_db  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "libnac.limits.toml")
LOG = "command.log"
_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PRINT_TOL_DB = 1e-4  # code_error_db is printed with 6 significant digits


def limits():
    """(corner names, gain_code's max, gain_code_mismatch's max, its samples)."""
    with open(LIMITS, "rb") as fh:
        lim = tomllib.load(fh)
    rows = {r["name"]: r for r in lim["spec"]}
    try:
        corner_row, sample_row = rows["gain_code"], rows["gain_code_mismatch"]
        return ([c["name"] for c in lim["corner"]], float(corner_row["max"]),
                float(sample_row["max"]), int(sample_row["samples"]))
    except KeyError as exc:
        raise SystemExit(f"{LIMITS}: gain_code or gain_code_mismatch lacks {exc}") from None


def read_log(path):
    """{name: value} of a selftest run's log; SystemExit on any other line."""
    values = {}
    with open(path, encoding="ascii", errors="replace") as fh:
        for no, raw in enumerate(fh, 1):
            line = raw.strip()
            if not line:
                continue
            m = _LINE.match(line)
            try:
                value = float(m.group(2)) if m else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise SystemExit(f"{path}:{no}: not 'name = number': '{line}'")
            name = m.group(1)
            if name in values and values[name] != value:
                raise SystemExit(f"{path}:{no}: {name} printed twice, {values[name]:g} "
                                 f"and {value:g}")
            values[name] = value
    return values


def code_error(path):
    """(signed error code_gain_db - gain_1g_db, code, gain_1g_db) of one run's log."""
    v = read_log(path)
    for name in ("code", "gain_1g_db", "code_gain_db", "code_error_db"):
        if name not in v:
            raise SystemExit(f"{path}: no '{name} = ...' line")
    code = round(v["code"])
    if abs(v["code_gain_db"] - code_gain_db(code)) > PRINT_TOL_DB:
        raise SystemExit(f"{path}: code_gain_db = {v['code_gain_db']:g} but code = {code}")
    err = v["code_gain_db"] - v["gain_1g_db"]
    if abs(abs(err) - v["code_error_db"]) > PRINT_TOL_DB * max(1.0, abs(err)):
        raise SystemExit(f"{path}: code_error_db = {v['code_error_db']:g}, but "
                         f"|code_gain_db - gain_1g_db| = {abs(err):g}")
    return err, code, v["gain_1g_db"]


def find_run(spec_folders, name):
    hits = [os.path.join(d, "selftest", name, LOG) for d in spec_folders
            if os.path.isfile(os.path.join(d, "selftest", name, LOG))]
    if len(hits) != 1:
        raise SystemExit(f"selftest run {name}: {len(hits)} logs in "
                         f"{', '.join(spec_folders)} ({', '.join(hits) or 'none'}), "
                         "expected one")
    return hits[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="*",
                    default=[os.path.join("build", "signoff", "libnac", "spec")])
    ap.add_argument("-o", "--out", default=os.path.join("docs", "code_error.png"))
    args = ap.parse_args(argv)
    corners, corner_max, sample_max, samples = limits()
    at_corner = [code_error(find_run(args.spec, c)) for c in corners]
    at_sample = [code_error(find_run(args.spec, f"tt_sample_{n}"))
                 for n in range(1, samples + 1)]

    fig, ax = plt.subplots(1, 2, figsize=(10, 3.4), sharey=True,
                           gridspec_kw={"width_ratios": [1, 2]})
    x = np.arange(len(corners))
    ax[0].plot(x, [e for e, _, _ in at_corner], "o", color="C0")
    for i, (e, code, gain) in enumerate(at_corner):
        ax[0].annotate(f"code {code}\n{gain:.2f} dB", (i, e), textcoords="offset points",
                       xytext=(0, 8), ha="center", fontsize=7)
    ax[0].set_xticks(x, corners)
    ax[0].set_xlim(-0.6, len(corners) - 0.4)
    ax[0].set_title(f"at each corner (row gain_code: |error| at most {corner_max:g} dB)",
                    fontsize=9)
    ax[0].set_ylabel("code_gain_db - gain_1g_db (dB)")
    n = np.arange(1, samples + 1)
    errs = np.array([e for e, _, _ in at_sample])
    codes = np.array([c for _, c, _ in at_sample])
    for code in sorted(set(codes)):
        sel = codes == code
        ax[1].plot(n[sel], errs[sel], "o", ms=4, label=f"code {code}")
    ax[1].axhline(at_corner[corners.index("tt")][0], color="k", lw=0.6,
                  label="tt, no mismatch")
    ax[1].set_xlabel("mismatch sample at tt")
    ax[1].set_xlim(0, samples + 1)
    ax[1].set_title(f"{samples} mismatch samples at tt (row gain_code_mismatch: "
                    f"|error| at most {sample_max:g} dB)", fontsize=9)
    ax[1].legend(fontsize=7, loc="lower right")
    for a, lim in ((ax[0], corner_max), (ax[1], sample_max)):
        for sign in (-1, 1):
            a.axhline(sign * lim, color="k", ls="--", lw=0.8)
            a.axhline(sign * CODE_STEP_DB / 2, color="0.5", ls=":", lw=0.8)
        a.grid(True, lw=0.3)
    ax[0].set_ylim(-1.1 * max(corner_max, sample_max), 1.1 * max(corner_max, sample_max))
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)
    print(f"wrote {args.out}: corners " +
          ", ".join(f"{c} {e:+.3f}" for c, (e, _, _) in zip(corners, at_corner)) +
          f" dB; samples {errs.min():+.3f} to {errs.max():+.3f} dB")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Generator of docs/input_allowance.png and build/input_allowance/table.md: the input's
allowance (design review R14). The ac_pkg bench (benches/ac_pkg.sp: a bond wire lbw from the
50-ohm port on rfin to the die's pad, which carries cpad) swept over cpad, with no wire and
behind each wire, at every locked corner, through signoff so that the drawn cells run from
their extraction:

    signoff sim signoff/libnac.toml ac_pkg --corner C --samples 0 -j JOBS
        --at lbw=0,0.5n,1n,1.5n --at cpad=0,25f,...,450f --out build/input_allowance/run/C

one corner after another, each with at most JOBS runs at once (one ngspice thread each).

    python3 docs/input_allowance.py [--jobs 3] [--step-ff 25] [--cmax-ff 450]
                                    [--wires-nh 0,0.5,1,1.5] [--no-sim]

--no-sim reads the runs already in build/input_allowance/run again. Writes:
- build/input_allowance/table.md: for each wire, the largest capacitance at which the
  rows s11_pkg, nf_pkg and gain_pkg (limits from signoff/libnac.toml) hold at every corner,
  from 0 up to it (measure.allowance), and the worst of the corners at each point;
- build/input_allowance/figures.csv: every point's three figures;
- docs/input_allowance.png: S11 (most over the band) and NF (most over the band) against
  the capacitance, one curve a wire, each at the corner where it is worst at the most points
  (or at --s11-corner, --nf-corner), with the rows' limits.
"""
import argparse
import csv
import datetime
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, ".."), HERE]
from measure.allowance import AllowanceError, Limit, allowance, read_values  # noqa: E402
from make_rows import commit, locked   # noqa: E402  docs/make_rows.py: the configuration and its lock

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/libnac.toml"
BENCH = "ac_pkg"
# The bench's figures that its rows judge, and their short names here.
FIGURES = {"s11": "s11_max_db", "nf": "nf_max_db", "gain": "gain_min_db"}
MAX_JOBS = 4


def config():
    """(corners in the lock's order, {short name: Limit}) from signoff/libnac.toml."""
    own, lock = locked()
    corners = [c["name"] for c in lock["corner"]]
    limits = {}
    for short, fig in FIGURES.items():
        rows = [r for r in own.get("spec", []) if r["figure"] == f"{BENCH}.{fig}"]
        if len(rows) != 1:
            raise SystemExit(f"{CONFIG} has {len(rows)} rows on {BENCH}.{fig}, not one")
        r = rows[0]
        limits[short] = Limit(r["name"], max=r.get("max"), min=r.get("min"))
    return corners, limits


def spice(x, scale, suffix):
    return "0" if x == 0 else f"{x / scale:g}{suffix}"


def simulate(corners, wires, caps, jobs, run_dir):
    """One signoff sim a corner, in turn; returns the command's words with C for the corner."""
    at = ["--at", "lbw=" + ",".join(spice(w, 1e-9, "n") for w in wires),
          "--at", "cpad=" + ",".join(spice(c, 1e-15, "f") for c in caps)]
    os.makedirs(run_dir, exist_ok=True)
    for corner in corners:
        out = os.path.join(run_dir, corner)
        cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
               "-j", str(jobs), *at, "--out", out]
        print(f"{corner}: {len(wires) * len(caps)} runs, {jobs} at once", flush=True)
        with open(out + ".log", "w") as log:
            # Exit 1 also when a row is missed at some point, which the sweep expects;
            # a run that failed shows as a point with no figures (read_values).
            rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        if not os.path.isfile(os.path.join(out, "spec", "values.csv")):
            raise SystemExit(f"signoff sim wrote no values.csv at {corner} (exit {rc}): "
                             f"see {out}.log")
    shown = [a if len(a) < 40 else a.split(",")[0] + "," + a.split(",")[1] + ",...," +
             a.split(",")[-1] for a in at]
    return ["signoff", "sim", CONFIG, BENCH, "--corner", "C", "--samples", "0",
            "-j", str(jobs), *shown, "--out", os.path.join(run_dir, "C")]


def snap(x, grid, what):
    for g in grid:
        if abs(x - g) <= 1e-6 * max(abs(g), 1e-18):
            return g
    raise SystemExit(f"a run at {what} = {x:g} is off the sweep's grid")


def collect(corners, wires, caps, limits, run_dir):
    """{(wire, corner, cap): {short name: value}}; every point must be there."""
    rows = {lim.row: short for short, lim in limits.items()}
    data = {}
    for corner in corners:
        path = os.path.join(run_dir, corner, "spec", "values.csv")
        if not os.path.isfile(path):
            raise SystemExit(f"{path} is missing: run without --no-sim")
        for (c_, lbw, cpad), figs in read_values(path, rows).items():
            key = (snap(lbw, wires, "lbw"), c_, snap(cpad, caps, "cpad"))
            data[key] = {rows[r]: v for r, v in figs.items()}
        got = {tuple(sorted(v.items())) for k, v in data.items() if k[1] == corner}
        if len(got) == 1 and len(wires) * len(caps) > 1:
            raise SystemExit(f"every point at {corner} reads the same: lbw and cpad did not "
                             f"reach the deck")
    lost = [(w, k, c) for w in wires for k in corners for c in caps
            if len(data.get((w, k, c), {})) != len(limits)]
    if lost:
        w, k, c = lost[0]
        raise SystemExit(f"{len(lost)} points have no figures, the first at {k}, lbw "
                         f"{w * 1e9:g} nH, cpad {c * 1e15:g} fF (a failed run: see "
                         f"{os.path.join(run_dir, k)}.log)")
    return data


def worst(data, wire, cap, corners, short, lim):
    """(value, corner) of the worst corner of one figure at one point."""
    vals = [(data[(wire, k, cap)][short], k) for k in corners]
    return max(vals) if lim.max is not None else min(vals)


def worst_corner(data, wires, caps, corners, short, lim):
    """The corner where the figure is worst at the most points, and that count."""
    count = {k: 0 for k in corners}
    for w in wires:
        for c in caps:
            count[worst(data, w, c, corners, short, lim)[1]] += 1
    k = max(corners, key=lambda k: count[k])
    return k, count[k]


def wire_name(w):
    return "no bond wire" if w == 0 else f"{w * 1e9:g} nH bond wire"


def ff(c):
    return f"{c * 1e15:.0f} fF"


def table(data, wires, caps, corners, limits, run_words):
    lines = ["# The input's allowance (design review R14)", "",
             f"Generated by docs/input_allowance.py from {run_words}.",
             "The ac_pkg bench: the 50-ohm port on rfin, a bond wire (ideal) to the die's "
             "pad, cpad from the pad to ground, Libnac on the pad; with no bond wire cpad "
             "sits on rfin.",
             "Limits (signoff/libnac.toml): " + ", ".join(
                 f"{lim.row} {'at most' if lim.max is not None else 'at least'} "
                 f"{lim.bound:g} dB" for lim in limits.values()) + ".", "",
             "## Largest capacitance at the pad with every row met at every corner", "",
             f"Corners: {', '.join(corners)}. Largest: every swept capacitance from 0 up to "
             "it passes. Edge: linear between it and the next, which fails.", "",
             "| Bond wire | Largest passing | First failing: row, corner, value | Edge (set by) |",
             "|---|---|---|---|"]
    for w in wires:
        fig = {(k, c): {limits[s].row: data[(w, k, c)][s] for s in limits}
               for k in corners for c in caps}
        e = allowance(fig, caps, corners, list(limits.values()))
        largest = "none (fails at 0 fF)" if e.largest is None else ff(e.largest)
        if e.first_fail is None:
            largest, first, edge = f"{ff(e.largest)} (the sweep's top) or more", "none", ""
        else:
            first = ff(e.first_fail) + ": " + "; ".join(
                f"{r} {v:.2f} at {k}" for r, k, v in e.failures)
            edge = "" if e.edge is None else f"{e.edge * 1e15:.0f} fF ({e.edge_by[0]}, {e.edge_by[1]})"
        lines.append(f"| {wire_name(w)} | {largest} | {first} | {edge} |")
    lines += ["", "## Worst of the corners at each point", "",
              "S11 most over the band / NF most over the band / gain least over the band, "
              "dB, each the worst of the five corners.", "",
              "| Capacitance | " + " | ".join(wire_name(w) for w in wires) + " |",
              "|---|" + "---|" * len(wires)]
    for c in caps:
        cells = []
        for w in wires:
            cells.append(" / ".join(f"{worst(data, w, c, corners, s, limits[s])[0]:.2f}"
                                    for s in ("s11", "nf", "gain")))
        lines.append(f"| {ff(c)} | " + " | ".join(cells) + " |")
    lines.append("")
    for s, lim in limits.items():
        k, n = worst_corner(data, wires, caps, corners, s, lim)
        lines.append(f"- {lim.row}: worst at {k} at {n} of {len(wires) * len(caps)} points.")
    return "\n".join(lines) + "\n"


def plot(data, wires, caps, corners, limits, corner_s11, corner_nf, run_words, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 2, figsize=(10, 6.25))
    x = [c * 1e15 for c in caps]
    for a, short, corner, title in ((ax[0], "s11", corner_s11, "S11, most over 0.4-2.4 GHz"),
                                    (ax[1], "nf", corner_nf, "NF, most over 0.4-2.4 GHz")):
        for w in wires:
            a.plot(x, [data[(w, corner, c)][short] for c in caps], marker=".",
                   label=wire_name(w))
        lim = limits[short]
        a.axhline(lim.bound, color="k", ls="--", lw=0.8)
        a.set_title(f"{title}, at {corner} (limit {lim.bound:g} dB)", fontsize=10)
        a.set_xlabel("capacitance at the die's pad (fF)")
        a.set_ylabel(f"{short.upper()} (dB)")
        a.grid(True, lw=0.3)
    ax[0].legend(fontsize=8)
    fig.text(0.01, 0.01, f"docs/input_allowance.py: {run_words}", fontsize=6.5, wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(png, dpi=80, metadata={"Software": "docs/input_allowance.py",
                                        "Description": run_words})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=3, help=f"runs at once (1-{MAX_JOBS})")
    ap.add_argument("--step-ff", type=float, default=25, help="capacitance step, fF")
    ap.add_argument("--cmax-ff", type=float, default=450, help="largest capacitance, fF")
    ap.add_argument("--wires-nh", default="0,0.5,1,1.5", help="bond wires, nH (0: none)")
    ap.add_argument("--out", default="build/input_allowance")
    ap.add_argument("--png", default="docs/input_allowance.png")
    ap.add_argument("--s11-corner", help="the plot's corner for S11 (default: its worst)")
    ap.add_argument("--nf-corner", help="the plot's corner for NF (default: its worst)")
    ap.add_argument("--no-sim", action="store_true", help="read the runs in OUT/run again")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit(f"--jobs {args.jobs}: at most {MAX_JOBS} runs at once")
    if args.step_ff <= 0 or args.cmax_ff < 0:
        raise SystemExit("--step-ff must be above 0 and --cmax-ff at least 0")
    n = int(round(args.cmax_ff / args.step_ff))
    caps = [round(k * args.step_ff, 6) * 1e-15 for k in range(n + 1)]
    wires = sorted(float(w) * 1e-9 for w in args.wires_nh.split(","))
    corners, limits = config()
    os.chdir(ROOT)
    run_dir = os.path.join(args.out, "run")
    stamp = os.path.join(args.out, "run.txt")
    if args.no_sim:
        if not os.path.isfile(stamp):
            raise SystemExit(f"{stamp} is missing: run without --no-sim first")
        run_words = open(stamp).read().strip()
    else:
        cmd = simulate(corners, wires, caps, args.jobs, run_dir)
        run_words = (f"`{' '.join(cmd)}` at C = {', '.join(corners)}, "
                     f"{datetime.date.today().isoformat()}, on {commit()}")
        with open(stamp, "w") as fh:
            fh.write(run_words + "\n")
    try:
        data = collect(corners, wires, caps, limits, run_dir)
        text = table(data, wires, caps, corners, limits, run_words)
    except AllowanceError as exc:
        raise SystemExit(f"input_allowance: {exc}") from None
    with open(os.path.join(args.out, "table.md"), "w") as fh:
        fh.write(text)
    with open(os.path.join(args.out, "figures.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["lbw_nh", "cpad_ff", "corner"] + [FIGURES[s] for s in limits])
        for w in wires:
            for c in caps:
                for k in corners:
                    wr.writerow([f"{w * 1e9:g}", f"{c * 1e15:g}", k] +
                                [f"{data[(w, k, c)][s]:.6g}" for s in limits])
    cs = args.s11_corner or worst_corner(data, wires, caps, corners, "s11", limits["s11"])[0]
    cn = args.nf_corner or worst_corner(data, wires, caps, corners, "nf", limits["nf"])[0]
    for k in (cs, cn):
        if k not in corners:
            raise SystemExit(f"corner {k} is not one of {', '.join(corners)}")
    plot(data, wires, caps, corners, limits, cs, cn, run_words, args.png)
    print(text)
    print(f"wrote {args.out}/table.md, {args.out}/figures.csv, {args.png}")


if __name__ == "__main__":
    main()

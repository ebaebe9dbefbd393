#!/usr/bin/env python3
"""Generator of docs/selftest_sweep.png: the self-test's error against the gain that it reads
(design review R9), at tt with no mismatch, from about 6 to 18.5 dB.

The selftest bench (benches/selftest.sh) runs behind matched resistive T pads of 0, 1, 2, ...,
12 dB between the tester's 50-ohm source (node src, through its own 50 ohm) and rfin, so the
1 GHz gain that it measures, gain_1g_db, is the die's gain less the pad. Each pad is an input
network that benches/selftest.sh takes in place of its line 'Rs src rfin 50'. For a loss of
A dB, K = 10^(A/20) and Z0 = 50 ohm, the T pad that is matched to Z0 on both sides has

    series arms  R1 = Z0 (K - 1) / (K + 1)        (16.61 ohm at 6 dB)
    shunt arm    R2 = 2 Z0 K / (K^2 - 1)          (66.93 ohm at 6 dB)

and 0 dB is the bare 50-ohm source. The script writes the pads (OUT/pads/pad_<A>db.inc, never
committed) and a scratch configuration OUT/sweep.toml that includes signoff/libnac.toml and
adds one bench a pad, with the selftest bench's cells and minutes (as `make selftest-probe`
does); then one command runs them, at most JOBS at once, one ngspice thread each:

    signoff sim OUT/sweep.toml selftest_pad0db ... selftest_pad12db --corner tt
        --samples 0 -j JOBS --out OUT/run

Each run's figures are read from OUT/run/spec/<bench>/tt/command.log: code, gain_1g_db,
code_gain_db, code_error_db, and the unquantised reading gain_read_db (or read_offset_db,
the reading minus gain_1g_db) when the bench prints it. A run with no log, or a log without
the code's figures, stops the script; a bench that does not print the unquantised reading
is said so on the plot and on the terminal, and that curve is left out.

    python3 docs/plot_selftest_sweep.py [--pads 0:12:1] [--jobs 3] [--out build/selftest_sweep]
                                        [--spec SPEC_FOLDER] [--no-sim] [--minutes N]
                                        [--png docs/selftest_sweep.png]

--pads: the losses in dB, commas between them, or FIRST:LAST:STEP. --no-sim reads the runs
already in OUT/run again. --minutes: each run's time limit in the scratch configuration
(default: the selftest bench's minutes), for a loaded machine. --spec: a sign-off run's spec
folder (build/signoff/libnac/spec, or a `signoff sim ... --out DIR` run's DIR/spec), whose
mismatch samples at tt (selftest_pad/tt_sample_<n> of the row gain_code_pad,
selftest/tt_sample_<n> of the row gain_code_mismatch) make a second panel: each sample's
signed error at its gain, and the mean and 3 sigma (the samples' standard deviation) of each
group. --spec may be given more than once (e.g. a run and the samples that timed out in it,
run again): each sample must have its figures (a code_error_db line) in one folder only. A
group with no sample in any folder is said so; a sample with no figures stops the script.

Writes OUT/figures.csv (the sweep's figures, a line a pad), OUT/run.txt (the run's words)
and the PNG. Limits drawn: the rows' 2 dB (gain_code_pad, from signoff/libnac.toml) and
the 0.5 dB band of the code's 1 dB step, the least error that a 1 dB code can promise.
"""
import argparse
import csv
import datetime
import math
import os
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path[:0] = [ROOT, HERE]
from make_rows import commit, locked  # noqa: E402  docs/make_rows.py: the configuration and its lock
from plot_code import code_error, read_log  # noqa: E402  the selftest logs, checked

CONFIG = "signoff/libnac.toml"
Z0 = 50.0
MAX_JOBS = 3
CORNER = "tt"
LOG = "command.log"
PRINT_TOL_DB = 1e-4
QUANT_DB = 0.5          # half of the code's 1 dB step


def tee_pad(loss_db, z0=Z0):
    """(R1 series arm, R2 shunt arm) in ohm of the matched T pad of loss_db dB."""
    if loss_db <= 0:
        raise ValueError(f"a T pad needs a loss above 0 dB, not {loss_db:g}")
    k = 10 ** (loss_db / 20)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


def pad_network(loss_db):
    """The SPICE lines that stand for 'Rs src rfin 50' in benches/selftest.sh."""
    head = [f"* Written by docs/plot_selftest_sweep.py: the tester's 50-ohm source and a "
            f"matched {loss_db:g} dB T pad (Z0 = 50 ohm) ahead of rfin."]
    if loss_db == 0:
        return "\n".join(head + ["Rs src rfin 50"]) + "\n"
    r1, r2 = tee_pad(loss_db)
    return "\n".join(head + [
        f"* K = 10^(A/20) = {10 ** (loss_db / 20):.6g}: R1 = Z0 (K-1)/(K+1), R2 = 2 Z0 K/(K^2-1)",
        "Rs src swpad_a 50",
        f"Rswpad_1 swpad_a swpad_m {r1:.6g}",
        f"Rswpad_2 swpad_m 0 {r2:.6g}",
        f"Rswpad_3 swpad_m rfin {r1:.6g}"]) + "\n"


def bench_name(loss_db):
    return "selftest_pad" + f"{loss_db:g}".replace(".", "p") + "db"


def parse_pads(text):
    if ":" in text:
        a, b, s = (float(x) for x in text.split(":"))
        if s <= 0 or b < a:
            raise SystemExit(f"--pads {text}: FIRST:LAST:STEP with LAST >= FIRST, STEP > 0")
        n = int(math.floor((b - a) / s + 1e-9))
        pads = [round(a + i * s, 6) for i in range(n + 1)]
    else:
        pads = [float(x) for x in text.split(",") if x.strip()]
    if not pads or any(p < 0 or p > 30 for p in pads) or len(set(pads)) != len(pads):
        raise SystemExit(f"--pads {text}: distinct losses from 0 to 30 dB")
    return sorted(pads)


def selftest_bench():
    """The selftest bench of signoff/libnac.toml: its cells and minutes, for the pads'."""
    own, _ = locked()
    hits = [b for b in own.get("bench", []) if b["name"] == "selftest"]
    if len(hits) != 1:
        raise SystemExit(f"{CONFIG} has {len(hits)} benches named selftest, not one")
    return hits[0]


def toml_str(s):
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_config(pads, out, minutes=None):
    """OUT/pads/*.inc and OUT/sweep.toml; returns the configuration's path. minutes: each
    run's time limit (default: the selftest bench's)."""
    st = selftest_bench()
    os.makedirs(os.path.join(out, "pads"), exist_ok=True)
    lines = ["# Written by docs/plot_selftest_sweep.py: signoff/libnac.toml and the selftest "
             "bench behind each pad.", f"include = {toml_str(CONFIG)}"]
    for a in pads:
        inc = os.path.join(out, "pads", f"pad_{a:g}db.inc")
        with open(inc, "w") as fh:
            fh.write(pad_network(a))
        lines += ["", "[[bench]]", f"name = {toml_str(bench_name(a))}",
                  f"command = {toml_str('bash benches/selftest.sh ' + os.path.relpath(inc, ROOT))}",
                  "cell = [" + ", ".join(toml_str(c) for c in st["cell"]) + "]",
                  f"minutes = {minutes or st.get('minutes', 10)}"]
    path = os.path.join(out, "sweep.toml")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    tomllib.loads("\n".join(lines))       # a key error here, not in signoff
    return path


def simulate(pads, jobs, out, minutes=None):
    cfg = os.path.relpath(write_config(pads, out, minutes), ROOT)
    run = os.path.relpath(os.path.join(out, "run"), ROOT)
    cmd = ["signoff", "sim", cfg, *[bench_name(a) for a in pads], "--corner", CORNER,
           "--samples", "0", "-j", str(jobs), "--out", run]
    print(f"{len(pads)} runs of the selftest bench, {jobs} at once: {' '.join(cmd)}", flush=True)
    with open(os.path.join(out, "run.log"), "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        # a failed run is also found below, as a pad with no figures
        print(f"signoff sim exited {rc}: see {os.path.join(out, 'run.log')}", flush=True)
    shown = [cmd[0], cmd[1], cmd[2]] + ([bench_name(pads[0]), "...", bench_name(pads[-1])]
                                        if len(pads) > 3 else cmd[3:3 + len(pads)]) + cmd[3 + len(pads):]
    return " ".join(shown)


def reading(v, path):
    """gain_read_db - gain_1g_db of one run, or None when the bench prints no reading."""
    read = None
    if "gain_read_db" in v:
        read = v["gain_read_db"] - v["gain_1g_db"]
    if "read_offset_db" in v:
        if read is not None and abs(read - v["read_offset_db"]) > PRINT_TOL_DB * max(1, abs(read)):
            raise SystemExit(f"{path}: read_offset_db = {v['read_offset_db']:g}, but "
                             f"gain_read_db - gain_1g_db = {read:g}")
        read = v["read_offset_db"]
    return read


def run_figures(path):
    """{code, gain_1g_db, code_error_db, signed, read, zero_ac_mv} of one selftest log."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing: the run failed or was not made (see its folder)")
    signed, code, gain = code_error(path)      # checks code_gain_db and code_error_db
    v = read_log(path)
    return {"code": code, "gain_1g_db": gain, "code_error_db": abs(signed), "signed": signed,
            "read": reading(v, path), "zero_ac_mv": v.get("zero_ac_mv")}


def collect_sweep(pads, out):
    return {a: run_figures(os.path.join(out, "run", "spec", bench_name(a), CORNER, LOG))
            for a in pads}


def row(name):
    own, lock = locked()
    hits = [r for r in lock.get("spec", []) + own.get("spec", []) if r["name"] == name]
    if len(hits) != 1:
        raise SystemExit(f"{CONFIG} has {len(hits)} rows named {name}, not one")
    return hits[0]


def has_figures(d):
    path = os.path.join(d, LOG)
    if not os.path.isfile(path):
        return False
    with open(path, encoding="ascii", errors="replace") as fh:
        return any(line.startswith("code_error_db = ") for line in fh)


def collect_samples(specs):
    """{bench: (row, [figures of each sample])} of the mismatch groups found in the spec
    folders; each sample's figures in one folder only."""
    groups = {}
    for bench, rname in (("selftest_pad", "gain_code_pad"), ("selftest", "gain_code_mismatch")):
        r = row(rname)
        n = int(r["samples"])
        found = []
        for k in range(1, n + 1):
            dirs = [os.path.join(s, bench, f"{CORNER}_sample_{k}") for s in specs]
            found.append(([d for d in dirs if has_figures(d)], [d for d in dirs if os.path.isdir(d)]))
        if not any(there for _, there in found):
            print(f"{', '.join(specs)}: no samples of {bench} at {CORNER}: left out of the "
                  "second panel")
            continue
        figs = []
        for k, (good, there) in enumerate(found, 1):
            if len(good) != 1:
                raise SystemExit(f"{bench} {CORNER} sample {k} (row {rname}, {n} samples): "
                                 f"figures in {len(good)} folders ({', '.join(good) or 'none'}"
                                 f"; folders: {', '.join(there) or 'none'}), expected one")
            figs.append(run_figures(os.path.join(good[0], LOG)))
        groups[bench] = (r, figs)
    if not groups:
        raise SystemExit(f"{', '.join(specs)}: no mismatch samples of selftest_pad or selftest "
                         f"at {CORNER}")
    return groups


def stats(xs):
    n = len(xs)
    m = sum(xs) / n
    s = math.sqrt(sum((x - m) ** 2 for x in xs) / (n - 1)) if n > 1 else 0.0
    return m, s


def plot(sweep, groups, limit, run_words, spec_words, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pads = sorted(sweep)
    has_read = all(sweep[a]["read"] is not None for a in pads)
    ncol = 2 if groups else 1
    fig, axes = plt.subplots(1, ncol, figsize=(5.2 * ncol, 4.6), squeeze=False, sharex=True)
    ax = axes[0][0]
    g = [sweep[a]["gain_1g_db"] for a in pads]
    ax.axhspan(0, QUANT_DB, color="0.88", lw=0, label=f"{QUANT_DB:g} dB: the code's step alone")
    ax.axhline(limit, color="k", ls="--", lw=0.8, label=f"row: at most {limit:g} dB")
    ax.plot(g, [sweep[a]["code_error_db"] for a in pads], "o-", ms=4, color="C0",
            label="code_error_db = |6.5 + code - gain_1g_db|")
    for a in pads:
        ax.annotate(f"{sweep[a]['code']}", (sweep[a]["gain_1g_db"], sweep[a]["code_error_db"]),
                    textcoords="offset points", xytext=(0, 5), ha="center", fontsize=6)
    if has_read:
        ax.axhline(-limit, color="k", ls="--", lw=0.5)
        ax.plot(g, [sweep[a]["read"] for a in pads], "s-", ms=3, color="C1",
                label="gain_read_db - gain_1g_db (unquantised, signed)")
    else:
        ax.text(0.02, 0.97, "the bench prints no gain_read_db:\nthe unquantised reading is "
                "not shown", transform=ax.transAxes, va="top", fontsize=7, color="C3")
    ax.set_xlabel("gain_1g_db (dB), through pads of "
                  f"{pads[0]:g}-{pads[-1]:g} dB")
    ax.set_ylabel("error (dB)")
    ax.set_title(f"at {CORNER}, no mismatch (code above each point)", fontsize=9)
    ax.set_ylim(-limit * 1.2 if has_read else -0.1, limit * 1.25)
    ax.legend(fontsize=6.5, loc="upper right")
    ax.grid(True, lw=0.3)
    if groups:
        ax2 = axes[0][1]
        ax2.axhspan(-QUANT_DB, QUANT_DB, color="0.88", lw=0)
        for sign in (-1, 1):
            ax2.axhline(sign * limit, color="k", ls="--", lw=0.8)
        for i, (bench, (r, figs)) in enumerate(sorted(groups.items())):
            gx = [f["gain_1g_db"] for f in figs]
            e = [f["signed"] for f in figs]
            m, s = stats(e)
            ax2.plot(gx, e, "o", ms=3.5, color=f"C{i}", alpha=0.8,
                     label=f"{bench} ({len(figs)}): code - gain {min(e):+.2f} to {max(e):+.2f}, "
                           f"mean {m:+.2f}, 3 sigma {3 * s:.2f} dB")
            k = max(range(len(figs)), key=lambda j: abs(e[j]))
            ax2.annotate(f"sample {k + 1}: code {figs[k]['code']}", (gx[k], e[k]),
                         textcoords="offset points", xytext=(6, 0), va="center", fontsize=6.5)
            if all(f["read"] is not None for f in figs):
                rd = [f["read"] for f in figs]
                mr, sr = stats(rd)
                ax2.plot(gx, rd, "x", ms=4, color=f"C{i}",
                         label=f"{bench}: reading - gain, mean {mr:+.2f}, 3 sigma {3 * sr:.2f} dB")
            else:
                print(f"{bench}'s samples print no gain_read_db or read_offset_db")
        ax2.set_xlabel("gain_1g_db (dB)")
        ax2.set_ylabel("signed error (dB)")
        ax2.set_title(f"mismatch samples at {CORNER} (row: |error| at most {limit:g} dB)",
                      fontsize=9)
        ax2.set_ylim(-limit * 1.6, limit * 1.6)
        ax2.legend(fontsize=6, loc="lower left")
        ax2.grid(True, lw=0.3)
    words = f"docs/plot_selftest_sweep.py: {run_words}"
    if spec_words:
        words += f"; samples: {spec_words}"
    fig.text(0.01, 0.01, words, fontsize=6.5, wrap=True)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(png, dpi=80, metadata={"Software": "docs/plot_selftest_sweep.py",
                                        "Description": words})
    plt.close(fig)
    return has_read


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pads", default="0:12:1", help="losses in dB: A,B,... or FIRST:LAST:STEP")
    ap.add_argument("--jobs", type=int, default=3, help=f"runs at once (1-{MAX_JOBS})")
    ap.add_argument("--out", default=os.path.join("build", "selftest_sweep"))
    ap.add_argument("--spec", action="append",
                    help="a sign-off run's spec folder, for the mismatch panel (repeatable)")
    ap.add_argument("--spec-words", help="the words that name the --spec run on the plot")
    ap.add_argument("--png", default=os.path.join("docs", "selftest_sweep.png"))
    ap.add_argument("--no-sim", action="store_true", help="read the runs in OUT/run again")
    ap.add_argument("--minutes", type=int,
                    help="each run's time limit (default: the selftest bench's minutes)")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit(f"--jobs {args.jobs}: at most {MAX_JOBS} runs at once")
    pads = parse_pads(args.pads)
    os.chdir(ROOT)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    stamp = os.path.join(out, "run.txt")
    if args.no_sim:
        if not os.path.isfile(stamp):
            raise SystemExit(f"{stamp} is missing: run without --no-sim first")
        run_words = open(stamp).read().strip()
    else:
        cmd = simulate(pads, args.jobs, out, args.minutes)
        limit = f", {args.minutes} minutes a run" if args.minutes else ""
        run_words = (f"`{cmd}` ({len(pads)} pads, {', '.join(f'{a:g}' for a in pads)} dB{limit}), "
                     f"{datetime.date.today().isoformat()}, on {commit()}")
        with open(stamp, "w") as fh:
            fh.write(run_words + "\n")
    sweep = collect_sweep(pads, out)
    limit = float(row("gain_code_pad")["max"])
    groups = collect_samples(args.spec) if args.spec else {}
    spec_words = (args.spec_words or ", ".join(args.spec)) if args.spec else ""
    with open(os.path.join(out, "figures.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        fh.write(f"# Written by docs/plot_selftest_sweep.py from {run_words}\n")
        wr.writerow(["pad_db", "code", "gain_1g_db", "code_error_db", "read_minus_gain_db",
                     "zero_ac_mv"])
        for a in pads:
            f = sweep[a]
            wr.writerow([f"{a:g}", f["code"], f"{f['gain_1g_db']:.4f}", f"{f['code_error_db']:.4f}",
                         "" if f["read"] is None else f"{f['read']:.4f}",
                         "" if f["zero_ac_mv"] is None else f"{f['zero_ac_mv']:.4f}"])
    has_read = plot(sweep, groups, limit, run_words, spec_words, args.png)
    for a in pads:
        f = sweep[a]
        rd = "" if f["read"] is None else f", reading - gain {f['read']:+.3f} dB"
        print(f"pad {a:4g} dB: code {f['code']:2d}, gain_1g_db {f['gain_1g_db']:.3f}, "
              f"code_error_db {f['code_error_db']:.3f}{rd}")
    if not has_read:
        print("NOTE: the selftest bench prints no gain_read_db (nor read_offset_db) on this "
              "commit: the plot leaves the unquantised reading out")
    print(f"wrote {os.path.relpath(os.path.join(out, 'figures.csv'), ROOT)}, {args.png}")


if __name__ == "__main__":
    main()

"""Touchstone (version 1) two-port files of the amplifier, S-parameters and noise parameters,
written and read by scikit-rf; and the run check of make touchstone.

    python3 -m measure.touchstone write SP_RUN NOISE_RUN OUT.s2p
    python3 -m measure.touchstone check OUT.s2p AC_RUN

SP_RUN is one run of the sp bench and NOISE_RUN one of the sp_noise bench at the same
corner (spec/sp/<corner>/ and spec/sp_noise/<corner>/ under the folder given to `signoff
sim ... --out`), each named after its corner and holding run.sp (its first line, '* run at
...', names the process, supply, temperature, res and cap) and cells.spice (the cells it
simulated, each said to be extracted or not). The two must be one netlist: the same
conditions, models, subcircuits, DUT instance and cells (checked). S comes from
measure.sparams.read_s (sp1.raw, sp2.raw), the S that measure.sp judges the k_min row on,
over the sp bench's own sweep (10 MHz-10 GHz, 50 points a decade, 151 points; any other is
refused); the noise parameters from measure.noiseparams (the sp_noise bench's noiseless
source terminations, 0.4-2.4 GHz), with the source at 290 K as the ac bench defines NF.

write builds a scikit-rf Network (S, 50-ohm ports) with its noise data (set_noise_a: NFmin,
Gamma_opt, Rn at the noise frequencies), and its comments: what was simulated, the corner,
the netlist, the run folders, the date, the project's commit, the command, and figures of
the same data (k_min, mu_min, S21 and NF at 1 GHz). scikit-rf writes it
(Network.write_touchstone, version 1: '# Hz S RI R 50.0', one line a frequency, then the
noise block: frequency, NFmin in dB, |Gamma_opt|, its angle in degrees, Rn / 50) under a
temporary name; scikit-rf reads it back, and only when the comments, frequencies, S and z0
are equal and the noise data equal within NOISE_RTOL is it renamed to OUT.s2p: a failed
write leaves no file there.

check reads OUT.s2p with scikit-rf and the ac bench's run of the same corner, conditions
and netlist (noise.raw, run.sp's .temp): NF with a 50-ohm source from the file's noise data
(scikit-rf's nf(50) at the noise frequencies) must equal the ac bench's NF (measure.noise,
the source at 290 K) within NF_TOL_DB at 0.4, 1 and 2.4 GHz, and NFmin must be at most that
NF. It prints one line a frequency and exits 1 when either fails.
"""

from __future__ import annotations

import datetime
import math
import os
import re
import shlex
import subprocess
import sys

import numpy as np
import skrf

from . import noiseparams, post
from .noise import nf_db
from .raw import RawError, find_plot, read_raw
from .sp import sp_figures
from .sparams import db20, read_s

__all__ = ["TouchstoneError", "network", "write_network", "read_network", "noise_at",
           "same_network", "run_comments", "export", "check_against_ac", "Z0", "NF_TOL_DB",
           "NOISE_RTOL", "CHECK_F"]

Z0 = 50.0
# The sp bench's sweep: ac dec 50 10meg 10g.
SWEEP_LO, SWEEP_HI, SWEEP_POINTS = 1e7, 1e10, 151
SWEEP_RTOL = 1e-6
# The noise block's numbers read back through NFmin in dB, |Gamma_opt|, degrees and Rn/50,
# each written with Python's shortest exact repr: about 1e-15 apart after the round trip.
NOISE_RTOL = 1e-9
# make touchstone's run check: the file's NF(50) against the ac bench's, at these points.
NF_TOL_DB = 0.1
CHECK_F = (0.4e9, 1.0e9, 2.4e9)
_RUN_TITLE = re.compile(r"^\*\s*run at (\S.*\S)\s*$")
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def source_commit():
    """The project checkout's commit, and whether tracked files differ from it."""
    def git(*a):
        res = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        if res.returncode != 0:
            raise OSError(res.stderr.strip())
        return res.stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except OSError:
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


class TouchstoneError(ValueError):
    """A Touchstone file that can't be written or read whole, or fails its check."""


def network(f, s, noise, comments=()):
    """scikit-rf Network of f (Hz, N) and S (N x 2 x 2, S[:, i, j] = S(i+1)(j+1)) with
    50-ohm ports, the noise data of noise (a measure.noiseparams.NoiseParams, its own
    frequencies) and the comment lines."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if f.ndim != 1 or f.size == 0 or s.shape != (f.size, 2, 2):
        raise TouchstoneError(f"S has shape {s.shape} for {f.shape} frequencies, expected "
                              f"(N, 2, 2) for N")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise TouchstoneError("the frequencies are not positive, finite and rising")
    if not np.all(np.isfinite(s)):
        raise TouchstoneError("S holds a value that is not finite")
    fn = np.asarray(noise.f, dtype=float)
    if fn[0] < f[0] or fn[-1] > f[-1]:
        raise TouchstoneError(f"the noise data ({fn[0] / 1e9:g}-{fn[-1] / 1e9:g} GHz) lies "
                              f"outside the S sweep ({f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz)")
    nfmin = noise.nfmin_db
    gopt = noise.gamma_opt
    rn = noise.rn
    if not (np.all(np.isfinite(nfmin)) and np.all(np.isfinite(gopt)) and
            np.all(np.isfinite(rn))):
        raise TouchstoneError("a noise parameter is not finite")
    text = "\n".join((" " + line).rstrip() for c in comments
                     for line in (str(c).splitlines() or [""]))
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0,
                       comments=text)
    ntw.set_noise_a(skrf.Frequency.from_f(fn, unit="hz"), nfmin_db=nfmin, gamma_opt=gopt,
                    rn=rn)
    return ntw


def same_network(a, b):
    """None when b holds a's frequencies, S, z0 and comment lines exactly and its noise
    data within NOISE_RTOL; else what differs."""
    if (a.comments or "").rstrip("\n") != (b.comments or "").rstrip("\n"):
        return "the comment lines differ"
    if a.f.shape != b.f.shape or not np.array_equal(a.f, b.f):
        return "the frequencies differ"
    if not np.array_equal(a.s, b.s):
        return "S differs"
    if not np.array_equal(a.z0, b.z0):
        return "z0 differs"
    if a.noisy != b.noisy:
        return "one has noise data, the other not"
    if a.noisy:
        if a.noise_freq.f.shape != b.noise_freq.f.shape or \
                not np.array_equal(a.noise_freq.f, b.noise_freq.f):
            return "the noise frequencies differ"
        scale = np.max(np.abs(a.noise), axis=(1, 2))[:, None, None]
        err = np.max(np.abs(a.noise - b.noise) / scale)
        if not err <= NOISE_RTOL:
            return f"the noise data differs by {err:.3g} (relative, at most {NOISE_RTOL:g})"
    return None


def _tmp_name(path):
    """OUT.s2p -> OUT.tmp.s2p: scikit-rf reads a file's port count from its extension."""
    root, ext = os.path.splitext(path)
    if ext.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file is named *.s2p")
    return root + ".tmp" + ext


def write_network(path, ntw):
    """Write ntw with scikit-rf (Touchstone 1.0, real and imaginary parts, 50-ohm option
    line, its noise block) under a temporary name, read it back with scikit-rf and compare
    (same_network), then rename it to path. A failed write leaves no file at path."""
    path = os.fspath(path)
    tmp = _tmp_name(path)
    try:
        ntw.write_touchstone(tmp, form="ri", version="1.0", write_noise=True)
        back = read_network(tmp)
        why = same_network(ntw, back)
        if why:
            raise TouchstoneError(f"{tmp}: reads back other numbers than those written: "
                                  f"{why}")
    except Exception:
        if os.path.exists(tmp):
            os.remove(tmp)
        raise
    os.replace(tmp, path)
    return path


def read_network(path):
    """scikit-rf's Network of a two-port file with 50-ohm ports and noise data."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise TouchstoneError(f"{path}: no such file")
    try:
        ntw = skrf.Network(path)
    except Exception as exc:  # scikit-rf's parser raises many kinds
        raise TouchstoneError(f"{path}: scikit-rf can't read it: {exc}") from None
    if ntw.nports != 2:
        raise TouchstoneError(f"{path}: {ntw.nports} ports, not 2")
    if not np.all(ntw.z0 == Z0):
        raise TouchstoneError(f"{path}: the ports are not 50 ohm")
    if not ntw.noisy:
        raise TouchstoneError(f"{path}: no noise data")
    return ntw


def noise_at(ntw, f0s):
    """{f0: (NFmin dB, Gamma_opt, Rn ohm, NF at 50 ohm in dB)} from scikit-rf's noise
    properties of ntw at its noise frequencies, each f0 one of them (within post.F_RTOL)."""
    at = ntw.interpolate(ntw.noise_freq)
    fn = at.f
    nf50 = 10 * np.log10(at.nf(Z0))
    out = {}
    for f0 in f0s:
        i = int(np.argmin(np.abs(fn - f0)))
        if abs(fn[i] - f0) > post.F_RTOL * f0:
            raise TouchstoneError(f"no noise point at {f0 / 1e9:g} GHz (nearest "
                                  f"{fn[i] / 1e9:g} GHz)")
        out[f0] = (float(at.nfmin_db[i]), complex(at.g_opt[i]), float(at.rn[i]),
                   float(nf50[i]))
    return out


def _read_text(path):
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            return fh.read()
    except OSError as exc:
        raise post.PostError(f"{path} can't be read: {exc.strerror}") from None


def _run_conditions(run_sp):
    """The conditions that the first line of the run's deck names: from '* run at ss,
    1.62 V, 85 C, res low, cap high', 'ss, 1.62 V, 85 C, res low, cap high'."""
    first = (_read_text(run_sp).splitlines() or [""])[0].strip()
    m = _RUN_TITLE.match(first)
    if not m:
        raise post.PostError(f"{run_sp}: first line '{first}' is not '* run at ...' "
                             f"(the conditions of the run)")
    return m.group(1)


def _run_temp(run_sp):
    """The run's temperature, C, from its deck's '.temp' line."""
    temps = [m.group(1) for m in map(_TEMP.match, _read_text(run_sp).splitlines()) if m]
    if len(temps) != 1:
        raise post.PostError(f"{run_sp}: {len(temps)} '.temp' lines, expected one")
    try:
        return float(temps[0])
    except ValueError:
        raise post.PostError(f"{run_sp}: '.temp {temps[0]}' is not a number") from None


def _run_cells(cells_spice):
    """[(cell, how)] of the run's cells.spice: each `.subckt NAME` follows a comment line
    '* NAME' (its schematic) or '* NAME, extracted by ...'."""
    lines = _read_text(cells_spice).splitlines()
    cells = []
    for no, line in enumerate(lines):
        parts = line.split()
        if len(parts) < 2 or parts[0].lower() != ".subckt":
            continue
        name = parts[1]
        prev = lines[no - 1].strip() if no else ""
        m = re.match(r"^\*\s*" + re.escape(name) + r"(?:,\s*(.+))?$", prev)
        if not m:
            raise post.PostError(f"{cells_spice}:{no + 1}: .subckt {name} has no '* {name}' "
                                 f"line before it (can't tell schematic from extraction)")
        cells.append((name, m.group(1) or "schematic"))
    if not cells:
        raise post.PostError(f"{cells_spice}: no .subckt")
    return cells


def _netlist_line(cells):
    """'netlist: lna_match, lna_cancel extracted by Magic; pkdet, ... schematic'."""
    return "netlist: " + "; ".join(", ".join(c for c, h in cells if h == how) + " " + how
                                   for how in dict.fromkeys(h for _, h in cells))


def _netlist(run_dir):
    """What makes a run's netlist, to compare two benches' runs: its deck's lines before
    '.include cells.spice' (conditions, models, temperature, parameters), every .subckt
    block of the deck, its DUT instance (Xdut), and cells.spice after its first line (which
    names the bench)."""
    deck = _read_text(os.path.join(run_dir, "run.sp")).splitlines()
    head, blocks, inst = [], [], []
    in_head, in_sub = True, False
    for line in deck:
        low = line.strip().lower()
        if in_head:
            if low == ".include cells.spice":
                in_head = False
            else:
                head.append(line)
            continue
        if low.startswith(".subckt"):
            in_sub = True
        if in_sub:
            blocks.append(line)
        elif low.startswith("xdut "):
            inst.append(line)
        if low.startswith(".ends"):
            in_sub = False
    if in_head:
        raise post.PostError(f"{run_dir}/run.sp: no '.include cells.spice' line")
    if len(inst) != 1:
        raise post.PostError(f"{run_dir}/run.sp: {len(inst)} Xdut instances, expected one")
    cells = _read_text(os.path.join(run_dir, "cells.spice")).splitlines()[1:]
    return {"conditions and models": head, "subcircuits": blocks, "DUT instance": inst,
            "cells": cells}


def _check_one_netlist(runs):
    """PostError unless the run folders hold one corner and one netlist."""
    corners = {os.path.basename(os.path.normpath(r)) for r in runs}
    if len(corners) != 1:
        raise post.PostError(f"the runs are of different corners: {', '.join(runs)}")
    ref = _netlist(runs[0])
    for r in runs[1:]:
        other = _netlist(r)
        for key in ref:
            if ref[key] != other[key]:
                raise post.PostError(f"{runs[0]} and {r} are not one netlist: their {key} "
                                     f"differ")


def run_comments(sp_run, noise_run, f, s, noise, command):
    """The comment lines of the amplifier's file: what was simulated, corner, netlist, run
    folders, date, command, and figures of the same S and noise data."""
    corner = os.path.basename(os.path.normpath(sp_run))
    conditions = _run_conditions(os.path.join(sp_run, "run.sp"))
    cells = _run_cells(os.path.join(sp_run, "cells.spice"))
    figs = dict(sp_figures(f, s))
    i1g = post.index_at(f, 1e9, "sp1.raw/sp2.raw")
    n1g = post.index_at(noise.f, 1e9, "nz1.raw")
    g1g = noise.gamma_opt[n1g]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    fn = noise.f
    return [
        "Libnac, wideband noise-cancelling LNA (0.4-2.4 GHz): S-parameters and noise "
        "parameters, rfin = port 1, out = port 2",
        "S: sp bench, 50-ohm ports through ideal DC blocks, test path idle, 10 MHz-10 GHz, "
        f"50 points a decade ({f.size} points)",
        f"noise: sp_noise bench, the same netlist, {noise.terminations} noiseless source "
        f"terminations fitted to en, in and their correlation, {fn.size} points "
        f"{fn[0] / 1e9:g}-{fn[-1] / 1e9:g} GHz (largest relative residual "
        f"{np.max(noise.resid):.2g}); NFmin and NF with the source at 290 K, the amplifier "
        "at the corner's temperature",
        f"corner: {corner} ({conditions})",
        _netlist_line(cells),
        f"S run folder: {sp_run}",
        f"noise run folder: {noise_run}",
        f"date: {date}",
        f"commit: {source_commit()}",
        f"written by: {command}",
        f"k_min = {figs['k_min']:.5g} at {figs['k_min_ghz']:.4g} GHz, mu_min = "
        f"{figs['mu_min']:.5g}, S21 at 1 GHz = {db20(s[i1g, 1, 0]):.4f} dB "
        f"(measure.sp on the same S)",
        f"at 1 GHz: NF at 50 ohm = {noise.nf_db(Z0)[n1g]:.4f} dB, NFmin = "
        f"{noise.nfmin_db[n1g]:.4f} dB, Gamma_opt = {abs(g1g):.4f} at "
        f"{math.degrees(np.angle(g1g)):.2f} deg, Rn = {noise.rn[n1g]:.3f} ohm",
    ]


def _check_sweep(f, where):
    want = np.logspace(math.log10(SWEEP_LO), math.log10(SWEEP_HI), SWEEP_POINTS)
    if f.shape != want.shape or not np.allclose(f, want, rtol=SWEEP_RTOL, atol=0):
        raise post.PostError(f"{where}: {f.size} points from {f[0]:g} to {f[-1]:g} Hz, not "
                             f"the sp bench's sweep ({SWEEP_POINTS} points, 10 MHz-10 GHz, "
                             f"50 a decade)")


def _need_dir(path, what):
    if not os.path.isdir(path):
        raise post.PostError(f"{path} is not a folder ({what})")


def export(sp_run, noise_run, out, command):
    """Write the runs' S and noise parameters to out; returns the Network written."""
    _need_dir(sp_run, "the sp bench's run")
    _need_dir(noise_run, "the sp_noise bench's run")
    paths = []
    for name in ("sp1.raw", "sp2.raw"):
        p = os.path.join(sp_run, name)
        if not os.path.isfile(p):
            raise post.PostError(f"{p} is missing (did the sp bench run there?)")
        paths.append(p)
    _check_one_netlist([sp_run, noise_run])
    f, s = read_s(*paths)
    _check_sweep(f, f"{paths[0]} + {paths[1]}")
    noise = noiseparams.from_run(noise_run)
    ntw = network(f, s, noise, run_comments(sp_run, noise_run, f, s, noise, command))
    write_network(out, ntw)
    return ntw


def check_against_ac(path, ac_run):
    """[(f, NF(50) from the file, the ac bench's NF, NFmin from the file, ok)] at CHECK_F;
    the ac run must be of the file's corner, its conditions and netlist (as the file's
    comments name them)."""
    ntw = read_network(path)
    _need_dir(ac_run, "the ac bench's run")
    corner = os.path.basename(os.path.normpath(ac_run))
    conditions = _run_conditions(os.path.join(ac_run, "run.sp"))
    comments = ntw.comments or ""
    if f"corner: {corner} ({conditions})" not in comments:
        raise TouchstoneError(f"{path} is not of corner {corner} ({conditions}), the ac "
                              f"run's")
    netlist = _netlist_line(_run_cells(os.path.join(ac_run, "cells.spice")))
    if netlist not in comments:
        raise TouchstoneError(f"{path} does not name the ac run's {netlist}")
    temp_c = _run_temp(os.path.join(ac_run, "run.sp"))
    npath = os.path.join(ac_run, "noise.raw")
    if not os.path.isfile(npath):
        raise post.PostError(f"{npath} is missing (did the ac bench run there?)")
    plot = find_plot(npath, read_raw(npath), ("frequency", "inoise_spectrum"))
    fa = np.real(plot["frequency"])
    nf_ac = nf_db(np.real(plot["inoise_spectrum"]), rs=Z0, temp_c=temp_c)
    at = noise_at(ntw, CHECK_F)
    rows = []
    for f0 in CHECK_F:
        nfmin, _, _, nf50 = at[f0]
        ac = float(nf_ac[post.index_at(fa, f0, npath)])
        ok = abs(nf50 - ac) <= NF_TOL_DB and nfmin <= nf50
        rows.append((f0, nf50, ac, nfmin, ok))
    return rows


def _write(args):
    if len(args) != 3:
        raise TouchstoneError("usage: python3 -m measure.touchstone write SP_RUN NOISE_RUN "
                              "OUT.s2p")
    sp_run, noise_run, out = args
    command = "python3 -m measure.touchstone write " + shlex.join(args)
    ntw = export(sp_run, noise_run, out, command)
    at = noise_at(ntw, (1e9,))[1e9]
    i1g = post.index_at(ntw.f, 1e9, out)
    print(f"wrote {out}: {ntw.f.size} S points, {ntw.noise_freq.f.size} noise points; at "
          f"1 GHz S21 = {db20(ntw.s[i1g, 1, 0]):.4f} dB, NF(50) = {at[3]:.4f} dB, NFmin = "
          f"{at[0]:.4f} dB")
    return 0


def _check(args):
    if len(args) != 2:
        raise TouchstoneError("usage: python3 -m measure.touchstone check OUT.s2p AC_RUN")
    path, ac_run = args
    rows = check_against_ac(path, ac_run)
    corner = os.path.basename(os.path.normpath(ac_run))
    for f0, nf50, ac, nfmin, ok in rows:
        print(f"{corner} {f0 / 1e9:g} GHz: NF(50) from {os.path.basename(path)} {nf50:.4f} "
              f"dB, ac bench {ac:.4f} dB (difference {nf50 - ac:+.4f}, at most "
              f"{NF_TOL_DB:g}), NFmin {nfmin:.4f} dB: {'ok' if ok else 'FAILS'}")
    if not all(r[-1] for r in rows):
        print(f"measure.touchstone: {path} fails its check against {ac_run}",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    verbs = {"write": _write, "check": _check}
    if not argv or argv[0] not in verbs:
        print("usage: python3 -m measure.touchstone write SP_RUN NOISE_RUN OUT.s2p\n"
              "       python3 -m measure.touchstone check OUT.s2p AC_RUN", file=sys.stderr)
        return 2
    try:
        return verbs[argv[0]](argv[1:])
    except (post.PostError, RawError, TouchstoneError, OSError) as exc:
        print(f"measure.touchstone: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

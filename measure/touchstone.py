"""Touchstone (version 1) two-port files: the amplifier's S-parameters for the datasheet.

    python3 -m measure.touchstone RUN_FOLDER OUT.s2p

RUN_FOLDER is one run of the sp bench (a sign-off run's spec/sp/<corner>/, or
spec/sp/<corner>/ under the folder given to `signoff sim ... --out`), named after its
corner: sp1.raw and sp2.raw (run A, port 1 driven; run B, port 2 driven), run.sp (its first
line, '* run at ...', names the process, supply, temperature, res and cap) and cells.spice
(the cells it simulated, each said to be extracted or not). S comes from
measure.sparams.read_s, the same S that measure.sp judges the k_min row on, over the bench's
own sweep (10 MHz-10 GHz, 50 points a decade, 151 points); any other sweep is refused.

The file holds '!' comment lines (what was simulated, the corner, the netlist, the date, the
command that wrote it, the point count, k_min and the 1 GHz S21 from measure.sp), then the
option line and one line a frequency:

    # Hz S RI R 50
    f  Re S11 Im S11  Re S21 Im S21  Re S12 Im S12  Re S22 Im S22

(Touchstone's two-port order: S21 before S12), each number with 17 significant digits, so
that a double reads back unchanged. The file is written under a temporary name, read back
and compared, and only then renamed to OUT.

write_touchstone refuses arrays that disagree (point counts, shapes, a frequency that is not
positive, finite and rising, an S that is not finite). read_touchstone reads this project's
files only: exactly that option line, nine numbers a data line, and the point count of the
'! points: N' comment, so that a file cut short, even at a line's end, is refused.
"""

from __future__ import annotations

import datetime
import math
import os
import re
import shlex
import sys

import numpy as np

from . import post
from .raw import RawError
from .sp import sp_figures
from .sparams import db20, read_s

__all__ = ["TouchstoneError", "write_touchstone", "read_touchstone", "run_comments",
           "Z0", "OPTION_LINE"]

Z0 = 50.0
OPTION_LINE = "# Hz S RI R 50"
# The sp bench's sweep: ac dec 50 10meg 10g.
SWEEP_LO, SWEEP_HI, SWEEP_POINTS = 1e7, 1e10, 151
SWEEP_RTOL = 1e-6
_POINTS = re.compile(r"^!\s*points:\s*(\d+)\b")
_RUN_TITLE = re.compile(r"^\*\s*run at (\S.*\S)\s*$")


class TouchstoneError(ValueError):
    """A Touchstone file that can't be written or read whole."""


def _check_arrays(f, s):
    f = np.asarray(f)
    s = np.asarray(s)
    if f.ndim != 1 or f.size == 0:
        raise TouchstoneError(f"frequency must be a non-empty 1-D array, has shape {f.shape}")
    if np.iscomplexobj(f):
        if np.any(np.imag(f) != 0):
            raise TouchstoneError("frequency has an imaginary part")
        f = np.real(f)
    f = f.astype(float)
    if s.shape != (f.size, 2, 2):
        raise TouchstoneError(f"S has shape {s.shape}, expected ({f.size}, 2, 2) for "
                              f"{f.size} frequencies")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise TouchstoneError("a frequency is not a positive finite number")
    if np.any(np.diff(f) <= 0):
        i = int(np.argmax(np.diff(f) <= 0))
        raise TouchstoneError(f"frequencies do not rise: point {i + 1} ({f[i + 1]:g} Hz) "
                              f"after {f[i]:g} Hz")
    s = s.astype(complex)
    if not np.all(np.isfinite(s)):
        raise TouchstoneError("S holds a value that is not finite")
    return f, s


def _text(f, s, comments):
    lines = []
    for c in comments:
        for part in str(c).splitlines() or [""]:
            lines.append(("! " + part).rstrip())
    lines.append(f"! points: {f.size}")
    lines.append(OPTION_LINE)
    for k in range(f.size):
        row = [f[k]]
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):  # S11 S21 S12 S22
            row += [s[k, i, j].real, s[k, i, j].imag]
        lines.append(" ".join(f"{x:.17g}" for x in row))
    return "\n".join(lines) + "\n"


def write_touchstone(path, f, s, comments=()):
    """Write f (Hz, N) and S (N x 2 x 2, scikit-rf's order S[:, i, j] = S(i+1)(j+1)) as a
    Touchstone two-port file with 50-ohm ports, the comments as '!' lines first.

    Written under a temporary name, read back with read_touchstone and compared exactly,
    then renamed to path: a failed write leaves no file at path."""
    f, s = _check_arrays(f, s)
    path = os.fspath(path)
    tmp = path + ".tmp"
    with open(tmp, "w", encoding="ascii") as fh:
        fh.write(_text(f, s, comments))
    try:
        f2, s2, _, _ = read_touchstone(tmp)
        if not (np.array_equal(f2, f) and np.array_equal(s2, s)):
            raise TouchstoneError(f"{tmp}: reads back different numbers from those written")
    except Exception:
        os.remove(tmp)
        raise
    os.replace(tmp, path)
    return path


def read_touchstone(path):
    """(f, S, z0, comments) from a file that write_touchstone wrote.

    Refuses (TouchstoneError naming the file and line) any other option line, a data line
    without nine numbers, a number that does not parse or is not finite, frequencies that
    do not rise, a missing '! points: N' comment and a point count other than N."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise TouchstoneError(f"{path}: can't be read: {exc}") from None
    if text and not text.endswith("\n"):
        raise TouchstoneError(f"{path}: the last line has no line end (file cut short?)")
    comments, rows = [], []
    option = None
    npoints = None
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("!"):
            m = _POINTS.match(line)
            if m:
                if npoints is not None:
                    raise TouchstoneError(f"{path}:{no}: a second '! points:' line")
                npoints = int(m.group(1))
            else:
                comments.append(line[1:].strip())
            continue
        if line.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{path}:{no}: a second option line")
            if rows:
                raise TouchstoneError(f"{path}:{no}: the option line follows data")
            if line.split() != OPTION_LINE.split():
                raise TouchstoneError(f"{path}:{no}: option line '{line}', expected "
                                      f"'{OPTION_LINE}'")
            option = line
            continue
        if option is None:
            raise TouchstoneError(f"{path}:{no}: data before the option line '{OPTION_LINE}'")
        parts = line.split()
        if len(parts) != 9:
            raise TouchstoneError(f"{path}:{no}: {len(parts)} numbers, a two-port line has "
                                  f"9 (frequency and four real/imaginary pairs)")
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise TouchstoneError(f"{path}:{no}: not a number in '{line}'") from None
        if not all(math.isfinite(v) for v in values):
            raise TouchstoneError(f"{path}:{no}: a number is not finite in '{line}'")
        rows.append(values)
    if option is None:
        raise TouchstoneError(f"{path}: no option line '{OPTION_LINE}'")
    if npoints is None:
        raise TouchstoneError(f"{path}: no '! points: N' line")
    if len(rows) != npoints:
        raise TouchstoneError(f"{path}: {len(rows)} data lines, '! points:' says {npoints} "
                              f"(file cut short?)")
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    a = np.array(rows)
    f = a[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not positive and rising")
    s = np.empty((len(f), 2, 2), dtype=complex)
    for col, (i, j) in zip((1, 3, 5, 7), ((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = a[:, col] + 1j * a[:, col + 1]
    return f, s, Z0, comments


def _run_conditions(run_sp):
    """The conditions that the first line of the run's deck names: from '* run at ss,
    1.62 V, 85 C, res low, cap high', 'ss, 1.62 V, 85 C, res low, cap high'."""
    try:
        with open(run_sp, encoding="ascii", errors="replace") as fh:
            first = fh.readline().strip()
    except OSError as exc:
        raise post.PostError(f"{run_sp} can't be read: {exc.strerror}") from None
    m = _RUN_TITLE.match(first)
    if not m:
        raise post.PostError(f"{run_sp}: first line '{first}' is not '* run at ...' "
                             f"(the conditions of the run)")
    return m.group(1)


def _run_cells(cells_spice):
    """[(cell, how)] of the run's cells.spice: each `.subckt NAME` follows a comment line
    '* NAME' (its schematic) or '* NAME, extracted by ...'."""
    try:
        with open(cells_spice, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise post.PostError(f"{cells_spice} can't be read: {exc.strerror}") from None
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


def run_comments(run_dir, f, s, command):
    """The '!' lines of the amplifier's file: what was simulated, corner, netlist, date,
    command, and measure.sp's k_min and mu_min and the 1 GHz S21 of the same S."""
    corner = os.path.basename(os.path.normpath(run_dir))
    conditions = _run_conditions(os.path.join(run_dir, "run.sp"))
    cells = _run_cells(os.path.join(run_dir, "cells.spice"))
    figs = dict(sp_figures(f, s))
    i1g = post.index_at(f, 1e9, "sp1.raw/sp2.raw")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [
        "Libnac, wideband noise-cancelling LNA (0.4-2.4 GHz): S-parameters, rfin = port 1, "
        "out = port 2",
        "sp bench: 50-ohm ports through ideal DC blocks, test path idle, 10 MHz-10 GHz, "
        "50 points a decade",
        f"corner: {corner} ({conditions})",
        "netlist: " + "; ".join(", ".join(c for c, h in cells if h == how) + " " + how
                                for how in dict.fromkeys(h for _, h in cells)),
        f"run folder: {run_dir}",
        f"date: {date}",
        f"written by: {command}",
        f"k_min = {figs['k_min']:.5g} at {figs['k_min_ghz']:.4g} GHz, mu_min = "
        f"{figs['mu_min']:.5g}, S21 at 1 GHz = {db20(s[i1g, 1, 0]):.4f} dB "
        f"(measure.sp on the same S)",
    ]


def _check_sweep(f, where):
    want = np.logspace(math.log10(SWEEP_LO), math.log10(SWEEP_HI), SWEEP_POINTS)
    if f.shape != want.shape or not np.allclose(f, want, rtol=SWEEP_RTOL, atol=0):
        raise post.PostError(f"{where}: {f.size} points from {f[0]:g} to {f[-1]:g} Hz, not "
                             f"the sp bench's sweep ({SWEEP_POINTS} points, 10 MHz-10 GHz, "
                             f"50 a decade)")


def export(run_dir, out, command):
    """Write the run's S-parameters to out; returns (f, S)."""
    if not os.path.isdir(run_dir):
        raise post.PostError(f"{run_dir} is not a folder")
    paths = []
    for name in ("sp1.raw", "sp2.raw"):
        p = os.path.join(run_dir, name)
        if not os.path.isfile(p):
            raise post.PostError(f"{p} is missing (did the sp bench run there?)")
        paths.append(p)
    f, s = read_s(*paths)
    _check_sweep(f, f"{paths[0]} + {paths[1]}")
    write_touchstone(out, f, s, run_comments(run_dir, f, s, command))
    return f, s


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.touchstone RUN_FOLDER OUT.s2p", file=sys.stderr)
        return 2
    run_dir, out = argv
    command = "python3 -m measure.touchstone " + shlex.join(argv)
    try:
        f, s = export(run_dir, out, command)
        i1g = post.index_at(f, 1e9, out)
    except (post.PostError, RawError, TouchstoneError, OSError) as exc:
        print(f"measure.touchstone: error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {f.size} points, S21 at 1 GHz = {db20(s[i1g, 1, 0]):.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

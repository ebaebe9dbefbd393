"""What every post script shares: its run folder, the run's environment, the band, and
printing figures as `name = value`.

signoff runs a post script from the project's root after each run of its bench, with
SIGNOFF_DIR (the run's folder) and SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_VDD set. A
missing file, vector or variable, or a figure that is not a finite number, stops the
script with a message on stderr and a non-zero exit: it never prints a partial answer.
"""

from __future__ import annotations

import math
import os
import sys

import numpy as np

from .raw import RawError

__all__ = ["PostError", "env", "env_float", "run_dir", "run_file", "index_at", "band",
           "emit", "run_main"]

# A frequency point matches a named one within this relative distance.
F_RTOL = 1e-4


class PostError(Exception):
    """A post script can't give its figures."""


def env(name):
    """The environment variable name, which must be set and non-empty."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise PostError(f"environment variable {name} is not set (signoff sets it for "
                        f"each run; export it to run this script by hand)")
    return value


def env_float(name):
    """The environment variable name as a finite number."""
    text = env(name)
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"environment variable {name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"environment variable {name} = '{text}' is not finite")
    return value


def run_dir():
    """$SIGNOFF_DIR, the run's folder, which must exist."""
    path = env("SIGNOFF_DIR")
    if not os.path.isdir(path):
        raise PostError(f"SIGNOFF_DIR = {path} is not a folder")
    return path


def run_file(name):
    """$SIGNOFF_DIR/name, which must exist."""
    path = os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise PostError(f"{path} is missing (did the bench write it?)")
    return path


def index_at(f, f0, what):
    """Index of the point of f at f0 (within F_RTOL); PostError when there is none."""
    f = np.asarray(f, dtype=float)
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > F_RTOL * f0:
        raise PostError(f"{what}: no point at {f0 / 1e9:g} GHz (nearest "
                        f"{f[i] / 1e9:g} GHz)")
    return i


def band(f, lo, hi, what):
    """Mask of the points of f in [lo, hi]; the sweep must reach both band edges."""
    f = np.asarray(f, dtype=float)
    if f.size == 0:
        raise PostError(f"{what}: no points")
    index_at(f, lo, what)
    index_at(f, hi, what)
    mask = (f >= lo * (1 - F_RTOL)) & (f <= hi * (1 + F_RTOL))
    return mask


def emit(figures):
    """Print `name = value` for each (name, value); every value must be finite.

    Nothing is printed when any value is not finite: the message names it."""
    bad = [(n, v) for n, v in figures if not math.isfinite(float(v))]
    if bad:
        raise PostError("not a finite number: " + ", ".join(f"{n} = {v}" for n, v in bad))
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")


def run_main(prog, body, argv=None):
    """Run body(argv); turn PostError and RawError into a message and exit status 1."""
    try:
        body(argv)
    except (PostError, RawError) as exc:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"{prog}: error (corner {corner}): {exc}", file=sys.stderr)
        return 1
    return 0

"""The input's allowance (design review R14): what an integrator may put on rfin.

The ac_pkg bench (benches/ac_pkg.sp) runs behind a bond wire lbw to a pad carrying cpad,
swept by `signoff sim ... --at lbw=... --at cpad=...`. Each point gives the bench's three
rows s11_pkg, nf_pkg and gain_pkg at one corner. For each wire, the allowance is the
largest capacitance C of the sweep such that every row holds at every corner for every
swept capacitance from 0 up to C (an integrator's pad may be anything below its figure).
Between that point and the next, which fails, the edge is estimated by linear
interpolation of each failing row at each failing corner; the least of those is the edge.

Figures come from signoff's spec/values.csv: `row,where,value,unit,netlist`, where `where`
is the corner and the swept parameters, e.g. `ff_hot_rh cpad=300f lbw=0.0`.
"""

from __future__ import annotations

import csv
import math
import re

__all__ = ["AllowanceError", "spice_number", "parse_where", "read_values", "Limit",
           "Edge", "allowance", "crossing"]

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class AllowanceError(Exception):
    """The sweep's figures can't give an allowance."""


def spice_number(text):
    """A SPICE number with its scale suffix: '300f' -> 3e-13, '1.5n', '0.0', '1e-9', '1meg'."""
    m = _NUMBER.match(text.strip().lower())
    if not m:
        raise AllowanceError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


def parse_where(where):
    """'ff_hot_rh cpad=300f lbw=0.0' -> ('ff_hot_rh', {'cpad': 3e-13, 'lbw': 0.0})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise AllowanceError(f"'{where}' names no corner")
    params = {}
    for w in words[1:]:
        name, sep, value = w.partition("=")
        if not sep or not name:
            raise AllowanceError(f"'{where}': '{w}' is not NAME=VALUE")
        params[name] = spice_number(value)
    return words[0], params


def read_values(path, rows):
    """{(corner, lbw, cpad): {row: value}} for the named rows of a values.csv."""
    out = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            if rec["row"] not in rows:
                continue
            corner, params = parse_where(rec["where"])
            missing = {"lbw", "cpad"} - params.keys()
            if missing:
                raise AllowanceError(f"{path}: row {rec['row']} at '{rec['where']}' lacks "
                                     f"{', '.join(sorted(missing))}")
            key = (corner, params["lbw"], params["cpad"])
            try:
                value = float(rec["value"])
            except ValueError:
                raise AllowanceError(f"{path}: row {rec['row']} at '{rec['where']}': "
                                     f"'{rec['value']}' is not a number") from None
            out.setdefault(key, {})[rec["row"]] = value
    return out


class Limit:
    """A row's limit: at most `max` or at least `min` (as signoff's [[spec]] has them)."""

    def __init__(self, row, max=None, min=None):
        if (max is None) == (min is None):
            raise AllowanceError(f"row {row}: give exactly one of max and min")
        self.row, self.max, self.min = row, max, min

    @property
    def bound(self):
        return self.max if self.max is not None else self.min

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return value <= self.max if self.max is not None else value >= self.min

    def __repr__(self):
        return f"{self.row} {'at most' if self.max is not None else 'at least'} {self.bound:g}"


class Edge:
    """One wire's allowance: the largest passing capacitance (None when the first fails),
    the first failing one (None when none fails), what fails there as
    [(row, corner, value)], and the estimated edge with the row and corner that set it."""

    def __init__(self, largest, first_fail, failures, edge, edge_by):
        self.largest, self.first_fail = largest, first_fail
        self.failures, self.edge, self.edge_by = failures, edge, edge_by


def crossing(c0, v0, c1, v1, bound):
    """Where the line through (c0, v0) and (c1, v1) meets bound, held within [c0, c1]."""
    if not (math.isfinite(v0) and math.isfinite(v1)) or v1 == v0:
        return c1
    c = c0 + (bound - v0) * (c1 - c0) / (v1 - v0)
    return min(max(c, c0), c1)


def allowance(figures, caps, corners, limits):
    """Edge of one wire from figures {(corner, cpad): {row: value}}, the swept capacitances
    caps and the corners that must all hold, for the Limits given.

    A point with a row missing is an error: a run that failed must not read as a pass."""
    caps = sorted(caps)
    if not caps:
        raise AllowanceError("no capacitance swept")
    for c in caps:
        for corner in corners:
            got = figures.get((corner, c))
            if got is None:
                raise AllowanceError(f"no figures at {corner}, {c * 1e15:g} fF")
            for lim in limits:
                if lim.row not in got:
                    raise AllowanceError(f"row {lim.row} has no figure at {corner}, "
                                         f"{c * 1e15:g} fF")
    largest = None
    for i, c in enumerate(caps):
        failures = [(lim.row, corner, figures[(corner, c)][lim.row])
                    for lim in limits for corner in corners
                    if not lim.holds(figures[(corner, c)][lim.row])]
        if not failures:
            largest = c
            continue
        if i == 0:
            return Edge(None, c, failures, None, None)
        edge, edge_by = None, None
        by_row = {lim.row: lim for lim in limits}
        for row, corner, v1 in failures:
            v0 = figures[(corner, caps[i - 1])][row]
            e = crossing(caps[i - 1], v0, c, v1, by_row[row].bound)
            if edge is None or e < edge:
                edge, edge_by = e, (row, corner)
        return Edge(largest, c, failures, edge, edge_by)
    return Edge(largest, None, [], None, None)

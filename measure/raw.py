"""ngspice raw files, binary and ASCII, real and complex, one or several plots a file.

A plot is a header of `Key: value` lines, a `Variables:` list of `index name type` lines,
and then either `Values:` (ASCII: for each point, `index<TAB>value` and then one value a
line, a complex value written `re,im`) or `Binary:` (little-endian doubles, point after
point, two doubles a value when the plot is complex). Plots follow one another.

Every count is checked: No. Variables against the variables listed, No. Points against
the data, each point's index against its place. A short file, an unparsable line or a
header that disagrees with itself raises RawError naming the file and what is wrong;
nothing is ever returned from a partial read.
"""

from __future__ import annotations

import dataclasses
import os
import re

import numpy as np

__all__ = ["RawError", "Plot", "read_raw", "find_plot"]

# Flags that ngspice may write beside the value type; none of them changes the layout.
_KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded", "unpadded"}
_VAR_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)(\s+.*)?$")


class RawError(ValueError):
    """A raw file that can't be read whole and as ngspice wrote it."""

    def __init__(self, path, what):
        self.path = str(path)
        self.what = what
        super().__init__(f"{self.path}: {what}")


@dataclasses.dataclass
class Plot:
    """One plot of a raw file.

    name      the Plotname line, e.g. "AC Analysis", "Noise Spectral Density Curves"
    title     the Title line (the deck's first line)
    complex   True when every vector is complex
    vectors   name (lower-case, as in the file: "frequency", "v(out)") -> numpy array
    scale     name of the first vector (the sweep variable)
    """

    name: str
    title: str
    complex: bool
    vectors: dict
    scale: str

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def npoints(self):
        return len(self.vectors[self.scale])


def _header(path, data, pos):
    """Parse one header from byte offset pos; return (fields, variables, kind, pos of data)."""
    fields = {}
    variables = []
    nvars = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(path, f"header cut short at byte {pos} (file truncated?)")
        try:
            line = data[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(path, f"non-text bytes in a header line at byte {pos}") from None
        pos = end + 1
        if line.strip() == "" and not fields:
            continue  # blank lines between ASCII plots
        if nvars is not None:
            # Inside the Variables: list.
            m = _VAR_LINE.match(line)
            if m and len(variables) < nvars:
                idx, name, vtype = int(m.group(1)), m.group(2).lower(), m.group(3)
                if idx != len(variables):
                    raise RawError(path, f"variable '{name}' has index {idx}, expected "
                                         f"{len(variables)}")
                variables.append((name, vtype))
                continue
            if m:
                raise RawError(path, f"header lists more variables than No. Variables: "
                                     f"{nvars} (extra line '{line.strip()}')")
            if line in ("Values:", "Binary:"):
                if len(variables) != nvars:
                    raise RawError(path, f"header lists {len(variables)} variables, "
                                         f"No. Variables says {nvars}")
                return fields, variables, line[:-1], pos
            raise RawError(path, f"unparsable line in the variable list: '{line}'")
        if line == "Variables:":
            for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
                if key not in fields:
                    raise RawError(path, f"header has no '{key}:' line")
            try:
                nvars = int(fields["No. Variables"])
                int(fields["No. Points"])
            except ValueError:
                raise RawError(path, "No. Variables or No. Points is not an integer") from None
            if nvars < 1:
                raise RawError(path, f"No. Variables is {nvars}")
            continue
        if line in ("Values:", "Binary:"):
            raise RawError(path, f"'{line}' before any 'Variables:' list")
        key, sep, value = line.partition(":")
        if not sep or not key.strip():
            raise RawError(path, f"unparsable header line: '{line}'")
        key = key.strip()
        if key in fields:
            raise RawError(path, f"header line '{key}:' appears twice in one plot")
        fields[key] = value.strip()


def _ascii_values(path, data, pos, nvars, npoints, is_complex):
    """Read npoints ASCII points from pos; return (array [npoints, nvars], new pos)."""
    out = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for p in range(npoints):
        for v in range(nvars):
            # Skip the blank line that ends each point.
            while True:
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(path, f"data cut short in point {p} of {npoints}, "
                                         f"value {v} (file truncated?)")
                line = data[pos:end].decode("ascii", errors="replace").strip()
                pos = end + 1
                if line or v > 0:
                    break
            parts = line.split()
            if v == 0:
                if len(parts) != 2:
                    raise RawError(path, f"point {p}: expected 'index value', got '{line}'")
                try:
                    idx = int(parts[0])
                except ValueError:
                    raise RawError(path, f"point {p}: bad index in '{line}'") from None
                if idx != p:
                    raise RawError(path, f"point {p} is numbered {idx}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(path, f"point {p}, value {v}: unparsable line '{line}'")
                text = parts[0]
            try:
                if is_complex:
                    re_, sep, im_ = text.partition(",")
                    if not sep:
                        raise ValueError
                    out[p, v] = complex(float(re_), float(im_))
                else:
                    out[p, v] = float(text)
            except ValueError:
                raise RawError(path, f"point {p}, value {v}: not a number: '{text}'") from None
    return out, pos


def _binary_values(path, data, pos, nvars, npoints, is_complex):
    """Read npoints little-endian double points from pos; return (array, new pos)."""
    width = 16 if is_complex else 8
    need = npoints * nvars * width
    have = len(data) - pos
    if have < need:
        raise RawError(path, f"binary data cut short: No. Points {npoints} x {nvars} "
                             f"variables needs {need} bytes, the file has {have} "
                             f"(file truncated?)")
    flat = np.frombuffer(data, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(npoints, nvars).copy(), pos + need


def read_raw(path):
    """Every plot of the raw file at path, in file order, as a list of Plot."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise RawError(path, f"can't be read: {exc.strerror}") from None
    plots = []
    pos = 0
    while True:
        # Only blank space may follow the last plot.
        rest = data[pos:]
        if not rest.strip():
            break
        fields, variables, kind, pos = _header(path, data, pos)
        nvars = len(variables)
        npoints = int(fields["No. Points"])
        if npoints < 0:
            raise RawError(path, f"No. Points is {npoints}")
        if "Dimensions" in fields:
            raise RawError(path, "multi-dimensional vectors (Dimensions:) are not supported")
        flags = fields["Flags"].lower().split()
        unknown = set(flags) - _KNOWN_FLAGS
        if unknown:
            raise RawError(path, f"unknown Flags: {' '.join(sorted(unknown))}")
        is_complex = "complex" in flags
        if is_complex == ("real" in flags):
            raise RawError(path, f"Flags must say real or complex, not '{fields['Flags']}'")
        if kind == "Values":
            table, pos = _ascii_values(path, data, pos, nvars, npoints, is_complex)
        else:
            table, pos = _binary_values(path, data, pos, nvars, npoints, is_complex)
        names = [n for n, _ in variables]
        if len(set(names)) != len(names):
            raise RawError(path, f"plot '{fields['Plotname']}' lists a vector twice")
        vectors = {n: table[:, i] for i, n in enumerate(names)}
        plots.append(Plot(name=fields["Plotname"], title=fields.get("Title", ""),
                          complex=is_complex, vectors=vectors, scale=names[0]))
    if not plots:
        raise RawError(path, "holds no plot (empty file)")
    return plots


def find_plot(path, plots, needs):
    """The one plot of plots that holds every vector named in needs.

    Raises RawError, naming the file, when none does (naming what is missing) or when
    several do (the file is ambiguous)."""
    needs = [n.lower() for n in needs]
    hits = [p for p in plots if all(n in p.vectors for n in needs)]
    if len(hits) == 1:
        return hits[0]
    if not hits:
        have = "; ".join(f"'{p.name}': {', '.join(p.vectors)}" for p in plots)
        missing = sorted({n for n in needs if not any(n in p.vectors for p in plots)})
        what = f"missing vector(s) {', '.join(missing)}" if missing else \
            "no single plot holds all of " + ", ".join(needs)
        raise RawError(path, f"{what} (plots: {have})")
    raise RawError(path, f"{len(hits)} plots hold {', '.join(needs)}: ambiguous")

"""Reading SPICE netlists: the logical lines of a file. Standard library only, so that
KLayout's Python ($PYTHON_EXE) can use it as well as the project's Python."""

from __future__ import annotations


def logical_lines(path):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    with open(path, encoding="ascii", errors="replace") as f:
        for raw in f:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and out:
                out[-1] += " " + line[1:]
            else:
                out.append(line)
    return out

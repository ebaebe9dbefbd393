"""Reading SPICE netlists: the logical lines of a file and the devices of its subcircuits.
Standard library only, so that KLayout's Python ($PYTHON_EXE) can use it as well as the
project's Python."""

from __future__ import annotations


class NetlistError(ValueError):
    """A netlist line that can't be read."""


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


def read_subckts(path):
    """{name: (ports, {device: (model, nodes, params)})} of every .subckt of a netlist, lower
    case. An X line's nodes are its words up to the first 'name=value', the last of them
    being the model or subcircuit, and its params the 'name=value' words; an R or C line is
    ('r' or 'c', its two nodes, [])."""
    cells, current = {}, None
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [p for p in words[2:] if "=" not in p]
            current = cells.setdefault(words[1], (ports, {}))[1]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            plain = []
            for w in words[1:]:
                if "=" in w:
                    break
                plain.append(w)
            if len(plain) < 2:
                raise NetlistError(f"{path}: can't read the instance '{line}'")
            current[words[0]] = (plain[-1], plain[:-1], [w for w in words[1:] if "=" in w])
        elif current is not None and words[0][0] in "rc":
            current[words[0]] = (words[0][0], words[1:3], [])
    return cells

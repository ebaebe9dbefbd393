#!/usr/bin/env python3
"""Generator of docs/libnac_symbol.png: the IP's xschem symbol, drawn from xschem/libnac.sym.

    python3 docs/plot_symbol.py [-o docs/libnac_symbol.png]

Reads the symbol's lines (L), boxes (B: the pins, with their name and dir), polygons (P) and
texts (T) in xschem's coordinates (y down, text size 1 about 50 units high), and draws them
with each pin coloured by its direction (in, out, inout); @symname reads as libnac and
@name as x1. xschem's own SVG export needs fonts that this machine lacks for a PNG, so the
symbol is drawn here. Nothing is simulated. The footer names the commit it was drawn from.
"""
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from make_rows import commit  # noqa: E402

SYM = os.path.join(ROOT, "xschem", "libnac.sym")
DIR_COLOUR = {"in": "tab:blue", "out": "tab:red", "inout": "black"}
TEXT_UNITS = 50.0  # xschem: text of size 1 is about 50 units high


def parse(path):
    """(lines, pins, polygons, texts) of an xschem symbol file."""
    lines, pins, polys, texts = [], [], [], []
    with open(path, encoding="utf-8") as fh:
        body = fh.read()
    for m in re.finditer(r"^L \d+ (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", body, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        lines.append((x1, y1, x2, y2, "dash" in m.group(5)))
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", body, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(5)))
        if "name" not in attrs or attrs.get("dir") not in DIR_COLOUR:
            raise SystemExit(f"{path}: pin box without name or dir in/out/inout: {m.group(0)}")
        pins.append(((x1 + x2) / 2, (y1 + y2) / 2, attrs["name"], attrs["dir"]))
    for m in re.finditer(r"^P \d+ (\d+) ([^{]*)\{", body, re.M):
        xy = list(map(float, m.group(2).split()))
        if len(xy) != 2 * int(m.group(1)):
            raise SystemExit(f"{path}: polygon with a wrong point count: {m.group(0)}")
        polys.append((xy[0::2], xy[1::2]))
    for m in re.finditer(r"^T \{([^}]*)\} (\S+) (\S+) (\d) (\d) (\S+) (\S+)", body, re.M):
        texts.append((m.group(1), float(m.group(2)), float(m.group(3)), int(m.group(5)),
                      float(m.group(6))))
    if not pins:
        raise SystemExit(f"{path}: no pins")
    return lines, pins, polys, texts


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-o", default=os.path.join(ROOT, "docs", "libnac_symbol.png"))
    args = ap.parse_args()
    lines, pins, polys, texts = parse(SYM)

    fig, ax = plt.subplots(figsize=(4.6, 6.4), dpi=110)
    pt_per_unit = 6.4 * 72 / 700.0  # the figure's height in points over about 700 units
    for x1, y1, x2, y2, dash in lines:
        ax.plot([x1, x2], [y1, y2], color="0.25", lw=1.0, ls="--" if dash else "-")
    for xs, ys in polys:
        ax.plot(xs, ys, color="0.25", lw=1.0)
    for x, y, name, d in pins:
        ax.plot([x], [y], "s", ms=4, color=DIR_COLOUR[d])
    for s, x, y, flip, size in texts:
        s = s.replace("@symname", "libnac").replace("@name", "x1")
        ax.text(x, y, s, ha="right" if flip else "left", va="top",
                fontsize=max(size * TEXT_UNITS * pt_per_unit * 0.9, 5.0))
    for d, c in DIR_COLOUR.items():
        ax.plot([], [], "s", ms=4, color=c, label=f"dir={d}")
    ax.legend(loc="center left", fontsize=7, frameon=False, bbox_to_anchor=(1.0, 0.35))
    ax.set_aspect("equal")
    ax.invert_yaxis()
    ax.axis("off")
    fig.text(0.01, 0.005, f"xschem/libnac.sym at {commit()}, drawn by docs/plot_symbol.py",
             fontsize=6, color="0.4")
    fig.savefig(args.o, bbox_inches="tight")
    print(args.o)


if __name__ == "__main__":
    main()

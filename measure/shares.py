"""Post script of the ac bench: each noise source's share of F - 1 at 1 GHz.

    python3 -m measure.shares

Reads $SIGNOFF_DIR/shares_1g.txt, which the ac deck writes with ngspice's `print all`
after a one-point .noise at 1 GHz with a summary: one line `onoise... = value` for each
device, its output noise in V/sqrt(Hz). A source's share of F - 1 is its output noise
power over the 50-ohm source resistor's, both at the run's temperature:

    share_i = (onoise_i / onoise_rs)^2

(corrected to the 290 K source of F by measure.noise's rule, T/290, since the devices stay
at the run's temperature while the source is referred to 290 K).

Prints:
    share_m2, share_m3, share_rf   M2, M3 and Rf
    share_bleed                    the bleed Mb with its mirror (Mpr, Mls, M2r, M2rc, Rls, Rbf): DR2
    share_m1                       M1's residue after cancellation
"""

from __future__ import annotations

import re
import sys

from . import post

LINE = re.compile(r"^(onoise\S*)\s*=\s*(\S+)$")
# device names in the flattened netlist: xdut.xlna.x<cell>.<device>
GROUPS = {
    "share_m1": (r"\.xmatch\.xm1\.",),
    "share_m2": (r"\.xcancel\.xm2\.",),
    "share_m3": (r"\.xcancel\.xm3\.",),
    "share_rf": (r"\.xmatch\.xrf\.",),
    "share_bleed": (r"\.xcancel\.xmb\.", r"\.xcancel\.xmpr\.", r"\.xcancel\.xmls\.",
                    r"\.xcancel\.xm2r\.", r"\.xcancel\.xm2rc\.", r"\.xcancel\.xrls\.",
                    r"\.xcancel\.xrbf\."),
}
# a device's total line, not its parts (.id, .rbpb, .1overf, thermal ...)
PART = re.compile(r"\.(id|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb|rd|rs|rg|1overf)$")


def read_contributions(path):
    """{name: V/sqrt(Hz)} from a `print all` of a one-point .noise run."""
    vals = {}
    for n, line in enumerate(open(path), 1):
        line = line.strip()
        if not line:
            continue
        m = LINE.match(line)
        if not m:
            continue  # ngspice prints non-noise vectors too (frequency, ...)
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise post.PostError(f"{path}:{n}: unparsable value in '{line}'")
    if "onoise_rs" not in vals:
        raise post.PostError(f"{path}: no onoise_rs (the 50-ohm source resistor)")
    return vals


def shares(vals, temp_c):
    """Shares of F - 1 at 290 K of each group, summing whole devices only.

    A MOSFET's noise is one line onoise.m.x... with its parts (.id, .rbpb, ...) below it;
    a poly resistor of the kit is a subcircuit of plain resistors (rbody, rhead), each one
    line onoise_r.x... Lines ending in _thermal or _1overf split a line already counted."""
    rs = vals["onoise_rs"] ** 2
    scale = (temp_c + 273.15) / 290.0
    out = {}
    for name, pats in GROUPS.items():
        total = 0.0
        found = False
        for k, v in vals.items():
            if not any(re.search(p, k) for p in pats):
                continue
            if k.endswith(("_1overf", "_thermal")):
                continue  # a line's own parts; the line itself is counted
            if k.startswith("onoise.m.") and PART.search(k):
                continue  # a MOSFET's parts; its total line is counted
            total += v * v
            found = True
        if not found:
            raise post.PostError(f"no noise line for {name} ({', '.join(pats)})")
        out[name] = total / rs * scale
    return out


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    temp_c = post.env_float("SIGNOFF_TEMP")
    vals = read_contributions(post.run_file("shares_1g.txt"))
    post.emit(sorted(shares(vals, temp_c).items()))


def main(argv=None):
    return post.run_main("measure.shares", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

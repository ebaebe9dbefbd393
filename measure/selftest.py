"""Post script of the selftest bench: the code's gain and its error against the 1 GHz gain.

    python3 -m measure.selftest

Reads $SIGNOFF_DIR/selftest.txt, which the deck writes with ngspice's
`print code > selftest.txt` and `print gain_1g_db >> selftest.txt`: one `name = value`
a line. Blank lines and ngspice's separator lines (dashes only) are passed over; any other
line that is not `name = number` fails the script, as does a name given twice with two
values. It needs

    code        the 4-bit code, an integer 0..15 (within 0.01)
    gain_1g_db  the same netlist's 1 GHz gain, dB

and prints
    code_gain_db   = 6.5 + code                    (the middle of the code's 1 dB step)
    code_error_db  = |code_gain_db - gain_1g_db|   (measure.figures)
"""

from __future__ import annotations

import math
import re
import sys

from . import figures, post

CODE_TOL = 0.01
ZERO_TOL_MV = 0.01
CODE_MAX = 15
_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.()\[\]#:]*)\s*=\s*(\S+)$")
_SEPARATOR = re.compile(r"^-+$")


def parse_values(path):
    """{name: value} from an ngspice `print ... > file` text file; PostError on any
    line that is not `name = number`, blank, or a dashed separator."""
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise post.PostError(f"{path} can't be read: {exc.strerror}") from None
    values = {}
    for no, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or _SEPARATOR.match(line):
            continue
        m = _LINE.match(line)
        if not m:
            raise post.PostError(f"{path}:{no}: not 'name = number': '{line}'")
        name, text = m.group(1).lower(), m.group(2)
        try:
            value = float(text)
        except ValueError:
            raise post.PostError(f"{path}:{no}: {name}: not a number: '{text}'") from None
        if name in values and values[name] != value and not (
                math.isnan(value) and math.isnan(values[name])):
            raise post.PostError(f"{path}:{no}: {name} given twice, "
                                 f"{values[name]:g} and {value:g}")
        values[name] = value
    return values


def code_of(value, path):
    """The code as an int: an integer 0..15 within CODE_TOL, else PostError."""
    if not math.isfinite(value):
        raise post.PostError(f"{path}: code = {value} is not a number")
    k = round(value)
    if abs(value - k) > CODE_TOL:
        raise post.PostError(f"{path}: code = {value:g} is not an integer (tolerance "
                             f"{CODE_TOL})")
    if not 0 <= k <= CODE_MAX:
        raise post.PostError(f"{path}: code = {k} is outside 0..{CODE_MAX}")
    return int(k)


def selftest_figures(values, path="selftest.txt"):
    """[(code_gain_db, ...), (code_error_db, ...)] from the parsed values."""
    for name in ("code", "gain_1g_db"):
        if name not in values:
            raise post.PostError(f"{path}: no '{name} = ...' line")
    if "zero_mv" in values and "zero_ac_mv" in values:
        # the bench's two ngspice processes (transient, .ac) must have drawn the same
        # mismatch: the detector pair's zero at the operating point is the witness
        if abs(values["zero_mv"] - values["zero_ac_mv"]) > ZERO_TOL_MV:
            raise post.PostError(f"{path}: zero_mv = {values['zero_mv']:g} but zero_ac_mv = "
                                 f"{values['zero_ac_mv']:g}: the transient and the .ac did not "
                                 "simulate the same sample")
    code = code_of(values["code"], path)
    gain = values["gain_1g_db"]
    if not math.isfinite(gain):
        raise post.PostError(f"{path}: gain_1g_db = {gain} is not a number")
    return [
        ("code_gain_db", figures.code_gain_db(code)),
        ("code_error_db", figures.code_error_db(code, gain)),
    ]


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    path = post.run_file("selftest.txt")
    post.emit(selftest_figures(parse_values(path), path))


def main(argv=None):
    return post.run_main("measure.selftest", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

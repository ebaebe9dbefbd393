"""Post script of the selftest bench: the code's gain, its error against the 1 GHz gain, and
the unquantised reading of the same run (design review R10).

    python3 -m measure.selftest

Reads $SIGNOFF_DIR/selftest.txt, which the decks write with ngspice's
`print code > selftest.txt` and `print ... >> selftest.txt`: one `name = value` a line.
Blank lines and ngspice's separator lines (dashes only) are passed over; any other line
that is not `name = number` fails the script, as does a name given twice with two values.
It needs

    code             the 4-bit code, an integer 0..15 (within 0.01)
    gain_1g_db       the same netlist's 1 GHz gain, dB (benches/selftest_ac.sp)
    vpk_dec          the detector's output vpk, V    } at the last decision: the fourth
    vrep_dec         the replica's output vrep, V    } rising edge of cmp_clk
    tap0 .. tap15    the ladder's taps t0 .. t15, V  } (benches/selftest_tran.sp)
    ref_mv, ref_ac_mv  lna_bias's reference node a, mV, read by the transient 1 ns after done
                     and by the .ac deck at its operating point: equal within REF_TOL_MV,
                     or the two processes did not simulate the same mismatch sample

and prints
    code_gain_db   = 6.5 + code                    (the middle of the code's 1 dB step)
    code_error_db  = |code_gain_db - gain_1g_db|   (measure.figures)
    gain_read_db   the gain where vpk - vrep meets the ladder, unquantised
    read_offset_db = gain_read_db - gain_1g_db     (signed)

The reading. Tap k stands for a gain of 6 + k dB: the code counts the taps that vpk is above,
so code c reads 6.5 + c, the middle of the step from tap c to tap c + 1. With vpk between tap
k and tap k + 1 (t_k <= vpk < t_k+1) the reading interpolates linearly in volts between them,

    gain_read_db = 6 + k + (vpk - t_k) / (t_k+1 - t_k)

which is the same as where vpk - vrep meets the ladder's drops t_k - vrep. Below t0 or above
t15 it extrapolates with the end segment (t0-t1, or t14-t15): the reading is then still
signed and continuous, where the code saturates at 0 or 15; outside the ladder it is only
as good as the end step's slope (the detector's law is not linear over a whole dB there).
The taps are the run's own, read at the same instant as vpk, so the reading carries the
ladder's corner and mismatch but not the tap multiplexer's or the comparator's offset. The
chain vrep < t0 < t1 < ... < t15 must rise strictly: a tap missing, not rising, or not a
finite number fails the script.
"""

from __future__ import annotations

import math
import re
import sys

from . import figures, post

CODE_TOL = 0.01
# the mismatch witness (lna_bias's node a): the tone and the test path's turn-on move it by
# about 0.06 mV by the transient's end (tt, ss_cold); another mismatch sample moves it by
# millivolts (MNR's threshold, sigma about 5 mV)
REF_TOL_MV = 0.2
CODE_MAX = 15
TAPS = 16
# tap k stands for a gain of 6 + k dB: the lower edge of code k's step (measure.figures)
TAP_STEP_DB = figures.CODE_STEP_DB
TAP0_GAIN_DB = figures.CODE_OFFSET_DB - TAP_STEP_DB / 2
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


def gain_read_db(vpk, vrep, taps, path="selftest.txt"):
    """The gain where vpk meets the ladder, interpolated between the taps that bracket it
    (extrapolated with the end segment below t0 or above t15); taps are t0..t15 in volts.
    PostError unless vrep < t0 < ... < t15 and every value is finite."""
    taps = [float(t) for t in taps]
    if len(taps) != TAPS:
        raise post.PostError(f"{path}: {len(taps)} taps, not {TAPS}")
    for name, v in [("vpk_dec", vpk), ("vrep_dec", vrep)] + [
            (f"tap{k}", t) for k, t in enumerate(taps)]:
        if not math.isfinite(v):
            raise post.PostError(f"{path}: {name} = {v} is not a number")
    if not taps[0] > vrep:
        raise post.PostError(f"{path}: tap0 = {taps[0]:.9g} V is not above vrep_dec = "
                             f"{vrep:.9g} V: the ladder carries no current")
    for k in range(TAPS - 1):
        if not taps[k + 1] > taps[k]:
            raise post.PostError(f"{path}: the taps do not rise: tap{k + 1} = "
                                 f"{taps[k + 1]:.9g} V is not above tap{k} = {taps[k]:.9g} V")
    # the segment [t_k, t_k+1] that holds vpk; the end segments carry the extrapolation
    k = 0
    while k < TAPS - 2 and vpk >= taps[k + 1]:
        k += 1
    return TAP0_GAIN_DB + TAP_STEP_DB * (k + (vpk - taps[k]) / (taps[k + 1] - taps[k]))


def selftest_figures(values, path="selftest.txt"):
    """[(code_gain_db, ...), (code_error_db, ...), (gain_read_db, ...), (read_offset_db,
    ...)] from the parsed values."""
    needed = ["code", "gain_1g_db", "vpk_dec", "vrep_dec"] + [f"tap{k}" for k in range(TAPS)]
    for name in needed:
        if name not in values:
            raise post.PostError(f"{path}: no '{name} = ...' line")
    # the bench's two ngspice processes (transient, .ac) must have drawn the same mismatch:
    # lna_bias's reference node a, settled in both, is the witness
    for name in ("ref_mv", "ref_ac_mv"):
        if name not in values:
            raise post.PostError(f"{path}: no '{name} = ...' line (the mismatch witness)")
    if abs(values["ref_mv"] - values["ref_ac_mv"]) > REF_TOL_MV:
        raise post.PostError(f"{path}: ref_mv = {values['ref_mv']:g} but ref_ac_mv = "
                             f"{values['ref_ac_mv']:g}: the transient and the .ac did not "
                             "simulate the same sample (or, in the selftest_wake bench, the "
                             "bias had not settled from power-down)")
    code = code_of(values["code"], path)
    gain = values["gain_1g_db"]
    if not math.isfinite(gain):
        raise post.PostError(f"{path}: gain_1g_db = {gain} is not a number")
    read = gain_read_db(values["vpk_dec"], values["vrep_dec"],
                        [values[f"tap{k}"] for k in range(TAPS)], path)
    return [
        ("code_gain_db", figures.code_gain_db(code)),
        ("code_error_db", figures.code_error_db(code, gain)),
        ("gain_read_db", read),
        ("read_offset_db", read - gain),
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

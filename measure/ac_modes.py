"""Post script of the ac_modes bench: how far the band rows move between test_en low (mission
mode) and high (the test path on), issue 13, section 2.

    python3 -m measure.ac_modes

Reads, in $SIGNOFF_DIR, the two runs of benches/ac_modes.sp: ac_low.raw and noise_low.raw
(test_en low), ac_high.raw and noise_high.raw (test_en high), each as measure.ac reads the ac
bench's ac.raw and noise.raw, and takes each run's figures from measure.ac (the source's noise
corrected to 290 K from the run's temperature $SIGNOFF_TEMP, as there). test_en.txt, which the
deck prints (`name = value` lines, read as measure.selftest reads its file), holds vdd_low,
test_en_low, vdd_high and test_en_high, the supply and test_en at each run's operating point:
test_en must be within TEN_TOL_V of 0 in the first run and of vdd in the second, or the runs
did not compare the modes.

Prints
    gain_shift_db   | gain_min_db(low) - gain_min_db(high) |
    nf_shift_db     | nf_max_db(low) - nf_max_db(high) |
    s11_shift_db    | s11_max_db(low) - s11_max_db(high) |
    band_shift_db   the largest of the three (row band_shift)
"""

from __future__ import annotations

import sys

from . import ac, post
from .selftest import parse_values

TEN_TOL_V = 1e-3
SHIFTS = (("gain_shift_db", "gain_min_db"), ("nf_shift_db", "nf_max_db"),
          ("s11_shift_db", "s11_max_db"))


def check_modes(values, path="test_en.txt"):
    """PostError unless test_en is 0 in the low run and vdd in the high one; values holds
    vdd_low, test_en_low, vdd_high, test_en_high."""
    for name in ("vdd_low", "test_en_low", "vdd_high", "test_en_high"):
        if name not in values:
            raise post.PostError(f"{path}: no '{name} = ...' line")
    if abs(values["test_en_low"]) > TEN_TOL_V:
        raise post.PostError(f"{path}: test_en = {values['test_en_low']:.6g} V in the first "
                             "run, not 0: it is not in mission mode")
    if abs(values["test_en_high"] - values["vdd_high"]) > TEN_TOL_V:
        raise post.PostError(f"{path}: test_en = {values['test_en_high']:.6g} V in the second "
                             f"run, not vdd = {values['vdd_high']:.6g} V: it does not have the "
                             "test path on")


def shift_figures(low, high):
    """[(gain_shift_db, ...), (nf_shift_db, ...), (s11_shift_db, ...), (band_shift_db, ...)]
    from measure.ac's figures of the two runs, each a {name: value}."""
    out = [(name, abs(low[fig] - high[fig])) for name, fig in SHIFTS]
    return out + [("band_shift_db", max(v for _, v in out))]


def _run_figures(tag, temp_c):
    ac_plot, noise_plot = ac.read_plots(post.run_file(f"ac_{tag}.raw"),
                                        post.run_file(f"noise_{tag}.raw"))
    return dict(ac.ac_figures(ac_plot, noise_plot, temp_c))


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    path = post.run_file("test_en.txt")
    check_modes(parse_values(path), path)
    temp_c = post.env_float("SIGNOFF_TEMP")
    post.emit(shift_figures(_run_figures("low", temp_c), _run_figures("high", temp_c)))


def main(argv=None):
    return post.run_main("measure.ac_modes", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

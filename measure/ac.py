"""Post script of the ac bench: gain, input match and noise figure over 0.4-2.4 GHz.

    python3 -m measure.ac [--source-at-t0] [--rs 50]

Reads $SIGNOFF_DIR/ac.raw (the .ac plot: frequency, v(src), v(rfin), v(out)) and
$SIGNOFF_DIR/noise.raw (the noise1 spectrum of `.noise v(out) vsrc ...`: frequency,
inoise_spectrum). The 50-ohm source resistor makes its noise at the run's temperature
$SIGNOFF_TEMP, which F corrects to T0 = 290 K (measure.noise); with --source-at-t0 the
deck holds it at 290 K by its dtemp and SIGNOFF_TEMP is not used.

Prints, over the band 0.4-2.4 GHz:
    gain_min_db, gain_1g_db, gain_2g4_db, gain_ripple_db   20 log10(|v(out)| / (|v(src)|/2))
    s11_max_db, s11_max_ghz                                 worst 20 log10|S11| and where
    nf_max_db, nf_max_ghz, nf_1g_db                         NF = 10 log10 F
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from . import figures, noise, post
from .raw import RawError, find_plot, read_raw
from .sparams import db20

F_LO, F_1G, F_HI = 0.4e9, 1.0e9, 2.4e9
AC_VECTORS = ("frequency", "v(src)", "v(rfin)", "v(out)")
NOISE_VECTORS = ("frequency", "inoise_spectrum")


def ac_figures(ac_plot, noise_plot, temp_c, rs=50.0, source_at_t0=False):
    """The ac bench's figures, as a list of (name, value), from its two plots."""
    f = np.real(ac_plot["frequency"])
    inb = post.band(f, F_LO, F_HI, "ac.raw")
    gain = figures.voltage_gain_db(ac_plot["v(out)"], ac_plot["v(src)"])
    s11 = db20(figures.s11_from_source(ac_plot["v(rfin)"], ac_plot["v(src)"]))
    i1g = post.index_at(f, F_1G, "ac.raw")
    i2g4 = post.index_at(f, F_HI, "ac.raw")
    fb, gb, sb = f[inb], gain[inb], s11[inb]
    iw = int(np.argmax(sb))

    fn = np.real(noise_plot["frequency"])
    nb = post.band(fn, F_LO, F_HI, "noise.raw")
    nf = noise.nf_db(np.real(noise_plot["inoise_spectrum"]), rs=rs, temp_c=temp_c,
                     source_at_t0=source_at_t0)
    n1g = post.index_at(fn, F_1G, "noise.raw")
    fnb, nfb = fn[nb], nf[nb]
    inw = int(np.argmax(nfb))
    return [
        ("gain_min_db", np.min(gb)),
        ("gain_1g_db", gain[i1g]),
        ("gain_2g4_db", gain[i2g4]),
        ("gain_ripple_db", figures.ripple_db(gb)),
        ("s11_max_db", sb[iw]),
        ("s11_max_ghz", fb[iw] / 1e9),
        ("nf_max_db", nfb[inw]),
        ("nf_max_ghz", fnb[inw] / 1e9),
        ("nf_1g_db", nf[n1g]),
    ]


def read_plots(ac_path, noise_path):
    """(ac plot, noise plot) of the ac bench's two raw files (RawError when either lacks its
    vectors, or the .ac plot is real)."""
    ac_plot = find_plot(ac_path, read_raw(ac_path), AC_VECTORS)
    if not ac_plot.complex:
        raise RawError(ac_path, f"plot '{ac_plot.name}' is real, not an .ac run")
    noise_plot = find_plot(noise_path, read_raw(noise_path), NOISE_VECTORS)
    return ac_plot, noise_plot


def _body(argv):
    ap = argparse.ArgumentParser(prog="python3 -m measure.ac", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--source-at-t0", action="store_true",
                    help="the deck holds the source resistor at 290 K (dtemp)")
    ap.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = ap.parse_args(argv)
    temp_c = None if args.source_at_t0 else post.env_float("SIGNOFF_TEMP")
    ac_plot, noise_plot = read_plots(post.run_file("ac.raw"), post.run_file("noise.raw"))
    post.emit(ac_figures(ac_plot, noise_plot, temp_c, rs=args.rs,
                         source_at_t0=args.source_at_t0))


def main(argv=None):
    return post.run_main("measure.ac", _body, argv)


if __name__ == "__main__":
    sys.exit(main())

"""Post script of the modes bench: the IP's supply current in its three modes, the test path's
own current, and the time the 1 GHz gain takes to come back when en rises (issue 13, sections
1 and 2).

    python3 -m measure.modes

Reads $SIGNOFF_DIR/modes.raw, the transient of benches/modes.sp, with the vectors of VECTORS:
v(vdd), v(en), v(test_en), v(src), v(out), v(ibias), i(vdd) (the supply source's current,
negative while it delivers) and i(v.xdut.vtp) (the 0 V source from vdd into the test path's
supply inside libnac, positive into the test path).

The edges. test_en must start high and fall once; en must start high, fall once and rise once
after it; each edge's time is where the waveform crosses half of v(vdd). Every window below is
set from those times:

    test      TEST_CYCLES tone cycles that end GUARD before test_en falls
    mission   MISSION_CYCLES cycles that end GUARD before en falls (after test_en fell)
    off       OFF_CYCLES cycles that end OFF_AFTER (5 us) after en falls (before en rises)
    awake     every whole cycle from en's rise to the run's end; the last FINAL_CYCLES of them
              are the final window

Currents are means over their windows (the trapezoid of the simulator's points, a whole
number of tone cycles, so the tone's own ripple averages out):

    idd_test_ma, idd_mission_ma, idd_off_ua   -i(vdd) in test, mission and off (every current
                                              from the supply, the bench's reference included)
    test_on_ua, test_off_ua, test_pd_ua       i(v.xdut.vtp) in test, mission and off

The gain of one tone cycle: v(out) and v(src) are resampled uniformly (SAMPLES_PER_CYCLE
points a cycle, linear between the simulator's points), and each cycle is fitted by least
squares with an offset, a slope and the tone's cosine and sine: the tone's amplitude is the
length of the last two. For a steady tone this is the cycle's Fourier projection; the offset
and slope keep out's own settling (its DC moving while the IP wakes) out of the tone's
amplitude: a slope s adds a phasor of s T / pi to a plain projection. As measure.ac (and
measure.figures) define gain, over the source's available voltage:

    gain_db(cycle) = 20 log10( |out| / (|src| / 2) )

    mission_gain_db, test_gain_db   the mean of gain_db over the mission and test windows
    final_gain_db                   the mean over the final window
    gain_step_db                    final_gain_db - mission_gain_db (at most FINAL_MATCH_DB)
    wake_us                         from en's rise to the end of the last cycle whose gain is
                                    more than BAND_DB (0.5 dB) from final_gain_db; 0 when none is

A figure that can't be told fails the script with no figure printed: a vector missing, edges
that are not the bench's, a window outside the run or across an edge, a step over MAX_STEP in a
window that is read, the reference at ibias in its compliance knee (less than
IBIAS_HEADROOM_V below vdd in the test or mission window), a gain still moving over the final
window (its two halves' means more than FINAL_DRIFT_DB apart) or a final value more than
FINAL_MATCH_DB from the mission gain (the IP, in the same mode with the same tone, still
waking: both say the run is too short for a final value), or a gain that leaves the band
inside the final window (it never settles). When
only the wake fails, the message names the figures told before it; none of them is printed.
"""

from __future__ import annotations

import math
import sys

import numpy as np

from . import post
from .raw import find_plot, read_raw

F_TONE = 1e9
T_TONE = 1 / F_TONE
SAMPLES_PER_CYCLE = 50
TEST_CYCLES = 100
MISSION_CYCLES = 300
OFF_CYCLES = 200       # idd_off: 200 cycles, so that the tone's displacement current averages out
FINAL_CYCLES = 500
GUARD = 10e-9           # a window ends this long before the edge that closes it
OFF_AFTER = 5e-6        # idd_off: the supply current 5 us after en falls
BAND_DB = 0.5           # wake: the gain within 0.5 dB of its final value
FINAL_DRIFT_DB = 0.05   # the final window's two halves may differ by a tenth of the band
FINAL_MATCH_DB = 0.1    # the final gain is the mission gain again, within a fifth of the band
MAX_STEP = 55e-12       # the simulator's step in a window that is read
IBIAS_HEADROOM_V = 50e-3  # benches/ref_en.inc gives its full 100 uA above this headroom

VDD, EN, TEST_EN, SRC, OUT, IBIAS = "v(vdd)", "v(en)", "v(test_en)", "v(src)", "v(out)", "v(ibias)"
I_VDD, I_TEST = "i(vdd)", "i(v.xdut.vtp)"
VECTORS = ("time", VDD, EN, TEST_EN, SRC, OUT, IBIAS, I_VDD, I_TEST)


def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated: (rising, falling) lists."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) > level
    rising, falling = [], []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = float(v[i]), float(v[i + 1])
        tc = t[i] + (level - v0) / (v1 - v0) * (t[i + 1] - t[i])
        (rising if above[i + 1] else falling).append(float(tc))
    return rising, falling


def edges(t, v_en, v_ten, level):
    """(t_test_en_falls, t_en_falls, t_en_rises) from the control waveforms; PostError when
    they are not the bench's: test_en high then falling once, en high, falling, rising."""
    if not (v_ten[0] > level and v_en[0] > level):
        raise post.PostError("en and test_en must both start high (test mode at t = 0): "
                             f"v(en) = {v_en[0]:.4g} V, v(test_en) = {v_ten[0]:.4g} V at t = 0")
    r_ten, f_ten = crossings(t, v_ten, level)
    if r_ten or len(f_ten) != 1:
        raise post.PostError(f"test_en must fall once and not rise: {len(f_ten)} falling, "
                             f"{len(r_ten)} rising edges")
    r_en, f_en = crossings(t, v_en, level)
    if len(f_en) != 1 or len(r_en) != 1 or not r_en[0] > f_en[0]:
        raise post.PostError(f"en must fall once and then rise once: falling at "
                             f"{[f'{x * 1e9:.6g} ns' for x in f_en]}, rising at "
                             f"{[f'{x * 1e9:.6g} ns' for x in r_en]}")
    if not f_ten[0] < f_en[0]:
        raise post.PostError(f"test_en must fall ({f_ten[0] * 1e9:.6g} ns) before en falls "
                             f"({f_en[0] * 1e9:.6g} ns)")
    return f_ten[0], f_en[0], r_en[0]


def window_mean(t, y, a, b):
    """Mean of the piecewise-linear y(t) over [a, b] (the trapezoid of its points, with y
    interpolated at a and b)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise post.PostError(f"window {a * 1e9:.6g}-{b * 1e9:.6g} ns is not inside the run "
                             f"({t[0] * 1e9:.6g}-{t[-1] * 1e9:.6g} ns)")
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    yw = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yw[1:] + yw[:-1]) / 2 * np.diff(tw)) / (b - a))


def max_step(t, a, b):
    """The simulator's largest step among the intervals that overlap [a, b]."""
    t = np.asarray(t, dtype=float)
    i0 = max(int(np.searchsorted(t, a, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, b, side="left")), len(t) - 1)
    if i1 <= i0:
        return float("inf")
    return float(np.max(np.diff(t[i0:i1 + 1])))


def _fit_matrix(n=SAMPLES_PER_CYCLE):
    """Least-squares solver (4 x n) for offset, slope, cosine and sine over one cycle sampled
    at n uniform points (the cycle's end excluded)."""
    phase = 2 * np.pi * np.arange(n) / n
    slope = np.arange(n) / n - 0.5
    basis = np.column_stack([np.ones(n), slope, np.cos(phase), np.sin(phase)])
    return np.linalg.pinv(basis)


def cycle_amplitudes(t, y, t0, ncycles, period=T_TONE, n=SAMPLES_PER_CYCLE):
    """The tone's amplitude in each of ncycles whole cycles from t0 (see the module's text)."""
    if ncycles < 1:
        raise post.PostError(f"no whole tone cycle from {t0 * 1e9:.6g} ns")
    t = np.asarray(t, dtype=float)
    end = t0 + ncycles * period
    if not (t[0] <= t0 and end <= t[-1] * (1 + 1e-12)):
        raise post.PostError(f"cycles {t0 * 1e9:.6g}-{end * 1e9:.6g} ns are not inside the run "
                             f"({t[0] * 1e9:.6g}-{t[-1] * 1e9:.6g} ns)")
    ts = t0 + period * (np.arange(ncycles * n) / n)
    ys = np.interp(ts, t, np.asarray(y, dtype=float)).reshape(ncycles, n)
    coef = ys @ _fit_matrix(n).T
    return np.hypot(coef[:, 2], coef[:, 3])


def cycle_gains_db(t, v_out, v_src, t0, ncycles):
    """20 log10(|out| / (|src| / 2)) for each whole tone cycle from t0."""
    a_out = cycle_amplitudes(t, v_out, t0, ncycles)
    a_src = cycle_amplitudes(t, v_src, t0, ncycles)
    if np.any(a_src <= 0) or np.any(a_out <= 0):
        raise post.PostError(f"no tone at src or out in the cycles from {t0 * 1e9:.6g} ns")
    return 20 * np.log10(a_out / (a_src / 2))


def settling(gains_db, final_cycles=FINAL_CYCLES, band_db=BAND_DB, drift_db=FINAL_DRIFT_DB):
    """(final value, number of cycles until the gain last leaves the band) from the gains of
    the whole cycles after en's rise. PostError when the run is too short for a final value or
    the gain leaves the band inside the final window."""
    g = np.asarray(gains_db, dtype=float)
    if len(g) < final_cycles + 1:
        raise post.PostError(f"{len(g)} tone cycles after en rises: the run is too short for "
                             f"a final window of {final_cycles} cycles and a wake before it")
    tail = g[-final_cycles:]
    final = float(np.mean(tail))
    half = final_cycles // 2
    drift = float(np.mean(tail[half:]) - np.mean(tail[:half]))
    if abs(drift) > drift_db:
        raise post.PostError(f"the gain still moves over the final {final_cycles} cycles (its "
                             f"halves differ by {drift:+.4g} dB, more than {drift_db} dB): the "
                             "run is too short for a final value")
    out = np.nonzero(np.abs(g - final) > band_db)[0]
    if len(out) == 0:
        return final, 0
    last = int(out[-1])
    if last >= len(g) - final_cycles:
        raise post.PostError(f"the gain leaves {band_db} dB of its final value "
                             f"({final:.4g} dB) in cycle {last} of {len(g)}, inside the final "
                             "window: it does not settle within the run")
    return final, last + 1


def modes_figures(plot):
    """The modes bench's figures, as a list of (name, value), from its transient plot."""
    t = np.real(np.asarray(plot["time"], dtype=float))
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise post.PostError("the time vector does not rise point by point")
    vdd = float(np.median(plot[VDD]))
    if not vdd > 0:
        raise post.PostError(f"v(vdd) = {vdd:.4g} V")
    t_tf, t_ef, t_er = edges(t, plot[EN], plot[TEST_EN], vdd / 2)

    windows = {
        "test": (t_tf - GUARD - TEST_CYCLES * T_TONE, t_tf - GUARD),
        "mission": (t_ef - GUARD - MISSION_CYCLES * T_TONE, t_ef - GUARD),
        "off": (t_ef + OFF_AFTER - OFF_CYCLES * T_TONE, t_ef + OFF_AFTER),
    }
    n_awake = int(math.floor((t[-1] - t_er) / T_TONE * (1 + 1e-9)))
    windows["awake"] = (t_er, t_er + n_awake * T_TONE)
    if windows["test"][0] < t[0]:
        raise post.PostError(f"the test window starts at {windows['test'][0] * 1e9:.6g} ns, "
                             "before the run: test_en falls too early")
    if windows["mission"][0] < t_tf:
        raise post.PostError(f"the mission window starts at {windows['mission'][0] * 1e9:.6g} "
                             f"ns, before test_en falls ({t_tf * 1e9:.6g} ns)")
    if windows["off"][1] > t_er:
        raise post.PostError(f"en rises ({t_er * 1e9:.6g} ns) before the off reading, "
                             f"{OFF_AFTER * 1e6:g} us after it falls")
    for name, (a, b) in windows.items():
        step = max_step(t, a, b)
        if step > MAX_STEP:
            raise post.PostError(f"the step reaches {step * 1e12:.4g} ps in the {name} window "
                                 f"({a * 1e9:.6g}-{b * 1e9:.6g} ns), over {MAX_STEP * 1e12:g} "
                                 "ps: the tone is not resolved there")

    headroom = plot[VDD] - plot[IBIAS]
    for name in ("test", "mission"):
        a, b = windows[name]
        sel = (t >= a) & (t <= b)
        least = float(np.min(headroom[sel]))
        if least < IBIAS_HEADROOM_V:
            raise post.PostError(f"ibias comes within {least * 1e3:.4g} mV of vdd in the {name} "
                                 f"window: the reference is in its compliance knee, below "
                                 "100 uA")

    idd = -np.asarray(plot[I_VDD], dtype=float)
    itp = np.asarray(plot[I_TEST], dtype=float)

    def mean(y, name):
        return window_mean(t, y, *windows[name])

    def gains(name):
        a, b = windows[name]
        return cycle_gains_db(t, plot[OUT], plot[SRC], a, int(round((b - a) / T_TONE)))

    mission_gain = float(np.mean(gains("mission")))
    figures = [
        ("idd_test_ma", mean(idd, "test") * 1e3),
        ("idd_mission_ma", mean(idd, "mission") * 1e3),
        ("idd_off_ua", mean(idd, "off") * 1e6),
        ("test_on_ua", mean(itp, "test") * 1e6),
        ("test_off_ua", mean(itp, "mission") * 1e6),
        ("test_pd_ua", mean(itp, "off") * 1e6),
        ("mission_gain_db", mission_gain),
        ("test_gain_db", float(np.mean(gains("test")))),
    ]
    awake = cycle_gains_db(t, plot[OUT], plot[SRC], t_er, n_awake)
    try:
        final, k_wake = settling(awake)
        if abs(final - mission_gain) > FINAL_MATCH_DB:
            raise post.PostError(f"the final gain {final:.4g} dB is {final - mission_gain:+.4g} "
                                 f"dB from the mission gain {mission_gain:.4g} dB (more than "
                                 f"{FINAL_MATCH_DB} dB): the IP is still waking at the run's "
                                 "end, the run is too short for a final value")
    except post.PostError as exc:
        # no figure is printed; the message carries the ones that were told, for the review
        told = ", ".join(f"{n} = {v:.6g}" for n, v in figures)
        last = ", ".join(f"{x:.4g}" for x in awake[-FINAL_CYCLES::FINAL_CYCLES // 5])
        raise post.PostError(f"{exc} (the final window's gain every {FINAL_CYCLES // 5} "
                             f"cycles: {last} dB; told before the wake: {told})") from None
    return figures + [
        ("wake_us", k_wake * T_TONE * 1e6),
        ("final_gain_db", final),
        ("gain_step_db", final - mission_gain),
    ]


def _body(argv):
    if argv:
        raise post.PostError(f"takes no arguments, got {' '.join(argv)}")
    path = post.run_file("modes.raw")
    plot = find_plot(path, read_raw(path), VECTORS)
    if plot.complex:
        raise post.PostError(f"{path}: plot '{plot.name}' is complex, not a transient")
    post.emit(modes_figures(plot))


def main(argv=None):
    return post.run_main("measure.modes", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

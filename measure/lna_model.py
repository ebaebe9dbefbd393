"""The amplifier's model (model/libnac_lna.va): its equations, the fit of its parameters to
the transistors at one corner, and the figures of the model bench.

    python3 -m measure.lna_model fit DIR       fit from DIR's transistor runs; writes
                                               DIR/libnac_lna.mod and DIR/fit.txt
    python3 -m measure.lna_model figures DIR   the model's runs against the transistors'
    python3 -m measure.lna_model levels DIR    the model runs' tone amplitudes, for the bench
    python3 -m measure.lna_model two-tone DIR  the transistors' own two-tone (iip3_tran)
    python3 -m measure.lna_model sweep DIR     the long sweep on the model (make iip3-sweep)

Linear part, the Verilog-A's equations at one frequency (nodes rfin x y ys out; s = j w):
    x    s Cin (Vx - Vrfin) + (s Cx + 1/Rbx) Vx + (Yf + s Cm)(Vx - Vy) = 0,
         Yf = 1 / (Rf + 1/(s Cf))
    y    (Yf + s Cm)(Vy - Vx) + (1/ZL + s Cy) Vy + s Csf (Vy - Vys) + gm1 Vx/(1 + s tau1) = 0,
         ZL = RL + Rpk + s Lpk
    ys   s Csf (Vys - Vy) + Vys/Rsb + s Cgs3 (Vys - Vo) = 0
    out  (gm3 + Go + s Cout + s CL) Vo - gm3 Vys + s Cgs3 (Vo - Vys) + gm2 Vx/(1 + s tau2) = 0
The fit (scipy least_squares on the logarithms of the parameters) matches rfin's admittance,
V(y)/V(x), V(out)/V(x) and out's impedance over 50 MHz-6 GHz, and the gain from the source
over 0.3-3 GHz at three times the weight.

Third order. A compression run at frequency f gives the complex fundamental ratio
G(A) = V(out)/V(src) at source amplitudes A (peak open-circuit volts); over the
small-signal cubic region
    G(A) = a1 + (3/4) a3 A^2 + (5/8) a5 A^4
so that a single tone's fundamental is a1 A + (3/4) a3 A^3: a1 and a3 complex, a3's phase
against a1's kept (design review R6; the second review's case 2). The cubic intercept is
    IIP3 = 10 log10( (4/3) |a1/a3| / (8 * 50 ohm) / 1 mW )   [dBm, available, per tone]
In the model, V(x)^3 passes a ladder of lags z = 1/(1 + s tau3) and enters out's current as
G3(s) V(x)^3 with G3 = k0 + k1 z + ... + k5 z^5; for the model's a3 to equal the
transistors' at 0.4, 1.5 and 2.4 GHz,
    G3(f) = a3(f) / ( Zinj(f) |Tx(f)|^2 Tx(f) )
(Tx = V(x)/V(src), Zinj = V(out) per ampere into out), six real equations for k0..k5.

Saturation. The paths' current i into out passes i / (1 + (i/imax)^4)^(1/4), whose Taylor
series has no cubic term, and the cube is taken of xc tanh(V(x)/xc), which leaves a3 as it
is; by the describing function at 1.5 GHz, imax puts the model's gain 1 dB down at the
transistors' 1 dB compression point and xc puts it on the transistors' compression at the
top of their run (-3 dBm), so that the fundamental neither turns back nor expands over the
sweep (design review R6).

Power: a tone of peak open-circuit amplitude A from the 50-ohm port has the available power
A^2 / (8 * 50 ohm).
"""

from __future__ import annotations

import glob
import math
import os
import re
import sys

import numpy as np

from . import figures
from .raw import find_plot, read_raw

RS = 50.0
CL = 300e-15
F_A3 = (0.4e9, 1.5e9, 2.4e9)    # a3 is fitted at these (design review R6)
F_IIP3 = 1.5e9                              # the row's tones: 1.5 GHz and 1.505 GHz
F_GAIN = 1.0e9                              # the model_gain row's frequency
TONE_SPACING = 5e6
T_SETTLE = 30e-9                            # compression runs: ramp 10 ns, settled by 30 ns
T_WINDOW = 20e-9                            # ... then 20 ns of whole periods
T_WINDOW_TWO = 200e-9                       # two tones: the common period of 5 MHz
CUBIC_REGION_MAX = 0.1                      # source amplitude, V (-16 dBm): top of the fit
CUBIC_REGION_DROP_DB = 0.25                 # ... and the gain within 0.25 dB of a1
TAU3 = 1 / (2 * math.pi * 1.5e9)            # the ladder's lag: z spreads over the band

# The coil is outside the drawn core and exact (spice/lna.spice); the two bias resistors
# are res_high_po of 60 squares (the cells' netlists) and act below the band only.
LPK = 22e-9
FIXED = {"lpk": LPK, "rpk": 2 * math.pi * 2.4e9 * LPK / 8, "rbx": 20e3, "rsb": 20e3}
# Fitted linear parameters and their starting values (the design's hand figures).
LINEAR = {"cin": 28e-12, "cx": 0.5e-12, "rf": 305.0, "cf": 14.4e-12, "cm": 0.05e-12,
          "gm1": 0.035, "tau1": 10e-12, "rl": 150.0, "cy": 0.2e-12, "csf": 2e-12,
          "gm3": 0.02, "cgs3": 0.05e-12, "gm2": 0.06, "tau2": 10e-12, "go": 2e-3,
          "cout": 0.3e-12}


class ModelError(RuntimeError):
    """A fit or a figure that can't be made from the runs given."""


def dbm(amp):
    """Available power of a 50-ohm port of peak open-circuit amplitude amp (V), dBm."""
    return 10 * math.log10(amp * amp / (8 * RS) / 1e-3)


def amp_of_dbm(p_dbm):
    """Peak open-circuit amplitude (V) of a 50-ohm port of available power p_dbm."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (p_dbm / 10))


# ---- linear part ---------------------------------------------------------------------

def node_voltages(p, freqs, drive="src"):
    """Node voltages [rfin, x, y, ys, out] of the model's linear part at each frequency.
    drive "src": a 1 V source behind 50 ohm at rfin; "out": 1 A into out, rfin on 50 ohm."""
    q = dict(FIXED, **p)
    out = []
    for f in np.atleast_1d(freqs):
        s = 2j * math.pi * f
        y = np.zeros((5, 5), complex)

        def adm(a, b, v):
            y[a, a] += v
            if b is not None:
                y[b, b] += v
                y[a, b] -= v
                y[b, a] -= v
        r, x, n_y, ys, o = range(5)
        adm(r, None, 1 / RS)
        adm(r, x, s * q["cin"])
        adm(x, None, s * q["cx"] + 1 / q["rbx"])
        adm(x, n_y, 1 / (q["rf"] + 1 / (s * q["cf"])) + s * q["cm"])
        adm(n_y, None, 1 / (q["rl"] + q["rpk"] + s * q["lpk"]) + s * q["cy"])
        adm(n_y, ys, s * q["csf"])
        adm(ys, None, 1 / q["rsb"])
        adm(ys, o, s * q["cgs3"])
        adm(o, None, q["go"] + s * (q["cout"] + CL))
        y[n_y, x] += q["gm1"] / (1 + s * q["tau1"])
        y[o, o] += q["gm3"]
        y[o, ys] -= q["gm3"]
        y[o, x] += q["gm2"] / (1 + s * q["tau2"])
        b = np.zeros(5, complex)
        if drive == "src":
            b[r] = 1 / RS
        elif drive == "out":
            b[o] = 1.0
        else:
            raise ValueError(drive)
        out.append(np.linalg.solve(y, b))
    return np.array(out)


def read_small_signal(run_dir):
    """The transistors' small-signal runs (benches/model_lna_ac.sp): frequency and the
    quantities that the fit matches."""
    pa = os.path.join(run_dir, "lna_ac.raw")
    pb = os.path.join(run_dir, "lna_out.raw")
    a = find_plot(pa, read_raw(pa), ("frequency", "v(src)", "v(rfin)", "v(out)",
                                     "v(xdut.x)", "v(xdut.xstages.y)"))
    b = find_plot(pb, read_raw(pb), ("frequency", "v(out)"))
    f = np.real(a["frequency"])
    if not np.allclose(f, np.real(b["frequency"])):
        raise ModelError("lna_ac.raw and lna_out.raw have different sweeps")
    src, rfin, out = a["v(src)"], a["v(rfin)"], a["v(out)"]
    x, y = a["v(xdut.x)"], a["v(xdut.xstages.y)"]
    return {"f": f, "yin": (src - rfin) / RS / rfin, "hy": y / x, "ho": out / x,
            "zo": b["v(out)"], "gain": out / src}


def _model_small_signal(p, f):
    v = node_voltages(p, f, "src")
    w = node_voltages(p, f, "out")
    return {"yin": (1 - v[:, 0]) / RS / v[:, 0], "hy": v[:, 2] / v[:, 1],
            "ho": v[:, 4] / v[:, 1], "zo": w[:, 4], "gain": v[:, 4]}


def fit_linear(meas):
    """Least-squares fit of LINEAR to the transistors' small-signal quantities."""
    from scipy.optimize import least_squares
    f = meas["f"]
    band = (f >= 50e6) & (f <= 6e9)
    core = (f >= 0.3e9) & (f <= 3e9)
    names = list(LINEAR)

    def resid(lp):
        p = dict(zip(names, np.exp(lp)))
        m = _model_small_signal(p, f[band])
        parts = [np.log(m[k] / meas[k][band]) for k in ("yin", "hy", "ho", "zo")]
        g = _model_small_signal(p, f[core])["gain"]
        parts.append(3 * np.log(g / meas["gain"][core]))
        r = np.concatenate(parts)
        return np.concatenate([r.real, r.imag])

    sol = least_squares(resid, np.log([LINEAR[k] for k in names]), max_nfev=4000)
    if not sol.success:
        raise ModelError(f"linear fit did not converge: {sol.message}")
    return dict(zip(names, np.exp(sol.x))), float(np.sqrt(np.mean(sol.fun ** 2)))


# ---- compression ---------------------------------------------------------------------

def fundamental_ratio(path, freq, t0=T_SETTLE, window=T_WINDOW, node="v(out)"):
    """Complex fundamental of node over that of v(src), over whole periods from t0, on the
    uniform grid of a linearized transient."""
    p = find_plot(path, read_raw(path), ("time", "v(src)", node))
    t = np.real(p["time"])
    dt = np.diff(t)
    if len(t) < 10 or np.ptp(dt) > 1e-6 * dt[0]:
        raise ModelError(f"{path}: not a uniform time grid (linearize)")
    n = int(round(round(window * freq) / freq / dt[0]))
    i0 = int(round(t0 / dt[0]))
    if i0 + n > len(t):
        raise ModelError(f"{path}: the run ends before its window")
    sl = slice(i0, i0 + n)
    e = np.exp(-2j * math.pi * freq * t[sl])
    return np.sum(np.real(p[node])[sl] * e) / np.sum(np.real(p["v(src)"])[sl] * e)


def read_compression(run_dir, freq):
    """{amplitude: complex ratio} of the compression runs comp_<freq>_<amp>.raw."""
    tag = f"comp_{freq:g}_"
    runs = {}
    for path in glob.glob(os.path.join(run_dir, tag + "*.raw")):
        amp = float(os.path.basename(path)[len(tag):-4])
        runs[amp] = fundamental_ratio(path, freq)
    if len(runs) < 5:
        raise ModelError(f"{run_dir}: {len(runs)} compression runs at {freq:g} Hz, need 5")
    a = np.array(sorted(runs))
    return a, np.array([runs[k] for k in a])


def fit_cubic(amps, ratios, amax=CUBIC_REGION_MAX, max_drop_db=CUBIC_REGION_DROP_DB):
    """a1, a3, a5 (complex) over the small-signal cubic region, and the region's span (dBm).
    The region is the runs up to amax whose gain is within max_drop_db of the fitted a1
    (refitted until it holds): where the fifth-order term that the fit carries is still a
    correction and the seventh is not felt."""
    m = amps <= amax * (1 + 1e-9)
    for _ in range(10):
        if m.sum() < 5:
            raise ModelError(f"fewer than 5 runs in the small-signal cubic region "
                             f"(gain within {max_drop_db} dB of a1)")
        a = amps[m]
        mat = np.vstack([np.ones_like(a), a ** 2, a ** 4]).T.astype(complex)
        c, *_ = np.linalg.lstsq(mat, ratios[m], rcond=None)
        drop = np.abs(20 * np.log10(np.abs(ratios) / abs(c[0])))
        keep = (amps <= amax * (1 + 1e-9)) & (drop <= max_drop_db)
        if np.array_equal(keep, m):
            break
        m = keep
    else:
        raise ModelError("the cubic region does not settle")
    resid = np.max(np.abs(mat @ c - ratios[m])) / abs(c[0])
    return {"a1": c[0], "a3": c[1] * 4 / 3, "a5": c[2] * 8 / 5,
            "span": (dbm(a.min()), dbm(a.max())), "resid": float(resid), "n": int(m.sum())}


def iip3_of(a1, a3):
    """The cubic intercept, dBm available per tone: (4/3)|a1/a3| as A^2."""
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def p1db_of(amps, ratios, a1):
    """Input power (dBm) where |G| is 1 dB below |a1|, interpolated in dB between runs."""
    drop = 20 * np.log10(np.abs(ratios) / abs(a1))
    p = np.array([dbm(a) for a in amps])
    for i in range(1, len(p)):
        if drop[i] <= -1 < drop[i - 1]:
            return float(p[i - 1] + (p[i] - p[i - 1]) * (-1 - drop[i - 1])
                         / (drop[i] - drop[i - 1]))
    raise ModelError(f"the compression runs do not reach 1 dB (least {drop.min():.2f} dB)")


# ---- third-order weights and the limiter ---------------------------------------------

def _lin_phasors(p, f):
    """Tx = V(x)/V(src), Isc (the paths' current into out per source volt), Zinj, a1."""
    v = node_voltages(p, f, "src")[0]
    w = node_voltages(p, f, "out")[0]
    s = 2j * math.pi * f
    isc = p["gm3"] * v[3] - p["gm2"] * v[1] / (1 + s * p["tau2"])
    return v[1], isc, w[4], v[4]


def ladder(f, n=6, tau3=TAU3):
    z = 1 / (1 + 2j * math.pi * f * tau3)
    return np.array([z ** k for k in range(n)])


def cubic_weights(p, a3_by_f, tau3=TAU3):
    """k0..k5 (A/V^3) so that the model's a3 equals the transistors' at each frequency."""
    rows, rhs = [], []
    for f, a3 in a3_by_f.items():
        tx, _, zinj, _ = _lin_phasors(p, f)
        g3 = a3 / (zinj * abs(tx) ** 2 * tx)
        basis = ladder(f, tau3=tau3)
        rows += [basis.real, basis.imag]
        rhs += [g3.real, g3.imag]
    k, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return k


def model_fundamental(p, k, imax, f, amp, xc=1e3, npts=512):
    """The model's fundamental V(out)/V(src) at source amplitude amp, by the describing
    function of the bounded cube and of the limiter (each taken at its fundamental)."""
    tx, isc, zinj, a1 = _lin_phasors(p, f)
    g3 = np.dot(k, ladder(f, len(k)))
    th = 2 * math.pi * np.arange(npts) / npts
    xb = xc * np.tanh(np.real(tx * amp * np.exp(1j * th)) / xc)
    cube1 = 2 * np.mean(xb ** 3 * np.exp(-1j * th))
    i_in = isc * amp + g3 * cube1
    u = np.real(i_in * np.exp(1j * th))
    r = u / imax
    lim = u / (1 + r ** 4) ** 0.25
    lim1 = 2 * np.mean(lim * np.exp(-1j * th))
    return (a1 * amp + zinj * (lim1 - isc * amp)) / amp


def fit_imax(p, k, f, p1db_dbm, xc=1e3):
    """imax that puts the model's 1 dB point (describing function) at p1db_dbm, and whether
    one does: where the cubic term alone compresses the model 1 dB before the transistors'
    point, no limiter can, and the limiter is left wide open (1 A; the model's own 1 dB
    point, printed beside the transistors', then shows by how much)."""
    from scipy.optimize import brentq
    amp = amp_of_dbm(p1db_dbm)
    a1 = _lin_phasors(p, f)[3]

    def drop(log_imax):
        g = model_fundamental(p, k, math.exp(log_imax), f, amp, xc)
        return 20 * math.log10(abs(g) / abs(a1)) + 1.0
    lo, hi = math.log(1e-5), math.log(1.0)
    if drop(hi) < 0:
        return 1.0, False
    if drop(lo) > 0:
        raise ModelError("no limiter current compresses 1 dB at the 1 dB point")
    return math.exp(brentq(drop, lo, hi, xtol=1e-6)), True


def fit_saturation(p, k, f, a3, p1db_dbm, amp_top, drop_top_db):
    """xc and imax: the limiter through the 1 dB point, the cube's bound through the
    transistors' compression drop_top_db at their top amplitude amp_top. xc is sought
    between a tenth of and the amplitude of V(x) where a bare cube would turn the
    fundamental back, (4/9)|a1/a3| as A^2; where no xc in that range meets the top
    point, the one nearest it is kept. Returns xc, imax, whether the limiter fits."""
    from scipy.optimize import minimize_scalar
    tx, _, _, a1 = _lin_phasors(p, f)
    x_turn = abs(tx) * math.sqrt(4 / 9 * abs(a1 / a3))

    def miss(log_xc):
        xc = math.exp(log_xc)
        imax, _ = fit_imax(p, k, f, p1db_dbm, xc)
        g = model_fundamental(p, k, imax, f, amp_top, xc)
        return (20 * math.log10(abs(g) / abs(a1)) - drop_top_db) ** 2
    r = minimize_scalar(miss, bounds=(math.log(0.1 * x_turn), math.log(x_turn)),
                        method="bounded", options={"xatol": 1e-4})
    xc = math.exp(r.x)
    imax, fits = fit_imax(p, k, f, p1db_dbm, xc)
    return xc, imax, fits


# ---- files ---------------------------------------------------------------------------

def read_op(run_dir):
    vals = _read_values(os.path.join(run_dir, "lna_op.txt"))
    for key in ("vout_dc", "idd_a", "vbias"):
        if key not in vals:
            raise ModelError(f"lna_op.txt has no {key}")
    return vals


_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def _read_values(path):
    vals = {}
    with open(path, encoding="ascii", errors="replace") as fh:
        for line in fh:
            if not line.strip() or set(line.strip()) == {"-"}:
                continue
            m = _LINE.match(line)
            if not m:
                raise ModelError(f"{path}: unparsed line {line.strip()!r}")
            vals[m.group(1)] = float(m.group(2))
    return vals


CARD_ORDER = list(LINEAR) + ["rbx", "rsb", "lpk", "rpk", "vout_dc", "tau3",
                             "k0", "k1", "k2", "k3", "k4", "k5", "xc", "imax", "idd", "vbias"]


def write_card(path, params, name="libnac_lna_fit", comment=()):
    """A .model card for model/libnac_lna.va (OSDI module libnac_lna)."""
    with open(path, "w", encoding="ascii") as fh:
        for c in comment:
            fh.write(f"* {c}\n")
        fh.write(f".model {name} libnac_lna\n")
        for key in CARD_ORDER:
            fh.write(f"+ {key}={params[key]:.9e}\n")


def read_card(path):
    params = {}
    with open(path, encoding="ascii") as fh:
        for line in fh:
            m = re.match(r"^\+\s*([a-z0-9_]+)=(\S+)$", line.strip())
            if m:
                params[m.group(1)] = float(m.group(2))
    missing = [k for k in CARD_ORDER if k not in params]
    if missing:
        raise ModelError(f"{path}: the card lacks {missing}")
    return params


def _emit(name, value, fh=None):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    line = f"{name} = {value:.6g}"
    print(line)
    if fh is not None:
        fh.write(line + "\n")


# ---- commands ------------------------------------------------------------------------

def cmd_fit(run_dir):
    """Fit the model at the run's corner; write libnac_lna.mod and fit.txt."""
    meas = read_small_signal(run_dir)
    lin, rms = fit_linear(meas)
    op = read_op(run_dir)
    comp = {}
    for f in F_A3:
        amps, ratios = read_compression(run_dir, f)
        comp[f] = (amps, ratios, fit_cubic(amps, ratios))
    a3_by_f = {f: comp[f][2]["a3"] for f in F_A3}
    k = cubic_weights(lin, a3_by_f)
    amps, ratios, c15 = comp[F_IIP3]
    p1db_tran = p1db_of(amps, ratios, c15["a1"])
    top = int(np.argmax(amps))
    drop_top = 20 * math.log10(abs(ratios[top]) / abs(c15["a1"]))
    xc, imax, limiter_fits = fit_saturation(lin, k, F_IIP3, c15["a3"], p1db_tran,
                                            amps[top], drop_top)
    a1_model = abs(_lin_phasors(lin, F_IIP3)[3])
    g_top = model_fundamental(lin, k, imax, F_IIP3, amps[top], xc)
    drop_top_model = 20 * math.log10(abs(g_top) / a1_model)
    # the model's compression (describing function) against every transistor run at 1.5 GHz
    comp_dev = max(abs(20 * math.log10(abs(model_fundamental(lin, k, imax, F_IIP3, a, xc))
                                        / a1_model)
                       - 20 * math.log10(abs(r) / abs(c15["a1"])))
                   for a, r in zip(amps, ratios))
    params = dict(lin, **FIXED)
    params.update({"vout_dc": op["vout_dc"], "tau3": TAU3, "imax": imax, "xc": xc,
                   "idd": op["idd_a"], "vbias": op["vbias"]})
    params.update({f"k{i}": float(v) for i, v in enumerate(k)})
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    write_card(os.path.join(run_dir, "libnac_lna.mod"), params,
               comment=[f"libnac_lna fitted by measure.lna_model at corner {corner}",
                        "from the transistor runs of benches/model.sh in this folder"])
    with open(os.path.join(run_dir, "fit.txt"), "w", encoding="ascii") as fh:
        _emit("fit_rms", rms, fh)
        for f in F_A3:
            c = comp[f][2]
            tag = f"{f / 1e9:g}".replace(".", "g")
            tag = tag if "g" in tag else tag + "g"
            _emit(f"a1_{tag}_db", 20 * math.log10(2 * abs(c["a1"])), fh)
            _emit(f"a1_{tag}_deg", math.degrees(np.angle(c["a1"])), fh)
            _emit(f"a3_{tag}_mag", abs(c["a3"]), fh)
            _emit(f"a3_{tag}_deg", math.degrees(np.angle(c["a3"])), fh)
            _emit(f"a3_{tag}_vs_a1_deg", math.degrees(np.angle(c["a3"] / c["a1"])), fh)
            _emit(f"iip3_a3_{tag}_dbm", iip3_of(c["a1"], c["a3"]), fh)
            _emit(f"fit_span_lo_{tag}_dbm", c["span"][0], fh)
            _emit(f"fit_span_hi_{tag}_dbm", c["span"][1], fh)
            _emit(f"fit_runs_{tag}", float(c["n"]), fh)
        _emit("p1db_tran_dbm", p1db_tran, fh)
        _emit("imax_ma", imax * 1e3, fh)
        _emit("limiter_fits", float(limiter_fits), fh)
        _emit("xc_mv", xc * 1e3, fh)
        _emit("top_dbm", dbm(amps[top]), fh)
        _emit("drop_top_tran_db", drop_top, fh)
        _emit("drop_top_model_db", drop_top_model, fh)
        _emit("comp_dev_max_db", comp_dev, fh)
        _emit("gain_1g_tran_db", _gain_at(meas["f"], meas["gain"], F_GAIN), fh)
    return params


def _gain_at(f, gain, at):
    i = int(np.argmin(np.abs(f - at)))
    if abs(f[i] - at) > 1e-6 * at:
        raise ModelError(f"the sweep has no point at {at:g} Hz")
    return float(20 * np.log10(2 * np.abs(gain[i])))


def two_tone(path, f1=F_IIP3, spacing=TONE_SPACING, t0=T_SETTLE, window=T_WINDOW_TWO):
    """|V(out)| at f1, f2, 2 f1 - f2 and 2 f2 - f1 over whole beat periods from t0."""
    p = find_plot(path, read_raw(path), ("time", "v(out)"))
    t = np.real(p["time"])
    dt = np.diff(t)
    if len(t) < 10 or np.ptp(dt) > 1e-6 * dt[0]:
        raise ModelError(f"{path}: not a uniform time grid (linearize)")
    n = int(round(window / dt[0]))
    i0 = int(round(t0 / dt[0]))
    if i0 + n > len(t):
        raise ModelError(f"{path}: the run ends before its window")
    sl = slice(i0, i0 + n)
    v = np.real(p["v(out)"])[sl] - np.mean(np.real(p["v(out)"])[sl])
    f2 = f1 + spacing

    def mag(f):
        return abs(2 * np.mean(v * np.exp(-2j * math.pi * f * t[sl])))
    mags = mag(f1), mag(f2), mag(2 * f1 - f2), mag(2 * f2 - f1)
    if min(mags) <= 0:
        raise ModelError(f"{path}: a tone or product of zero amplitude (a failed run?)")
    return mags


def cmd_figures(run_dir):
    """The model's figures against the transistors' (the rows iip3 and model_gain)."""
    read_card(os.path.join(run_dir, "libnac_lna.mod"))     # the runs' card must be whole
    fit = _read_values(os.path.join(run_dir, "fit.txt"))
    # gain at 1 GHz, model .ac (va_ac.raw) against the transistors' (fit.txt)
    pa = os.path.join(run_dir, "va_ac.raw")
    a = find_plot(pa, read_raw(pa), ("frequency", "v(src)", "v(out)"))
    g_model = _gain_at(np.real(a["frequency"]), a["v(out)"] / a["v(src)"], F_GAIN)
    _emit("gain_1g_model_db", g_model)
    _emit("gain_1g_tran_db", fit["gain_1g_tran_db"])
    _emit("gain_error_db", figures.gain_error_db(g_model, fit["gain_1g_tran_db"]))
    # two tones on the model at the row's levels
    iip3, slope, p_in = _im3_over_levels(run_dir, "tt_", T_SETTLE)
    _emit("iip3_dbm", iip3)
    _emit("iip3_margin_db", iip3 - p_in.max())
    _emit("im3_slope", slope)
    _emit("tone_lo_dbm", float(p_in.min()))
    _emit("tone_hi_dbm", float(p_in.max()))
    # the model's 1 dB point, from its own compression runs (vc_<amp>.raw)
    comp = _levels(run_dir, "vc_")
    amps = np.array([c[0] for c in comp])
    ratios = np.array([fundamental_ratio(c[1], F_IIP3) for c in comp])
    p1 = p1db_of(amps, ratios, ratios[0])
    _emit("p1db_model_dbm", p1)
    _emit("p1db_tran_dbm", fit["p1db_tran_dbm"])
    _emit("p1db_error_db", abs(p1 - fit["p1db_tran_dbm"]))
    for key in ("a1_1g5_db", "a3_1g5_mag", "a3_1g5_deg", "a3_1g5_vs_a1_deg",
                "iip3_a3_1g5_dbm", "fit_span_lo_1g5_dbm", "fit_span_hi_1g5_dbm",
                "a3_0g4_mag", "a3_0g4_vs_a1_deg", "a3_2g4_mag", "a3_2g4_vs_a1_deg",
                "fit_runs_1g5", "imax_ma", "limiter_fits", "xc_mv", "drop_top_tran_db",
                "drop_top_model_db", "comp_dev_max_db", "fit_rms"):
        _emit(key, fit[key])


def _im3_over_levels(run_dir, prefix, t0):
    """IIP3 (the lowest over the levels and both sides) and IM3's slope (dB/dB)."""
    res = []
    for amp, path in _levels(run_dir, prefix):
        v1, v2, vl, vh = two_tone(path, t0=t0)
        p_in = dbm(amp)
        res.append((p_in, min(p_in + 10 * math.log10(v1 / vl), p_in + 10 * math.log10(v2 / vh)),
                    20 * math.log10(max(vl, vh))))
    p_in = np.array([r[0] for r in res])
    slope = float(np.polyfit(p_in, np.array([r[2] for r in res]), 1)[0])
    return min(r[1] for r in res), slope, p_in


T_SETTLE_TRAN_TWO = 230e-9   # the transistors' two tones: the bias networks follow the beat


def cmd_two_tone(run_dir):
    """The transistors' two tones (itr_<a>.raw, benches/iip3_tran.sp) beside the model's
    (tt_<a>.raw) at the same levels: the check that the model's a3 holds."""
    ip_t, slope_t, p_t = _im3_over_levels(run_dir, "itr_", T_SETTLE_TRAN_TWO)
    ip_m, slope_m, p_m = _im3_over_levels(run_dir, "tt_", T_SETTLE)
    if len(p_t) != len(p_m) or np.max(np.abs(np.sort(p_t) - np.sort(p_m))) > 1e-3:
        raise ModelError("the transistors' and the model's two tones are not at the same levels")
    _emit("iip3_tran_dbm", ip_t)
    _emit("im3_slope_tran", slope_t)
    _emit("iip3_model_dbm", ip_m)
    _emit("im3_slope_model", slope_m)
    _emit("iip3_gap_db", abs(ip_m - ip_t))


def _levels(run_dir, prefix):
    out = []
    for path in glob.glob(os.path.join(run_dir, prefix + "*.raw")):
        out.append((float(os.path.basename(path)[len(prefix):-4]), path))
    if len(out) < 3:
        raise ModelError(f"{run_dir}: {len(out)} runs {prefix}*.raw, need 3")
    return sorted(out)


def cmd_sweep(run_dir):
    """The long two-tone sweep on the model (make iip3-sweep): sweep.csv (input power,
    fundamental and IM3 at out, dBV) and band.csv (f1, IIP3 at -27 dBm a tone)."""
    rows = []
    for amp, path in _levels(run_dir, "sw_"):
        v1, v2, vl, vh = two_tone(path)
        rows.append((dbm(amp), 20 * math.log10(v1 / math.sqrt(2)),
                     20 * math.log10(max(vl, vh) / math.sqrt(2))))
    with open(os.path.join(run_dir, "sweep.csv"), "w", encoding="ascii") as fh:
        fh.write("p_in_dbm,fund_dbv,im3_dbv\n")
        for r in rows:
            fh.write("%.3f,%.4f,%.4f\n" % r)
    band = []
    for path in glob.glob(os.path.join(run_dir, "band_*.raw")):
        f1 = float(os.path.basename(path)[5:-4])
        v1, v2, vl, vh = two_tone(path, f1=f1)
        p_in = dbm(amp_of_dbm(-27.0))
        band.append((f1 / 1e9, min(p_in + 10 * math.log10(v1 / vl),
                                   p_in + 10 * math.log10(v2 / vh))))
    if len(band) < 3:
        raise ModelError(f"{run_dir}: {len(band)} band runs, need 3")
    with open(os.path.join(run_dir, "band.csv"), "w", encoding="ascii") as fh:
        fh.write("f1_ghz,iip3_dbm\n")
        for r in sorted(band):
            fh.write("%.3f,%.4f\n" % r)
    print(f"sweep.csv: {len(rows)} levels; band.csv: {len(band)} frequencies")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("fit", "figures", "levels", "two-tone", "sweep"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        if argv[0] == "fit":
            cmd_fit(argv[1])
        elif argv[0] == "figures":
            cmd_figures(argv[1])
        elif argv[0] == "two-tone":
            cmd_two_tone(argv[1])
        elif argv[0] == "sweep":
            cmd_sweep(argv[1])
        else:
            cmd_levels(argv[1])
    except (ModelError, OSError, ValueError) as exc:
        print(f"measure.lna_model: {exc}", file=sys.stderr)
        return 1
    return 0


def cmd_levels(run_dir):
    """The amplitude lists of the model's runs, one line each for the bench: the row's
    three two-tone levels (35, 30 and 25 dB below the cubic intercept at 1.5 GHz, each at
    least 20 dB below it) and the compression sweep (-36 dBm up to 6 dB past the
    transistors' 1 dB point)."""
    fit = _read_values(os.path.join(run_dir, "fit.txt"))
    ip = fit["iip3_a3_1g5_dbm"]
    print(" ".join(f"{amp_of_dbm(ip - d):.6g}" for d in (35, 30, 25)))
    top = fit["p1db_tran_dbm"] + 6
    print(" ".join(f"{amp_of_dbm(p):.6g}" for p in np.arange(-36, top + 0.01, 0.5)))


if __name__ == "__main__":
    sys.exit(main())

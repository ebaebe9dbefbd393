"""Two-port noise parameters (NFmin, Gamma_opt, Rn) from .noise runs with several noiseless
source terminations, and the sp_noise bench's post script.

    python3 -m measure.noiseparams          (post of the sp_noise bench: $SIGNOFF_DIR)

The noisy two-port is a noiseless one with a noise voltage en in series with its input and
a noise current in across it (one-sided densities; Sie = <in en*>). Driven from a source
EMF behind a noiseless impedance Zs, ngspice's .noise refers the output noise to that EMF:

    N(Zs) = inoise^2 = <|en + Zs in|^2> = See + |Zs|^2 Sii + 2 Re(Zs Sie)

which is linear in the four real unknowns See, Sii, Re Sie, Im Sie. Each frequency's
unknowns are fitted (least squares, each equation weighted by 1/N) to K >= 4 terminations;
K > 4 leaves a residual that shows whether the runs agree with one two-port (a run at
another operating point would not). A noisy termination would not show there (its 4 k T Rs
has the form of the Re Sie term), so the terminations must be noiseless (the instance's
noisy=0; tests/test_noiseparams.py shows that it is) and the file's NF at 50 ohm is held
against the ac bench's (make touchstone).

With the source at T0 = 290 K and the DUT at the run's temperature, as the ac bench defines
NF (measure.noise), F = 1 + N(Zs) / (4 k T0 Rs). Writing in = Yc en + iu (iu uncorrelated):

    Rn = See / (4 k T0)          Yc = Sie / See          Gu = (Sii - |Sie|^2 / See) / (4 k T0)
    F(Ys) = 1 + (Gu + Rn |Ys + Yc|^2) / Gs = Fmin + (Rn / Gs) |Ys - Yopt|^2
    Gopt = sqrt(Gu / Rn + Gc^2)    Bopt = -Bc    Fmin = 1 + 2 Rn (Gopt + Gc)

and Gamma_opt = (Zopt - Z0) / (Zopt + Z0) with Z0 = 50 ohm. These are the parameters that
scikit-rf's Network.set_noise_a takes and that a Touchstone file carries.

The sp_noise bench (benches/sp_noise.sp) writes, for termination K = 1, 2, ...: zsK.raw
(its .ac run: v(src), v(rfin), i(vsrc); Zs = (v(src) - v(rfin)) / -i(vsrc), the
termination as the DUT's input sees it) and nzK.raw (its .noise run: inoise_spectrum).
The post prints NFmin, |Gamma_opt|, its angle and Rn at 0.4, 1 and 2.4 GHz, NF with a
50-ohm source from the fit, the least margin NF(50) - NFmin over the band and the fit's
largest relative residual. Nothing judges them; make touchstone writes them into the files.
"""

from __future__ import annotations

import dataclasses
import os
import sys

import numpy as np

from . import post
from .noise import K_BOLTZMANN, T0
from .raw import RawError, find_plot, read_raw

__all__ = ["NoiseParams", "fit", "read_runs", "from_run", "Z0", "RESID_MAX", "ZS_VECTORS",
           "NZ_VECTORS"]

Z0 = 50.0
# The fit's largest relative residual that still reads as one two-port. Without inductors
# ngspice's noise densities fit to 1e-9; a circuit with an inductor reads 1e-6 to 1e-5 off
# at random (failure note 82): 1.4e-5 on the amplifier (its coil) at tt, 2e-5 on
# tests/cases/rlc_net.cir. A run at another operating point or of another circuit is off
# by far more.
RESID_MAX = 1e-3
ZS_VECTORS = ("frequency", "v(src)", "v(rfin)", "i(vsrc)")
NZ_VECTORS = ("frequency", "inoise_spectrum")
F_POINTS = ((0.4e9, "0g4"), (1.0e9, "1g"), (2.4e9, "2g4"))


@dataclasses.dataclass
class NoiseParams:
    """The two-port's noise over frequency f (Hz, N points): the densities of en and in and
    their correlation (V^2/Hz, A^2/Hz, VA/Hz, one-sided), the fit's largest relative
    residual at each point, and the number of terminations fitted."""

    f: np.ndarray
    see: np.ndarray
    sii: np.ndarray
    sie: np.ndarray
    resid: np.ndarray
    terminations: int

    @property
    def rn(self):
        """Equivalent noise resistance Rn, ohm."""
        return self.see / (4 * K_BOLTZMANN * T0)

    @property
    def yc(self):
        """Correlation admittance Yc = Sie / See, S."""
        return self.sie / self.see

    @property
    def gu(self):
        """Uncorrelated conductance Gu, S."""
        return (self.sii - np.abs(self.sie) ** 2 / self.see) / (4 * K_BOLTZMANN * T0)

    @property
    def yopt(self):
        """Optimum source admittance Yopt = Gopt + j Bopt, S."""
        gopt = np.sqrt(self.gu / self.rn + self.yc.real ** 2)
        return gopt - 1j * self.yc.imag

    @property
    def gamma_opt(self):
        """Optimum source reflection coefficient against Z0 = 50 ohm."""
        zopt = 1 / self.yopt
        return (zopt - Z0) / (zopt + Z0)

    @property
    def fmin(self):
        """Minimum noise factor Fmin."""
        return 1 + 2 * self.rn * (self.yopt.real + self.yc.real)

    @property
    def nfmin_db(self):
        return 10 * np.log10(self.fmin)

    def noise_factor(self, zs):
        """F with a source impedance zs (scalar, or one value a frequency), source at T0:
        1 + <|en + Zs in|^2> / (4 k T0 Rs)."""
        zs = np.asarray(zs, dtype=complex)
        n = self.see + np.abs(zs) ** 2 * self.sii + 2 * np.real(zs * self.sie)
        return 1 + n / (4 * K_BOLTZMANN * T0 * zs.real)

    def nf_db(self, zs=Z0):
        return 10 * np.log10(self.noise_factor(zs))

    def check(self, where):
        """PostError unless the parameters are those of a physical noisy two-port and the
        fit's residual is within RESID_MAX."""
        worst = int(np.argmax(self.resid))
        if not self.resid[worst] <= RESID_MAX:
            raise post.PostError(f"{where}: the terminations' noise does not fit one "
                                 f"two-port: relative residual {self.resid[worst]:.3g} at "
                                 f"{self.f[worst] / 1e9:g} GHz (at most {RESID_MAX:g})")
        gopt2 = self.gu / self.rn + self.yc.real ** 2
        bad = ~((self.see > 0) & (self.sii > 0) & (gopt2 > 0) & np.isfinite(gopt2))
        if np.any(bad):
            i = int(np.argmax(bad))
            raise post.PostError(f"{where}: not a physical noisy two-port at "
                                 f"{self.f[i] / 1e9:g} GHz (See {self.see[i]:.4g}, Sii "
                                 f"{self.sii[i]:.4g}, Gu {self.gu[i]:.4g} S)")
        fmin = self.fmin
        if np.any(~(fmin >= 1)):
            i = int(np.argmax(~(fmin >= 1)))
            raise post.PostError(f"{where}: Fmin = {fmin[i]:.6g} < 1 at "
                                 f"{self.f[i] / 1e9:g} GHz")


def fit(f, zs, n2):
    """NoiseParams from K terminations: f (N), zs (K x N, complex, ohm), n2 (K x N, the
    input-referred noise densities inoise^2, V^2/Hz, each termination noiseless).

    The unknowns are scaled (See, Sii Z0^2, Sie Z0) so that the columns are alike."""
    f = np.asarray(f, dtype=float)
    zs = np.atleast_2d(np.asarray(zs, dtype=complex))
    n2 = np.atleast_2d(np.asarray(n2, dtype=float))
    k, npts = zs.shape
    if n2.shape != (k, npts) or f.shape != (npts,):
        raise ValueError(f"shapes disagree: f {f.shape}, zs {zs.shape}, n2 {n2.shape}")
    if k < 4:
        raise ValueError(f"{k} terminations; the fit needs at least 4")
    if np.any(~np.isfinite(n2)) or np.any(n2 <= 0):
        raise ValueError("a noise density is not a positive finite number")
    if np.any(~np.isfinite(zs)) or np.any(zs.real <= 0):
        raise ValueError("a termination's resistance is not positive and finite")
    see = np.empty(npts)
    sii = np.empty(npts)
    sie = np.empty(npts, dtype=complex)
    resid = np.empty(npts)
    for j in range(npts):
        z = zs[:, j] / Z0
        a = np.column_stack([np.ones(k), np.abs(z) ** 2, 2 * z.real, -2 * z.imag])
        if np.linalg.matrix_rank(a) < 4:
            raise ValueError(f"the terminations at {f[j] / 1e9:g} GHz do not fix the four "
                             f"unknowns (they must differ in resistance and in reactance)")
        w = 1 / n2[:, j]
        x, *_ = np.linalg.lstsq(a * w[:, None], n2[:, j] * w, rcond=None)
        resid[j] = np.max(np.abs(a @ x - n2[:, j]) / n2[:, j])
        see[j] = x[0]
        sii[j] = x[1] / Z0 ** 2
        sie[j] = (x[2] + 1j * x[3]) / Z0
    return NoiseParams(f, see, sii, sie, resid, k)


def read_runs(run_dir):
    """(f, zs, n2) from a run folder's zs1.raw, nz1.raw, zs2.raw, ... (consecutive, at
    least four pairs, the same frequencies in every file)."""
    f = None
    zss, n2s = [], []
    k = 1
    while True:
        zpath = os.path.join(run_dir, f"zs{k}.raw")
        npath = os.path.join(run_dir, f"nz{k}.raw")
        if not os.path.isfile(zpath) and not os.path.isfile(npath):
            break
        for p in (zpath, npath):
            if not os.path.isfile(p):
                raise post.PostError(f"{p} is missing (termination {k} has one of its two "
                                     f"runs only)")
        z = find_plot(zpath, read_raw(zpath), ZS_VECTORS)
        if not z.complex:
            raise RawError(zpath, f"plot '{z.name}' is real, not an .ac run")
        n = find_plot(npath, read_raw(npath), NZ_VECTORS)
        fz = np.real(z["frequency"])
        fn = np.real(n["frequency"])
        if f is None:
            f = fn
        for path, ff in ((zpath, fz), (npath, fn)):
            if ff.shape != f.shape or not np.allclose(ff, f, rtol=1e-9, atol=0):
                raise post.PostError(f"{path}: its frequencies are not those of nz1.raw")
        cur = -np.asarray(z["i(vsrc)"], dtype=complex)
        if np.any(cur == 0):
            raise post.PostError(f"{zpath}: no current from the source")
        zss.append((np.asarray(z["v(src)"]) - np.asarray(z["v(rfin)"])) / cur)
        n2s.append(np.real(n["inoise_spectrum"]) ** 2)
        k += 1
    if k - 1 < 4:
        raise post.PostError(f"{run_dir}: {k - 1} terminations (zsK.raw and nzK.raw from "
                             f"K = 1); the fit needs at least 4")
    return f, np.array(zss), np.array(n2s)


def from_run(run_dir):
    """The checked NoiseParams of an sp_noise run folder."""
    f, zs, n2 = read_runs(run_dir)
    try:
        p = fit(f, zs, n2)
    except ValueError as exc:
        raise post.PostError(f"{run_dir}: {exc}") from None
    p.check(run_dir)
    return p


def figures(p):
    """The post's figures, as a list of (name, value)."""
    out = []
    gopt = p.gamma_opt
    for f0, tag in F_POINTS:
        i = post.index_at(p.f, f0, "nz1.raw")
        out += [(f"nfmin_{tag}_db", p.nfmin_db[i]),
                (f"nf50_{tag}_db", p.nf_db(Z0)[i]),
                (f"gopt_mag_{tag}", abs(gopt[i])),
                (f"gopt_deg_{tag}", np.degrees(np.angle(gopt[i]))),
                (f"rn_{tag}_ohm", p.rn[i])]
    inb = post.band(p.f, 0.4e9, 2.4e9, "nz1.raw")
    out += [("nf50_max_db", np.max(p.nf_db(Z0)[inb])),
            ("nfmin_max_db", np.max(p.nfmin_db[inb])),
            ("nf50_minus_nfmin_min_db", np.min((p.nf_db(Z0) - p.nfmin_db)[inb])),
            ("fit_resid_max", np.max(p.resid)),
            ("terminations", p.terminations)]
    return out


def _body(argv):
    if argv:
        raise post.PostError("python3 -m measure.noiseparams takes no arguments")
    post.emit(figures(from_run(post.run_dir())))


def main(argv=None):
    return post.run_main("measure.noiseparams", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())

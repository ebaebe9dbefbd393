"""measure.lna_model: the model's equations against its Verilog-A, and the third-order
figures against circuits whose a1 and a3 are known.

The cubic cases are ngspice behavioural sources, out = a1 s + a3 s^3 on the source node s,
so that the intercept is exact: A_IP3^2 = (4/3) |a1/a3|. One case puts a3 at 90 degrees to
a1 (through a delay line on the cubic term), which a fit of magnitudes alone would read as
no compression at all (the second review, case 2).
"""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import lna_model as m
from measure.raw import find_plot, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "libnac_lna.va")


def ngspice(deck, cwd):
    path = os.path.join(cwd, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=cwd, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


# A parameter set away from the defaults, every reactive element non-zero.
CARD = dict(m.LINEAR, cin=25e-12, cx=1.1e-12, rf=280.0, cf=12e-12, cm=60e-15, gm1=0.04,
            tau1=12e-12, rl=190.0, cy=0.35e-12, csf=3e-12, gm3=0.012, cgs3=45e-15,
            gm2=0.075, tau2=15e-12, go=3e-3, cout=0.35e-12)
CARD.update(m.FIXED)
CARD.update(vout_dc=0.9, tau3=m.TAU3, xc=1.0, k0=0.0, k1=0.0, k2=0.0, k3=0.0, k4=0.0, k5=0.0,
            imax=10e-3, idd=10e-3, vbias=0.6)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    d = tmp_path_factory.mktemp("va")
    out = d / "libnac_lna.osdi"
    r = subprocess.run(["openvaf", VA, "-o", str(out)], capture_output=True, text=True)
    assert r.returncode == 0 and out.exists(), r.stdout + r.stderr
    return str(out)


def run_model(osdi, card, cwd, analysis):
    """The compiled model with card in the model bench's fixture (50-ohm port, 300 fF,
    100 uA into ibias), running the .control lines of analysis; returns the raw's plot."""
    m.write_card(os.path.join(cwd, "card.mod"), card)
    ngspice(f"""* the model in the bench's fixture
.include card.mod
VDD vdd 0 1.8
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
N1 rfin out ibias vdd 0 libnac_lna_fit
CL out 0 300f
.control
pre_osdi {osdi}
{analysis}
write a.raw v(src) v(rfin) v(out)
.endc
.end
""", cwd)
    path = os.path.join(cwd, "a.raw")
    return find_plot(path, read_raw(path), ("frequency", "v(src)", "v(rfin)", "v(out)"))


def test_verilog_a_matches_the_equations(osdi, tmp_path):
    """The compiled model's .ac equals measure.lna_model.node_voltages: gain to out and
    rfin's voltage, 0.1-5 GHz; and out's DC level is the card's. (OpenVAF dropped out's
    capacitance when out's current was written on the branch (vss, out) beside (out, vss):
    failure note 50.)"""
    a = run_model(osdi, CARD, str(tmp_path), "op\nprint v(out) > op.txt\nac dec 10 100meg 5g")
    f = np.real(a["frequency"])
    v = m.node_voltages(CARD, f, "src")
    assert np.allclose(a["v(out)"], v[:, 4], rtol=1e-6, atol=0)
    assert np.allclose(a["v(rfin)"], v[:, 0], rtol=1e-6, atol=0)
    assert "9.000000e-01" in (tmp_path / "op.txt").read_text()


def test_out_capacitance_acts(osdi, tmp_path):
    """Ten times Cout must move the 2 GHz gain (the OpenVAF trap above)."""
    gains = []
    for cout in (0.35e-12, 3.5e-12):
        d = tmp_path / f"c{cout:g}"
        d.mkdir()
        a = run_model(osdi, dict(CARD, cout=cout), str(d), "ac lin 1 2g 2g")
        gains.append(20 * math.log10(abs(a["v(out)"][0])))
    assert gains[0] - gains[1] > 3


def _cubic_deck(a1, a3, phase_deg, two_tone, amps, freq=1.5e9):
    # a3's phase: the cubic term passes a lossless delay of phase_deg at freq
    td = phase_deg / 360 / freq
    if two_tone:
        src = "a*(sin(2*pi*1.5e9*time) + sin(2*pi*1.505e9*time))"
        stop, name = "230.5n", "tt"
    else:
        src = f"a*sin(2*pi*{freq}*time)"
        stop, name = "50.5n", "comp"
    return f"""* cubic
.param a=0.01
Bs src 0 V = {src} * (time < 10n ? 0.5*(1-cos(pi*time/10n)) : 1)
Bc cub 0 V = {a3}*v(src)*v(src)*v(src)
T1 cub 0 cubd 0 z0=50 td={td if td > 0 else 1e-15}
Rt cubd 0 50
Bo out 0 V = {a1}*v(src) + v(cubd)
.options reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
save v(src) v(out)
foreach x {" ".join(f"{v:.6g}" for v in amps)}
  alterparam a=$x
  reset
  tran 16.6666667p {stop} 0 16.6666667p
  linearize v(src) v(out)
  write {name}_{{$x}}.raw v(src) v(out)
end
.endc
.end
"""


@pytest.mark.parametrize("phase_deg", [180.0, 90.0])
def test_compression_fit_reads_complex_a3(tmp_path, phase_deg):
    """fit_cubic on single tones recovers |a3| and its phase against a1; the intercept
    counts |a3| in full when a3 is at 90 degrees to a1."""
    a1, a3 = 4.0, 3.0
    amps = [0.01, 0.02, 0.035, 0.05, 0.065, 0.08, 0.1]
    ngspice(_cubic_deck(a1, a3, phase_deg, False, amps), str(tmp_path))
    for p in tmp_path.glob("comp_*.raw"):
        p.rename(tmp_path / f"comp_{1.5e9:g}_{p.name[5:]}")
    amp, ratio = m.read_compression(str(tmp_path), 1.5e9)
    c = m.fit_cubic(amp, ratio)
    assert abs(c["a1"] - a1) < 1e-3
    assert abs(abs(c["a3"]) - a3) < 0.01 * a3
    ph = math.degrees(np.angle(c["a3"] / c["a1"]))
    # the delay line lags the cubic term by phase_deg at 1.5 GHz
    assert abs((ph + phase_deg + 180) % 360 - 180) < 1.0
    want = m.dbm(math.sqrt(4 / 3 * a1 / a3))
    assert abs(m.iip3_of(c["a1"], c["a3"]) - want) < 0.05


def test_two_tone_intercept(tmp_path):
    """Two tones on a known cubic: IIP3 = 10 log10((4/3)(a1/a3)/(8 * 50)/1 mW) and IM3's
    slope 3, from the same reading that the model bench uses. At the top level, 25 dB
    below the intercept, the fundamental itself is (9/4)(a3/a1)A^2 = 0.9 % low, which puts
    the reading 0.04 dB low: the tolerance is 0.1 dB."""
    a1, a3 = 4.0, 3.0
    want = m.dbm(math.sqrt(4 / 3 * a1 / a3))
    amps = [m.amp_of_dbm(want - d) for d in (35, 30, 25)]
    ngspice(_cubic_deck(a1, a3, 180.0, True, amps), str(tmp_path))
    ip, slope, p_in = m._im3_over_levels(str(tmp_path), "tt_", m.T_SETTLE)
    assert abs(ip - want) < 0.1
    assert abs(slope - 3) < 0.02


def test_p1db_interpolates_and_refuses_short_sweeps():
    a1 = 4.0
    amps = np.array([0.05, 0.1, 0.2, 0.3])
    drop_db = np.array([-0.1, -0.5, -1.5, -3.0])
    ratios = a1 * 10 ** (drop_db / 20)
    p = m.p1db_of(amps, ratios, a1)
    lo, hi = m.dbm(0.1), m.dbm(0.2)
    assert abs(p - (lo + (hi - lo) * 0.5)) < 1e-9
    with pytest.raises(m.ModelError):
        m.p1db_of(amps[:2], ratios[:2], a1)


def test_cubic_weights_give_the_fitted_a3():
    """The ladder's weights put the model's a3 (describing function, no limiter) on the
    targets at 0.4, 1.5 and 2.4 GHz, phase included."""
    p = dict(CARD)
    targets = {0.4e9: 8 * np.exp(1j * 0.3), 1.5e9: 12 * np.exp(-0.2j), 2.4e9: 18 * np.exp(1.1j)}
    k = m.cubic_weights(p, targets)
    for f, a3 in targets.items():
        amp = 1e-3
        a1 = m._lin_phasors(p, f)[3]
        g = m.model_fundamental(p, k, 1e3, f, amp)
        got = (g - a1) / (0.75 * amp ** 2)
        assert abs(got - a3) < 1e-4 * abs(a3)


def test_limiter_has_no_cubic_term():
    """With no third-order weights the compression grows as A^4 (Rapp, order 2)."""
    p = dict(CARD)
    k = np.zeros(6)
    a1 = m._lin_phasors(p, 1.5e9)[3]
    d = [abs(m.model_fundamental(p, k, 1e-3, 1.5e9, a) / a1) - 1 for a in (1e-3, 2e-3)]
    assert d[0] < 0 and abs(d[1] / d[0] - 16) < 0.5


def test_card_round_trip_and_missing_keys(tmp_path):
    path = str(tmp_path / "c.mod")
    m.write_card(path, CARD)
    back = m.read_card(path)
    assert all(abs(back[k] - CARD[k]) <= 1e-8 * abs(CARD[k]) for k in m.CARD_ORDER)
    text = open(path).read().replace("+ imax=", "+ imx=")
    open(path, "w").write(text)
    with pytest.raises(m.ModelError):
        m.read_card(path)

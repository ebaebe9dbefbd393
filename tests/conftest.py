"""Shared pieces of measure/'s tests: running ngspice on the decks in tests/cases, and the
scikit-rf models of the same networks that the results are held against.

ngspice must be on PATH: a test that can't simulate fails, it is never skipped.
"""

from __future__ import annotations

import os

# One thread for numpy's BLAS here and in the post scripts the tests start: the machine's
# cores are shared with the simulations.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import shutil  # noqa: E402
import subprocess  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402
import pytest  # noqa: E402
import skrf  # noqa: E402
from skrf.circuit import Circuit  # noqa: E402
from skrf.media import DefinedGammaZ0  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
Z0 = 50.0


def run_ngspice(deck, workdir, files=None, expect=()):
    """Copy tests/cases/deck into workdir with the extra files {name: text}, run
    `ngspice -b` there (one thread: the decks say `set num_threads=1`), and check that
    it wrote each file named in expect. Returns workdir."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the measurement tests need it")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, workdir / deck)
    for name, text in (files or {}).items():
        (workdir / name).write_text(text)
    res = subprocess.run([exe, "-b", deck], cwd=workdir, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (workdir / (deck + ".log")).write_text(log)
    if res.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed on {deck} in {workdir} (exit {res.returncode}):\n{log}")
    for name in expect:
        if not (workdir / name).is_file():
            pytest.fail(f"ngspice wrote no {name} from {deck} in {workdir}:\n{log}")
    return workdir


def dut_file(cell, port1, port2, cellfile=None):
    """dut.cir: the cell's subcircuit (tests/cases/CELL.cir) and its instance."""
    path = CASES / f"{cellfile or cell}.cir"
    return f".include {path}\nxdut {port1} {port2} {cell}\n"


@pytest.fixture(scope="session")
def sp_run(tmp_path_factory):
    """sp_run(cell, swapped=False) -> folder holding sp1.raw, sp2.raw of the sp bench with
    the cell between p1 and p2 (or, swapped, between p2 and p1). Each is simulated once."""
    done = {}

    def run(cell, swapped=False):
        key = (cell, swapped)
        if key not in done:
            ports = ("p2", "p1") if swapped else ("p1", "p2")
            wd = tmp_path_factory.mktemp(f"sp_{cell}{'_swapped' if swapped else ''}")
            done[key] = run_ngspice("sp_bench.sp", wd, {"dut.cir": dut_file(cell, *ports)},
                                    expect=("sp1.raw", "sp2.raw"))
        return done[key]

    return run


@pytest.fixture(scope="session")
def noise_run(tmp_path_factory):
    """noise_run(cell, temp_c, src_dtemp) -> folder holding ac.raw and noise.raw of the
    noise bench with the cell from rfin to out, the run at temp_c and the source resistor
    at temp_c + src_dtemp. Each is simulated once."""
    done = {}

    def run(cell, temp_c, src_dtemp=0.0):
        key = (cell, temp_c, src_dtemp)
        if key not in done:
            wd = tmp_path_factory.mktemp(f"noise_{cell}_{temp_c}_{src_dtemp}")
            files = {"dut.cir": dut_file(cell, "rfin", "out"),
                     "run.cir": f".options temp={temp_c}\n.param src_dtemp={src_dtemp}\n"}
            done[key] = run_ngspice("noise_bench.sp", wd, files,
                                    expect=("ac.raw", "noise.raw"))
        return done[key]

    return run


@pytest.fixture(scope="session")
def np_run(tmp_path_factory):
    """np_run(cell, temp_c) -> folder holding zs1.raw, nz1.raw ... zs5.raw, nz5.raw of the
    noise-parameter bench (tests/cases/noiseparams_bench.sp, the sp_noise bench's
    terminations) with the cell from rfin to out, the run at temp_c. Each is simulated
    once."""
    done = {}

    def run(cell, temp_c):
        key = (cell, temp_c)
        if key not in done:
            wd = tmp_path_factory.mktemp(f"np_{cell}_{temp_c}")
            files = {"dut.cir": dut_file(cell, "rfin", "out"),
                     "run.cir": f".options temp={temp_c}\n"}
            expect = [f"{kind}{k}.raw" for k in range(1, 6) for kind in ("zs", "nz")]
            done[key] = run_ngspice("noiseparams_bench.sp", wd, files, expect=expect)
        return done[key]

    return run


# scikit-rf's models of the same networks, from their elements.

def skrf_freq(f_hz):
    return skrf.Frequency.from_f(np.asarray(f_hz, dtype=float), unit="hz")


def skrf_two_port(cell, f_hz):
    """scikit-rf Network of tests/cases/CELL.cir, built from its elements, 50-ohm ports."""
    freq = skrf_freq(f_hz)
    m = DefinedGammaZ0(frequency=freq, z0_port=Z0)
    if cell == "tee6db":
        return m.resistor(50 / 3) ** m.shunt_resistor(200 / 3) ** m.resistor(50 / 3)
    if cell == "pi6db":
        return m.shunt_resistor(150) ** m.resistor(37.4) ** m.shunt_resistor(150)
    if cell == "rc_asym":
        return m.resistor(30) ** m.shunt_resistor(100) ** m.capacitor(2e-12)
    if cell == "gm_stage":
        return skrf.Network(frequency=freq, s=skrf.network.y2s(gm_stage_y(freq.f), z0=Z0),
                            z0=Z0)
    raise KeyError(cell)


def skrf_noisy_pad(cell, f_hz, temp_k):
    """scikit-rf Network of a resistive pad with its noise: a Circuit of the pad's
    resistors, each at temp_k by Bosma's theorem (scikit-rf's Circuit `temperature`),
    between two noiseless 50-ohm ports."""
    freq = skrf_freq(f_hz)
    p1 = Circuit.Port(freq, "p1", z0=Z0)
    p2 = Circuit.Port(freq, "p2", z0=Z0)
    gnd = Circuit.Ground(freq, "gnd")

    def r(name, value):
        return Circuit.SeriesImpedance(freq, value, name, z0=Z0)

    if cell == "tee6db":
        ra, rsh, rb = r("ra", 50 / 3), r("rsh", 200 / 3), r("rb", 50 / 3)
        cnx = [[(p1, 0), (ra, 0)], [(ra, 1), (rsh, 0), (rb, 0)], [(rsh, 1), (gnd, 0)],
               [(rb, 1), (p2, 0)]]
    elif cell == "pi6db":
        rsa, rser, rsb = r("rsa", 150), r("rser", 37.4), r("rsb", 150)
        gnd2 = Circuit.Ground(freq, "gnd2")
        cnx = [[(p1, 0), (rsa, 0), (rser, 0)], [(rser, 1), (rsb, 0), (p2, 0)],
               [(rsa, 1), (gnd, 0)], [(rsb, 1), (gnd2, 0)]]
    else:
        raise KeyError(cell)
    return Circuit(cnx, temperature=temp_k).network


def load_docs_script(name):
    """docs/NAME.py (a generator of the docs) as a module, for its tests."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "docs" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def load_sweep_script():
    """docs/plot_selftest_sweep.py as a module (tests of its pads and of its reading)."""
    return load_docs_script("plot_selftest_sweep")


# tests/cases' gm_stage: r1 at the input, rf from input to output, gm, r2 || c2 at the output
GM_STAGE = dict(r1=100.0, rf=500.0, gm=40e-3, r2=200.0, c2=1e-12)


def gm_stage_y(f):
    """gm_stage's Y parameters at the frequencies f (Hz), shape (n, 2, 2)."""
    w = 2 * np.pi * np.asarray(f)
    g = GM_STAGE
    y = np.empty((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / g["r1"] + 1 / g["rf"]
    y[:, 0, 1] = -1 / g["rf"]
    y[:, 1, 0] = g["gm"] - 1 / g["rf"]
    y[:, 1, 1] = 1 / g["rf"] + 1 / g["r2"] + 1j * w * g["c2"]
    return y

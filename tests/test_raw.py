"""The raw reader: binary and ASCII files of one ngspice run read alike; a truncated file,
a header that disagrees with itself, or an unparsable line raises RawError naming the file.

The files come from tests/cases/raw_formats.sp (one .ac, one .noise and one operating-point
plot in each file), simulated once into pytest's tmp folder; the broken ones are cut or
edited copies of them.
"""

from __future__ import annotations

import numpy as np
import pytest

from conftest import run_ngspice
from measure.raw import RawError, find_plot, read_raw

PLOTS = ["AC Analysis", "Noise Spectral Density Curves", "Operating Point"]


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    wd = run_ngspice("raw_formats.sp", tmp_path_factory.mktemp("raw"),
                     expect=("all_bin.raw", "all_ascii.raw"))
    return wd / "all_bin.raw", wd / "all_ascii.raw"


def _broken(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def _raises(path, *words):
    with pytest.raises(RawError) as info:
        read_raw(path)
    msg = str(info.value)
    assert str(path) in msg, f"RawError does not name the file: {msg}"
    for w in words:
        assert w in msg, f"RawError does not say '{w}': {msg}"
    return msg


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_plots_and_vectors(raws, which):
    plots = read_raw(raws[which])
    assert [p.name for p in plots] == PLOTS
    ac, nz, op = plots
    assert ac.complex and not nz.complex and not op.complex
    assert set(ac.vectors) >= {"frequency", "v(p1)", "v(m)", "v(s1)", "i(vs1)"}
    assert list(nz.vectors) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert ac.npoints == 5 and nz.npoints == 5 and op.npoints == 1
    np.testing.assert_allclose(ac["frequency"].real, np.linspace(0.5e9, 2.5e9, 5), rtol=1e-12)
    assert np.all(ac["frequency"].imag == 0)
    # Physics as a sanity check: the ac source is 1 V; the operating point divides 1 V.
    np.testing.assert_allclose(ac["v(s1)"], 1.0)
    np.testing.assert_allclose(op["v(p1)"], 1.0 * 100 / 150, rtol=1e-9)
    assert np.all(nz["inoise_spectrum"] > 0)


def test_binary_and_ascii_agree(raws):
    for pb, pa in zip(read_raw(raws[0]), read_raw(raws[1])):
        assert pb.name == pa.name and list(pb.vectors) == list(pa.vectors)
        for name in pb.vectors:
            np.testing.assert_allclose(pb[name], pa[name], rtol=1e-14, atol=1e-300,
                                       err_msg=f"{pb.name}: {name}")


def test_find_plot(raws):
    plots = read_raw(raws[0])
    assert find_plot(raws[0], plots, ["frequency", "inoise_spectrum"]).name == PLOTS[1]
    with pytest.raises(RawError, match=r"missing vector\(s\) v\(out\)"):
        find_plot(raws[0], plots, ["frequency", "v(out)"])
    with pytest.raises(RawError, match="ambiguous"):
        find_plot(raws[0], plots, ["frequency"])


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
@pytest.mark.parametrize("where", [0.2, 0.5, 0.75, 0.97])
def test_truncated_file_raises(raws, tmp_path, which, where):
    data = raws[which].read_bytes()
    cut = _broken(tmp_path, "cut.raw", data[: int(len(data) * where)])
    _raises(cut)


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_truncated_by_one_byte_raises(raws, tmp_path, which):
    data = raws[which].read_bytes().rstrip(b"\n")
    _raises(_broken(tmp_path, "cut.raw", data[:-1]))


def test_empty_file_raises(tmp_path):
    _raises(_broken(tmp_path, "empty.raw", b""), "no plot")


def _edit(data, old, new, count=1):
    assert data.count(old) >= count, f"{old!r} not in the file"
    return data.replace(old, new, count)


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_more_variables_listed_than_counted(raws, tmp_path, which):
    data = _edit(raws[which].read_bytes(), b"No. Variables: 3", b"No. Variables: 2")
    _raises(_broken(tmp_path, "nvars.raw", data), "more variables than No. Variables")


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_fewer_variables_listed_than_counted(raws, tmp_path, which):
    data = _edit(raws[which].read_bytes(), b"No. Variables: 3", b"No. Variables: 4")
    _raises(_broken(tmp_path, "nvars.raw", data), "No. Variables says 4")


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_more_points_counted_than_written(raws, tmp_path, which):
    # The last plot (operating point, 1 point) claims 2: its data is short.
    data = raws[which].read_bytes()
    head, sep, tail = data.rpartition(b"No. Points: 1")
    _raises(_broken(tmp_path, "npts.raw", head + b"No. Points: 2" + tail))


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_fewer_points_counted_than_written(raws, tmp_path, which):
    # The noise plot claims 4 of its 5 points: the fifth is left over where the next
    # header should start.
    data = _edit(raws[which].read_bytes(), b"No. Points: 5", b"No. Points: 4", count=2)
    data = data.replace(b"No. Points: 4", b"No. Points: 5", 1)  # the .ac plot stays whole
    _raises(_broken(tmp_path, "npts.raw", data))


def test_unparsable_value_line_raises(raws, tmp_path):
    data = raws[1].read_bytes()
    i = data.index(b"Values:\n") + len(b"Values:\n")
    j = data.index(b"\n", data.index(b"\n", i) + 1)  # the second value line
    bad = data[: data.index(b"\n", i) + 1] + b"\tnot-a-number\n" + data[j + 1:]
    _raises(_broken(tmp_path, "nan.raw", bad), "not a number")


def test_unparsable_header_line_raises(raws, tmp_path):
    data = _edit(raws[1].read_bytes(), b"Flags: complex", b"Flags complex")
    _raises(_broken(tmp_path, "hdr.raw", data), "unparsable header line")


def test_point_index_out_of_order_raises(raws, tmp_path):
    data = _edit(raws[1].read_bytes(), b"\n 1\t", b"\n 7\t")
    _raises(_broken(tmp_path, "idx.raw", data), "numbered 7")


def test_missing_file_raises(tmp_path):
    _raises(tmp_path / "nothing.raw", "can't be read")

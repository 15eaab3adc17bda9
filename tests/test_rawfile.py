import os

import numpy as np
import pytest

from moina import rawfile
from moina.errors import MeasureError
from rawwriter import plot_bytes, write_raw
import cases_build

CASES = cases_build.built()


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_files_agree(kind):
    binary = rawfile.read(os.path.join(CASES, "binary", "ac.raw"))[0]
    other = rawfile.read(os.path.join(CASES, kind, "ac.raw"))[0]
    assert other.complex and other.points == 15
    assert other.keys == ["frequency", "vin_d", "vout_d"]
    assert np.allclose(other.vector("vin_d"), binary.vector("vin_d"), rtol=1e-12)


def test_noise_total_names_are_unwrapped():
    plot = rawfile.read(os.path.join(CASES, "binary", "noise_total.raw"))[0]
    assert plot.plotname == "Integrated Noise"
    assert plot.has("onoise_total") and plot.has("onoise_total_r.xdut.ra")
    assert not plot.complex


@pytest.mark.parametrize("ascii", [False, True])
def test_several_plots_real_and_complex(tmp_path, ascii):
    first = plot_bytes("AC Analysis", {"frequency": np.array([1.0, 2.0]) + 0j,
                                       "v(x)": np.array([1 + 2j, 3 - 4j])}, ascii=ascii)
    second = plot_bytes("Transient Analysis", {"time": [0.0, 1.0, 2.0],
                                               "y": [5.0, 6.0, 7.0]}, ascii=ascii)
    path = tmp_path / "two.raw"
    path.write_bytes(first + b"\n" + second if ascii else first + second)
    plots = rawfile.read(str(path))
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].vector("x")[1] == 3 - 4j
    assert plots[1].vector("y", real=True).tolist() == [5.0, 6.0, 7.0]
    assert rawfile.plot_with(str(path), ["time", "y"]).plotname == "Transient Analysis"


def test_truncated_binary(tmp_path):
    blob = (open(os.path.join(CASES, "binary", "ac.raw"), "rb")).read()
    path = tmp_path / "ac.raw"
    path.write_bytes(blob[:-9])
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(str(path))


def test_truncated_ascii(tmp_path):
    text = open(os.path.join(CASES, "ascii", "ac.raw")).read()
    path = tmp_path / "ac.raw"
    path.write_text(text[: int(len(text) * 0.8)])
    with pytest.raises(MeasureError):
        rawfile.read(str(path))


def test_trailing_garbage(tmp_path):
    blob = (open(os.path.join(CASES, "binary", "ac.raw"), "rb")).read()
    path = tmp_path / "ac.raw"
    path.write_bytes(blob + b"\x01\x02garbage")
    with pytest.raises(MeasureError):
        rawfile.read(str(path))


@pytest.mark.parametrize("content, message", [
    (b"", "empty"),
    (b"   \n", "empty"),
    (b"* a SPICE deck, not a raw file\nr1 a b 1k\n", "not an ngspice raw file"),
    (b"\x00\x13\xff" * 40, "not an ngspice raw file"),
])
def test_not_a_raw_file(tmp_path, content, message):
    path = tmp_path / "ac.raw"
    path.write_bytes(content)
    with pytest.raises(MeasureError, match=message):
        rawfile.read(str(path))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        rawfile.read(str(tmp_path / "ac.raw"))


def test_nan_and_missing_vector(tmp_path):
    path = tmp_path / "t.raw"
    write_raw(path, "Transient Analysis", {"time": [0.0, 1.0], "y": [1.0, np.nan]})
    plot = rawfile.read(str(path))[0]
    with pytest.raises(MeasureError, match="NaN"):
        plot.vector("y")
    with pytest.raises(MeasureError, match="missing"):
        rawfile.plot_with(str(path), ["time", "vout_d"])

import numpy as np
import pytest

from moina import tones
from moina.errors import MeasureError
from rawwriter import write_raw

A1 = 5.0
A3 = -26.0
AMPLITUDE = 0.015


def intercept_dbm(a1, a3):
    peak = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10((peak / np.sqrt(2)) ** 2 / 400 / 1e-3)


def record(a1, a3, length=60e-9, seed=1):
    """Two-tone through a1 x + a3 x^3 on uneven time steps of 0.5 to 2.5 ps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 2.5e-12, int(length / 1.2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= length]
    emf = (AMPLITUDE * np.cos(2 * np.pi * 5.50e9 * time + 0.3)
           + AMPLITUDE * np.cos(2 * np.pi * 5.52e9 * time + 1.1))
    return time, emf, a1 * emf + a3 * emf ** 3


def test_iip3_matches_closed_form():
    iip3, im3, pin = tones.two_tone(*record(A1, A3))
    assert iip3 == pytest.approx(intercept_dbm(A1, A3), abs=0.1)
    assert pin == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 2 / 400 / 1e-3), abs=1e-3)
    assert im3 == pytest.approx(2 * (pin - intercept_dbm(A1, A3)), abs=0.2)


def test_iip3_catches_doubled_a3():
    iip3, _, _ = tones.two_tone(*record(A1, 2 * A3))
    assert abs(iip3 - intercept_dbm(A1, A3)) > 1.0
    assert iip3 == pytest.approx(intercept_dbm(A1, A3) - 10 * np.log10(2), abs=0.1)


def test_linear_system_is_below_floor():
    with pytest.raises(MeasureError, match="floor"):
        tones.two_tone(*record(A1, 0.0))


def test_short_record_fails():
    with pytest.raises(MeasureError, match="beat period"):
        tones.two_tone(*record(A1, A3, length=45e-9))


def test_iip3_from_file(tmp_path):
    time, emf, out = record(A1, A3)
    write_raw(tmp_path / "iip3.raw", "Transient Analysis",
              {"time": time, "v(vemf)": emf, "v(vout_d)": out}, kinds={"time": "time"})
    figures = tones.measure(str(tmp_path)).figures()
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm(A1, A3), abs=0.1)

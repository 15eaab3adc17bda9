import numpy as np
import pytest

from moina import function
from moina.errors import MeasureError
from rawwriter import write_raw

DISABLED_A = 2e-6
CLAMP_A = 3e-9
ENABLED_A = 5e-3
TAU_S = 50e-9
EDGE_S = 50e-9
TONE_S = 1050e-9
GAIN_DB = 17.0


def trace(tau=TAU_S, seed=2):
    """Enable, settle and tone on uneven steps, coarse before the tone."""
    generator = np.random.default_rng(seed)
    coarse = np.cumsum(generator.uniform(0.05e-9, 0.4e-9, 4000))
    coarse = coarse[coarse < TONE_S - 1e-12]
    fine = TONE_S + np.cumsum(generator.uniform(1e-12, 4e-12, 8000))
    fine = fine[fine <= TONE_S + 20e-9]
    time = np.concatenate([[0.0], coarse, [TONE_S], fine])

    en = np.clip((time - EDGE_S) / 1e-9, 0, 1) * 1.2
    enable = EDGE_S + 0.5e-9
    rise = np.clip(time - enable, 0, None)
    current = np.where(time < enable, DISABLED_A,
                       ENABLED_A - (ENABLED_A - DISABLED_A) * np.exp(-rise / tau))
    tone = np.where(time >= TONE_S, 1.0, 0.0)
    phase = 2 * np.pi * 5.5e9 * (time - TONE_S)
    vemf = tone * 0.01 * np.sin(phase)
    vin = tone * 0.005 * np.sin(phase + 0.2)
    vout = tone * 0.005 * 10 ** (GAIN_DB / 20) * np.sin(phase + 1.0) + 0.01
    clamp = np.full_like(time, CLAMP_A)
    return {"time": time, "en": en, "i(isupply)": 0.9 * current, "i(iref)": 0.1 * current,
            "iclamp": clamp, "v(vemf)": vemf, "vin_d": vin, "vout_d": vout}


def test_function_figures(tmp_path):
    write_raw(tmp_path / "function.raw", "Transient Analysis", trace(), kinds={"time": "time"})
    figures = function.measure(str(tmp_path)).figures()
    assert figures["disabled_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["clamp_leak_ua"] == pytest.approx(CLAMP_A * 1e6, rel=1e-6)
    assert figures["enabled_ua"] == pytest.approx(5000.0, rel=1e-6)
    expected = TAU_S * np.log((ENABLED_A - DISABLED_A) / (0.01 * ENABLED_A)) * 1e9
    assert figures["startup_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=1e-3)


def test_not_settled_before_tone(tmp_path):
    write_raw(tmp_path / "function.raw", "Transient Analysis", trace(tau=400e-9),
              kinds={"time": "time"})
    with pytest.raises(MeasureError):
        function.measure(str(tmp_path))


def test_missing_vector(tmp_path):
    vectors = trace()
    del vectors["i(iref)"]
    write_raw(tmp_path / "function.raw", "Transient Analysis", vectors, kinds={"time": "time"})
    with pytest.raises(MeasureError, match="iref"):
        function.measure(str(tmp_path))


def test_missing_clamp_vector(tmp_path):
    vectors = trace()
    del vectors["iclamp"]
    write_raw(tmp_path / "function.raw", "Transient Analysis", vectors, kinds={"time": "time"})
    with pytest.raises(MeasureError, match="iclamp"):
        function.measure(str(tmp_path))

import tomllib
from pathlib import Path

import numpy as np
import pytest

from moina import modes
from moina.errors import MeasureError
from rawwriter import write_raw

CASE = tomllib.loads((Path(__file__).parent / "cases" / "modes.toml").read_text())
COLUMNS = {"off": 0, "high": 1, "step": 2, "bypass": 3}
CODES = {"high": (0, 0), "step": (1, 0), "bypass": (0, 1)}
TONE_HZ = 5.5e9
BURST_S = 110 / TONE_HZ
EDGE_S = 0.1e-9


def timeline(sequence, dwell, tone="none", seed=3):
    """Edge times and an uneven time grid, fine wherever a tone runs."""
    generator = np.random.default_rng(seed)
    enable = CASE["en_rise_ns"] * 1e-9
    edges = [enable + index * dwell for index in range(len(sequence) + 1)]
    stop = edges[-1]
    coarse = np.cumsum(generator.uniform(0.05e-9, 0.4e-9, int(3 * stop / 0.2e-9)))
    coarse = coarse[coarse < stop]
    pieces = [[0.0], coarse, [stop]]
    if tone == "window":
        for end in edges[1:]:
            fine = end - BURST_S + np.cumsum(generator.uniform(1e-12, 4e-12, 12000))
            pieces.append(fine[fine < end])
    elif tone == "continuous":
        pieces.append(np.cumsum(generator.uniform(4e-12, 12e-12, int(stop / 8e-12) + 10)))
    for edge in edges:
        pieces.append(edge + np.array([0, EDGE_S / 2, EDGE_S]))
    time = np.unique(np.concatenate(pieces))
    return time[time <= stop], edges


def settling(time, levels, taus, sequence, edges):
    """Each trace settling exponentially to its level in each mode."""
    traces = {}
    for name, values in levels.items():
        tau = taus[name] * 1e-9
        trace = np.full_like(time, values[COLUMNS["off"]])
        level = values[COLUMNS["off"]]
        for mode, start, stop in zip(sequence, edges[:-1], edges[1:]):
            crossing = start + EDGE_S / 2
            span = time >= crossing
            if stop != edges[-1]:
                span &= time < stop + EDGE_S / 2
            target = values[COLUMNS[mode]]
            trace[span] = target + (level - target) * np.exp(-(time[span] - crossing) / tau)
            level = target + (level - target) * np.exp(-(stop + EDGE_S / 2 - crossing) / tau)
        traces[name] = trace
    return traces


def pins(time, sequence, edges, vdd):
    def ramp(at, rising):
        fraction = np.clip((time - at) / EDGE_S, 0, 1)
        return fraction if rising else 1 - fraction

    en = ramp(edges[0], True) * vdd
    step = np.zeros_like(time)
    byp = np.zeros_like(time)
    codes = [(0, 0)] + [CODES[mode] for mode in sequence]
    for at, before, after in zip(edges, codes[:-1], codes[1:]):
        for pin, old, new in ((step, before[0], after[0]), (byp, before[1], after[1])):
            if old != new:
                moving = time >= at
                pin[moving] = (ramp(at, new == 1) * vdd)[moving]
    return {"en": en, "mode_step": step, "mode_byp": byp}


def modes_raw(folder, sequence=None, tone="none", taus=None, gains=None, drop=None, dwell=None):
    sequence = sequence or CASE["sequence"]
    dwell = dwell or CASE["dwell_ns"] * 1e-9
    time, edges = timeline(sequence, dwell, tone)
    vdd = CASE["vdd"]
    vectors = {"time": time}
    vectors.update(pins(time, sequence, edges, vdd))
    vectors.update(settling(time, CASE["levels"], {**CASE["tau_ns"], **(taus or {})},
                            sequence, edges))

    # Tone at the source, the port and the mixer gates
    gains = gains or CASE["gain_db"]
    emf = np.zeros_like(time)
    gain = np.zeros_like(time)
    for mode, start, stop in zip(sequence, edges[:-1], edges[1:]):
        inside = (time > start) & (time <= stop)
        gain[inside] = 10 ** (gains[mode] / 20)
        if tone == "window":
            burst = inside & (time >= stop - BURST_S)
            emf[burst] = np.sin(2 * np.pi * TONE_HZ * (time[burst] - stop + BURST_S))
    if tone == "continuous":
        emf = np.sin(2 * np.pi * TONE_HZ * time)
    emf *= CASE["tone_v"]
    port = CASE["port_ratio"] * CASE["tone_v"] * np.sin(
        2 * np.pi * TONE_HZ * time + 0.3) * (emf != 0)
    vectors["isupply"] = vectors.pop("isupply")
    vectors["iref"] = np.full_like(time, 100e-6)
    vectors["vemf"] = emf
    vectors["vin_d"] = port
    vectors["vout_d"] = gain * CASE["port_ratio"] * CASE["tone_v"] * np.sin(
        2 * np.pi * TONE_HZ * time + 1.1) * (emf != 0)
    for name in drop or []:
        del vectors[name]
    write_raw(folder / "modes.raw", "Transient Analysis", vectors, kinds={"time": "time"})
    return edges


def expected_settle(old, new, taus=None):
    """Latest band entry over every trace for one change, in ns."""
    taus = {**CASE["tau_ns"], **(taus or {})}
    reference = CASE["levels"]["isupply"][COLUMNS["high"]]
    latest = 0.0
    for name, values in CASE["levels"].items():
        band = modes.CURRENT_BAND * reference if name == "isupply" else modes.NODE_BAND_V
        step = abs(values[COLUMNS[new]] - values[COLUMNS[old]])
        if step > band:
            latest = max(latest, taus[name] * np.log(step / band))
    return latest


def test_settling_and_currents(tmp_path):
    modes_raw(tmp_path)
    figures = modes.measure(str(tmp_path)).figures()
    for old, new in modes.CHANGES:
        assert figures[f"settle_{old}_{new}_ns"] == pytest.approx(expected_settle(old, new), abs=0.5)
    assert figures["settle_enable_ns"] == pytest.approx(expected_settle("off", "high"), abs=0.5)
    currents = CASE["levels"]["isupply"]
    assert figures["current_high_3_ua"] == pytest.approx(currents[1] * 1e6, rel=1e-4)
    assert figures["current_step_2_ua"] == pytest.approx(currents[2] * 1e6, rel=1e-4)
    assert figures["current_bypass_1_ua"] == pytest.approx(currents[3] * 1e6, abs=0.05)
    assert not any(name.startswith("gain_") for name in figures)


def test_gains_with_tone_window(tmp_path):
    modes_raw(tmp_path, tone="window")
    figures = modes.measure_window(str(tmp_path)).figures()
    for mode, gain in CASE["gain_db"].items():
        assert figures[f"gain_{mode}_1_db"] == pytest.approx(gain, abs=1e-3)
        assert figures[f"gain_{mode}_min_db"] == pytest.approx(gain, abs=1e-3)
        assert figures[f"gain_{mode}_max_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["settle_bypass_high_ns"] == pytest.approx(expected_settle("bypass", "high"), abs=1.0)


def test_node_never_settles(tmp_path):
    modes_raw(tmp_path, taus={"g_p": 250})
    with pytest.raises(MeasureError, match="g_p"):
        modes.measure(str(tmp_path))


def test_missing_vector(tmp_path):
    modes_raw(tmp_path, drop=["rep"])
    with pytest.raises(MeasureError, match="rep"):
        modes.measure(str(tmp_path))


def test_change_missing(tmp_path):
    modes_raw(tmp_path, sequence=["high", "step", "bypass", "high", "bypass", "step"])
    with pytest.raises(MeasureError, match="step to high occurs 0 times"):
        modes.measure(str(tmp_path))


def test_tone_missing(tmp_path):
    modes_raw(tmp_path)
    with pytest.raises(MeasureError, match="has no tone"):
        modes.measure_window(str(tmp_path))


def test_tone_where_none_is_expected(tmp_path):
    modes_raw(tmp_path, tone="window")
    with pytest.raises(MeasureError, match="where none is expected"):
        modes.measure(str(tmp_path))


def test_tone_too_small(tmp_path):
    modes_raw(tmp_path, tone="window", gains={**CASE["gain_db"], "step": -200})
    with pytest.raises(MeasureError, match="no 5.5 GHz tone"):
        modes.measure_window(str(tmp_path))


def envelope_settle(old, new, tau):
    """Time for a tone envelope moving exponentially to enter 0.5 dB of its end, in ns."""
    ratio = 10 ** ((CASE["gain_db"][old] - CASE["gain_db"][new]) / 20) - 1
    edge = 10 ** (modes.ENVELOPE_BAND_DB / 20) - 1 if ratio > 0 else 1 - 10 ** (-modes.ENVELOPE_BAND_DB / 20)
    return tau * np.log(abs(ratio) / edge)


def test_envelope_settling(tmp_path):
    dwell = 150e-9
    tau = 10e-9
    edges = modes_raw(tmp_path, tone="continuous", dwell=dwell)

    # The gain moves exponentially after each change, with a baseband step on top
    path = tmp_path / "modes.raw"
    from moina.function import read
    _, vectors = read(str(tmp_path), "modes.raw", modes.PINS + ["vemf", "vin_d", "vout_d", "isupply"]
                      + modes.NODES + ["iref"])
    time = vectors["time"]
    gain = np.full_like(time, 10 ** (CASE["gain_db"]["high"] / 20))
    sequence = CASE["sequence"]
    level = gain[0]
    for mode, start, stop in zip(sequence, edges[:-1], edges[1:]):
        target = 10 ** (CASE["gain_db"][mode] / 20)
        span = time >= start
        gain[span] = target + (level - target) * np.exp(-(time[span] - start) / tau)
        level = target + (level - target) * np.exp(-(stop - start) / tau)
    baseband = sum(0.05 * np.exp(-(time - start) / 5e-9) * (time >= start) for start in edges[1:-1])
    vectors["vout_d"] = gain * CASE["port_ratio"] * CASE["tone_v"] * np.sin(
        2 * np.pi * TONE_HZ * time + 1.1) + baseband
    write_raw(path, "Transient Analysis", vectors, kinds={"time": "time"})

    figures = modes.measure_continuous(str(tmp_path)).figures()
    for old, new in zip(sequence[:-1], sequence[1:]):
        expected = envelope_settle(old, new, tau * 1e9)
        assert figures[f"envelope_{old}_{new}_ns"] == pytest.approx(expected + 1.0, abs=1.5)
    assert figures["gain_step_2_db"] == pytest.approx(CASE["gain_db"]["step"], abs=0.01)


def disabled_raw(folder, codes, drift=0.0):
    """EN low through the given (step, byp) codes, 400 ns each, then EN high with both pins high."""
    vdd = CASE["vdd"]
    generator = np.random.default_rng(5)
    hold = 400e-9
    stop = hold * (len(codes) + 1)
    time = np.unique(np.concatenate([[0.0], np.cumsum(generator.uniform(0.05e-9, 0.4e-9, 20000)),
                                     [stop]]))
    time = time[time <= stop]
    index = np.minimum((time // hold).astype(int), len(codes))
    table = np.array(list(codes) + [(1, 1)])
    step = table[index, 0] * vdd
    byp = table[index, 1] * vdd
    en = (index == len(codes)) * vdd
    pulldown = 1.2e-6
    leak = 8e-9 * (1 + drift * (time % hold) / hold)
    vectors = {"time": time, "en": en, "mode_step": step, "mode_byp": byp,
               "isupply": leak + 3e-6 * en / vdd, "iref": np.full_like(time, 2e-9),
               "istep": step / vdd * pulldown - 1.4e-9 * (1 - step / vdd),
               "ibyp": byp / vdd * pulldown * 1.01 - 1.4e-9 * (1 - byp / vdd)}
    write_raw(folder / "modes_disabled.raw", "Transient Analysis", vectors, kinds={"time": "time"})


def test_disabled_currents(tmp_path):
    disabled_raw(tmp_path, [(0, 0), (0, 1), (1, 0), (1, 1)])
    figures = modes.measure_disabled(str(tmp_path)).figures()
    assert figures["disabled_step0_byp0_vdd_ua"] == pytest.approx(0.008, rel=1e-6)
    assert figures["disabled_step0_byp0_step_pin_ua"] == pytest.approx(-0.0014, rel=1e-6)
    assert figures["disabled_step1_byp1_total_ua"] == pytest.approx(0.008 + 0.002 + 1.2 + 1.212,
                                                                    rel=1e-6)
    assert figures["disabled_max_ua"] == figures["disabled_step1_byp1_total_ua"]
    assert figures["pulldown_byp_ua"] == pytest.approx(1.212, rel=1e-6)
    assert figures["pulldown_max_ua"] == pytest.approx(1.212, rel=1e-6)


def test_disabled_code_missing(tmp_path):
    disabled_raw(tmp_path, [(0, 0), (0, 1), (1, 1)])
    with pytest.raises(MeasureError, match=r"\(0, 1, 0\)"):
        modes.measure_disabled(str(tmp_path))


def test_disabled_not_settled(tmp_path):
    disabled_raw(tmp_path, [(0, 0), (0, 1), (1, 0), (1, 1)], drift=50.0)
    with pytest.raises(MeasureError, match="not settled"):
        modes.measure_disabled(str(tmp_path))

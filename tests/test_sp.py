import os

import numpy as np
import pytest

from moina import sp
from moina.errors import MeasureError
from rawwriter import write_raw
import cases_build

CASES = cases_build.built()

# Differential is p minus n over root two, common is their mean over root
# two, pairs (1, 2) at the input and (3, 4) at the output.
MODES = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def by_matrix(s):
    mixed = MODES @ s @ MODES.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:]


def test_floating_150_ohm_at_input():
    single = np.zeros((1, 4, 4), dtype=complex)
    single[0, :2, :2] = [[0.6, 0.4], [0.4, 0.6]]
    differential, common = sp.mixed_mode([5.5e9], single)
    assert 20 * np.log10(abs(differential[0, 0, 0])) == pytest.approx(-13.98, abs=0.01)
    assert 20 * np.log10(abs(common[0, 0, 0])) == pytest.approx(0.0, abs=1e-9)
    assert abs(common[0, 0, 0] - 1) < 1e-12
    assert np.allclose(differential[0, 1, :], 0) and np.allclose(common[0, 1, :], 0)


def test_pairing_and_sign():
    gain = 4.0
    single = np.zeros((1, 4, 4), dtype=complex)
    single[0, 2, 0], single[0, 2, 1] = gain / 2, -gain / 2
    single[0, 3, 0], single[0, 3, 1] = -gain / 2, gain / 2
    differential, common = sp.mixed_mode([5.5e9], single)
    assert differential[0, 1, 0] == pytest.approx(gain)
    assert np.allclose(differential[0, [0, 0, 1], [0, 1, 1]], 0)
    assert np.allclose(common, 0)


def test_stability_textbook_cases():
    matched_pad = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, delta = sp.stability(matched_pad)
    assert k[0] == pytest.approx(2.125) and delta[0] == pytest.approx(0.25)

    nearly_unilateral = np.array([[[0.5, 0.01], [4.0, 0.5]]], dtype=complex)
    k, delta = sp.stability(nearly_unilateral)
    assert k[0] == pytest.approx(6.80125) and delta[0] == pytest.approx(0.21)

    unilateral = np.array([[[0.5, 0.0], [4.0, 0.5]]], dtype=complex)
    with pytest.raises(MeasureError, match="reverse coupling"):
        sp.stability(unilateral)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_case_against_matrix(kind):
    folder = os.path.join(CASES, kind)
    frequency, s = sp.read_four_port(os.path.join(folder, "sp.raw"))
    differential, common = by_matrix(s)
    figures = sp.measure(folder).figures()
    for mode, two_port in (("dm", differential), ("cm", common)):
        k, delta = sp.stability(two_port)
        assert figures[f"k_{mode}_min"] == pytest.approx(k.min(), rel=1e-6)
        assert figures[f"delta_{mode}_max"] == pytest.approx(delta.max(), rel=1e-6)
        assert figures[f"k_{mode}_min_freq_ghz"] == pytest.approx(frequency[np.argmin(k)] / 1e9)
    assert np.allclose(sp.mixed_mode(frequency, s)[0], differential)


def write_sp(path, frequency, differential, common):
    mixed = np.zeros((frequency.size, 4, 4), dtype=complex)
    mixed[:, :2, :2] = differential
    mixed[:, 2:, 2:] = common
    single = MODES.T @ mixed @ MODES
    vectors = {"frequency": frequency + 0j}
    for row in range(4):
        for column in range(4):
            vectors[f"s_{row + 1}_{column + 1}"] = single[:, row, column]
    write_raw(path, "SP Analysis", vectors, kinds={"frequency": "frequency"})


def test_worst_over_file(tmp_path):
    frequency = np.array([0.1e9, 5e9, 10e9, 20e9])
    differential = np.zeros((4, 2, 2), dtype=complex)
    differential[:, 1, 0] = 4.0
    differential[:, 0, 1] = [0.01, 0.02, 0.05, 0.03]
    differential[:, 0, 0] = differential[:, 1, 1] = 0.3
    common = np.zeros((4, 2, 2), dtype=complex)
    common[:, 1, 0] = 0.1
    common[:, 0, 1] = 0.1
    common[:, 0, 0] = [0.2, 0.3, 0.4, 0.9]
    common[:, 1, 1] = 0.5
    write_sp(tmp_path / "sp.raw", frequency, differential, common)
    figures = sp.measure(str(tmp_path)).figures()

    k_dm, delta_dm = sp.stability(differential)
    assert figures["k_dm_min"] == pytest.approx(k_dm[2], rel=1e-6)
    assert figures["k_dm_min_freq_ghz"] == pytest.approx(10.0)
    assert figures["delta_dm_max"] == pytest.approx(0.11, rel=1e-6)
    assert figures["delta_dm_max_freq_ghz"] == pytest.approx(10.0)
    k_cm, delta_cm = sp.stability(common)
    assert figures["k_cm_min"] == pytest.approx(k_cm[3], rel=1e-6)
    assert figures["k_cm_min_freq_ghz"] == pytest.approx(20.0)
    assert figures["delta_cm_max"] == pytest.approx(0.44, rel=1e-6)
    assert figures["delta_cm_max_freq_ghz"] == pytest.approx(20.0)


def test_span_not_covered(tmp_path):
    frequency = np.array([0.1e9, 5e9, 10e9])
    two_port = np.tile(np.array([[0.1, 0.1], [2.0, 0.1]], dtype=complex), (3, 1, 1))
    write_sp(tmp_path / "sp.raw", frequency, two_port, two_port)
    with pytest.raises(MeasureError, match="cover"):
        sp.measure(str(tmp_path))


def test_zero_reverse_coupling_fails(tmp_path):
    frequency = np.array([0.1e9, 5e9, 20e9])
    two_port = np.tile(np.array([[0.1, 0.0], [2.0, 0.1]], dtype=complex), (3, 1, 1))
    write_sp(tmp_path / "sp.raw", frequency, two_port, two_port)
    with pytest.raises(MeasureError, match="reverse coupling"):
        sp.measure(str(tmp_path))

import os

import numpy as np
import pytest

from moina import ac, noise
from moina.errors import MeasureError
from rawwriter import write_raw
import cases_build

CASES = cases_build.built()
BOLTZMANN = 1.380649e-23


def port_case(frequency):
    """Expected S11 and gain of the port_ac.sp circuit."""
    omega = 2 * np.pi * frequency
    load = 100 + 1 / (1j * omega * 0.2e-12)
    zin = 1 / (1 / 150 + 1j * omega * 0.1e-12 + 1 / load)
    s11 = (zin - 100) / (zin + 100)
    gain = np.abs((1 / (1j * omega * 0.2e-12)) / load)
    return 20 * np.log10(np.abs(s11)), 20 * np.log10(gain)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_of_ngspice_case(kind):
    figures = ac.measure(os.path.join(CASES, kind)).figures()
    frequency = np.linspace(5e9, 6e9, 15)
    band = (frequency >= 5.15e9) & (frequency <= 5.85e9)
    s11_db, gain_db = port_case(frequency[band])
    assert figures["s11_max_db"] == pytest.approx(s11_db.max(), abs=1e-4)
    assert figures["s11_max_freq_ghz"] == pytest.approx(frequency[band][-1] / 1e9)
    assert figures["gain_min_db"] == pytest.approx(gain_db.min(), abs=1e-4)
    assert figures["gain_max_db"] == pytest.approx(gain_db.max(), abs=1e-4)
    assert figures["gain_max_freq_ghz"] == pytest.approx(frequency[band][0] / 1e9)
    assert figures["gain_5p5_db"] == pytest.approx(port_case(np.array([5.5e9]))[1][0], abs=1e-4)


def write_ac(folder, frequency, zin, gain):
    vin = zin / (zin + 100)
    write_raw(folder / "ac.raw", "AC Analysis",
              {"frequency": frequency + 0j, "v(vin_d)": vin + 0j, "v(vout_d)": gain * vin + 0j})


def test_ac_mismatched_port_and_worst(tmp_path):
    frequency = np.linspace(5.0e9, 6.0e9, 11)
    gain = np.linspace(8.0, 6.0, 11)
    write_ac(tmp_path, frequency, np.full(11, 150.0), gain)
    figures = ac.measure(str(tmp_path)).figures()
    assert figures["s11_max_db"] == pytest.approx(-13.9794, abs=0.01)
    assert figures["gain_max_db"] == pytest.approx(20 * np.log10(7.6), abs=1e-4)
    assert figures["gain_max_freq_ghz"] == pytest.approx(5.2)
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(6.4), abs=1e-4)
    assert figures["gain_min_freq_ghz"] == pytest.approx(5.8)
    assert figures["gain_5p5_db"] == pytest.approx(20 * np.log10(7.0), abs=1e-4)


def test_ac_band_not_covered(tmp_path):
    frequency = np.linspace(5.2e9, 6.0e9, 9)
    write_ac(tmp_path, frequency, np.full(9, 100.0), np.full(9, 7.0))
    with pytest.raises(MeasureError, match="cover"):
        ac.measure(str(tmp_path))


def test_ac_too_few_band_points(tmp_path):
    frequency = np.array([5.0e9, 5.3e9, 5.6e9, 6.0e9])
    write_ac(tmp_path, frequency, np.full(4, 100.0), np.full(4, 7.0))
    with pytest.raises(MeasureError, match="at least 3"):
        ac.measure(str(tmp_path))


def test_noise_figure_known_case():
    assert noise.noise_figure_db(np.sqrt(4 * BOLTZMANN * 290 * 100)) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_db(0.0) == 0.0


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_noise_of_ngspice_case(kind):
    report = noise.measure(os.path.join(CASES, kind))
    assert report.figures()["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    notes = [line for line in report.lines if "=" not in line]
    assert notes == ["contributor 1  r.xdut.ra  60.0 % of output noise",
                     "contributor 2  r.xdut.rb  40.0 % of output noise"]


def write_noise(folder, frequency, inoise, extra=None):
    vectors = {"frequency": frequency, "inoise_spectrum": inoise,
               "onoise_spectrum": 3 * np.asarray(inoise)}
    vectors.update(extra or {})
    write_raw(folder / "noise_spectrum.raw", "Noise Spectral Density Curves", vectors)
    write_raw(folder / "noise_total.raw", "Integrated Noise",
              {"v(onoise_total)": [1e-6], "v(inoise_total)": [3e-7]})


def test_noise_spot_and_missing_devices(tmp_path):
    density = np.sqrt(4 * BOLTZMANN * 290 * 100)
    write_noise(tmp_path, [5.4999e9], [density])
    report = noise.measure(str(tmp_path))
    assert report.figures()["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert any("no per-device" in line for line in report.lines)


def test_noise_ranks_devices_not_sources(tmp_path):
    total = 3e-9
    shares = {"m.xdut.xm1.nsg13_lv_nmos": 0.5, "m.xdut.xm2.nsg13_lv_nmos": 0.3,
              "r.xdut.rb": 0.15, "r.xdut.rb_2": 0.05}
    extra = {}
    for device, share in shares.items():
        extra[f"onoise_{device}"] = [total * np.sqrt(share)]
        extra[f"onoise_{device}_id"] = [total * np.sqrt(share * 0.9)]
        extra[f"onoise_{device}_1overf"] = [total * np.sqrt(share * 0.1)]
    write_noise(tmp_path, [5.5e9], [1e-9], extra)
    notes = [line for line in noise.measure(str(tmp_path)).lines if "=" not in line]
    assert notes == [
        "contributor 1  m.xdut.xm1.nsg13_lv_nmos  50.0 % of output noise",
        "contributor 2  m.xdut.xm2.nsg13_lv_nmos  30.0 % of output noise",
        "contributor 3  r.xdut.rb  15.0 % of output noise",
        "contributor 4  r.xdut.rb_2  5.0 % of output noise",
    ]


def test_noise_point_too_far(tmp_path):
    write_noise(tmp_path, [5.502e9], [1e-9])
    with pytest.raises(MeasureError, match="within"):
        noise.measure(str(tmp_path))


def test_noise_groups_repeated_instances(tmp_path):
    total = 3e-9
    shares = {f"n.xdut.xcore.xinput.xm1p_{index}.nsg13_lv_nmos": 0.02 for index in range(1, 26)}
    shares["r.xdut.xind.rlg_p"] = 0.3
    shares["r.xdut.rb_2"] = 0.2
    extra = {f"onoise_{device}": [total * np.sqrt(share)] for device, share in shares.items()}
    write_noise(tmp_path, [5.5e9], [1e-9], extra)
    notes = [line for line in noise.measure(str(tmp_path)).lines if "=" not in line]
    assert notes == [
        "contributor 1  n.xdut.xcore.xinput.xm1p_*.nsg13_lv_nmos (25 instances)  50.0 % of output noise",
        "contributor 2  r.xdut.xind.rlg_p  30.0 % of output noise",
        "contributor 3  r.xdut.rb_2  20.0 % of output noise",
    ]

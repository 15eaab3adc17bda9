import shutil
import subprocess

import numpy as np
import pytest

from moina import noise, tones
from test_tones import intercept_dbm

SPICEINIT = "set num_threads=1\n"


def simulate(folder, deck):
    """Run a deck with ngspice; a missing ngspice fails the test."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


NOISE_DECK = """moina single-point noise
vs ep en dc 0 ac 1
rg en 0 1e9 noisy=0
rsp ep rf_p 50 noisy=0
rsn en rf_n 50 noisy=0
.subckt term a b
ra a m 70
rb m b 30
.ends
xdut rf_p rf_n term
.temp 16.85
.control
noise v(rf_p,rf_n) vs lin 1 5.5e9 5.5e9 {summary}
write noise_spectrum.raw all
noise v(rf_p,rf_n) vs lin 2 5.5e9 5.6e9 1
write noise_total.raw all
.endc
.end
"""


# A single-point noise run makes no integrated plot, so the plot names of
# later runs shift. The deck writes each file from the current plot.


def test_single_point_noise_keeps_devices_in_noise1(tmp_path):
    simulate(tmp_path, NOISE_DECK.format(summary="1"))
    report = noise.measure(str(tmp_path))
    assert report.figures()["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert "contributor 1  r.xdut.ra  70.0 % of output noise" in report.lines


def test_noise_without_devices_falls_back_to_noise2(tmp_path):
    simulate(tmp_path, NOISE_DECK.format(summary=""))
    report = noise.measure(str(tmp_path))
    assert "contributor 1  r.xdut.ra  70.0 % of integrated output noise" in report.lines


TWO_TONE_DECK = """moina two-tone through a cubic
v1 e 0 dc 0 sin(0 {amplitude} 5.50e9 0 0 17) 
v2 f e dc 0 sin(0 {amplitude} 5.52e9 0 0 63)
rload f 0 1k
bcube out 0 v = {a1} * v(f) + ({a3}) * v(f) * v(f) * v(f)
rout out 0 1k
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
.control
tran 2p 60n 0 2p
let vemf = v(f)
let vout_d = v(out)
write iip3.raw time vemf vout_d
.endc
.end
"""


# Default tolerances leave Newton errors near the IM3 level, so the deck
# tightens them.


def test_two_tone_from_ngspice(tmp_path):
    simulate(tmp_path, TWO_TONE_DECK.format(amplitude=0.015, a1=5.0, a3=-26.0))
    figures = tones.measure(str(tmp_path)).figures()
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm(5.0, -26.0), abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(10 * np.log10(0.015 ** 2 / 2 / 400 / 1e-3), abs=0.01)

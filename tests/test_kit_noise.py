"""The kit's rppd must make thermal noise, or the NF of moina would read low."""
import os
import re
import subprocess

import pytest

from moina.noise import BOLTZMANN

DECK = """rppd thermal noise
.lib {models}/cornerRES.lib res_typ
.temp 27
ibias 0 a dc 10u ac 1
xr a 0 0 rppd w=1u l=10u
.control
op
let resistance = v(a) / 10u
print resistance
noise v(a) ibias lin 1 1e9 1e9
print onoise_spectrum
.endc
.end
"""


def test_rppd_noise_is_4ktr(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    kit = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {kit}/osdi/r3_cmc.osdi\n")
    (tmp_path / "rppd.sp").write_text(DECK.format(models=f"{kit}/models"))
    done = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(resistance|onoise_spectrum) = (\S+)", done.stdout))
    assert set(values) == {"resistance", "onoise_spectrum"}, done.stdout
    resistance, density = float(values["resistance"]), float(values["onoise_spectrum"])
    assert 2000 < resistance < 4000
    expected = (4 * BOLTZMANN * 300.15 * resistance) ** 0.5
    assert density == pytest.approx(expected, rel=0.02)

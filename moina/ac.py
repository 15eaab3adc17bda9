import os

import numpy as np

from . import rawfile
from .errors import MeasureError
from .report import Report
from .worst import check_covers, check_increasing, inside, nearest, worst

SOURCE_OHMS = 100.0
BAND_HZ = (5.15e9, 5.85e9)
CENTRE_HZ = 5.5e9


def measure(folder):
    path = os.path.join(folder, "ac.raw")
    plot = rawfile.plot_with(path, ["frequency", "vin_d", "vout_d"])
    frequency = plot.vector("frequency", real=True)
    vin = plot.vector("vin_d")
    vout = plot.vector("vout_d")

    check_increasing(frequency, "frequency", path)
    check_covers(frequency, *BAND_HZ, "frequency", path)
    band = inside(frequency, *BAND_HZ)
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"{path}: only {np.count_nonzero(band)} points "
                           f"within 5.15 to 5.85 GHz, at least 3 are needed")
    frequency, vin, vout = frequency[band], vin[band], vout[band]

    # Port figures
    if np.any(vin == 1) or np.any(vin == 0):
        raise MeasureError(f"{path}: vin_d equals 0 or 1 V, input is shorted or open")
    zin = SOURCE_OHMS * vin / (1 - vin)
    s11 = (zin - SOURCE_OHMS) / (zin + SOURCE_OHMS)
    s11_db = 20 * np.log10(np.abs(s11))
    gain_db = 20 * np.log10(np.abs(vout / vin))

    s11_max, s11_freq = worst(frequency, s11_db, "max")
    gain_min, gain_min_freq = worst(frequency, gain_db, "min")
    gain_max, gain_max_freq = worst(frequency, gain_db, "max")
    centre = nearest(frequency, CENTRE_HZ)

    report = Report()
    report.figure("s11_max_db", s11_max)
    report.figure("s11_max_freq_ghz", s11_freq / 1e9)
    report.figure("gain_min_db", gain_min)
    report.figure("gain_min_freq_ghz", gain_min_freq / 1e9)
    report.figure("gain_max_db", gain_max)
    report.figure("gain_max_freq_ghz", gain_max_freq / 1e9)
    report.figure("gain_5p5_db", gain_db[centre])
    return report

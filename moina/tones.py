import os

import numpy as np
from scipy.interpolate import CubicSpline

from . import rawfile
from .errors import MeasureError
from .report import Report

SOURCE_OHMS = 100.0
F1_HZ = 5.50e9
F2_HZ = 5.52e9
BEAT_S = 1 / (F2_HZ - F1_HZ)
SAMPLES = 1 << 16
FLOOR_MARGIN_DB = 10.0
# Bins this far from the carriers, their harmonics and DC only hold
# products of order above 100, so they show the numerical floor.
QUIET_BANDS_HZ = ((2.0e9, 3.5e9), (7.5e9, 9.0e9))
TONE_BALANCE_DB = 1.0
SILENT_V = 1e-9


def distinct_times(time, path):
    """Mask that keeps the last of any repeated time points.

    The spline needs strictly increasing time, and ngspice can repeat a
    time point at a breakpoint.
    """
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return np.concatenate([steps > 0, [True]])


def resample(time, values, start, stop, count):
    """Cubic-spline resample on count points from start, stop excluded."""
    grid = start + (stop - start) * np.arange(count) / count
    return CubicSpline(time, values)(grid)


def around(time, values, start, stop):
    """Simulator points over start..stop, with a few to spare for the spline."""
    low = max(np.searchsorted(time, start) - 4, 0)
    high = min(np.searchsorted(time, stop) + 4, time.size)
    return time[low:high], values[low:high]


def spectrum(samples):
    """Peak amplitude per bin of a real record of whole periods."""
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    amplitude[0] /= 2
    return amplitude


def two_tone(time, emf, out, path="two-tone record"):
    """IIP3 in dBm, IM3 in dBc and available power per tone in dBm."""
    keep = distinct_times(time, path)
    time, emf, out = time[keep], emf[keep], out[keep]
    stop = time[-1]
    start = stop - BEAT_S
    if start < time[0] - 1e-6 * BEAT_S:
        raise MeasureError(f"{path}: record spans {1e9 * (stop - time[0]):.3f} ns, "
                           f"shorter than the {1e9 * BEAT_S:.0f} ns beat period")

    bins = {name: int(round(freq * BEAT_S)) for name, freq in
            (("f1", F1_HZ), ("f2", F2_HZ),
             ("low", 2 * F1_HZ - F2_HZ), ("high", 2 * F2_HZ - F1_HZ))}
    levels = {}
    for label, values in (("emf", emf), ("out", out)):
        part_time, part_values = around(time, values, start, stop)
        levels[label] = spectrum(resample(part_time, part_values, start, stop, SAMPLES))

    # Stimulus
    emf_f1, emf_f2 = levels["emf"][bins["f1"]], levels["emf"][bins["f2"]]
    if min(emf_f1, emf_f2) < SILENT_V:
        raise MeasureError(f"{path}: vemf carries no two-tone stimulus")
    if abs(20 * np.log10(emf_f1 / emf_f2)) > TONE_BALANCE_DB:
        raise MeasureError(f"{path}: vemf tones differ by more than {TONE_BALANCE_DB} dB")
    peak = (emf_f1 + emf_f2) / 2
    pin_dbm = 10 * np.log10((peak / np.sqrt(2)) ** 2 / (4 * SOURCE_OHMS) / 1e-3)

    # Output products
    amplitude = levels["out"]
    fundamentals = np.array([amplitude[bins["f1"]], amplitude[bins["f2"]]])
    products = np.array([amplitude[bins["low"]], amplitude[bins["high"]]])
    if np.min(fundamentals) < SILENT_V:
        raise MeasureError(f"{path}: vout_d carries no fundamental tone")
    fundamental_db = np.mean(20 * np.log10(fundamentals))

    frequency = np.arange(amplitude.size) / BEAT_S
    quiet = np.zeros(amplitude.size, dtype=bool)
    for low, high in QUIET_BANDS_HZ:
        quiet |= (frequency >= low) & (frequency <= high)
    floor = max(np.median(amplitude[quiet]), 1e-12 * np.mean(fundamentals))
    im3 = np.max(products)
    if im3 < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(
            f"{path}: IM3 at {20 * np.log10(max(im3, 1e-300)):.1f} dBV is within "
            f"{FLOOR_MARGIN_DB:.0f} dB of the numerical floor "
            f"({20 * np.log10(floor):.1f} dBV), so IIP3 cannot be trusted")
    im3_db = 20 * np.log10(im3)

    iip3_dbm = pin_dbm + (fundamental_db - im3_db) / 2
    return iip3_dbm, im3_db - fundamental_db, pin_dbm


def measure(folder):
    path = os.path.join(folder, "iip3.raw")
    plot = rawfile.plot_with(path, ["time", "vemf", "vout_d"])
    time = plot.vector("time", real=True)
    emf = plot.vector("vemf", real=True)
    out = plot.vector("vout_d", real=True)
    iip3_dbm, im3_dbc, pin_dbm = two_tone(time, emf, out, path)

    report = Report()
    report.figure("iip3_dbm", iip3_dbm)
    report.figure("im3_dbc", im3_dbc)
    report.figure("pin_dbm", pin_dbm)
    return report

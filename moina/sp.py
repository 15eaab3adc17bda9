import os

import numpy as np
import skrf

from . import rawfile
from .errors import MeasureError
from .report import Report
from .worst import check_covers, check_increasing, worst

PORT_OHMS = 50.0
SPAN_HZ = (0.1e9, 20e9)
PORTS = 4


def mixed_mode(frequency, s):
    """Differential and common-mode two-ports of a four-port.

    Ports are ordered rf_p, rf_n, out_p, out_n. The scikit-rf we use (2.3)
    pairs consecutive ports (0 with 1, 2 with 3) and orders the result
    d0, d1, c0, c1, so no renumbering is needed. Older releases paired port i
    with port i + p, which the pairing test catches. The default references
    are 2 z0 differential and z0 / 2 common mode.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=np.array(s, dtype=complex), z0=PORT_OHMS)
    network.se2gmm(p=2)
    mixed = network.s
    return mixed[:, 0:2, 0:2], mixed[:, 2:4, 2:4]


def stability(s):
    """Rollett K and |delta| of a stack of two-ports."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is exactly zero, so K is undefined; "
                           "a real amplifier always has some reverse coupling")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * loop)
    if not np.all(np.isfinite(k)):
        raise MeasureError("K is not finite")
    return k, delta


def read_four_port(path):
    names = [f"s_{row}_{column}" for row in range(1, PORTS + 1)
             for column in range(1, PORTS + 1)]
    plot = rawfile.plot_with(path, ["frequency"] + names)
    frequency = plot.vector("frequency", real=True)
    s = np.empty((frequency.size, PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            s[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")
    return frequency, s


def measure(folder):
    path = os.path.join(folder, "sp.raw")
    frequency, s = read_four_port(path)
    check_increasing(frequency, "frequency", path)
    check_covers(frequency, *SPAN_HZ, "frequency", path)

    differential, common = mixed_mode(frequency, s)
    report = Report()
    for mode, two_port in (("dm", differential), ("cm", common)):
        try:
            k, delta = stability(two_port)
        except MeasureError as error:
            raise MeasureError(f"{path}: {mode} two-port: {error}") from None
        k_min, k_freq = worst(frequency, k, "min")
        delta_max, delta_freq = worst(frequency, delta, "max")
        report.figure(f"k_{mode}_min", k_min)
        report.figure(f"k_{mode}_min_freq_ghz", k_freq / 1e9)
        report.figure(f"delta_{mode}_max", delta_max)
        report.figure(f"delta_{mode}_max_freq_ghz", delta_freq / 1e9)
    return report

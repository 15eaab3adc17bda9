import os
import re

import numpy as np

from . import rawfile
from .errors import MeasureError
from .report import Report
from .worst import nearest

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
SPOT_HZ = 5.5e9
SPOT_TOLERANCE_HZ = 1e6
SHOWN = 5
REPEATED = re.compile(r"(?<=\.)(x\w+?)_\d+\.")


def noise_figure_db(inoise):
    """Spot noise figure from input-referred noise density in V/sqrt(Hz)."""
    factor = 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)
    return 10 * np.log10(factor)


def devices(plot, prefix, total):
    """Per-device vectors of a plot as {device: values}.

    ngspice names them prefix + device and adds prefix + device + '_' + source
    for each noise source of the device. A name counts as a source when a
    shorter name is its stem and it has no sources of its own.
    """
    stems = {}
    for index, key in enumerate(plot.keys):
        if key.startswith(prefix) and key != total:
            stems[key[len(prefix):]] = plot.names[index]
    found = {}
    for stem, raw in stems.items():
        has_parent = any(stem.startswith(other + "_") for other in stems if other != stem)
        has_children = any(other.startswith(stem + "_") for other in stems if other != stem)
        if has_children or not has_parent:
            found[stem] = plot.vector(raw, real=True)
    return found


def grouped(shares):
    """Shares summed over repeated subcircuit instances (xm1p_1 ... xm1p_26)."""
    groups, counts = {}, {}
    for device, share in shares.items():
        key = REPEATED.sub(r"\1_*.", device)
        groups[key] = groups.get(key, 0) + share
        counts[key] = counts.get(key, 0) + 1
    return {(f"{key} ({counts[key]} instances)" if counts[key] > 1 else key): share
            for key, share in groups.items()}


def contributions(spectrum, totals, index):
    """Shares of output noise power by device, largest first, and their source."""
    parts = devices(spectrum, "onoise_", "onoise_spectrum")
    if parts:
        whole = spectrum.vector("onoise_spectrum", real=True)[index] ** 2
        shares = grouped({device: values[index] ** 2 / whole for device, values in parts.items()})
        return sorted(shares.items(), key=lambda item: -item[1]), "output noise"

    for plot in totals:
        parts = devices(plot, "onoise_total_", "onoise_total")
        if parts and plot.has("onoise_total"):
            whole = plot.vector("onoise_total", real=True)[0] ** 2
            shares = grouped({device: values[0] ** 2 / whole for device, values in parts.items()})
            return sorted(shares.items(), key=lambda item: -item[1]), "integrated output noise"
    return [], None


def measure(folder):
    spectrum_path = os.path.join(folder, "noise_spectrum.raw")
    total_path = os.path.join(folder, "noise_total.raw")
    spectrum = rawfile.plot_with(spectrum_path,
                                 ["frequency", "inoise_spectrum", "onoise_spectrum"])
    totals = rawfile.read(total_path)

    frequency = spectrum.vector("frequency", real=True)
    inoise = spectrum.vector("inoise_spectrum", real=True)
    if np.any(inoise < 0):
        raise MeasureError(f"{spectrum_path}: inoise_spectrum is negative")
    try:
        index = nearest(frequency, SPOT_HZ, SPOT_TOLERANCE_HZ)
    except MeasureError as error:
        raise MeasureError(f"{spectrum_path}: {error}") from None

    report = Report()
    report.figure("nf_db", noise_figure_db(inoise[index]))

    ranked, basis = contributions(spectrum, totals, index)
    if not ranked:
        report.note("contributors unknown, the noise plots hold no per-device vectors")
    for rank, (device, share) in enumerate(ranked[:SHOWN], start=1):
        report.note(f"contributor {rank}  {device}  {100 * share:.1f} % of {basis}")
    return report

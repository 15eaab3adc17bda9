#!/usr/bin/env python3
"""Bypass IM3 element by element, from the C-V tables and the bypass node voltages."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"

SOURCE_OHMS = 100.0
FREQUENCY_HZ = 5.5e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
# EMF peak of each tone, -25 to -10 dBm
TONES_V = (50.3e-3, 89.44e-3, 159.0e-3, 282.8e-3)
FIT_HALF_WIDTH_V = 0.10
FIT_DEGREE = 5
# one beat period of the two tones, as bins 275 and 276 of 20 MHz
TONE_BINS = (275, 276)
IM3_BIN = 2 * TONE_BINS[0] - TONE_BINS[1]
SAMPLES = 1 << 14
RECIPROCITY_TOLERANCE = 0.05
M1_UNITS = 26
M2_UNITS = 26
SIDES = ("p", "n")

# iip3_bypass at tt on the schematic with wire estimates, by tone EMF peak
BENCH_FIGURES = {
    50.3e-3: (7.96, -65.9),
    89.44e-3: (2.58, -45.2),
    159.0e-3: (6.69, -43.4),
    282.8e-3: (8.12, -36.2),
}


def fail(message):
    sys.exit(f"tools/bypass_im3.py: {message}")


def read_table(name):
    path = TABLES / f"{name}.csv"
    if not path.is_file():
        fail(f"no {path}, run make tables")
    lines = path.read_text().splitlines()
    header = lines[1].split(",")
    rows = np.array([[float(word) for word in line.split(",")] for line in lines[2:]])
    return {key: rows[:, index] for index, key in enumerate(header)}


def read_nodes(folder):
    """Figures printed by the ac_bypass_nodes deck, as complex phasors."""
    log = Path(folder) / "spec/ac_bypass_nodes/tt/run.log"
    if not log.is_file():
        fail(f"no {log}, run the ac_bypass_nodes bench into {folder}")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    phasors = {}
    for key in values:
        if key.endswith("_re"):
            stem = key[:-3]
            if stem + "_im" not in values:
                fail(f"{log}: {stem}_re without {stem}_im")
            phasors[stem] = complex(values[key], values[stem + "_im"])
    needed = ["port", "out", "forward_rf_p"] + [f"{prefix}{node}_{side}" for prefix in ("", "z_")
                                for node in ("rf", "g", "ba", "out") for side in SIDES]
    missing = [name for name in needed if name not in phasors]
    if missing:
        fail(f"{log}: missing {', '.join(missing)}")
    dc = {key[3:]: value for key, value in values.items() if key.startswith("dc_")}
    for node in ("rf_p", "g_p", "ba_p", "out_p"):
        if node not in dc:
            fail(f"{log}: missing dc_{node}")
    return phasors, dc


class Charge:
    """q(v) of a capacitance table about a DC point, q(dc) = 0."""

    def __init__(self, volts, farads, dc):
        charge = cumulative_trapezoid(farads, volts, initial=0.0)
        self.spline = CubicSpline(volts, charge)
        self.dc = dc
        self.low, self.high = volts[0] - dc, volts[-1] - dc

    def __call__(self, v):
        if np.min(v) < self.low or np.max(v) > self.high:
            fail(f"swing {np.min(v):.3f} to {np.max(v):.3f} V leaves the table")
        return self.spline(self.dc + v) - self.spline(self.dc)


def poly_about(function, degree=FIT_DEGREE):
    """Coefficients c0..cN of a fit of function(v) over the fit window."""
    v = np.linspace(-FIT_HALF_WIDTH_V, FIT_HALF_WIDTH_V, 81)
    return np.polynomial.polynomial.polyfit(v, function(v), degree)


def two_tone(phasor, amplitude):
    """Samples of Re(V A (e^jw1t + e^jw2t)) over one beat period."""
    n = np.arange(SAMPLES)
    carrier = sum(np.exp(2j * np.pi * tone_bin * n / SAMPLES) for tone_bin in TONE_BINS)
    return np.real(phasor * amplitude * carrier)


def phasor_at(samples, index):
    return 2 * np.fft.fft(samples)[index] / SAMPLES


class Shunt:
    """Charge from a node to AC ground, one per side."""

    def __init__(self, name, node, charge, count=1):
        self.name, self.node, self.charge, self.count = name, node, charge, count

    def cubic(self):
        return self.count * poly_about(self.charge)[3]

    def current_cubic(self, phasors, amplitude, side):
        # I3 = j w (3/4) q3 |V|^2 V at 2f1 - f2
        v = phasors[f"{self.node}_{side}"] * amplitude
        return 1j * OMEGA * 0.75 * self.cubic() * abs(v) ** 2 * v

    def current_level(self, phasors, amplitude, side):
        v = two_tone(phasors[f"{self.node}_{side}"], amplitude)
        return 1j * OMEGA * self.count * phasor_at(self.charge(v), IM3_BIN)

    def output(self, phasors, current, side):
        # the element draws I3 from its node
        return -phasors[f"z_{self.node}_{side}"] * current


class Switch:
    """The pin switch's channel, i = g(vc) vd from rf to ba, vc the mean of the two ends."""

    def __init__(self, name, volts, siemens, dc):
        self.name = name
        self.conductance = CubicSpline(volts, siemens)
        self.dc = dc

    def cubic(self):
        return poly_about(lambda v: self.conductance(self.dc + v))[2]

    def ends(self, phasors, side):
        rf, ba = phasors[f"rf_{side}"], phasors[f"ba_{side}"]
        return (rf + ba) / 2, rf - ba

    def current_cubic(self, phasors, amplitude, side):
        # I3 = g2 (Vc Vc Vd* + 2 Vc Vd Vc*) / 4 at 2f1 - f2
        common, across = (value * amplitude for value in self.ends(phasors, side))
        return self.cubic() * (common * common * np.conj(across)
                               + 2 * common * across * np.conj(common)) / 4

    def current_level(self, phasors, amplitude, side):
        common, across = self.ends(phasors, side)
        vc, vd = two_tone(common, amplitude), two_tone(across, amplitude)
        return phasor_at(self.conductance(self.dc + vc) * vd, IM3_BIN)

    def output(self, phasors, current, side):
        # leaves rf, enters ba
        return (phasors[f"z_ba_{side}"] - phasors[f"z_rf_{side}"]) * current


def elements(dc):
    off = read_table("sg13_lv_nmos_off_cv")
    drain = read_table("sg13_lv_nmos_off_drain_cv")
    switch = read_table("bypass_switch_cv")
    esd = read_table("esd_diode_cv")
    # The switch's capacitance to gate and bulk is split between its ends.
    half = switch["c_on_ff"] * 0.5e-15
    return [
        Shunt("M1 gates (26 units)", "g",
              Charge(off["vgs_v"], off["cgg_ff"] * 1e-15, dc["g_p"]), M1_UNITS),
        Shunt("ESD diodes", "rf",
              Charge(esd["vpad_v"], (esd["c_vdd_ff"] + esd["c_vss_ff"]) * 1e-15, dc["rf_p"])),
        Shunt("pin switch C, rf end", "rf", Charge(switch["v_v"], half, dc["rf_p"])),
        Shunt("pin switch C, ba end", "ba", Charge(switch["v_v"], half, dc["ba_p"])),
        Switch("pin switch channel", switch["v_v"], switch["g_on_ms"] * 1e-3, dc["rf_p"]),
        Shunt("M2 drains (26 units)", "out",
              Charge(drain["vds_v"], drain["cdd_ff"] * 1e-15, dc["out_p"]), M2_UNITS),
    ]


def pin_dbm(amplitude):
    return 10 * math.log10((amplitude / math.sqrt(2)) ** 2 / (4 * SOURCE_OHMS) / 1e-3)


def intercept(amplitude, fundamental, product):
    """IIP3 in dBm and IM3 in dBc from output phasors of one tone and one product."""
    if abs(product) == 0:
        return math.inf, -math.inf
    im3_dbc = 20 * math.log10(abs(product) / abs(fundamental))
    return pin_dbm(amplitude) - im3_dbc / 2, im3_dbc


def output_im3(element, phasors, amplitude, mode):
    current = getattr(element, f"current_{mode}")
    return sum(element.output(phasors, current(phasors, amplitude, side), side) for side in SIDES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nodes", help="--out folder of an ac_bypass_nodes run at tt")
    args = parser.parse_args()

    phasors, dc = read_nodes(args.nodes)
    # The transfer impedances come from the output side. Injecting at rf_p
    # itself must give the same, or the network is not reciprocal enough.
    mismatch = abs(phasors["forward_rf_p"] - phasors["z_rf_p"]) / abs(phasors["z_rf_p"])
    if mismatch > RECIPROCITY_TOLERANCE:
        fail(f"rf_p to output {abs(phasors['forward_rf_p']):.2f} ohm forward against "
             f"{abs(phasors['z_rf_p']):.2f} ohm reverse, not reciprocal")
    parts = elements(dc)
    reference = TONES_V[-1]

    print("Bypass IM3 from the device tables, tt, 5.5 GHz")
    print(f"reciprocity at rf_p within {100 * mismatch:.2f} %")
    print(f"per volt of EMF: port {abs(phasors['port']):.4f} V, output {abs(phasors['out']):.4f} V")
    for node in ("rf", "g", "ba", "out"):
        print(f"  {node}_p {abs(phasors[node + '_p']):.4f} V, "
              f"{abs(phasors['z_' + node + '_p']):.2f} ohm to the output, DC {dc[node + '_p']:.4g} V")
    print()

    print(f"Cubic term about DC (fit over +-{FIT_HALF_WIDTH_V:g} V), IM3 at "
          f"{pin_dbm(reference):.1f} dBm a tone, and the tables at that level")
    header = (f"{'element':26} {'DC V':>7} {'cubic':>14} {'IM3 dBc':>8} {'IIP3 dBm':>9}"
              f" {'IM3 lvl':>8} {'IIP3 lvl':>9}")
    print(header)
    print("-" * len(header))
    fundamental = phasors["out"] * reference
    totals = {"cubic": 0j, "level": 0j}
    for element in parts:
        products = {mode: output_im3(element, phasors, reference, mode) for mode in totals}
        for mode in totals:
            totals[mode] += products[mode]
        unit = "mS/V2" if isinstance(element, Switch) else "fF/V2"
        scale = 1e3 if isinstance(element, Switch) else 1e15
        dc_point = element.dc if isinstance(element, Switch) else element.charge.dc
        iip3, im3 = intercept(reference, fundamental, products["cubic"])
        iip3_level, im3_level = intercept(reference, fundamental, products["level"])
        print(f"{element.name:26} {dc_point:7.3f} {element.cubic() * scale:8.4g} {unit:5}"
              f" {im3:8.1f} {iip3:9.2f} {im3_level:8.1f} {iip3_level:9.2f}")
    iip3, im3 = intercept(reference, fundamental, totals["cubic"])
    iip3_level, im3_level = intercept(reference, fundamental, totals["level"])
    print(f"{'sum':26} {'':7} {'':14} {im3:8.1f} {iip3:9.2f} {im3_level:8.1f} {iip3_level:9.2f}")
    print()

    print("Tables at each bench level, summed, against iip3_bypass (tt, schematic with estimates)")
    print(f"{'tone dBm':>8} {'IM3 dBc':>8} {'IIP3 dBm':>9} {'bench IM3':>10} {'bench IIP3':>11}")
    for amplitude in TONES_V:
        total = sum(output_im3(element, phasors, amplitude, "level") for element in parts)
        iip3, im3 = intercept(amplitude, phasors["out"] * amplitude, total)
        bench_iip3, bench_im3 = BENCH_FIGURES[amplitude]
        print(f"{pin_dbm(amplitude):8.1f} {im3:8.1f} {iip3:9.2f} {bench_im3:10.1f} {bench_iip3:11.2f}")
    print()

    print("Assumptions: each element sees the linear voltage of the ac run (no feedback of")
    print("its own distortion), the IM3 current reaches the output through a reciprocal")
    print("network, second-order products mixed back through the network are left out, M1")
    print("is driven gate to ground (its source moves far less) and M2 drain to ground")
    print("(d1 moves far less), the 100 MHz C-V holds at 5.5 GHz, and the output switch,")
    print("the MIM capacitors and the mixer are linear.")


if __name__ == "__main__":
    main()

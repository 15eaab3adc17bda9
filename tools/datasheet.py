#!/usr/bin/env python3
"""The moina datasheet, doc/datasheet.rst and doc/datasheet_*.png, from fresh signoff sim runs."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import gdstk  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from moina import model, model_bench, rawfile, sp, tones  # noqa: E402
from moina.loop_bench import loop_gain  # noqa: E402
from moina.errors import MeasureError  # noqa: E402
from moina.function import rising_crossing  # noqa: E402
from results import SCHEMATIC  # noqa: E402

CONFIG = "signoff/moina.toml"
# the two-tone deck as a bench of its own, for the schematic and the tone sweep
TWO_TONE_CONFIG = "tools/iip3.toml"
TWO_TONE_DECK = Path("bench/iip3.spice")
LIMITS = "signoff/moina.limits.toml"
CROSSINGS = "signoff/moina_crossings.toml"
RUNS = Path("build/datasheet")
DOC = Path("doc")
OUTPUT = DOC / "datasheet.rst"
GENERATOR = "make datasheet (tools/datasheet.py)"
NEEDED = {
    Path("build/extracted/moina_core_own.spice"): "make extracted",
    Path("build/estimated/moina_core.spice"): "make estimated",
    Path("build/gds/moina_core.gds"): "make gds",
    DOC / "moina_core_layout.png": "make layout_png",
}
GDS = Path("build/gds/moina_core.gds")
JOBS = "8"

# EMF peak per tone for -40, -30 and -20 dBm available from 100 ohm
TONES = ["8.944m", "28.28m", "89.44m"]
EXTREMES = ["ss_cold", "ff_hot"]
# figures of each mismatch sample
SP_NAMES = ["k_dm_min", "delta_dm_max", "k_cm_min", "delta_cm_max"]
# the sp bench with other bond wires on vdd and vss; each prints the wires it simulated
SUPPLY_NETWORKS = ["sp_vdd0p1_vss0p5", "sp_vdd0p1_vss2", "sp_vdd2_vss0p5", "sp_vdd2_vss2"]
ENVIRONMENT = Path("bench/environment.spice")
AC_NAMES = ["gain_min_db", "gain_max_db", "s11_max_db"]
POWER_NAMES = ["isupply_a", "power_mw"]
# the start-up benches beside the function bench
STARTUPS = ["supply_ramp", "enable_toggle", "startup_held"]
# the bias loops' benches and their titles
LOOPS = {"loop_vcas": "vcas loop", "loop_replica": "replica loop"}
LOOP_NAMES = ["dc_gain_db", "unity_mhz", "phase_margin_deg", "gain_margin_db"]
# Vds - Vdsat figures of the power bench, and the devices they belong to
HEADROOM = {"m1_margin_v": "M1", "m2_margin_v": "M2", "vcas_out_margin_v": "xmpsh, the vcas follower",
            "vcas_sense_margin_v": "xm2c, the vcas sensing device", "mirror_out_margin_v": "xmpm, the mirror output",
            "mirror_in_margin_v": "xmpd, the mirror input", "mirror_source_margin_v": "xmns, the mirror source",
            "replica_cascode_margin_v": "xm2r, the replica cascode",
            "replica_source_margin_v": "xm1r, the replica input"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green",
           "ff_hot": "tab:red"}

# receiver behind moina, as the specification's budget has it
MIXER_NF_DB = 12.0
MIXER_IIP3_DBM = 10.0
RECEIVER_NF_DB = 5.0
RECEIVER_IIP3_DBM = -15.0

VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"([A-Za-z_]\w*)=(?:({VALUE})(?:\.\.({VALUE})\(sigma [^)]*\))?|(none))")
MORE = re.compile(r"^(.*) and (\d+) more$")
LOGGED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({VALUE})(?:\s|$)")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def fail(message):
    raise SystemExit(f"datasheet: {message}")


def close(a, b, relative=1e-4, absolute=1e-9):
    return abs(a - b) <= relative * max(abs(a), abs(b)) + absolute


# Configuration

def load(path):
    return tomllib.loads((ROOT / path).read_text())


def spec_rows(path):
    """Rows of a configuration, those of its included files first."""
    data = load(path)
    included = data.get("include", [])
    rows = []
    for part in [included] if isinstance(included, str) else included:
        rows += spec_rows(part)
    return rows + data.get("spec", [])


CORNERS = {corner["name"]: corner for corner in load(LIMITS)["corner"]}
CROSSING_CORNERS = {corner["name"]: corner for corner in load(CROSSINGS)["corner"]}
ROWS = spec_rows(CONFIG)
SAMPLES = max(row.get("samples", 0) for row in ROWS)


def kelvin(corner):
    return CORNERS[corner]["temp"] + 273.15


# Runs

@dataclass
class Call:
    name: str
    config: str
    benches: list
    corners: list
    options: list = field(default_factory=list)
    samples: int = 0
    tones: list = field(default_factory=list)
    # the tone sweep may lose its quietest point to the numerical floor
    floor_faults: bool = False

    @property
    def out(self):
        return RUNS / self.name

    def command(self):
        command = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners),
                   "--samples", str(self.samples), "--out", str(self.out), "-j", JOBS]
        if self.tones:
            command += ["--at", "tone=" + ",".join(self.tones)]
        return command + self.options

    def labels(self):
        points = [f"{corner} tone={tone}" for corner in self.corners for tone in self.tones] or self.corners
        labels = [f"{bench} {point}" for bench in self.benches for point in points]
        if self.samples:
            labels += [f"{label} mismatch" for label in labels]
        return labels


CALLS = [
    Call("corners", CONFIG, ["ac", "noise", "sp", "power", "function", *STARTUPS, *LOOPS, "model_small_signal",
                             "model"],
         list(CORNERS)),
    Call("schematic", TWO_TONE_CONFIG, ["iip3"], list(CORNERS), options=SCHEMATIC),
    Call("mismatch", CONFIG, ["sp", "ac", "power", *LOOPS], ["tt"], samples=SAMPLES),
    Call("tones", TWO_TONE_CONFIG, ["iip3"], ["tt"], tones=TONES, floor_faults=True),
    Call("supply", CONFIG, list(SUPPLY_NETWORKS), list(CORNERS)),
    Call("crossings_schematic", CROSSINGS, ["ac", "noise", "sp"], list(CROSSING_CORNERS), options=SCHEMATIC),
    Call("crossings_extracted", CROSSINGS, ["ac", "noise", "sp"], list(CROSSING_CORNERS)),
]


@dataclass
class Run:
    call: Call
    figures: dict
    truncated: set
    faults: dict
    rows: dict

    def folder(self, bench, point):
        return self.call.out / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)

    def figure(self, bench, point, name):
        """One figure of one run, as signoff sim printed it."""
        label = f"{bench} {point}"
        if label not in self.figures:
            fail(f"{self.call.name}: signoff sim gave no figures for {label}: {self.faults.get(label)}")
        found = self.figures[label].get(name)
        if found is None and label in self.truncated:
            found = self.logged_value(bench, point, name)
        if found is None:
            fail(f"{self.call.name}: signoff sim printed no figure {name} for {label}")
        low, high = found
        if low != high:
            fail(f"{self.call.name}: {label} gives a range for {name}, not one figure")
        return low

    def logged_value(self, bench, point, name):
        """A figure that the stdout line left out, from the bench's own log in its run folder."""
        value = logged(self.folder(bench, point), [name], ("command.log", "run.log", "post.log"))[name]
        return value, value


def parse_summary(summary):
    """Figures of one stdout line as (least, greatest), and whether the line was cut short;
    None where the line reports a fault."""
    more = MORE.match(summary)
    if more:
        summary = more.group(1)
    figures = {}
    for token in summary.split(", "):
        match = FIGURE.fullmatch(token)
        if not match:
            return None
        name, low, high, none = match.groups()
        figures[name] = None if none else (float(low), float(high or low))
    return figures, bool(more)


def parse(call, stdout, returncode):
    expected = call.labels()
    figures, truncated, faults, rows = {}, set(), {}, {}
    finished = False
    for line in stdout.splitlines():
        if not line.strip():
            continue
        if match := ROW.match(line):
            rows[match[1]] = (match[2], match[3])
            continue
        if line.startswith("Not a sign-off."):
            finished = True
            continue
        label, colon, summary = line.partition(": ")
        if not colon or label not in expected or label in figures or label in faults:
            fail(f"{call.name}: signoff sim printed a line the datasheet cannot place: {line}")
        parsed = parse_summary(summary)
        if parsed is None:
            faults[label] = summary
        else:
            figures[label] = parsed[0]
            if parsed[1]:
                truncated.add(label)
    missing = [label for label in expected if label not in figures and label not in faults]
    if missing or not finished:
        fail(f"{call.name}: signoff sim stopped short (no line for {', '.join(missing) or 'its end'})")
    if faults and not call.floor_faults:
        fail(f"{call.name}: a run failed: " + "; ".join(f"{label}: {text}" for label, text in faults.items()))
    missed = [name for name, (status, _) in rows.items() if not status.startswith("met")]
    if returncode not in (0, 1) or returncode == 1 and not faults and not missed:
        fail(f"{call.name}: signoff sim exited with status {returncode} and no failed run or row to show for it")
    return Run(call, figures, truncated, faults, rows)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(call, reuse):
    stdout_path, stderr_path, status_path = (RUNS / f"{call.name}.{end}" for end in ("stdout", "stderr", "status"))
    if reuse and status_path.is_file():
        print(f"{call.name}: reusing {call.out}", flush=True)
        return parse(call, stdout_path.read_text(), int(status_path.read_text()))

    for path in (stdout_path, stderr_path, status_path):
        path.unlink(missing_ok=True)
    print("$ " + " ".join(call.command()), flush=True)
    started, cpu = time.monotonic(), cpu_seconds()
    done = subprocess.run(call.command(), capture_output=True, text=True)
    elapsed, cpu = time.monotonic() - started, cpu_seconds() - cpu
    stdout_path.write_text(done.stdout)
    stderr_path.write_text(done.stderr)
    status_path.write_text(f"{done.returncode}\n")
    print(f"{call.name}: {cpu:.0f} s CPU, {elapsed:.0f} s wall, status {done.returncode}", flush=True)
    try:
        return parse(call, done.stdout, done.returncode)
    except SystemExit:
        sys.stderr.write(done.stdout + done.stderr)
        raise


# Data from the run folders

def logged(folder, names, logs=("run.log", "post.log", "command.log")):
    """Figures that a run printed in its logs, as 'name = number' lines."""
    found = {}
    for log in logs:
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = LOGGED.match(line)
                if match and match[1].lower() in names:
                    found.setdefault(match[1].lower(), float(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{folder}: the logs hold no figure {', '.join(missing)}")
    return found


def mismatch_samples(run, wanted):
    """{bench: [figures of sample 1, 2, ...]}, each checked against the range signoff sim printed."""
    samples = {}
    for bench, names in wanted.items():
        samples[bench] = [logged(run.folder(bench, f"tt sample {seed}"), names) for seed in range(1, SAMPLES + 1)]
        for name in names:
            numbers = [sample[name] for sample in samples[bench]]
            low, high = run.figures[f"{bench} tt mismatch"][name]
            if not (close(min(numbers), low, 1e-4) and close(max(numbers), high, 1e-4)):
                fail(f"mismatch: {bench} {name} in the sample logs spans {min(numbers):.5g} to "
                     f"{max(numbers):.5g}, but signoff sim printed {low:.5g} to {high:.5g}")
    return samples


def ac_curves(folder):
    plot = rawfile.plot_with(str(folder / "ac.raw"), ["frequency", "vin_d", "vout_d"])
    frequency = plot.vector("frequency", real=True)
    vin, vout = plot.vector("vin_d"), plot.vector("vout_d")
    impedance = 100 * vin / (1 - vin)
    s11 = (impedance - 100) / (impedance + 100)
    return frequency, 20 * np.log10(np.abs(vout / vin)), 20 * np.log10(np.abs(s11))


def output_spectrum(path):
    """Peak amplitude per bin of vout_d over the last beat period, as moina.tones takes it."""
    plot = rawfile.plot_with(str(path), ["time", "vemf", "vout_d"])
    time_points = plot.vector("time", real=True)
    keep = tones.distinct_times(time_points, str(path))
    time_points, out = time_points[keep], plot.vector("vout_d", real=True)[keep]
    stop = time_points[-1]
    start = stop - tones.BEAT_S
    part_time, part_values = tones.around(time_points, out, start, stop)
    amplitude = tones.spectrum(tones.resample(part_time, part_values, start, stop, tones.SAMPLES))
    return np.arange(amplitude.size) / tones.BEAT_S, amplitude


def bin_of(frequency):
    return int(round(frequency * tones.BEAT_S))


@dataclass
class TonePoint:
    tone: str
    pin_dbm: float
    iip3_dbm: float = None
    im3_dbc: float = None
    fundamental_dbv: float = None
    left_out: str = ""


def tone_point(run, tone):
    point = f"tt tone={tone}"
    path = run.folder("iip3", point) / "iip3.raw"
    plot = rawfile.plot_with(str(path), ["time", "vemf", "vout_d"])
    try:
        iip3, im3_dbc, pin = tones.two_tone(plot.vector("time", real=True), plot.vector("vemf", real=True),
                                            plot.vector("vout_d", real=True), str(path))
    except MeasureError as error:
        if f"iip3 {point}" in run.faults and "numerical floor" in str(error):
            return TonePoint(tone, float(model.available_dbm(spice_number(tone))), left_out=str(error))
        fail(f"tones: {error}")
    if f"iip3 {point}" in run.faults:
        fail(f"tones: signoff sim reports {run.faults[f'iip3 {point}']}, yet {path} gives an IIP3")
    if not close(iip3, run.figure("iip3", point, "iip3_dbm"), 1e-3, 1e-3):
        fail(f"tones: {path} gives {iip3:.3f} dBm, unlike the printed figure")
    frequency, amplitude = output_spectrum(path)
    fundamental = np.mean(20 * np.log10([amplitude[bin_of(tones.F1_HZ)], amplitude[bin_of(tones.F2_HZ)]]))
    return TonePoint(tone, pin, iip3, im3_dbc, fundamental)


def deck_tone_dbm():
    """Available power of one tone at the two-tone deck's own level."""
    match = re.search(r"^\.param tone=(\S+)", (ROOT / TWO_TONE_DECK).read_text(), re.MULTILINE)
    if not match:
        fail(f"{TWO_TONE_DECK} sets no tone level")
    return float(model.available_dbm(spice_number(match[1])))


def board_match():
    """The environment's gate coil and board capacitor, in nH and pF."""
    match = re.search(r"^\.param lg=(\S+) cb=(\S+)", (ROOT / ENVIRONMENT).read_text(), re.MULTILINE)
    if not match:
        fail(f"{ENVIRONMENT} sets no lg and cb")
    return spice_number(match[1]) * 1e9, spice_number(match[2]) * 1e12


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def fitted(run, corner):
    """The behavioural model of one corner, refitted from its run folder, with its cubic."""
    folder = run.folder("model", corner)
    net, _, report = model_bench.small_signal(folder, kelvin(corner))
    amplitude, fundamental = model_bench.read_compression(folder)
    cubic, a5, _ = model.fit_cubic(amplitude, fundamental)
    refit = report.figures() | {"a1": cubic.a1, "a3_per_v2": cubic.a3, "a5_per_v4": a5}
    for name, value in refit.items():
        printed = run.figure("model", corner, name)
        if not close(value, printed, 2e-4, 1e-6):
            fail(f"model at {corner}: the refit gives {name} = {value:.6g}, the bench printed {printed:.6g}")
    return net, cubic, amplitude, fundamental


# Plots

def save(figure, name, source):
    path = DOC / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by {GENERATOR} from {source}; do not edit."})
    plt.close(figure)
    return path.name


def band(axes):
    axes.axvspan(5.15, 5.85, color="0.92", zorder=0)
    axes.grid(True, color="0.85", linewidth=0.5)


def s11_notch(corners, net):
    """Where the model's S11 departs most from the ac bench's in the band at tt, S11 there, and the
    difference at the ac bench's worst in-band point."""
    frequency, _, s11_db = ac_curves(corners.folder("ac", "tt"))
    inside = (frequency >= 5.15e9 - 1) & (frequency <= 5.85e9 + 1)
    frequency, s11_db = frequency[inside], s11_db[inside]
    difference = np.abs(20 * np.log10(np.abs(model.s11(net, frequency))) - s11_db)
    deepest, worst = np.argmax(difference), np.argmax(s11_db)
    return frequency[deepest] / 1e9, s11_db[deepest], difference[worst]


def plot_gain_s11(corners, models):
    names = []
    for kind, title, limits in (("gain", "Gain, dB", (15, 20)), ("s11", "S11, dB", (-10,))):
        figure, axes = plt.subplots(figsize=(6, 4))
        band(axes)
        for corner in ["tt", *EXTREMES]:
            frequency, gain_db, s11_db = ac_curves(corners.folder("ac", corner))
            net = models[corner][0]
            response = model.gain(net, frequency) if kind == "gain" else model.s11(net, frequency)
            axes.plot(frequency / 1e9, gain_db if kind == "gain" else s11_db, color=COLOURS[corner],
                      label=f"{corner}, extracted")
            axes.plot(frequency / 1e9, 20 * np.log10(np.abs(response)), color=COLOURS[corner], linestyle="--",
                      label=f"{corner}, model")
        for limit in limits:
            axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
        axes.set_xlabel("Frequency, GHz")
        axes.set_ylabel(title)
        if kind == "s11":
            axes.set_ylim(top=-8)
        axes.legend(fontsize=7, ncol=3 if kind == "gain" else 1,
                    loc="lower center" if kind == "gain" else "lower right")
        names.append(save(figure, kind, "the ac bench (extracted) and the model bench at tt, ss_cold and ff_hot"))
    return names


def plot_nf(corners, models):
    figure, axes = plt.subplots(figsize=(6, 4))
    band(axes)
    for corner in ["tt", *EXTREMES]:
        frequency, nf_db = model_bench.read_noise(corners.folder("model", corner))
        line = np.linspace(frequency[0], frequency[-1], 281)
        axes.plot(frequency / 1e9, nf_db, "o", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, extracted (.noise)")
        axes.plot(line / 1e9, model.noise_figure_db(models[corner][0], line, kelvin(corner)),
                  color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axes.axhline(4, color="0.4", linestyle=":", linewidth=1)
    axes.set_ylim(top=4.8)
    axes.set_xlabel("Frequency, GHz")
    axes.set_ylabel("Noise figure, dB")
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    return save(figure, "nf", "the model bench's .noise run (extracted) and the fitted model at tt, ss_cold and ff_hot")


def plot_stability(corners):
    figure, (k_axes, delta_axes) = plt.subplots(1, 2, figsize=(6, 4))
    for corner in CORNERS:
        frequency, s = sp.read_four_port(str(corners.folder("sp", corner) / "sp.raw"))
        differential, common = sp.mixed_mode(frequency, s)
        for mode, two_port, style in (("dm", differential, "-"), ("cm", common, "--")):
            k, delta = sp.stability(two_port)
            k_axes.plot(frequency / 1e9, k, color=COLOURS[corner], linestyle=style, linewidth=1,
                        label=f"{corner} {mode}")
            delta_axes.plot(frequency / 1e9, delta, color=COLOURS[corner], linestyle=style, linewidth=1)
    k_axes.set_yscale("log")
    for axes, title in ((k_axes, "Rollett K"), (delta_axes, "abs(delta)")):
        axes.axhline(1, color="0.4", linestyle=":", linewidth=1)
        axes.grid(True, color="0.85", linewidth=0.5)
        axes.set_xlabel("Frequency, GHz")
        axes.set_ylabel(title)
    k_axes.legend(fontsize=6, ncol=2)
    return save(figure, "stability", "the sp bench (extracted) at the five corners, dm solid and cm dashed")


def plot_spectrum(corners):
    path = corners.folder("model", "tt") / "iip3.raw"
    frequency, amplitude = output_spectrum(path)
    level = 20 * np.log10(np.maximum(amplitude, 1e-15))
    figure, (whole, near) = plt.subplots(1, 2, figsize=(6, 4))
    shown = frequency <= 20e9
    whole.plot(frequency[shown] / 1e9, level[shown], color="black", linewidth=0.6)
    whole.set_xlabel("Frequency, GHz")
    whole.set_ylabel("Output per bin, dBV peak")
    zoom = (frequency >= 5.40e9) & (frequency <= 5.62e9)
    near.vlines(frequency[zoom] / 1e9, level[zoom].min() - 10, level[zoom], color="black", linewidth=1)
    near.plot(frequency[zoom] / 1e9, level[zoom], "o", color="black", markersize=3)
    for product in (2 * tones.F1_HZ - tones.F2_HZ, 2 * tones.F2_HZ - tones.F1_HZ):
        near.annotate("IM3", (product / 1e9, level[bin_of(product)]), textcoords="offset points", xytext=(0, 5),
                      ha="center", fontsize=7)
    near.set_xlabel("Frequency, GHz")
    for axes in (whole, near):
        axes.grid(True, color="0.85", linewidth=0.5)
    return save(figure, "spectrum", "the model bench's two-tone run at tt (extracted), -30 dBm a tone, FFT over "
                                    "the last 50 ns beat")


def plot_intercept(points, cubic, amplitude, fundamental):
    figure, axes = plt.subplots(figsize=(6, 4))
    emf = model.emf_amplitude(np.linspace(-45, model.available_dbm(amplitude[-1]), 181))
    pin = model.available_dbm(emf)
    two_tone_fundamental = np.abs(cubic.a1 * emf + 2.25 * cubic.a3 * emf ** 3)
    im3 = np.abs(0.75 * cubic.a3 * emf ** 3)
    axes.plot(pin, 20 * np.log10(two_tone_fundamental), color="tab:blue", label="model, fundamental (two tones)")
    axes.plot(pin, 20 * np.log10(im3), color="tab:red", label="model, IM3")
    axes.plot(pin, 20 * np.log10(np.abs(cubic.fundamental(emf))), color="tab:green", linestyle="--",
              label="model, fundamental (one tone)")
    kept = [point for point in points if not point.left_out]
    axes.plot([point.pin_dbm for point in kept], [point.fundamental_dbv for point in kept], "o", color="tab:blue",
              label="extracted, iip3 bench fundamental")
    axes.plot([point.pin_dbm for point in kept], [point.fundamental_dbv + point.im3_dbc for point in kept], "s",
              color="tab:red", label="extracted, iip3 bench IM3")
    axes.plot(model.available_dbm(amplitude), 20 * np.log10(fundamental), "^", color="tab:green",
              label="extracted, compression bench")
    axes.set_xlabel("Input per tone, dBm available from 100 ohm")
    axes.set_ylabel("Output per tone, dBV peak")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7)
    return save(figure, "intercept", "the iip3 bench's tone sweep and the model bench (compression bench and "
                                     "fitted cubic) at tt, extracted")


def plot_startup(corners, enable_times):
    figure, axes = plt.subplots(figsize=(6, 4))
    end = 0
    for corner in CORNERS:
        plot = rawfile.plot_with(str(corners.folder("function", corner) / "function.raw"),
                                 ["time", "en", "isupply", "iref"])
        time_points = plot.vector("time", real=True)
        current = plot.vector("isupply", real=True) + plot.vector("iref", real=True)
        settled = enable_times[corner] + corners.figure("function", corner, "startup_ns") * 1e-9
        end = max(end, settled)
        axes.plot(time_points * 1e9, current * 1e3, color=COLOURS[corner], linewidth=1, label=corner)
        axes.plot(settled * 1e9, np.interp(settled, time_points, current) * 1e3, "o", color=COLOURS[corner],
                  markersize=4)
    axes.axvline(enable_times["tt"] * 1e9, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlim(0, (end + 150e-9) * 1e9)
    axes.set_xlabel("Time, ns (EN rises at the dotted line)")
    axes.set_ylabel("Current from vdd and iref, mA")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7)
    return save(figure, "startup", "the function bench (extracted) at the five corners; dots mark 1% settling")


def plot_startups(corners):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.8))
    for corner in CORNERS:
        colour = COLOURS[corner]
        folder = corners.folder("supply_ramp", corner)
        plot = rawfile.plot_with(str(folder / "supply_ramp.raw"), ["time", "isupply", "iref"])
        time_points = plot.vector("time", real=True)
        current = plot.vector("isupply", real=True) + plot.vector("iref", real=True)
        axes[0].plot(time_points * 1e6, current * 1e3, color=colour, linewidth=1, label=corner)

        folder = corners.folder("enable_toggle", corner)
        plot = rawfile.plot_with(str(folder / "enable_toggle.raw"), ["time", "isupply", "iref"])
        time_points = plot.vector("time", real=True)
        current = plot.vector("isupply", real=True) + plot.vector("iref", real=True)
        axes[1].plot(time_points * 1e6, current * 1e3, color=colour, linewidth=1)

    folder = corners.folder("startup_held", "tt")
    for name, style in (("normal", "-"), ("vdd", "--"), ("vss", ":")):
        plot = rawfile.plot_with(str(folder / f"startup_held_{name}.raw"), ["time", "vcas"])
        axes[2].plot(plot.vector("time", real=True) * 1e6, plot.vector("vcas", real=True), color="black",
                     linestyle=style, linewidth=1, label={"normal": "free", "vdd": "from vdd",
                                                          "vss": "from vss"}[name])
    axes[0].set_title("Supply ramp, 0 to vdd in 1 us", fontsize=9)
    axes[1].set_title("EN high, low and high again", fontsize=9)
    axes[2].set_title("vcas released at 0, tt", fontsize=9)
    axes[0].set_ylabel("Current from vdd and iref, mA")
    axes[2].set_ylabel("vcas, V")
    for axis in axes:
        axis.set_xlabel("Time, us")
        axis.grid(True, color="0.85", linewidth=0.5)
    axes[0].legend(fontsize=7)
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    return save(figure, "startups", "the supply_ramp, enable_toggle and startup_held benches (extracted)")


def plot_loops(corners):
    figure, axes = plt.subplots(2, len(LOOPS), figsize=(9, 5.5), sharex=True)
    for column, (bench, title) in enumerate(LOOPS.items()):
        for corner in CORNERS:
            frequency, gain = loop_gain(corners.folder(bench, corner))
            phase = np.degrees(np.unwrap(np.angle(gain)))
            axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], linewidth=1,
                                     label=corner)
            axes[1, column].semilogx(frequency, phase, color=COLOURS[corner], linewidth=1)
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].axhline(0, color="0.4", linewidth=0.8)
        axes[1, column].axhline(-180, color="0.4", linewidth=0.8)
        axes[0, column].set_ylim(-60, 60)
        axes[1, column].set_ylim(-270, 30)
        axes[1, column].set_xlabel("Frequency, Hz")
        for row in axes[:, column]:
            row.grid(True, color="0.85", linewidth=0.5)
    axes[0, 0].set_ylabel("Loop gain, dB")
    axes[1, 0].set_ylabel("Phase, deg")
    axes[0, 0].legend(fontsize=7)
    return save(figure, "loops", "the loop_vcas and loop_replica benches (extracted) at the five corners")


# Document

def table(header, rows):
    """An RST simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *map(line, cells[1:]), rule, ""]


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    if row.get("samples"):
        text += " in every sample"
    return text + " (stretch)" * bool(row.get("stretch"))


# the datasheet's line for each figure of the rows, with its number format
LINES = {
    ("ac.s11_max_db", False): ("S11 over the band", ".2f"),
    ("ac.gain_min_db", False): ("Gain, lowest in the band", ".2f"),
    ("ac.gain_max_db", False): ("Gain, highest in the band", ".2f"),
    ("noise.nf_db", False): ("NF at 5.5 GHz", ".2f"),
    ("model.iip3_transistors_dbm", False): ("IIP3, tones at 5.50 and 5.52 GHz", "+.2f"),
    ("sp.k_dm_min", False): ("K, differential mode", ".2f"),
    ("sp.delta_dm_max", False): ("abs(delta), differential mode", ".3f"),
    ("sp.k_cm_min", False): ("K, common mode", ".3f"),
    ("sp.delta_cm_max", False): ("abs(delta), common mode", ".3f"),
    ("sp.k_dm_min", True): ("K, differential mode, mismatch", ".2f"),
    ("sp.delta_dm_max", True): ("abs(delta), differential mode, mismatch", ".3f"),
    ("sp.k_cm_min", True): ("K, common mode, mismatch", ".3f"),
    ("sp.delta_cm_max", True): ("abs(delta), common mode, mismatch", ".3f"),
    ("power.power_mw", False): ("Supply power, reference branch included", ".2f"),
    ("function.gain_db", False): ("Gain through the whole circuit after EN rises", ".2f"),
    ("function.startup_ns", False): ("Start-up, EN to supply current within 1%", ".0f"),
    ("function.disabled_ua", False): ("Current with EN low, vdd and reference", ".2g"),
    ("model.iip3_error_db", False): ("Model IIP3 against the transistors'", ".2f"),
    ("supply_ramp.settle_ns", False): ("Start-up from a 1 us supply ramp, supply current within 1%", ".0f"),
    ("supply_ramp.gain_db", False): ("Gain through the whole circuit after the supply ramp", ".2f"),
    ("enable_toggle.disabled_ua", False): ("Current with EN low after EN was high", ".2g"),
    ("enable_toggle.second_startup_ns", False): ("Second start-up, EN to supply current within 1%", ".0f"),
    ("startup_held.vdd_current_pct", False): ("Supply current after release from vcas at vdd, off normal", ".3f"),
    ("startup_held.vdd_vcas_mv", False): ("vcas after release from vdd, off normal", ".3f"),
    ("startup_held.vdd_settle_ns", False): ("Settling after release from vcas at vdd", ".0f"),
    ("startup_held.vss_current_pct", False): ("Supply current after release from vcas at vss, off normal", ".3f"),
    ("startup_held.vss_vcas_mv", False): ("vcas after release from vss, off normal", ".3f"),
    ("startup_held.vss_settle_ns", False): ("Settling after release from vcas at vss", ".0f"),
    ("loop_vcas.phase_margin_deg", False): ("Phase margin, vcas loop", ".1f"),
    ("loop_vcas.gain_margin_db", False): ("Gain margin, vcas loop", ".1f"),
    ("loop_replica.phase_margin_deg", False): ("Phase margin, replica loop", ".1f"),
    ("loop_replica.gain_margin_db", False): ("Gain margin, replica loop", ".1f"),
    ("loop_vcas.phase_margin_deg", True): ("Phase margin, vcas loop, mismatch", ".1f"),
    ("loop_vcas.gain_margin_db", True): ("Gain margin, vcas loop, mismatch", ".1f"),
    ("loop_replica.phase_margin_deg", True): ("Phase margin, replica loop, mismatch", ".1f"),
    ("loop_replica.gain_margin_db", True): ("Gain margin, replica loop, mismatch", ".1f"),
    ("power.m1_margin_v", False): ("Vds - Vdsat of M1", ".3f"),
    ("power.m2_margin_v", False): ("Vds - Vdsat of M2", ".3f"),
    ("power.vcas_out_margin_v", False): ("Vds - Vdsat of the vcas follower", ".3f"),
    ("power.vcas_loop_margin_v", False): ("Vds - Vdsat, least device of the vcas loop", ".3f"),
    ("power.replica_margin_v", False): ("Vds - Vdsat, least device of the replica", ".3f"),
    ("model.sfdr_db", False): ("SFDR in 1 MHz", ".1f"),
    ("model_small_signal.s11_max_db", False): ("Model S11 over the band", ".2f"),
    ("model_small_signal.gain_min_db", False): ("Model gain, lowest in the band", ".2f"),
    ("model_small_signal.gain_max_db", False): ("Model gain, highest in the band", ".2f"),
    ("model_small_signal.nf_db", False): ("Model NF at 5.5 GHz", ".2f"),
}

PARAMETERS = {
    "c_b_pf": ("pF", "board shunt capacitor at the connector"),
    "r_b_ohm": ("ohm", "board capacitor loss"),
    "l_g_nh": ("nH", "off-chip gate coil with its bond wire"),
    "r_g_ohm": ("ohm", "gate coil loss"),
    "c_pad_ff": ("fF", "pad, ESD diodes and input wiring at the pin"),
    "r_feed_ohm": ("ohm", "pad to Cin wiring"),
    "c_in_pf": ("pF", "input coupling capacitor"),
    "c_shunt_ff": ("fF", "gate to ground (Cgd and Cn in differential mode, wiring)"),
    "r_gate_ohm": ("ohm", "gate resistance in series with Cgs"),
    "c_gs_ff": ("fF", "gate-source capacitance of M1"),
    "f_t_ghz": ("GHz", "gm over 2 pi Cgs at DC"),
    "tau_ps": ("ps", "delay of the transconductance"),
    "l_s_nh": ("nH", "degeneration coil, its feed and the tail in differential mode"),
    "r_s_ohm": ("ohm", "degeneration loss"),
    "f_cascode_ghz": ("GHz", "pole of the cascode node"),
    "r_p_ohm": ("ohm", "tank parallel loss, load resistor and mixer input"),
    "l_d_nh": ("nH", "tank inductance"),
    "c_d_ff": ("fF", "tank capacitance"),
    "k_mix": ("", "coupling divider into the mixer gates"),
    "gamma": ("", "channel noise factor of M1"),
    "g_excess_ms": ("mS", "white noise conductance at the drain (cascode, bias and mixer)"),
}


def spread(values, style):
    """Least and greatest of {where: value}, each with where it was found."""
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{values[low]:{style}} ({low})", f"{values[high]:{style}} ({high})"


def characteristics(runs, samples):
    """The electrical characteristics table, a line for each figure that rows hold."""
    corners, schematic = runs["corners"], runs["schematic"]
    groups = {}
    for row in ROWS:
        # the supply networks have a table of their own under Stability
        if row["figure"].split(".")[0] in SUPPLY_NETWORKS:
            continue
        key = (row["figure"], bool(row.get("samples")))
        if key not in LINES:
            fail(f"the datasheet has no line for row {row['name']} ({row['figure']})")
        groups.setdefault(key, []).append(row)

    lines = []
    for (figure, mismatch), rows in groups.items():
        label, style = LINES[(figure, mismatch)]
        bench, name = figure.split(".")
        limits = "; ".join(limit_text(row) for row in rows)
        unit = rows[0].get("unit", "")
        netlist = "model" if bench.startswith("model") and "transistors" not in name else "extracted"
        if mismatch:
            values = {f"sample {seed}": sample[name] for seed, sample in enumerate(samples[bench], start=1)}
            typical = runs["mismatch"].figure(bench, "tt", name)
            source = f"{netlist}, {bench}, {SAMPLES} samples at tt"
        else:
            values = {corner: corners.figure(bench, corner, name) for corner in CORNERS}
            typical = values["tt"]
            source = f"{netlist}, {bench}"
        least, greatest = spread(values, style)
        lines.append([label, limits, least, f"{typical:{style}}", greatest, unit or "-", source])
        if figure == "model.iip3_transistors_dbm":
            values = {corner: schematic.figure("iip3", corner, "iip3_dbm") for corner in CORNERS}
            least, greatest = spread(values, style)
            lines.append(["IIP3, schematic", limits, least, f"{values['tt']:{style}}", greatest, unit,
                          "schematic, iip3"])
    return table(["Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source (netlist, bench)"], lines)


def receiver(nf_db, gain_db, iip3_dbm):
    """NF and IIP3 of moina followed by the mixer, by the cascade formulas."""
    gain = 10 ** (gain_db / 10)
    factor = 10 ** (nf_db / 10) + (10 ** (MIXER_NF_DB / 10) - 1) / gain
    intercept = 1 / (1 / 10 ** (iip3_dbm / 10) + gain / 10 ** (MIXER_IIP3_DBM / 10))
    return 10 * np.log10(factor), 10 * np.log10(intercept)


def core_size():
    library = gdstk.read_gds(str(GDS))
    cells = [cell for cell in library.top_level() if cell.name == "moina_core"]
    if len(cells) != 1:
        fail(f"{GDS} has no top cell moina_core")
    (left, bottom), (right, top) = cells[0].bounding_box()
    return right - left, top - bottom


def write(runs, samples, points, models, plots):
    corners, schematic, mismatch = runs["corners"], runs["schematic"], runs["mismatch"]
    figure = corners.figure
    text = [f".. Generated by {GENERATOR} from fresh signoff sim runs; do not edit.", ""]
    text += ["moina datasheet", "===============", ""]

    def add(*lines):
        text.extend(lines)

    def paragraph(words):
        add(*wrap(words), "")

    # Overview
    paragraph("moina is a differential low-noise amplifier hard macro for the 5.15 to 5.85 GHz receiver of an "
              "IEEE 802.11ac chip on IHP SG13G2. It takes a 100 ohm differential antenna port and drives the RF "
              "pair of an on-chip active mixer. The core is an inductively source-degenerated cascode pair with "
              "cross-coupled MIM capacitors that neutralize the gate-drain capacitance of the input pair. A mirror "
              "replica of the input stack biases it from a 100 uA reference, and an enable pin shuts the whole "
              "macro down.")
    paragraph("Every measured figure here comes from a signoff sim run that make datasheet makes afresh, and "
              "names its source. Extracted means the own extracted netlist of the drawn core (Magic's netlist with "
              "pre_layout=1 on every MOS device), which signoff run judges. Schematic means the schematic with "
              "its wire load estimates (make estimated). Model means the behavioural model, fitted at the same "
              "corner from runs of the extracted netlist. The tables and the plots (doc/datasheet_*.png) are "
              "generated by tools/datasheet.py, and only signoff run signs the rows off.")

    # Block diagram
    add("Block diagram", "-------------", "", "::", "")
    add(*("   " + line if line else "" for line in block_diagram()), "")

    # Pins
    pin_v = {corner: figure("power", corner, "iref_pin_v") for corner in CORNERS}
    low, high = min(pin_v, key=pin_v.get), max(pin_v, key=pin_v.get)
    disabled = {corner: figure("function", corner, "disabled_ua") for corner in CORNERS}
    worst_disabled = max(disabled, key=disabled.get)
    add("Pins", "----", "")
    add(*table(["Pin", "Direction", "Level", "Notes"], [
        ["rf_p, rf_n", "in", "100 ohm differential through Lg and Cb, DC 0",
         "RF pads with the kit's ESD diodes; the gate coils Lg and the shunt capacitors Cb are off chip"],
        ["out_p, out_n", "out", "DC at vdd through Ld", "to the mixer's coupling capacitors and RF pair"],
        ["iref", "in", f"100 uA sunk, pin at {pin_v[low]:.2f} V ({low}) to {pin_v[high]:.2f} V ({high}), "
                       f"{pin_v['tt']:.2f} V at tt", "opened when EN is low"],
        ["en", "in", "CMOS levels of vdd, high enables", "no pull resistor"],
        ["vdd", "supply", "1.08 to 1.32 V", "a 1 nH bond wire and the kit's sg13g2_IOPadVdd in the testbenches"],
        ["vss", "ground", "0 V", "a 1 nH bond wire and the kit's sg13g2_IOPadVss in the testbenches"],
    ]))
    l_g, c_b = board_match()
    paragraph(f"The gate coils are off chip, each {l_g:g} nH with its RF bond wire at Q 30, and a {c_b:g} pF "
              "capacitor of Q 50 to ground on the board at each port pin steps the 50 ohm side down to the core. Every "
              "bond wire in the testbenches is 1 nH with a loss that rises as the square root of frequency, Q 20 "
              "at 5.5 GHz (bench/bond_wire.spice).")
    paragraph(f"The iref range is the pin voltage that the power bench prints at each corner (extracted), so the "
              f"reference source must stay in saturation up to {pin_v[high]:.2f} V. Its compliance must end at "
              "vdd, or it must be turned off with EN. With EN low (and in the bypass) the pin is opened, so a "
              "source that can rise above vdd lifts the pin until the vb switch conducts, and its current then "
              "flows through the macro to vss. The testbenches drive EN from 0 V to vdd through 1 kohm with a "
              f"100 ps edge. With EN low the macro draws "
              f"{disabled['tt'] * 1e3:.1f} nA at tt and {disabled[worst_disabled] * 1e3:.0f} nA at "
              f"{worst_disabled} from vdd and iref together (function bench, extracted).")

    # Operating conditions
    reference = {corner: figure("power", corner, "iref_ua") for corner in CORNERS}
    add("Operating conditions", "--------------------", "")
    add(*table(["Condition", "Range"], [
        ["Supply vdd", "1.08 to 1.32 V"],
        ["Temperature", "-40 to 85 C"],
        ["Reference into iref", "100 uA"],
        ["Source", "100 ohm differential"],
        ["Load", "the mixer input on out_p and out_n"],
    ]))
    least, greatest = spread(reference, ".2f")
    paragraph(f"The testbench reference is a cascoded PMOS mirror on its own supply at vdd, and it delivers "
              f"{least} to {greatest} uA at the pin (power bench). The load is the mixer input as the "
              f"testbenches hold it: a cap_cmim coupling capacitor and an rppd bias resistor on each side into "
              f"an sg13_lv_nmos RF pair of 20 um by 0.13 um at about 0.9 mA a device, whose drains feed a "
              f"statically biased switching quad. Gain is the differential voltage at the RF pair's gates over "
              f"that at the 100 ohm port (port_p, port_n), before the off-chip gate coils, and S11 and NF are "
              f"referred to the same port. NF takes the source at 290 K at every corner. The corners are those "
              f"of the specification's rows:")
    add(*table(["Corner", "Process", "vdd, V", "Temperature, C", "Resistors", "Capacitors", "HBT"], [
        [name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typ"),
         corner.get("cap", "typ"), corner.get("hbt", "typ")] for name, corner in CORNERS.items()]))

    # Electrical characteristics
    add("Electrical characteristics", "--------------------------", "")
    paragraph(f"Min and max are over the five corners, each with the corner where it was found, and typ is tt. "
              f"The mismatch lines take the {SAMPLES} fixed-seed mismatch samples at tt (signoff's default seed), "
              f"with the nominal tt run as typ. The limits are the specification's rows. Rows limited to tt are "
              f"judged there only, and their other corners are given for reference.")
    add(*characteristics(runs, samples))

    add("Frequency response", "~~~~~~~~~~~~~~~~~~", "")
    paragraph("The plots below are generated. Solid lines are the ac bench on the extracted netlist, and dashed "
              "lines are the behavioural model fitted at the same corner (see Behavioural model). The shaded "
              "band is 5.15 to 5.85 GHz, and the dotted lines are the limits.")
    for name in plots["gain"], plots["s11"]:
        add(f".. image:: {name}", "")
    paragraph("The noise points are the model bench's .noise run of the extracted netlist, and the lines are the "
              "model's noise figure with its fitted gamma and excess drain conductance.")
    add(f".. image:: {plots['nf']}", "")

    add("Stability", "~~~~~~~~~", "")
    k_dm = {corner: figure("sp", corner, "k_dm_min") for corner in CORNERS}
    k_cm = {corner: figure("sp", corner, "k_cm_min") for corner in CORNERS}
    worst_cm = min(k_cm, key=k_cm.get)
    paragraph(f"Rollett K and abs(delta) of the differential-mode (dm) and common-mode (cm) two-ports from 0.1 to "
              f"20 GHz (sp bench, extracted, four 50 ohm ports converted to mixed mode). The common mode has the "
              f"least margin, K = {k_cm[worst_cm]:.3f} at {worst_cm} at "
              f"{figure('sp', worst_cm, 'k_cm_min_freq_ghz'):.1f} GHz, against "
              f"{min(k_dm.values()):.2f} at worst in differential mode.")
    add(f".. image:: {plots['stability']}", "")
    supply = runs["supply"]
    paragraph("The same sp bench with other bond wires on vdd and vss stands for the supply networks that a chip "
              "may give the macro, from a stiff, decoupled receiver rail (0.1 nH) to a wire of its own (2 nH). "
              "Each is held to K above 1 and abs(delta) below 1 in both modes at every corner, by rows of the "
              "project's own. The worst over the five corners (extracted):")
    supply_rows = []
    for bench in SUPPLY_NETWORKS:
        wire_vdd, wire_vss = (supply.figure(bench, "tt", name) for name in ("wire_vdd_nh", "wire_vss_nh"))
        worst = {}
        for name, pick in (("k_dm_min", min), ("delta_dm_max", max), ("k_cm_min", min), ("delta_cm_max", max)):
            values = {corner: supply.figure(bench, corner, name) for corner in CORNERS}
            corner = pick(values, key=values.get)
            worst[name] = (values[corner], corner)
        supply_rows.append([f"{wire_vdd:g}", f"{wire_vss:g}",
                            f"{worst['k_dm_min'][0]:.2f} ({worst['k_dm_min'][1]})",
                            f"{worst['delta_dm_max'][0]:.3f} ({worst['delta_dm_max'][1]})",
                            f"{worst['k_cm_min'][0]:.3f} ({worst['k_cm_min'][1]})",
                            f"{worst['delta_cm_max'][0]:.3f} ({worst['delta_cm_max'][1]})"])
    add(*table(["vdd wire, nH", "vss wire, nH", "K dm", "abs(delta) dm", "K cm", "abs(delta) cm"], supply_rows))

    # Mismatch
    add("Mismatch at tt", "--------------", "")
    paragraph(f"The {SAMPLES} fixed-seed mismatch samples at tt on the extracted netlist. K and abs(delta) are the "
              f"sp bench's worst over 0.1 to 20 GHz, the gain is the ac bench's over the band, and the supply "
              f"current is moina's own from vdd in the power bench.")
    sample_rows = []
    nominal = {"sp": {name: mismatch.figure("sp", "tt", name) for name in SP_NAMES},
               "ac": {name: mismatch.figure("ac", "tt", name) for name in AC_NAMES},
               "power": {name: mismatch.figure("power", "tt", name) for name in POWER_NAMES}}
    for label, sp_figures, ac_figures, power_figures in (
            [("nominal", nominal["sp"], nominal["ac"], nominal["power"])]
            + [(f"{seed}", *parts) for seed, parts in
               enumerate(zip(samples["sp"], samples["ac"], samples["power"]), start=1)]):
        sample_rows.append([label, f"{sp_figures['k_dm_min']:.2f}", f"{sp_figures['delta_dm_max']:.3f}",
                            f"{sp_figures['k_cm_min']:.3f}", f"{sp_figures['delta_cm_max']:.3f}",
                            f"{ac_figures['gain_min_db']:.2f}", f"{ac_figures['gain_max_db']:.2f}",
                            f"{ac_figures['s11_max_db']:.2f}", f"{power_figures['isupply_a'] * 1e3:.2f}"])
    add(*table(["Sample", "K dm", "abs(delta) dm", "K cm", "abs(delta) cm", "Gain min, dB", "Gain max, dB",
                "S11, dB", "Supply, mA"], sample_rows))

    # Crossings
    add("Crossings", "---------", "")
    paragraph("The specification's ranges also allow corners that the five do not combine. The crossings pair a "
              "process corner with a supply, a temperature and a passive corner, and the ac, noise and sp benches "
              "run there on both netlists (signoff sim with the crossings configuration). They are held to the "
              "same S11, gain, NF, K and abs(delta) limits.")
    crossing_rows = []
    for name, corner in CROSSING_CORNERS.items():
        where = f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, passives {corner['res']}"
        for netlist in ("schematic", "extracted"):
            run = runs[f"crossings_{netlist}"]
            crossing_rows.append([name, where, netlist, f"{run.figure('ac', name, 's11_max_db'):.2f}",
                                  f"{run.figure('ac', name, 'gain_min_db'):.2f}",
                                  f"{run.figure('ac', name, 'gain_max_db'):.2f}",
                                  f"{run.figure('noise', name, 'nf_db'):.2f}",
                                  f"{run.figure('sp', name, 'k_dm_min'):.2f}",
                                  f"{run.figure('sp', name, 'k_cm_min'):.3f}",
                                  f"{max(run.figure('sp', name, 'delta_dm_max'), run.figure('sp', name, 'delta_cm_max')):.3f}"])
    add(*table(["Crossing", "Conditions", "Netlist", "S11, dB", "Gain min, dB", "Gain max, dB", "NF, dB", "K dm",
                "K cm", "abs(delta), worse mode"], crossing_rows))

    # Power-down and start-up
    add("Power-down and start-up", "-----------------------", "")
    paragraph("The function bench holds EN low for 50 ns, raises it, lets the macro settle for 1 us with no "
              "signal, and then sends a -40 dBm tone at 5.5 GHz through the whole circuit. Start-up is the time "
              "from EN crossing half of vdd to the current from vdd and iref staying within 1% of its final "
              "value.")
    paragraph("moina's own current is metered at its vdd pin, apart from the leakage of the rail clamp in the "
              "supply pad, which the last column gives with EN low.")
    add(*table(["Corner", "Current, EN low, nA", "Current, EN high, mA", "Start-up, ns", "Gain, dB",
                "Clamp leakage, nA"], [
        [corner, f"{figure('function', corner, 'disabled_ua') * 1e3:.1f}",
         f"{figure('function', corner, 'enabled_ua') / 1e3:.3f}", f"{figure('function', corner, 'startup_ns'):.0f}",
         f"{figure('function', corner, 'gain_db'):.2f}",
         f"{figure('function', corner, 'clamp_leak_ua') * 1e3:.1f}"] for corner in CORNERS]))
    add(f".. image:: {plots['startup']}", "")
    paragraph("Three more benches start the macro from other states. The supply ramp takes every source of the vdd "
              "rail from 0 to the corner's vdd in 1 us with EN tied to the rail, settles, and ends with the same "
              "tone. The toggle raises EN, lowers it after 1.15 us and raises it again 0.5 us later. The held "
              "bench holds vcas at vdd or at vss through the operating point, releases it at time 0, and compares "
              "where the loop ends with the free start. The peak is the highest supply current during start-up.")
    add(*table(["Corner", "Ramp: settled, ns", "Ramp: peak, mA", "Ramp: gain, dB", "Toggle: EN low, nA",
                "Toggle: second start-up, ns", "Toggle: peaks, mA", "From vdd: settled, ns",
                "From vss: settled, ns", "From vss: peak, mA", "Held, off normal: current %, vcas mV"], [
        [corner, f"{figure('supply_ramp', corner, 'settle_ns'):.0f}",
         f"{figure('supply_ramp', corner, 'peak_ma'):.2f} ({figure('supply_ramp', corner, 'peak_ratio'):.2f}x)",
         f"{figure('supply_ramp', corner, 'gain_db'):.2f}",
         f"{figure('enable_toggle', corner, 'disabled_ua') * 1e3:.1f}",
         f"{figure('enable_toggle', corner, 'second_startup_ns'):.0f}",
         f"{figure('enable_toggle', corner, 'first_peak_ma'):.2f}, {figure('enable_toggle', corner, 'second_peak_ma'):.2f}",
         f"{figure('startup_held', corner, 'vdd_settle_ns'):.0f}",
         f"{figure('startup_held', corner, 'vss_settle_ns'):.0f}",
         f"{figure('startup_held', corner, 'vss_peak_ma'):.2f}",
         f"{max(abs(figure('startup_held', corner, 'vdd_current_pct')), abs(figure('startup_held', corner, 'vss_current_pct'))):.1e}, "
         f"{max(abs(figure('startup_held', corner, 'vdd_vcas_mv')), abs(figure('startup_held', corner, 'vss_vcas_mv'))):.1e}"]
        for corner in CORNERS]))
    add(f".. image:: {plots['startups']}", "")


    # Bias loops
    add("Bias loops", "----------", "")
    paragraph("Two loops set the bias. The vcas loop compares a copy of M2 (xm2c) over ncas with the PMOS mirror's "
              "current and drives vcas through a PMOS follower. The replica loop is the reference's own diode "
              "connection, from iref through the replica's cascode and the switch to vb. Each is cut at one wire "
              "by Tian's method, with one ac analysis injecting a voltage and one a current on the unchanged "
              "operating point.")
    add(*table(["Corner", *[f"{title}: {what}" for title in LOOPS.values()
                            for what in ("DC gain, dB", "unity, MHz", "phase margin, deg", "gain margin, dB")]], [
        [corner, *[f"{figure(bench, corner, name):.1f}" for bench in LOOPS for name in LOOP_NAMES]]
        for corner in CORNERS]))
    add(f".. image:: {plots['loops']}", "")
    paragraph("Every device of the bias and of the signal path is held in saturation at every corner. The power "
              "bench gives each "
              "device's Vds - Vdsat from a copy of it driven by the circuit's own terminal voltages.")
    add(*table(["Device", *[f"{corner}, mV" for corner in CORNERS]], [
        [device, *[f"{figure('power', corner, name) * 1e3:.0f}" for corner in CORNERS]]
        for name, device in HEADROOM.items()]))

    # ESD
    add("ESD path", "--------", "")
    paragraph("Each RF pad carries the kit's diodevdd_2kv and diodevss_2kv, which steer a zap on the pin onto vdd "
              "or vss. moina has no rail clamp of its own, so the chip must place the kit's sg13g2_IOPadVdd on "
              "moina's vdd, whose RC-triggered clamp takes the zap from vdd to the I/O ring's iovss, and the "
              "kit's sg13g2_IOPadVss on moina's vss, whose diodes tie vss to iovss and iovdd. The testbenches "
              "hold both pads, so their capacitance and the clamp's leakage are in every figure here. The pads "
              "have not been simulated under a zap. The RF pins' diodes are the cells that the kit names for 2 kV, "
              "and no level is claimed for the path as a whole, which depends on the chip's ring and its clamps.")

    # Linearity
    add("Linearity", "---------", "")
    paragraph("The two-tone deck (bench/iip3.spice) drives two tones at 5.50 and 5.52 GHz of -30 dBm each, "
              "available from 100 ohm, and takes IIP3 from the fundamental and IM3 tones of the last 50 ns beat "
              "period. The model bench runs it on the extracted netlist at each corner, and the IIP3 row reads "
              "that figure. The specification names the schematic for this row, so the schematic figure, from "
              "the same deck run alone, is given beside it.")
    add(*table(["Corner", "IIP3, schematic, dBm", "IIP3, extracted, dBm", "IM3, extracted, dBc"], [
        [corner, f"{schematic.figure('iip3', corner, 'iip3_dbm'):+.2f}",
         f"{figure('model', corner, 'iip3_transistors_dbm'):+.2f}",
         f"{figure('model', corner, 'im3_transistors_dbc'):.1f}"] for corner in CORNERS]))
    add(f".. image:: {plots['spectrum']}", "")
    kept = [point for point in points if not point.left_out]
    paragraph("The intercept plot takes the two-tone deck at tt (extracted) at several tone levels, the compression "
              "bench's single-tone fundamentals from the model bench at tt, and the lines of the fitted cubic. "
              "Output is the differential voltage at the mixer gates.")
    add(*table(["Tone EMF, V peak", "Input per tone, dBm", "IIP3, dBm", "IM3, dBc", "Fundamental, dBV"], [
        [point.tone, f"{point.pin_dbm:.1f}", "left out" if point.left_out else f"{point.iip3_dbm:+.2f}",
         "left out" if point.left_out else f"{point.im3_dbc:.1f}",
         "left out" if point.left_out else f"{point.fundamental_dbv:.2f}"] for point in points]))
    for point in points:
        if point.left_out:
            paragraph(f"The {point.pin_dbm:.0f} dBm point is left out of the plot because its IM3 lies within "
                      f"{tones.FLOOR_MARGIN_DB:.0f} dB of the numerical floor of the record, where moina.tones "
                      f"does not trust an intercept.")
    if len(kept) < 2:
        fail("fewer than two points of the tone sweep give an IM3 above the numerical floor")
    quieter, loudest = sorted(kept, key=lambda point: point.pin_dbm)[-2:]
    slope = ((loudest.fundamental_dbv + loudest.im3_dbc - quieter.fundamental_dbv - quieter.im3_dbc)
             / (loudest.pin_dbm - quieter.pin_dbm))
    paragraph(f"The intercept depends on the level. From {quieter.pin_dbm:.0f} to {loudest.pin_dbm:.0f} dBm a "
              f"tone, IM3 rises by {slope:.1f} dB per dB against the 3 dB per dB of a cubic, and at "
              f"{loudest.pin_dbm:.0f} dBm the transistors give an IIP3 of {loudest.iip3_dbm:+.2f} dBm. The "
              f"fitted cubic has one intercept at every level. A receiver that must handle blockers near "
              f"{loudest.pin_dbm:.0f} dBm should be planned with the measured points rather than the "
              f"{deck_tone_dbm():.0f} dBm figure.")
    add(f".. image:: {plots['intercept']}", "")

    # Behavioural model
    add("Behavioural model", "-----------------", "")
    levels = model.available_dbm(models["tt"][2])
    paragraph("The model (moina/model.py) is the half circuit of one side: the board's shunt capacitor at the "
              "port, the off-chip gate coil, "
              "the pad, its feed, the coupling capacitor, the gate node with Cgs and its shunt, a transconductance with a delay, the degeneration, a "
              "cascode pole, the tank and the coupling into the mixer gates. The model bench fits each block "
              "from node voltages and coil currents of one ac run of the extracted netlist at the same corner, "
              f"then gamma and the excess drain conductance from that run's .noise. A memoryless cubic comes "
              f"from the compression bench, a 5.5 GHz tone in {levels.size} steps from {levels[0]:.0f} to "
              f"{levels[-1]:.0f} dBm, and its two-tone IIP3 is taken through the same FFT as the transistors'. "
              f"The fitted values at tt:")
    parameters = model.parameters(models["tt"][0])
    if set(parameters) != set(PARAMETERS):
        fail("the model's parameters differ from those the datasheet describes")
    add(*table(["Parameter", "Value at tt", "Unit", "Stands for"], [
        [name, f"{figure('model', 'tt', name):.4g}", PARAMETERS[name][0] or "-", PARAMETERS[name][1]]
        for name in parameters]))
    r_gate = max(figure("model", corner, "r_gate_ohm") for corner in CORNERS)
    if r_gate < 1e-3:
        paragraph(f"Note that r_gate_ohm sits at the fit's lower bound of zero at every corner (at most "
                  f"{r_gate:.1g} ohm): the fit finds no loss in series with Cgs that it can tell apart from the "
                  f"other losses of the input (r_g_ohm, r_s_ohm) and the delay of the transconductance (tau_ps).")
    paragraph("The residuals are the worst in-band differences between the model and the extracted netlist's "
              "own runs in the model bench, and the figures beside them are the model's over the band against "
              "the ac and noise benches'.")
    add(*table(["Corner", "Gain residual, dB", "S11 residual, dB", "NF residual, dB", "Gain min, model / extracted",
                "Gain max, model / extracted", "S11, model / extracted", "NF, model / extracted"], [
        [corner, f"{figure('model', corner, 'gain_residual_db'):.3f}",
         f"{figure('model', corner, 's11_residual_db'):.3f}", f"{figure('model', corner, 'nf_residual_db'):.3f}",
         f"{figure('model_small_signal', corner, 'gain_min_db'):.2f} / {figure('ac', corner, 'gain_min_db'):.2f}",
         f"{figure('model_small_signal', corner, 'gain_max_db'):.2f} / {figure('ac', corner, 'gain_max_db'):.2f}",
         f"{figure('model_small_signal', corner, 's11_max_db'):.2f} / {figure('ac', corner, 's11_max_db'):.2f}",
         f"{figure('model_small_signal', corner, 'nf_db'):.2f} / {figure('noise', corner, 'nf_db'):.2f}"]
        for corner in CORNERS]))
    notch = s11_notch(corners, models["tt"][0])
    paragraph(f"The S11 residual is large because it comes at the notch of the match, near {notch[0]:.2f} GHz at "
              f"tt, where S11 is {notch[1]:.1f} dB and a small error in the input impedance moves it by decibels. "
              f"At the band edge, where S11 is worst, the model is within {notch[2]:.2f} dB of the ac bench at "
              f"tt.")
    error = {corner: figure("model", corner, "iip3_error_db") for corner in CORNERS}
    worst_error = max(error, key=error.get)
    model_limit = next(row for row in ROWS if row["figure"] == "model.iip3_error_db")
    sfdr_row = next(row for row in ROWS if row["figure"] == "model.sfdr_db")
    add(*table(["Corner", "a1", "a3, 1/V2", f"Compression at {levels[-1]:.0f} dBm, dB", "IIP3, model, dBm",
                "IIP3, transistors, dBm",
                "Error, dB", "SFDR, dB"], [
        [corner, f"{figure('model', corner, 'a1'):.3f}", f"{figure('model', corner, 'a3_per_v2'):.3f}",
         f"{figure('model', corner, 'compression_max_db'):.2f}", f"{figure('model', corner, 'iip3_model_dbm'):+.2f}",
         f"{figure('model', corner, 'iip3_transistors_dbm'):+.2f}", f"{error[corner]:.2f}",
         f"{figure('model', corner, 'sfdr_db'):.1f}"] for corner in CORNERS]))
    status = corners.rows.get(model_limit["name"], ("not printed",))[0]
    outside = [corner for corner in CORNERS if error[corner] > model_limit["max"]]
    beyond = (f"{len(outside)} of the {len(CORNERS)} corners ({', '.join(outside)})" if outside
              else "no corner")
    pending = f"moina:spec:{model_limit['name']}" in (ROOT / "signoff" / "pending").read_text()
    above = ""
    if all(figure("model", corner, "iip3_model_dbm") > figure("model", corner, "iip3_transistors_dbm")
           for corner in CORNERS):
        above = (" The model's intercept lies above the transistors' at every corner, so its SFDR is optimistic "
                 "by two thirds of the IIP3 error.")
    paragraph(f"The transistors' IIP3 here is the two-tone deck run inside the model bench on the extracted "
              f"netlist, the figure of the IIP3 row. The model's IIP3 must agree with it within {model_limit['max']:g} dB. The largest "
              f"difference is {error[worst_error]:.2f} dB at {worst_error}, with {beyond} beyond the limit, and "
              f"signoff sim reports the row {model_limit['name']} as "
              f"{status}{' (it stands in signoff/pending)' if pending else ''}. SFDR in 1 MHz is the model's, "
              f"from its NF at 5.5 GHz and its IIP3, against a stretch goal of {sfdr_row['min']:g} dB.{above}")

    # Receiver budget
    add("Receiver budget", "---------------", "")
    budget = {}
    for corner in CORNERS:
        nf, gain, iip3 = (figure("noise", corner, "nf_db"), figure("ac", corner, "gain_5p5_db"),
                          figure("model", corner, "iip3_transistors_dbm"))
        budget[corner] = (nf, gain, iip3, *receiver(nf, gain, iip3))
    worst_nf = max(budget, key=lambda corner: budget[corner][3])
    worst_iip3 = min(budget, key=lambda corner: budget[corner][4])
    edge_nf = {corner: receiver(figure("noise", corner, "nf_db"), figure("ac", corner, "gain_min_db"), 0)[0]
               for corner in CORNERS}
    edge_iip3 = {corner: receiver(0, figure("ac", corner, "gain_max_db"),
                                  figure("model", corner, "iip3_transistors_dbm"))[1]
                 for corner in CORNERS}
    edge_nf_corner = max(edge_nf, key=edge_nf.get)
    edge_iip3_corner = min(edge_iip3, key=edge_iip3.get)
    paragraph(f"The specification's budget puts a mixer of {MIXER_NF_DB:g} dB NF and {MIXER_IIP3_DBM:+g} dBm IIP3, "
              f"referred to 100 ohm, behind moina. Here the cascade is redone at each corner with moina's own "
              f"figures on the extracted netlist: NF from the noise bench, gain at 5.5 GHz from the ac bench and "
              f"IIP3 from the model bench's two-tone run. The cascade takes F = F1 + (F2 - 1) / G and 1 / IIP3 = 1 / IIP3_1 + "
              f"G / IIP3_2 in mW, with G = 10^(gain / 10) from moina's voltage gain.")
    add(*table(["Corner", "moina NF, dB", "moina gain, dB", "moina IIP3, dBm", "Receiver NF, dB",
                "Receiver IIP3, dBm"], [
        [corner, f"{nf:.2f}", f"{gain:.2f}", f"{iip3:+.2f}", f"{rx_nf:.2f}", f"{rx_iip3:+.2f}"]
        for corner, (nf, gain, iip3, rx_nf, rx_iip3) in budget.items()]))
    paragraph(f"The receiver's NF is {budget[worst_nf][3]:.2f} dB at worst ({worst_nf}) against a target of "
              f"{RECEIVER_NF_DB:g} dB, and its IIP3 is {budget[worst_iip3][4]:+.2f} dBm at worst ({worst_iip3}) "
              f"against {RECEIVER_IIP3_DBM:g} dBm. At the band edges, the lowest in-band gain gives a receiver NF "
              f"of {edge_nf[edge_nf_corner]:.2f} dB ({edge_nf_corner}) and the highest gives a receiver IIP3 of "
              f"{edge_iip3[edge_iip3_corner]:+.2f} dBm ({edge_iip3_corner}).")

    # S-parameter views
    frequency, _ = sp.read_four_port(str(corners.folder("sp", "tt") / "sp.raw"))
    add("S-parameter views", "-----------------", "")
    paragraph(f"make touchstone writes build/touchstone/moina_CORNER.s4p for each of the five corners from the sp "
              f"bench on the own extracted netlist (tools/touchstone.py). They are Touchstone 1.0 files with four "
              f"ports (1 port_p, 2 port_n, 3 out_p, 4 out_n) referred to 50 ohm, in real and imaginary parts, at "
              f"{frequency.size} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz. Each port "
              f"is AC-coupled through 10 nF. The input ports sit before the off-chip gate coils, so the files hold "
              f"the coils, pads and macro together. The mixer input stays on out_p and out_n, so the output ports "
              f"see the mixer in parallel with their own 50 ohm. S21 into 50 ohm ports is therefore not the "
              f"voltage gain of the tables above, which the mixer input alone loads.")
    paragraph("In an RF simulator the files load as a 4-port S-parameter block with its ports wired to the "
              "antenna side of the gate coils and to out_p and out_n. For mixed-mode figures, pair ports 1 and 2 "
              "and ports 3 and 4. With scikit-rf, for example:")
    add("::", "",
        "   import skrf",
        "   network = skrf.Network(\"build/touchstone/moina_tt.s4p\")",
        "   network.se2gmm(p=2)",
        "   sdd21 = network.s[:, 1, 0]    # modes d1, d2, c1, c2",
        "   scc11 = network.s[:, 2, 2]",
        "")
    paragraph("scikit-rf 2.3 pairs consecutive ports and refers the differential mode to 100 ohm and the common "
              "mode to 25 ohm. The sp bench's K and abs(delta) come from exactly this conversion (moina/sp.py).")

    # Layout
    width, height = core_size()
    add("Layout", "------", "")
    paragraph(f"The drawn core measures {width:.1f} by {height:.1f} um (bounding box of build/gds/moina_core.gds). "
              f"The inductors are lumped models outside it. The plot is made by make layout_png.")
    add(".. image:: moina_core_layout.png", "")

    OUTPUT.write_text("\n".join(text).rstrip() + "\n")


def wrap(words, width=100):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] * bool(line)


def block_diagram():
    """The README's block diagram."""
    readme = (ROOT / "README.md").read_text().split("\n```\n")
    if len(readme) < 3:
        fail("README.md has no block diagram")
    return readme[1].splitlines()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true",
                        help="reuse the runs in build/datasheet, for work on the generator only")
    args = parser.parse_args()
    os.chdir(ROOT)
    for path, maker in NEEDED.items():
        if not path.is_file():
            fail(f"{path} is missing; {maker} makes it")
    RUNS.mkdir(parents=True, exist_ok=True)

    # Runs
    started, cpu = time.monotonic(), cpu_seconds()
    runs = {call.name: simulate(call, args.reuse) for call in CALLS}
    print(f"signoff sim: {cpu_seconds() - cpu:.0f} s CPU, {time.monotonic() - started:.0f} s wall", flush=True)

    try:
        build(runs)
    except MeasureError as error:
        fail(str(error))


def build(runs):
    corners = runs["corners"]

    # Data
    samples = mismatch_samples(runs["mismatch"], {"sp": SP_NAMES, "ac": AC_NAMES, "power": POWER_NAMES,
                                                  **{bench: LOOP_NAMES for bench in LOOPS}})
    points = [tone_point(runs["tones"], tone) for tone in TONES]
    models = {corner: fitted(corners, corner) for corner in ["tt", *EXTREMES]}
    enable_times = {}
    for corner in CORNERS:
        plot = rawfile.plot_with(str(corners.folder("function", corner) / "function.raw"), ["time", "en"])
        en = plot.vector("en", real=True)
        enable_times[corner] = rising_crossing(plot.vector("time", real=True), en, en[-1] / 2)

    # Plots
    plots = dict(zip(("gain", "s11"), plot_gain_s11(corners, models)))
    plots["nf"] = plot_nf(corners, models)
    plots["stability"] = plot_stability(corners)
    plots["spectrum"] = plot_spectrum(corners)
    plots["intercept"] = plot_intercept(points, *models["tt"][1:])
    plots["startup"] = plot_startup(corners, enable_times)
    plots["loops"] = plot_loops(corners)
    plots["startups"] = plot_startups(corners)

    write(runs, samples, points, models, plots)
    print(f"{OUTPUT} and {len(plots)} plots written")


if __name__ == "__main__":
    main()

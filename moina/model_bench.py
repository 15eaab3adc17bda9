"""The model benches: block simulations at one corner, the fit, and the two-tone comparison."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, rawfile, tones
from .errors import MeasureError
from .function import tone_amplitude
from .noise import noise_figure_db
from .report import Report
from .worst import inside

ROOT = Path(__file__).resolve().parent.parent
SMALL_SIGNAL_DECK = ROOT / "bench" / "model_small_signal.spice"
COMPRESSION_DECK = ROOT / "bench" / "compression.spice"
TWO_TONE_DECK = ROOT / "bench" / "iip3.spice"

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# tran with print step, stop, start and a maximum step in ps
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\d+(?:\.\d+)?)p[ \t]*$", re.MULTILINE)
HALF_STEP_FOLDER = "half_step"
TROUBLE = re.compile(r"^\s*(error|fatal)|\berror:|timestep too small", re.IGNORECASE | re.MULTILINE)
# the compression bench's steps, and the last 5 periods of 5.5 GHz in each
COMPRESSION_STEP_S = 2e-9
COMPRESSION_WINDOW_S = 5 / 5.5e9
BAND_POINTS = 701


def signoff_setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model benches run under signoff")
    return value


def compose(template, header, netlist):
    """A deck from a bench template, with its includes made absolute and the
    corner's header and netlist added after them, so that the header's vdd wins."""
    title, _, body = template.read_text().partition("\n")
    body = INCLUDE.sub(lambda match: f".include {(template.parent / match.group(1)).resolve()}", body)
    return f"{title}\n{body}\n.include {header}\n.include {netlist}\n"


def halve_step(text, where):
    """The deck with the maximum step of its one transient halved."""
    if len(TRAN.findall(text)) != 1:
        raise MeasureError(f"{where}: one tran line with a maximum step in ps is needed")
    return TRAN.sub(lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}p", text)


def launch(template, folder, header, netlist, halved=False):
    """Start one deck in the run folder; ngspice reads signoff's start-up file."""
    deck = folder / f"{template.stem}.sp"
    log = folder / f"{template.stem}.log"
    text = compose(template, header, netlist)
    deck.write_text(halve_step(text, template) if halved else text)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    return process, deck, log


def finish(run):
    """Wait for a deck and fail on any ngspice error."""
    process, deck, log = run
    status = process.wait()
    text = log.read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if status != 0 or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit status {status}"
        raise MeasureError(f"ngspice failed on {deck} ({reason}), see {log}")


def simulate(templates, folder, header, netlist, halved_folder=None):
    """Run decks side by side, one ngspice thread each, and fail if any fails.

    With halved_folder each deck runs a second time there, at half its
    maximum step.
    """
    runs = [launch(template, folder, header, netlist) for template in templates]
    if halved_folder is not None:
        halved_folder.mkdir(exist_ok=True)
        runs += [launch(template, halved_folder, header, netlist, halved=True) for template in templates]
    for process, _, _ in runs:
        process.wait()
    for run in runs:
        finish(run)


# Small-signal fit

def read_small_signal(folder):
    path = os.path.join(folder, "model_ac.raw")
    names = ["frequency", "v_port", "v_rf", "v_in", "v_g", "v_s", "v_out", "v_mix", "i_g", "i_s"]
    plot = rawfile.plot_with(path, names)
    if not plot.complex:
        raise MeasureError(f"{path}: the ac data are not complex")
    vectors = {name: plot.vector(name) for name in names[1:]}
    frequency = plot.vector("frequency", real=True)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: at least 10 rising frequencies are needed")
    return model.SmallSignalData(frequency=frequency, **vectors)


def read_noise(folder):
    path = os.path.join(folder, "model_noise.raw")
    plot = rawfile.plot_with(path, ["frequency", "inoise_spectrum"])
    frequency = plot.vector("frequency", real=True)
    inoise = plot.vector("inoise_spectrum", real=True)
    if frequency.size < 3 or np.any(inoise <= 0):
        raise MeasureError(f"{path}: at least 3 points of positive inoise_spectrum are needed")
    return frequency, noise_figure_db(inoise)


def small_signal(folder, temperature):
    """Fitted network with its model and residual figures."""
    data = read_small_signal(folder)
    net, _ = model.fit_network(data)
    noise_frequency, nf_simulated = read_noise(folder)
    net.gamma, net.g_excess = model.fit_noise(net, noise_frequency, nf_simulated, temperature)

    # Model over the band
    band = np.linspace(*model.BAND_HZ, BAND_POINTS)
    gain_db = 20 * np.log10(np.abs(model.gain(net, band)))
    s11_db = 20 * np.log10(np.abs(model.s11(net, band)))
    nf_spot = model.noise_figure_db(net, np.array([model.SPOT_HZ]), temperature)[0]

    # Residuals against the bench's own simulation
    in_band = inside(data.frequency, *model.BAND_HZ)
    if np.count_nonzero(in_band) < 3:
        raise MeasureError("fewer than 3 ac points lie within 5.15 to 5.85 GHz")
    frequency = data.frequency[in_band]
    gain_simulated = 20 * np.log10(np.abs(data.v_mix / data.v_port))[in_band]
    z_simulated = (data.v_port / data.i_port)[in_band]
    s11_simulated = 20 * np.log10(np.abs((z_simulated - model.SOURCE_OHMS) / (z_simulated + model.SOURCE_OHMS)))
    noise_in_band = inside(noise_frequency, *model.BAND_HZ)
    if np.count_nonzero(noise_in_band) < 3:
        raise MeasureError("fewer than 3 noise points lie within 5.15 to 5.85 GHz")
    nf_model = model.noise_figure_db(net, noise_frequency[noise_in_band], temperature)

    report = Report()
    for name, value in model.parameters(net).items():
        report.figure(name, value)
    report.figure("gain_residual_db", np.max(np.abs(20 * np.log10(np.abs(model.gain(net, frequency))) - gain_simulated)))
    report.figure("s11_residual_db", np.max(np.abs(20 * np.log10(np.abs(model.s11(net, frequency))) - s11_simulated)))
    report.figure("nf_residual_db", np.max(np.abs(nf_model - nf_simulated[noise_in_band])))
    report.figure("gain_min_db", gain_db.min())
    report.figure("gain_max_db", gain_db.max())
    report.figure("s11_max_db", s11_db.max())
    report.figure("nf_db", nf_spot)
    return net, nf_spot, report


# Compression and two-tone

def read_compression(folder):
    """EMF and output amplitudes at 5.5 GHz over the last 5 periods of each 2 ns step."""
    path = os.path.join(folder, "compression.raw")
    plot = rawfile.plot_with(path, ["time", "vemf", "vout_d"])
    time = plot.vector("time", real=True)
    keep = tones.distinct_times(time, path)
    time = time[keep]
    emf = plot.vector("vemf", real=True)[keep]
    out = plot.vector("vout_d", real=True)[keep]
    steps = int(round((time[-1] - time[0]) / COMPRESSION_STEP_S))
    if steps < 1 or abs(time[0]) > 1e-15 or abs(time[-1] - steps * COMPRESSION_STEP_S) > 1e-12:
        raise MeasureError(f"{path}: the record is not a whole number of 2 ns steps")
    amplitude, fundamental = [], []
    for step in range(1, steps + 1):
        stop = step * COMPRESSION_STEP_S
        start = stop - COMPRESSION_WINDOW_S
        amplitude.append(tone_amplitude(time, emf, start, stop))
        fundamental.append(tone_amplitude(time, out, start, stop))
    return np.array(amplitude), np.array(fundamental)


def transistors_two_tone(folder):
    """The transistors' own two-tone figures, under the model bench's names."""
    figures = tones.measure(str(folder)).figures()
    report = Report()
    report.figure("iip3_transistors_dbm", figures["iip3_dbm"])
    report.figure("im3_transistors_dbc", figures["im3_dbc"])
    return figures["iip3_dbm"], report


def cubic_fit(folder, iip3_transistors):
    amplitude, fundamental = read_compression(folder)
    cubic, a5, compression_db = model.fit_cubic(amplitude, fundamental)
    iip3_model = model.cubic_two_tone(cubic)

    report = Report()
    report.figure("a1", cubic.a1)
    report.figure("a3_per_v2", cubic.a3)
    report.figure("a5_per_v4", a5)
    report.figure("compression_max_db", compression_db.max())
    report.figure("iip3_model_dbm", iip3_model)
    report.figure("iip3_error_db", abs(iip3_model - iip3_transistors))
    return iip3_model, report


def whole(folder, header, netlist, temperature):
    """Run the three decks, print the transistors' IIP3, then fit and print the model.

    The IIP3 row reads the transistors' figure from this bench, so it is
    printed before any fit. A fit that fails leaves its own figures out, and
    with them the model's rows, while the bench still exits 0 because every
    simulation ran.
    """
    # The two-tone run takes longest, so the three run at once.
    simulate([TWO_TONE_DECK, COMPRESSION_DECK, SMALL_SIGNAL_DECK], folder, header, netlist)
    iip3_transistors, report = transistors_two_tone(folder)
    report.emit()
    sys.stdout.flush()

    iip3_model = nf_spot = None
    try:
        iip3_model, report = cubic_fit(folder, iip3_transistors)
        report.emit()
    except MeasureError as error:
        print(f"moina model: the cubic fit failed, so its figures are left out: {error}", file=sys.stderr)
    try:
        _, nf_spot, report = small_signal(folder, temperature)
        report.emit()
    except MeasureError as error:
        print(f"moina model: the small-signal fit failed, so its figures are left out: {error}",
              file=sys.stderr)
    if iip3_model is not None and nf_spot is not None:
        report = Report()
        report.figure("sfdr_db", model.sfdr_db(iip3_model, nf_spot))
        report.emit()


def time_step(folder, header, netlist):
    """The two-tone and compression decks at their own step and at half of it."""
    halved = folder / HALF_STEP_FOLDER
    simulate([TWO_TONE_DECK, COMPRESSION_DECK], folder, header, netlist, halved)
    report = Report()
    for name, run in (("", folder), ("_half_step", halved)):
        iip3, _ = transistors_two_tone(run)
        amplitude, fundamental = read_compression(run)
        cubic, _, _ = model.fit_cubic(amplitude, fundamental)
        report.figure(f"iip3_transistors{name}_dbm", iip3)
        report.figure(f"iip3_model{name}_dbm", model.cubic_two_tone(cubic))
    figures = report.figures()
    for part in ("transistors", "model"):
        change = figures[f"iip3_{part}_half_step_dbm"] - figures[f"iip3_{part}_dbm"]
        report.figure(f"iip3_{part}_step_change_db", abs(change))
    return report


def main(arguments):
    modes = ("small_signal", "model", "time_step")
    if len(arguments) != 1 or arguments[0] not in modes:
        print(f"usage: python3 -m moina.model_bench {{{'|'.join(modes)}}}, under signoff", file=sys.stderr)
        return 2
    try:
        folder = Path(signoff_setting("SIGNOFF_DIR"))
        header = signoff_setting("SIGNOFF_HEADER")
        netlist = signoff_setting("SIGNOFF_NETLIST")
        temperature = float(signoff_setting("SIGNOFF_TEMP")) + 273.15
        if arguments[0] == "model":
            whole(folder, header, netlist, temperature)
            return 0
        if arguments[0] == "time_step":
            report = time_step(folder, header, netlist)
        else:
            simulate([SMALL_SIGNAL_DECK], folder, header, netlist)
            _, _, report = small_signal(folder, temperature)
    except MeasureError as error:
        print(f"moina {arguments[0]}: {error}", file=sys.stderr)
        return 1
    report.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import numpy as np

from .errors import MeasureError
from .function import (GAIN_WINDOW_S, TONE_HZ, TONE_THRESHOLD_V, band_entry, mean_over, read,
                       rising_crossing, tone_amplitude)
from .report import Report
from .startup import crossings
from .tones import SILENT_V, around, resample

# (step, byp) pin codes with EN high
MODES = {(0, 0): "high", (1, 0): "step", (0, 1): "bypass", (1, 1): "bypass"}
CHANGES = [(old, new) for old in ("high", "step", "bypass")
           for new in ("high", "step", "bypass") if old != new]

# bias nodes and switch gates, each as the deck writes it
NODES = ["vb", "vcas", "sense", "ncas", "pg", "rep", "rep_s", "nsrc_s", "g_p", "g_n", "vdump",
         "en_core", "dump_b", "bypass_b", "bypass"]
PINS = ["en", "mode_step", "mode_byp"]
# With the core off in the bypass these sit between off devices and drift
# with leakage (rep moved 0.9 mV over a final window at ff_hot). They are
# judged again on the way back, since every change out of the bypass must
# settle them.
FLOATING_IN_BYPASS = ("rep", "sense")
NODE_BAND_V = 5e-3
CURRENT_BAND = 0.01
FINAL_WINDOW_S = 20e-9
# A trace still moving across its final window by more than this share of its
# band (first 5 ns against last 5 ns) has not settled, whatever its mean says.
DRIFT_SHARE = 0.1
DRIFT_SPAN_S = 5e-9
# the decoder moves before the pin reaches half its swing, so final windows
# end this far ahead of the next change
FINAL_GUARD_S = 1e-9
# pin edges closer than this make one change
EDGE_GROUP_S = 5e-9
# the gain is taken over the last GAIN_WINDOW_S of a burst, after the
# input network has rung up
SHORTEST_TONE_S = 1.5 * GAIN_WINDOW_S
# continuous tone: envelope over 11 whole periods (2 ns), stepped one period
ENVELOPE_PERIODS = 11
ENVELOPE_BAND_DB = 0.5
SAMPLES_PER_PERIOD = 20
DISABLED_WINDOW_S = 100e-9
DRIFT_TOLERANCE_A = 10e-9


def grouped(edges):
    """Edge times with those closer than EDGE_GROUP_S to an earlier one left out."""
    result = []
    for edge in sorted(edges):
        if not result or edge - result[-1] >= EDGE_GROUP_S:
            result.append(edge)
    return result


class Dwell:
    """One stretch between mode changes, with its final window."""

    def __init__(self, mode, start, stop):
        self.mode = mode
        self.start = start
        self.stop = stop
        self.final_stop = stop - FINAL_GUARD_S
        self.tone = None


def sequence(time, vectors):
    """EN edge, then the dwells in order; each change is the start of a dwell."""
    en = vectors["en"]
    high = en[-1]
    if high <= 0:
        raise MeasureError(f"EN ends at {high:g} V, not high")
    edges = crossings(time, en, high / 2)
    if [direction for _, direction in edges] != [1]:
        raise MeasureError(f"EN should rise once, it crosses half its high level {len(edges)} times")
    enable = rising_crossing(time, en, high / 2)

    # Pin edges, grouped into changes
    times = []
    for name in ("mode_step", "mode_byp"):
        for edge, _ in crossings(time, vectors[name], high / 2):
            if edge < enable:
                raise MeasureError(f"{name} moves at {edge * 1e9:.3f} ns, before EN rises")
            times.append(edge)
    bounds = [enable] + grouped(times) + [time[-1]]
    dwells = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = (start + stop) / 2
        code = tuple(int(np.interp(middle, time, vectors[name]) > high / 2)
                     for name in ("mode_step", "mode_byp"))
        dwells.append(Dwell(MODES[code], start, stop))
    return enable, dwells


def check_changes(dwells):
    """Every change between two modes exactly once, from high gain."""
    if dwells[0].mode != "high":
        raise MeasureError(f"the first dwell after EN is {dwells[0].mode}, not high")
    seen = [(before.mode, after.mode) for before, after in zip(dwells[:-1], dwells[1:])]
    for old, new in seen:
        if old == new:
            raise MeasureError(f"a pin edge leaves the mode at {old}")
    for change in CHANGES:
        count = seen.count(change)
        if count != 1:
            raise MeasureError(f"the change {change[0]} to {change[1]} occurs {count} times, not once")


def find_tones(time, vemf, dwells, tone):
    """Burst of each dwell, which must be there exactly when tone is set.

    A burst's start ends the dwell's final window.
    """
    loud = np.abs(vemf) > TONE_THRESHOLD_V
    if not tone:
        if loud.any():
            raise MeasureError(f"vemf carries a tone from {time[np.argmax(loud)] * 1e9:.1f} ns, "
                               "where none is expected")
        return
    for dwell in dwells:
        inside = np.flatnonzero(loud & (time > dwell.start) & (time <= dwell.stop))
        if inside.size == 0:
            raise MeasureError(f"the {dwell.mode} dwell from {dwell.start * 1e9:.1f} ns has no tone")
        start, stop = time[inside[0]], time[inside[-1]]
        if stop - start < SHORTEST_TONE_S:
            raise MeasureError(f"the tone in the {dwell.mode} dwell from {dwell.start * 1e9:.1f} ns "
                               f"lasts {(stop - start) * 1e9:.2f} ns, shorter than "
                               f"{SHORTEST_TONE_S * 1e9:.0f} ns")
        dwell.tone = (start, stop)
        dwell.final_stop = min(start, dwell.stop - FINAL_GUARD_S)


def judged(traces, dwell):
    """The traces that a dwell's settling is judged on."""
    if dwell.mode != "bypass":
        return traces
    return {name: values for name, values in traces.items() if name not in FLOATING_IN_BYPASS}


def final_values(time, traces, dwell, bands):
    """Mean of each trace over the dwell's final window, which must be still."""
    start = dwell.final_stop - FINAL_WINDOW_S
    if start <= dwell.start:
        raise MeasureError(f"the {dwell.mode} dwell from {dwell.start * 1e9:.1f} ns "
                           "leaves less than 20 ns before its end or its tone")
    finals = {}
    for name, values in traces.items():
        early = mean_over(time, values, start, start + DRIFT_SPAN_S)
        late = mean_over(time, values, dwell.final_stop - DRIFT_SPAN_S, dwell.final_stop)
        if abs(late - early) > DRIFT_SHARE * bands[name]:
            moved = f"{(late - early) * 1e6:+.2f} uA" if name == "isupply" else \
                f"{(late - early) * 1e3:+.3f} mV"
            raise MeasureError(f"{name} in the {dwell.mode} dwell from {dwell.start * 1e9:.1f} ns "
                               f"moves {moved} over its final window")
        finals[name] = mean_over(time, values, start, dwell.final_stop)
    return finals


def settled_after(time, traces, edge, dwell, finals, bands):
    """Latest band entry over the traces after edge, with the trace that set it."""
    latest, slowest = edge, None
    final_start = dwell.final_stop - FINAL_WINDOW_S
    for name, values in traces.items():
        what = f"{name} after {edge * 1e9:.1f} ns"
        entry = band_entry(time, values, edge, dwell.final_stop, finals[name], bands[name], what)
        if entry is None:
            continue
        if entry > final_start:
            raise MeasureError(f"{what} settles only inside its final window, "
                               f"at {entry * 1e9:.1f} ns")
        if entry > latest:
            latest, slowest = entry, name
    return latest - edge, slowest


def tone_gain(time, vectors, dwell):
    """Gain in dB over the last GAIN_WINDOW_S of a dwell's burst."""
    stop = dwell.tone[1]
    start = stop - GAIN_WINDOW_S
    amplitude_in = tone_amplitude(time, vectors["vin_d"], start, stop)
    amplitude_out = tone_amplitude(time, vectors["vout_d"], start, stop)
    if amplitude_in < SILENT_V or amplitude_out < SILENT_V:
        raise MeasureError(f"no 5.5 GHz tone at vin_d or vout_d in the {dwell.mode} dwell "
                           f"ending at {dwell.stop * 1e9:.1f} ns")
    return 20 * np.log10(amplitude_out / amplitude_in)


def numbered(dwells):
    """Name of each dwell, its mode and its count within that mode."""
    counts = {}
    names = []
    for dwell in dwells:
        counts[dwell.mode] = counts.get(dwell.mode, 0) + 1
        names.append(f"{dwell.mode}_{counts[dwell.mode]}")
    return names


def measure(folder, tone=False):
    path, vectors = read(folder, "modes.raw", PINS + ["isupply", "vemf", "vin_d", "vout_d"] + NODES)
    time = vectors["time"]
    traces = {name: vectors[name] for name in NODES}
    traces["isupply"] = vectors["isupply"]

    try:
        _, dwells = sequence(time, vectors)
        check_changes(dwells)
        find_tones(time, vectors["vemf"], dwells, tone)

        # Final values, the high gain current first since it sets the current's band
        start = dwells[0].final_stop - FINAL_WINDOW_S
        reference = mean_over(time, traces["isupply"], start, dwells[0].final_stop)
        if reference <= 0:
            raise MeasureError(f"high gain current {reference:g} A is not positive")
        bands = {name: NODE_BAND_V for name in NODES}
        bands["isupply"] = CURRENT_BAND * reference
        finals = []
        problems = []
        for dwell in dwells:
            try:
                finals.append(final_values(time, judged(traces, dwell), dwell, bands))
            except MeasureError as error:
                problems.append(str(error))
        if problems:
            raise MeasureError("not settled before the next change: " + ", ".join(problems))

        # Settling from each edge, EN's first
        settles = []
        for dwell, final in zip(dwells, finals):
            settles.append(settled_after(time, judged(traces, dwell), dwell.start, dwell, final, bands))

        gains = [tone_gain(time, vectors, dwell) for dwell in dwells] if tone else []
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    report = Report()
    report.figure("settle_enable_ns", settles[0][0] * 1e9)
    for before, after, (settle, slowest) in zip(dwells[:-1], dwells[1:], settles[1:]):
        report.figure(f"settle_{before.mode}_{after.mode}_ns", settle * 1e9)
        if slowest:
            report.note(f"{before.mode} to {after.mode} is last settled in {slowest}")
    for before, after in zip(dwells[:-1], dwells[1:]):
        span = (time >= after.start) & (time <= after.final_stop)
        report.figure(f"peak_{before.mode}_{after.mode}_ma", np.max(traces["isupply"][span]) * 1e3)
    names = numbered(dwells)
    for name, final in zip(names, finals):
        report.figure(f"current_{name}_ua", final["isupply"] * 1e6)
    if tone:
        for name, gain in zip(names, gains):
            report.figure(f"gain_{name}_db", gain)
        for mode in ("high", "step", "bypass"):
            values = [gain for dwell, gain in zip(dwells, gains) if dwell.mode == mode]
            report.figure(f"gain_{mode}_min_db", min(values))
            report.figure(f"gain_{mode}_max_db", max(values))
    return report


def measure_window(folder):
    return measure(folder, tone=True)


def envelope(time, values, start, stop):
    """End times and tone amplitudes of sliding windows over start..stop.

    Every window is fitted with the tone and a straight line, so that the
    baseband transient at the mixer gates after a change does not read as
    tone. The windows step by whole periods, so one basis serves them all.
    """
    width = ENVELOPE_PERIODS * SAMPLES_PER_PERIOD
    count = int(np.floor((stop - start) * TONE_HZ * SAMPLES_PER_PERIOD))
    if count < width:
        raise MeasureError(f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns is shorter than one "
                           "envelope window")
    stop = start + count / (TONE_HZ * SAMPLES_PER_PERIOD)
    part_time, part_values = around(time, values, start, stop)
    samples = resample(part_time, part_values, start, stop, count)

    phase = 2 * np.pi * np.arange(width) / SAMPLES_PER_PERIOD
    ramp = np.linspace(-1, 1, width)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(width), ramp])
    windows = np.lib.stride_tricks.sliding_window_view(samples, width)[::SAMPLES_PER_PERIOD]
    coefficients = windows @ np.linalg.pinv(basis).T
    ends = start + (width + SAMPLES_PER_PERIOD * np.arange(windows.shape[0])) / (
        TONE_HZ * SAMPLES_PER_PERIOD)
    return ends, np.hypot(coefficients[:, 0], coefficients[:, 1])


def measure_continuous(folder):
    path, vectors = read(folder, "modes.raw", PINS + ["vemf", "vin_d", "vout_d"])
    time = vectors["time"]

    try:
        _, dwells = sequence(time, vectors)
        check_changes(dwells)

        # Final tone levels
        amplitudes = []
        for dwell in dwells:
            start = dwell.final_stop - FINAL_WINDOW_S
            if start <= dwell.start:
                raise MeasureError(f"the {dwell.mode} dwell from {dwell.start * 1e9:.1f} ns "
                                   "is shorter than 21 ns")
            levels = [tone_amplitude(time, vectors[name], start, dwell.final_stop)
                      for name in ("vemf", "vin_d", "vout_d")]
            if min(levels) < SILENT_V:
                raise MeasureError(f"no 5.5 GHz tone in the {dwell.mode} dwell ending at "
                                   f"{dwell.stop * 1e9:.1f} ns")
            amplitudes.append(levels[1:])

        # Envelope after each change
        settles = []
        for dwell, (_, final) in zip(dwells[1:], amplitudes[1:]):
            ends, levels = envelope(time, vectors["vout_d"], dwell.start, dwell.final_stop)
            error_db = np.abs(20 * np.log10(np.maximum(levels, SILENT_V) / final))
            outside = np.flatnonzero(error_db > ENVELOPE_BAND_DB)
            if outside.size == 0:
                raise MeasureError(f"the envelope never leaves {ENVELOPE_BAND_DB} dB of its "
                                   f"final value after {dwell.start * 1e9:.1f} ns, so the "
                                   "change has no effect")
            last = ends[outside[-1]]
            if last > dwell.final_stop - FINAL_WINDOW_S:
                raise MeasureError(f"the envelope after {dwell.start * 1e9:.1f} ns is not within "
                                   f"{ENVELOPE_BAND_DB} dB of its final value before the "
                                   "last 20 ns of the dwell")
            settles.append(last - dwell.start)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    report = Report()
    for before, after, settle in zip(dwells[:-1], dwells[1:], settles):
        report.figure(f"envelope_{before.mode}_{after.mode}_ns", settle * 1e9)
    for name, (port, out) in zip(numbered(dwells), amplitudes):
        report.figure(f"gain_{name}_db", 20 * np.log10(out / port))
    return report


def segments(time, vectors):
    """Stretches of constant (en, step, byp), each with its levels as 0 or 1."""
    high = np.max(vectors["en"])
    if high <= 0:
        raise MeasureError("EN never rises above 0 V")
    edges = [edge for name in PINS for edge, _ in crossings(time, vectors[name], high / 2)]
    bounds = [time[0]] + grouped(edges) + [time[-1]]
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = (start + stop) / 2
        code = tuple(int(np.interp(middle, time, vectors[name]) > high / 2) for name in PINS)
        result.append((code, start, stop))
    return result


def held_mean(time, values, stop, what):
    """Mean over the last DISABLED_WINDOW_S before stop, with a check that it has settled."""
    start = stop - DISABLED_WINDOW_S
    middle = stop - DISABLED_WINDOW_S / 2
    first = mean_over(time, values, start, middle)
    second = mean_over(time, values, middle, stop)
    if abs(second - first) > max(DRIFT_TOLERANCE_A, CURRENT_BAND * abs(second)):
        raise MeasureError(f"{what} moves from {first * 1e6:.4f} to {second * 1e6:.4f} uA "
                           f"over the last {DISABLED_WINDOW_S * 1e9:.0f} ns, not settled")
    return mean_over(time, values, start, stop)


def measure_disabled(folder):
    sources = {"vdd": "isupply", "ref": "iref", "step_pin": "istep", "byp_pin": "ibyp"}
    path, vectors = read(folder, "modes_disabled.raw", PINS + list(sources.values()))
    time = vectors["time"]

    try:
        found = {}
        for code, start, stop in segments(time, vectors):
            if stop - start <= DISABLED_WINDOW_S + EDGE_GROUP_S:
                raise MeasureError(f"(en, step, byp) = {code} lasts {(stop - start) * 1e9:.1f} ns, "
                                   f"too short to settle and average")
            if code in found:
                raise MeasureError(f"(en, step, byp) = {code} comes twice")
            # With EN high only the pins are read, while the gates of M1 still charge
            labels = ["step_pin", "byp_pin"] if code[0] else list(sources)
            what = f"with (en, step, byp) = {code},"
            found[code] = {label: held_mean(time, vectors[sources[label]], stop - EDGE_GROUP_S,
                                            f"{what} {label}")
                           for label in labels}
        wanted = [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 1, 1)]
        missing = [code for code in wanted if code not in found]
        if missing:
            raise MeasureError(f"no stretch with (en, step, byp) = {missing[0]}")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    report = Report()
    totals = []
    for code in wanted[:4]:
        currents = found[code]
        label = f"disabled_step{code[1]}_byp{code[2]}"
        for source, value in currents.items():
            report.figure(f"{label}_{source}_ua", value * 1e6)
        totals.append(sum(currents.values()))
        report.figure(f"{label}_total_ua", totals[-1] * 1e6)
    report.figure("disabled_max_ua", max(totals) * 1e6)
    pulldowns = found[(1, 1, 1)]
    report.figure("pulldown_step_ua", pulldowns["step_pin"] * 1e6)
    report.figure("pulldown_byp_ua", pulldowns["byp_pin"] * 1e6)
    report.figure("pulldown_max_ua", max(pulldowns["step_pin"], pulldowns["byp_pin"]) * 1e6)
    return report

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from moina import model, model_bench
from moina.errors import MeasureError
from rawwriter import write_raw
from test_tones import A1 as TWO_TONE_A1
from test_tones import A3 as TWO_TONE_A3
from test_tones import intercept_dbm, record

ROOT = Path(__file__).resolve().parent.parent
NETWORK = Path(__file__).parent / "cases" / "model_network.sp"
TEMPERATURE = 300.15
# every fitted value within 1% of the one the case was built with
TOLERANCE = 0.01

EXPECTED = {
    "c_b_pf": 0.42, "r_b_ohm": 1.378,
    "l_g_nh": 3.7, "r_g_ohm": 4.262, "c_pad_ff": 97, "r_feed_ohm": 2, "c_in_pf": 2.06, "c_shunt_ff": 136,
    "r_gate_ohm": 1.5, "c_gs_ff": 225, "f_t_ghz": 27.5e-3 / (2 * np.pi * 225e-15) / 1e9,
    "tau_ps": 11, "l_s_nh": 1.2, "r_s_ohm": 5.04, "f_cascode_ghz": 25e-3 / (2 * np.pi * 227e-15) / 1e9,
    "r_p_ohm": 255, "l_d_nh": 2.6, "c_d_ff": 242, "k_mix": 0.963, "gamma": 0.6, "g_excess_ms": 2,
}


def simulate_network(folder, changes=None):
    """Run the case deck in folder, with .param values changed, and fit it."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    text = NETWORK.read_text()
    for name, value in (changes or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / NETWORK.name).write_text(text)
    done = subprocess.run(["ngspice", "-b", NETWORK.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr

    net, _ = model.fit_network(model_bench.read_small_signal(folder))
    frequency, nf_db = model_bench.read_noise(folder)
    net.gamma, net.g_excess = model.fit_noise(net, frequency, nf_db, TEMPERATURE)
    return model.parameters(net)


def off(fitted):
    """Names of the fitted values more than TOLERANCE away from EXPECTED, with their ratio."""
    return {name: fitted[name] / value for name, value in EXPECTED.items()
            if abs(fitted[name] / value - 1) > TOLERANCE}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate_network(tmp_path_factory.mktemp("nominal"))


def test_fit_recovers_network(nominal):
    assert off(nominal) == {}


# One element off by a factor must move its own fitted value alone. The pad and
# Cin are fitted together, and the board capacitor comes from the port current
# less the coil's, so those two are the cases most at risk of leaking.
@pytest.mark.parametrize("edit, name, ratio", [
    ({"l_s": "2.4n"}, "l_s_nh", 2),
    ({"r_p": "127.5"}, "r_p_ohm", 0.5),
    ({"c_pad": "194f"}, "c_pad_ff", 2),
    ({"c_b": "0.84p"}, "c_b_pf", 2),
], ids=["degeneration", "tank_resistance", "pad_capacitance", "board_capacitor"])
def test_fit_catches_one_element_off(tmp_path, edit, name, ratio):
    fitted = off(simulate_network(tmp_path, edit))
    assert list(fitted) == [name]
    assert fitted[name] == pytest.approx(ratio, rel=TOLERANCE)


def test_model_figures_follow_the_network(tmp_path):
    """The model's gain, S11 and NF match the network's own simulation."""
    folder = tmp_path / "figures"
    simulate_network(folder)
    _, _, report = model_bench.small_signal(folder, TEMPERATURE)
    figures = report.figures()
    assert figures["gain_residual_db"] < 0.01
    assert figures["s11_residual_db"] < 0.05
    assert figures["nf_residual_db"] < 0.01


# Memoryless cubic

A1 = 3.86
A3 = -3.1


LEVELS_DBM = (-20, -14, -11, -8, -6.5, -5)


def sweep(a1, a3, a5=0.0, dbm=LEVELS_DBM):
    amplitude = model.emf_amplitude(np.array(dbm, dtype=float))
    return amplitude, np.abs(a1 * amplitude + 0.75 * a3 * amplitude ** 3 + 0.625 * a5 * amplitude ** 5)


def closed_form_dbm(a1, a3):
    return model.available_dbm(np.sqrt(4 / 3 * abs(a1 / a3)))


def test_cubic_recovers_a3():
    cubic, a5, compression = model.fit_cubic(*sweep(A1, A3))
    assert cubic.a1 == pytest.approx(A1, rel=1e-6)
    assert cubic.a3 == pytest.approx(A3, rel=1e-6)
    assert a5 == pytest.approx(0, abs=1e-6)
    assert compression.max() > 1


def test_cubic_recovers_a3_under_a_fifth_order_term():
    cubic, a5, _ = model.fit_cubic(*sweep(A1, A3, a5=4.0))
    assert cubic.a3 == pytest.approx(A3, rel=1e-6)
    assert a5 == pytest.approx(4.0, rel=1e-6)


def test_cubic_two_tone_matches_closed_form():
    cubic, _, _ = model.fit_cubic(*sweep(A1, A3))
    assert model.cubic_two_tone(cubic) == pytest.approx(closed_form_dbm(A1, A3), abs=0.1)


def test_cubic_catches_doubled_a3():
    cubic, _, _ = model.fit_cubic(*sweep(A1, 2 * A3))
    assert model.cubic_two_tone(cubic) == pytest.approx(closed_form_dbm(A1, A3) - 10 * np.log10(2), abs=0.1)


def test_levels_past_one_db_are_left_out():
    """A level beyond 1 dB of compression that saturates harder than the cubic is not fitted."""
    amplitude, fundamental = sweep(A1, A3, dbm=LEVELS_DBM + (0,))
    fundamental[-1] *= 0.5
    cubic, _, _ = model.fit_cubic(amplitude, fundamental)
    assert cubic.a3 == pytest.approx(A3, rel=1e-6)


def test_sweep_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="never compresses"):
        model.fit_cubic(*sweep(A1, A3 / 100))


def test_expanding_sweep_fails():
    amplitude, fundamental = sweep(A1, A3)
    with pytest.raises(MeasureError, match="never compresses"):
        model.fit_cubic(amplitude, fundamental[0] / amplitude[0] * amplitude * np.linspace(1, 1.2, amplitude.size))


def test_sfdr_closed_form():
    # floor -173.98 + 3 + 60 dBm, two thirds of the way to +2 dBm
    assert model.sfdr_db(2.0, 3.0) == pytest.approx(2 / 3 * (2 + 173.98 - 3 - 60), abs=0.01)


# Files

def compression_record(path, levels, step=2e-9, a3=A3):
    """The cubic driven by a tone that rises in steps of 11 periods, on 4 ps."""
    time = np.arange(0, len(levels) * step + 1e-15, 4e-12)
    level = np.asarray(levels)[np.minimum((time / step).astype(int), len(levels) - 1)]
    emf = level * np.sin(2 * np.pi * 5.5e9 * time)
    write_raw(path, "Transient Analysis", {"time": time, "v(vemf)": emf, "v(vout_d)": A1 * emf + a3 * emf ** 3},
              kinds={"time": "time"})


def test_compression_from_file(tmp_path):
    amplitude = model.emf_amplitude(np.array(LEVELS_DBM, dtype=float))
    compression_record(tmp_path / "compression.raw", amplitude)
    measured, fundamental = model_bench.read_compression(tmp_path)
    assert measured == pytest.approx(amplitude, rel=1e-5)
    cubic, _, _ = model.fit_cubic(measured, fundamental)
    assert cubic.a3 == pytest.approx(A3, rel=1e-3)


def test_compression_record_of_broken_steps_fails(tmp_path):
    compression_record(tmp_path / "compression.raw", [0.1, 0.2, 0.3], step=1.7e-9)
    with pytest.raises(MeasureError, match="2 ns steps"):
        model_bench.read_compression(tmp_path)


@pytest.mark.parametrize("reader, name", [
    (model_bench.read_compression, "compression.raw"),
    (model_bench.read_small_signal, "model_ac.raw"),
    (model_bench.read_noise, "model_noise.raw"),
])
def test_missing_file_fails(tmp_path, reader, name):
    with pytest.raises(MeasureError, match=name):
        reader(tmp_path)


@pytest.mark.parametrize("reader, name", [
    (model_bench.read_compression, "compression.raw"),
    (model_bench.read_small_signal, "model_ac.raw"),
    (model_bench.read_noise, "model_noise.raw"),
])
def test_garbled_file_fails(tmp_path, reader, name):
    (tmp_path / name).write_bytes(b"Title: moina\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 9\n\x00\x13")
    with pytest.raises(MeasureError):
        reader(tmp_path)


def test_small_signal_without_coil_current_fails(tmp_path):
    frequency = np.linspace(4.5e9, 6.5e9, 81)
    vectors = {"frequency": frequency + 0j}
    for name in ("v_port", "v_rf", "v_in", "v_g", "v_s", "v_out", "v_mix", "i_g"):
        vectors[f"v({name})"] = np.full(81, 0.1 + 0.1j)
    write_raw(tmp_path / "model_ac.raw", "AC Analysis", vectors, kinds={"frequency": "frequency"})
    with pytest.raises(MeasureError, match="i_s"):
        model_bench.read_small_signal(tmp_path)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in __import__("os").environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "moina.model_bench", "model"], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "=" not in done.stdout


# The model bench with its simulations already done

GARBLED = b"Title: moina\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 9\n\x00\x13"


def bench_folder(folder, garbled):
    """A run folder as the three decks leave it, with one file garbled."""
    time, emf, out = record(TWO_TONE_A1, TWO_TONE_A3)
    write_raw(folder / "iip3.raw", "Transient Analysis",
              {"time": time, "v(vemf)": emf, "v(vout_d)": out}, kinds={"time": "time"})
    compression_record(folder / "compression.raw", model.emf_amplitude(np.array(LEVELS_DBM, dtype=float)))
    simulate_network(folder)
    (folder / garbled).write_bytes(GARBLED)


def run_model_bench(folder, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "simulate", lambda *arguments: None)
    status = model_bench.main(["model"])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def test_failed_small_signal_fit_keeps_the_transistors_iip3(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, "model_ac.raw")
    status, figures, errors = run_model_bench(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(figures)[:2] == ["iip3_transistors_dbm", "im3_transistors_dbc"]
    assert figures["iip3_transistors_dbm"] == pytest.approx(intercept_dbm(TWO_TONE_A1, TWO_TONE_A3), abs=0.1)
    assert "iip3_error_db" in figures
    assert not {"gain_min_db", "s11_max_db", "nf_db", "gain_residual_db", "sfdr_db"} & set(figures)
    assert "small-signal fit failed" in errors


def test_failed_cubic_fit_keeps_the_transistors_iip3(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, "compression.raw")
    status, figures, errors = run_model_bench(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(figures)[:2] == ["iip3_transistors_dbm", "im3_transistors_dbc"]
    assert "gain_min_db" in figures
    assert not {"iip3_model_dbm", "iip3_error_db", "sfdr_db"} & set(figures)
    assert "cubic fit failed" in errors


def test_model_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, "unused.raw")
    status, figures, errors = run_model_bench(tmp_path, monkeypatch, capsys)
    assert status == 0 and errors == ""
    assert {"iip3_transistors_dbm", "iip3_error_db", "gain_min_db", "nf_db", "sfdr_db"} <= set(figures)


def test_failed_two_tone_fails_the_bench(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, "iip3.raw")
    status, figures, errors = run_model_bench(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "iip3.raw" in errors


# The time-step check

def test_halve_step_halves_the_maximum_step():
    deck = "* title\n.control\ntran 2p 53n 0 4p\nwrite iip3.raw\n.endc\n"
    assert model_bench.halve_step(deck, "deck") == deck.replace("0 4p", "0 2p")
    assert model_bench.halve_step("tran 2p 12n 0 3p", "deck") == "tran 2p 12n 0 1.5p"


@pytest.mark.parametrize("deck", ["tran 4p 12n", "tran 2p 53n 0 4n", "tran 2p 53n 0 4p\ntran 2p 53n 0 4p"],
                         ids=["no_maximum", "not_in_ps", "two_transients"])
def test_halve_step_without_one_maximum_step_fails(deck):
    with pytest.raises(MeasureError, match="one tran line"):
        model_bench.halve_step(deck, "deck")


@pytest.mark.parametrize("template", [model_bench.TWO_TONE_DECK, model_bench.COMPRESSION_DECK],
                         ids=["two_tone", "compression"])
def test_bench_decks_have_a_step_to_halve(template):
    model_bench.halve_step(template.read_text(), template)


def time_step_folder(folder, a3_halved):
    """Both runs of the time-step check, the half-step one with another a3."""
    levels = model.emf_amplitude(np.array(LEVELS_DBM, dtype=float))
    for run, two_tone_a3, cubic_a3 in ((folder, TWO_TONE_A3, A3),
                                       (folder / model_bench.HALF_STEP_FOLDER, a3_halved[0], a3_halved[1])):
        run.mkdir(exist_ok=True)
        time, emf, out = record(TWO_TONE_A1, two_tone_a3)
        write_raw(run / "iip3.raw", "Transient Analysis", {"time": time, "v(vemf)": emf, "v(vout_d)": out},
                  kinds={"time": "time"})
        compression_record(run / "compression.raw", levels, a3=cubic_a3)


def test_time_step_change_follows_a3(tmp_path, monkeypatch):
    # doubled a3 lowers the transistors' IIP3 by 3.01 dB; a3 at 1.5 times
    # lowers the cubic's by 1.76 dB
    time_step_folder(tmp_path, (2 * TWO_TONE_A3, 1.5 * A3))
    monkeypatch.setattr(model_bench, "simulate", lambda *arguments: None)
    figures = model_bench.time_step(tmp_path, "header.spice", "netlist.spice").figures()
    assert figures["iip3_transistors_step_change_db"] == pytest.approx(10 * np.log10(2), abs=0.05)
    assert figures["iip3_model_step_change_db"] == pytest.approx(10 * np.log10(1.5), abs=0.05)
    assert figures["iip3_transistors_half_step_dbm"] < figures["iip3_transistors_dbm"]


def test_time_step_with_garbled_half_step_run_fails(tmp_path, monkeypatch):
    time_step_folder(tmp_path, (TWO_TONE_A3, A3))
    (tmp_path / model_bench.HALF_STEP_FOLDER / "iip3.raw").write_bytes(GARBLED)
    monkeypatch.setattr(model_bench, "simulate", lambda *arguments: None)
    with pytest.raises(MeasureError):
        model_bench.time_step(tmp_path, "header.spice", "netlist.spice")

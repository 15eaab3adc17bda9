import importlib.util
import math
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"]


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def write(folder, shapes, name="case"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    path = str(folder / f"{name}.gds")
    library.write_gds(path)
    return path


def run(capsys, *arguments):
    code = rules.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def violations(out, rule):
    return [line for line in out.splitlines() if line.startswith(f"{rule} at ")]


def assert_verdict(capsys, path, rule, fails):
    code, out, err = run(capsys, path)
    found = [line for line in out.splitlines() if " at (" in line]
    if fails:
        assert code == 1 and len(found) == 1 and found[0].startswith(f"{rule} at "), out + err
    else:
        assert code == 0 and not found, out + err
        summaries = [line.split(":")[0] for line in out.splitlines()[:-1]]
        assert summaries == RULE_NAMES
    return out


# latch-up tie distance

@pytest.mark.parametrize("distance, fails", [(19.9, False), (20.1, True)])
def test_tie_distance(tmp_path, capsys, distance, fails):
    path = write(tmp_path, [*tie(0, 0, 1, 1), box(ACTIV, 2, 0, 1 + distance, 1)])
    out = assert_verdict(capsys, path, "LU.b", fails)
    if fails:
        assert "20.100 um" in violations(out, "LU.b")[0]


@pytest.mark.parametrize("distance, fails", [(19.9, False), (20.1, True)])
def test_guard_ring_centre(tmp_path, capsys, distance, fails):
    outer = box(ACTIV, -2, -2, 2 * distance + 2, 2 * distance + 2)
    ring = gdstk.boolean(outer, box(ACTIV, 0, 0, 2 * distance, 2 * distance), "not")
    shapes = [gdstk.Polygon(part.points, layer=layer[0], datatype=layer[1]) for part in ring for layer in (ACTIV, PSD)]
    shapes.append(box(ACTIV, 1, 1, 2 * distance - 1, 2 * distance - 1))
    out = assert_verdict(capsys, write(tmp_path, shapes), "LU.b", fails)
    if fails:
        assert f"({distance:.3f}, {distance:.3f})" in violations(out, "LU.b")[0]


def test_nplus_in_nwell_needs_no_tie(tmp_path, capsys):
    path = write(tmp_path, [box(NWELL, -3, -3, 53, 4), box(ACTIV, 0, 0, 50, 1), box(METAL["Metal1"], 0, 0, 50, 1)])
    out = assert_verdict(capsys, path, "LU.b", False)
    assert "LU.b: 0 N+ areas" in out


@pytest.mark.parametrize("distance, fails", [(19.9, False), (20.1, True)])
def test_nplus_leaving_nwell(tmp_path, capsys, distance, fails):
    shapes = [*tie(0, 0, 1, 1), box(ACTIV, 2, 0, 60, 1), box(NWELL, 1 + distance, -3, 63, 4)]
    assert_verdict(capsys, write(tmp_path, shapes), "LU.b", fails)


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = [*tie(0, 0, 1, 1), box(NWELL, -3, -3, 4, 4), box(ACTIV, 6, 0, 8, 1)]
    code, out, err = run(capsys, write(tmp_path, shapes))
    assert code == 1
    assert "no substrate tie" in violations(out, "LU.b")[0]


@pytest.mark.parametrize("distance, fails", [(19.9, False), (20.1, True)])
def test_placed_cell_is_flattened(tmp_path, capsys, distance, fails):
    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(box(ACTIV, 0, 0, 1, distance - 1))
    top = library.new_cell("top")
    top.add(*tie(0, 0, 1, 1), gdstk.Reference(device, (2, 1), rotation=-math.pi / 2))
    path = str(tmp_path / "placed.gds")
    library.write_gds(path)
    out = assert_verdict(capsys, path, "LU.b", fails)
    if fails:
        assert "20.100 um" in violations(out, "LU.b")[0]


# wide-metal spacing

def beside(layer, width, gap, length, neighbour_width):
    """A wide line and a neighbour facing it over a parallel run of the given length."""
    return [box(layer, 0, 0, width, length + 2),
            box(layer, width + gap, 1, width + gap + neighbour_width, 1 + length)]


SPACING_CASES = [
    ("Metal1", 0.31, 0.22, 1.1, None),
    ("Metal1", 0.31, 0.21, 1.1, "M1.e"),
    ("Metal1", 0.29, 0.21, 1.1, None),
    ("Metal1", 0.31, 0.21, 0.95, None),
    ("Metal1", 10.1, 0.6, 10.1, None),
    ("Metal1", 10.1, 0.59, 10.1, "M1.f"),
    ("Metal1", 9.9, 0.59, 10.1, None),
    ("Metal1", 10.1, 0.59, 9.9, None),
    *[case for n in range(2, 6) for case in (
        (f"Metal{n}", 0.40, 0.24, 1.1, None),
        (f"Metal{n}", 0.40, 0.23, 1.1, f"M{n}.e"),
        (f"Metal{n}", 0.38, 0.23, 1.1, None),
        (f"Metal{n}", 0.40, 0.23, 0.95, None),
        (f"Metal{n}", 10.1, 0.6, 10.1, None),
        (f"Metal{n}", 10.1, 0.59, 10.1, f"M{n}.f"),
        (f"Metal{n}", 9.9, 0.59, 10.1, None),
    )],
    ("TopMetal2", 5.1, 5.0, 50.1, None),
    ("TopMetal2", 5.1, 4.95, 50.1, "TM2.bR"),
    ("TopMetal2", 4.9, 4.95, 50.1, None),
    ("TopMetal2", 5.1, 4.95, 49.9, None),
]


@pytest.mark.parametrize("layer, width, gap, length, rule", SPACING_CASES)
def test_wide_spacing(tmp_path, capsys, layer, width, gap, length, rule):
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    path = write(tmp_path, beside(METAL[layer], width, gap, length, neighbour))
    out = assert_verdict(capsys, path, rule, rule is not None)
    if rule:
        assert f"space {gap:.3f} um" in out


def test_inductor_exempts_topmetal2(tmp_path, capsys):
    shapes = beside(METAL["TopMetal2"], 5.1, 4.95, 50.1, 2.0) + [box(IND, -1, -1, 6, 54)]
    assert_verdict(capsys, write(tmp_path, shapes), "TM2.bR", False)


def test_two_wide_lines_report_once(tmp_path, capsys):
    assert_verdict(capsys, write(tmp_path, beside(METAL["Metal1"], 0.31, 0.21, 1.1, 0.31)), "M1.e", True)


def test_width_is_taken_after_merging(tmp_path, capsys):
    layer = METAL["Metal1"]
    shapes = [box(layer, 0, 0, 0.2, 3.1), box(layer, 0.2, 0, 0.31, 3.1), box(layer, 0.52, 1, 0.72, 2.1)]
    assert_verdict(capsys, write(tmp_path, shapes), "M1.e", True)


def test_notch_in_one_shape(tmp_path, capsys):
    layer = METAL["Metal1"]
    arms = gdstk.Polygon([(0, 0), (0.83, 0), (0.83, 3), (0.52, 3), (0.52, 1), (0.31, 1), (0.31, 3), (0, 3)],
                         layer=layer[0], datatype=layer[1])
    assert_verdict(capsys, write(tmp_path, [arms]), "M1.e", True)


def test_line_behind_a_short_one(tmp_path, capsys):
    layer = METAL["Metal1"]
    shapes = [box(layer, 0, 0, 10.1, 14), box(layer, 10.32, 5, 10.48, 9), box(layer, 10.66, 1, 10.86, 13)]
    out = assert_verdict(capsys, write(tmp_path, shapes), "M1.f", True)
    assert "space 0.560 um over a run of 12.000 um" in out


# inputs the check cannot read

def assert_error(code, out, err, words):
    assert code == 2
    assert " at (" not in out and "no violations" not in out
    assert words in err


def test_missing_file(tmp_path, capsys):
    assert_error(*run(capsys, tmp_path / "absent.gds"), "cannot open")


def test_text_file(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("LU.b 20 um\n")
    assert_error(*run(capsys, path), "not a GDS file")


def test_truncated_file(tmp_path, capsys):
    path = write(tmp_path, [*tie(0, 0, 1, 1), box(ACTIV, 2, 0, 10, 1)])
    data = open(path, "rb").read()
    open(path, "wb").write(data[:len(data) // 2])
    assert_error(*run(capsys, path), "cannot read")


def test_missing_cell(tmp_path, capsys):
    path = write(tmp_path, [*tie(0, 0, 1, 1)], name="moina_core")
    assert_error(*run(capsys, path, "--cell", "moina_top"), "no cell moina_top")


def test_two_top_cells(tmp_path, capsys):
    library = gdstk.Library()
    for name in ("left", "right"):
        library.new_cell(name).add(*tie(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    library.write_gds(path)
    assert_error(*run(capsys, path), "2 top cells")
    code, out, err = run(capsys, path, "--cell", "right")
    assert code == 0, out + err


def test_nothing_to_check(tmp_path, capsys):
    assert_error(*run(capsys, write(tmp_path, [box(NWELL, 0, 0, 5, 5)])), "no shapes")


def test_command_line_exit_codes(tmp_path):
    clean = write(tmp_path, [*tie(0, 0, 1, 1), box(ACTIV, 2, 0, 20.9, 1)], name="clean")
    dirty = write(tmp_path, [*tie(0, 0, 1, 1), box(ACTIV, 2, 0, 21.1, 1)], name="dirty")
    codes = [subprocess.run([sys.executable, SCRIPT, path, "--cell", cell], capture_output=True).returncode
             for path, cell in ((clean, "clean"), (dirty, "dirty"), (clean, "dirty"))]
    assert codes == [0, 1, 2]

#!/usr/bin/env python3
"""Bias and C-V tables of sg13_lv_nmos and the RF pins' devices for the moina LNA."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"

LENGTHS_UM = (0.13, 0.20, 0.30)
DRAIN_V = ("0.35", "0.60")
GATE_V = [f"{0.30 + 0.01 * step:.2f}" for step in range(71)]
WIDTH_UM = 4.0
AC_HZ = 100e6
INSTANCE = "sg13_lv_nmos w=4u l={length}u ng=2 rfmode=1 pre_layout=1"

COLUMNS = (
    "vds_v", "vgs_v", "id_ua", "id_per_w_ua_um", "gm_ms", "gm_id_per_v",
    "gds_ms", "gm_gds", "cgg_ff", "cgs_ff", "cgd_ff", "ft_ghz", "rg_ohm",
)
PRINTED = ("ids", "gm", "gds", "rg", "cgg", "cgd")
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
# C-V tables of the bypass
VDD = 1.2
OFF_GATE_V = [f"{-0.50 + 0.01 * step:.2f}" for step in range(151)]
SWING_V = [f"{-0.50 + 0.01 * step:.2f}" for step in range(101)]
OFF_INSTANCE = INSTANCE.format(length="0.13")
SWITCH_INSTANCE = "sg13_lv_nmos w=6u l=0.13u ng=3"
CASCODE_DRAIN_V = [f"{0.70 + 0.01 * step:.2f}" for step in range(101)]
ESD_LIB = "libs.tech/ngspice/models/sg13g2_esd.lib"
TROUBLE = re.compile(r"error|fatal|abort|singular|no convergence|timestep too small", re.I)


def fail(message):
    sys.exit(f"tables/sweep.py: {message}")


def spiceinit(pdk):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {pdk}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def deck(pdk, length):
    device = "@n.x1.nsg13_lv_nmos"
    # Cgd is taken from the gate current with the drain driven (Y12). The
    # transcapacitance seen in Id/Vg is larger, because it holds the
    # non-reciprocal Cdg and the gm*Rg*Cgg term of rfmode=1.
    return f"""* sg13_lv_nmos bias table, l={length}u
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate g 0 dc 0.3 ac 1
vdrain d 0 dc 0.35 ac 0
x1 d g 0 0 {INSTANCE.format(length=length)}

.control
set numdgt=12
foreach vds {' '.join(DRAIN_V)}
  alter vdrain dc = $vds
  foreach vgs {' '.join(GATE_V)}
    alter vgate dc = $vgs
    echo point $vds $vgs

    alter vgate acmag = 1
    alter vdrain acmag = 0
    ac lin 1 {AC_HZ:g} {AC_HZ:g}
    let ids = {device}[ids]
    let gm = {device}[gm]
    let gds = {device}[gds]
    let rg = {device}[rg]
    let cgg = imag(-i(vgate)) / (2 * pi * frequency)
    print ids gm gds rg cgg

    alter vgate acmag = 0
    alter vdrain acmag = 1
    ac lin 1 {AC_HZ:g} {AC_HZ:g}
    let cgd = -imag(-i(vgate)) / (2 * pi * frequency)
    print cgd
  end
end
.endc

.end
"""


def off_deck(pdk):
    # Each terminal's AC current for a gate drive of 1 V gives the gate's
    # share toward it. The three add up to Cgg.
    return f"""* sg13_lv_nmos off-state gate C-V, source, drain and bulk at 0 V
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate g 0 dc 0 ac 1
vdrain d 0 dc 0 ac 0
vsource s 0 dc 0 ac 0
vbulk b 0 dc 0 ac 0
x1 d g s b {OFF_INSTANCE}

.control
set numdgt=12
foreach vgs {' '.join(OFF_GATE_V)}
  alter vgate dc = $vgs
  echo point $vgs
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cgg = imag(-i(vgate)) / (2 * pi * frequency)
  let cgs = imag(i(vsource)) / (2 * pi * frequency)
  let cgd = imag(i(vdrain)) / (2 * pi * frequency)
  let cgb = imag(i(vbulk)) / (2 * pi * frequency)
  print cgg cgs cgd cgb
end
.endc

.end
"""


def switch_deck(pdk):
    # With the gate at vdd the channel ties drain to source, and both ends move
    # together. con is then their capacitance to gate and bulk, and gon the
    # channel conductance at zero Vds. With the gate at 0 the drain moves alone.
    return f"""* bypass pin switch C-V, {SWITCH_INSTANCE}, bulk at 0 V
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate g 0 dc {VDD}
vdrain d 0 dc 0 ac 1
vsource s 0 dc 0 ac 1
x1 d g s 0 {SWITCH_INSTANCE}

.control
set numdgt=12
foreach vd {' '.join(SWING_V)}
  echo point $vd
  alter vgate dc = {VDD}
  alter vdrain dc = $vd
  alter vsource dc = $vd
  alter vsource acmag = 1
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let con = imag(-i(vdrain) - i(vsource)) / (2 * pi * frequency)
  print con

  alter vsource acmag = 0
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let gon = real(-i(vdrain))
  print gon

  alter vgate dc = 0
  alter vsource dc = 0
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let coff = imag(-i(vdrain)) / (2 * pi * frequency)
  print coff
end
.endc

.end
"""


def cascode_deck(pdk):
    return f"""* cascode drain C-V with the core off, {OFF_INSTANCE}, gate, source and bulk at 0 V
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vdrain d 0 dc {VDD} ac 1
x1 d 0 0 0 {OFF_INSTANCE}

.control
set numdgt=12
foreach vd {' '.join(CASCODE_DRAIN_V)}
  echo point $vd
  alter vdrain dc = $vd
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cdd = imag(-i(vdrain)) / (2 * pi * frequency)
  print cdd
end
.endc

.end
"""


def esd_deck(pdk):
    return f"""* RF pad ESD diodes C-V, vdd at {VDD} V
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {pdk}/{ESD_LIB}
.temp 27

vdd vdd 0 dc {VDD}
vpad_vdd pad_vdd 0 dc 0 ac 1
vpad_vss pad_vss 0 dc 0 ac 1
x1 vdd pad_vdd 0 diodevdd_2kv
x2 vdd pad_vss 0 diodevss_2kv

.control
set numdgt=12
foreach vpad {' '.join(SWING_V)}
  echo point $vpad
  alter vpad_vdd dc = $vpad
  alter vpad_vss dc = $vpad
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cvdd = imag(-i(vpad_vdd)) / (2 * pi * frequency)
  let gvdd = real(-i(vpad_vdd))
  let cvss = imag(-i(vpad_vss)) / (2 * pi * frequency)
  let gvss = real(-i(vpad_vss))
  print cvdd gvdd cvss gvss
end
.endc

.end
"""


def simulate(run_dir, name, text):
    (run_dir / f"{name}.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} on {name}.sp, see {run_dir / name}.log")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        fail(f"ngspice reported a problem on {name}.sp: {trouble[0].strip()}")
    return log


def parse(log, name):
    points = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"] and len(words) == 3:
            points.append({"vds": words[1], "vgs": words[2]})
            continue
        match = re.fullmatch(r"(\w+) = (\S+?)(,\S+)?", line.strip())
        if match and match.group(1) in PRINTED:
            if not points:
                fail(f"{name}: value before the first bias point")
            points[-1][match.group(1)] = float(match.group(2))

    expected = [(vds, vgs) for vds in DRAIN_V for vgs in GATE_V]
    if [(point["vds"], point["vgs"]) for point in points] != expected:
        fail(f"{name}: got {len(points)} bias points, expected {len(expected)}")
    for point in points:
        for key in PRINTED:
            if not math.isfinite(point.get(key, math.nan)) or point[key] <= 0:
                fail(f"{name}: {key} missing or not positive at vds={point['vds']} vgs={point['vgs']}")
    return points


def parse_swing(log, name, keys, labels):
    """Values after each 'point V' line, for the C-V decks."""
    points = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"] and len(words) == 2:
            points.append({"v": words[1]})
            continue
        match = re.fullmatch(r"(\w+) = (\S+?)(,\S+)?", line.strip())
        if match and match.group(1) in keys:
            if not points:
                fail(f"{name}: value before the first point")
            points[-1][match.group(1)] = float(match.group(2))

    if [point["v"] for point in points] != labels:
        fail(f"{name}: got {len(points)} points, expected {len(labels)}")
    for point in points:
        for key in keys:
            if not math.isfinite(point.get(key, math.nan)):
                fail(f"{name}: {key} missing at {point['v']} V")
    return points


def swing_rows(points, columns):
    """CSV rows, each column a (key, scale) pair after the voltage."""
    return [",".join([point["v"]] + [f"{point[key] * scale:.7g}" for key, scale in columns])
            for point in points]


def row(point):
    ids, gm, gds, cgg, cgd = (point[key] for key in ("ids", "gm", "gds", "cgg", "cgd"))
    # Cgs keeps the gate-bulk share (up to a tenth of Cgg in weak inversion),
    # which is right here because bulk is tied to source
    values = (
        float(point["vds"]), float(point["vgs"]),
        ids * 1e6, ids * 1e6 / WIDTH_UM, gm * 1e3, gm / ids,
        gds * 1e3, gm / gds,
        cgg * 1e15, (cgg - cgd) * 1e15, cgd * 1e15,
        gm / (2 * math.pi * cgg) / 1e9, point["rg"],
    )
    return ",".join(f"{value:.7g}" for value in values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="build/tables",
                        help="folder for decks and logs, relative to the project root")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    pdk = Path(pdk_root) / "ihp-sg13g2"
    if not (pdk / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        fail(f"no ngspice models under {pdk}")

    run_dir = ROOT / args.run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(pdk))

    # Simulate every length before writing, to avoid a mixed set of tables
    tables = {}
    for length in LENGTHS_UM:
        name = "sg13_lv_nmos_" + f"l{length:.2f}".replace(".", "p")
        points = parse(simulate(run_dir, name, deck(pdk, length)), name)
        title = (f"# generated by tables/sweep.py (make tables): "
                 f"{INSTANCE.format(length=f'{length:g}')}, mos_tt, 27 C")
        tables[name] = [title, ",".join(COLUMNS)] + [row(point) for point in points]

    # C-V of the devices on the RF pins in the bypass
    name = "sg13_lv_nmos_off_cv"
    keys = ("cgg", "cgs", "cgd", "cgb")
    points = parse_swing(simulate(run_dir, name, off_deck(pdk)), name, keys, OFF_GATE_V)
    for point in points:
        if point["cgg"] <= 0:
            fail(f"{name}: cgg not positive at vgs={point['v']}")
    tables[name] = [
        f"# generated by tables/sweep.py (make tables): {OFF_INSTANCE}, "
        "source, drain and bulk at 0 V, mos_tt, 27 C",
        "vgs_v,cgg_ff,cgs_ff,cgd_ff,cgb_ff",
    ] + swing_rows(points, [(key, 1e15) for key in keys])

    name = "bypass_switch_cv"
    keys = ("con", "gon", "coff")
    points = parse_swing(simulate(run_dir, name, switch_deck(pdk)), name, keys, SWING_V)
    tables[name] = [
        f"# generated by tables/sweep.py (make tables): {SWITCH_INSTANCE}, bulk at 0 V, "
        f"gate at {VDD} V with drain and source at v (on), gate and source at 0 V "
        "with the drain at v (off), mos_tt, 27 C",
        "v_v,c_on_ff,g_on_ms,c_off_ff",
    ] + swing_rows(points, [("con", 1e15), ("gon", 1e3), ("coff", 1e15)])

    name = "sg13_lv_nmos_off_drain_cv"
    points = parse_swing(simulate(run_dir, name, cascode_deck(pdk)), name, ("cdd",), CASCODE_DRAIN_V)
    tables[name] = [
        f"# generated by tables/sweep.py (make tables): {OFF_INSTANCE}, "
        "gate, source and bulk at 0 V, mos_tt, 27 C",
        "vds_v,cdd_ff",
    ] + swing_rows(points, [("cdd", 1e15)])

    name = "esd_diode_cv"
    keys = ("cvdd", "gvdd", "cvss", "gvss")
    points = parse_swing(simulate(run_dir, name, esd_deck(pdk)), name, keys, SWING_V)
    tables[name] = [
        f"# generated by tables/sweep.py (make tables): diodevdd_2kv and diodevss_2kv "
        f"from the pad at v, vdd at {VDD} V, vss at 0 V, 27 C",
        "vpad_v,c_vdd_ff,g_vdd_us,c_vss_ff,g_vss_us",
    ] + swing_rows(points, [("cvdd", 1e15), ("gvdd", 1e6), ("cvss", 1e15), ("gvss", 1e6)])

    for name, lines in tables.items():
        (TABLES / f"{name}.csv").write_text("\n".join(lines) + "\n")
        print(f"wrote tables/{name}.csv ({len(lines) - 2} points)")


if __name__ == "__main__":
    main()

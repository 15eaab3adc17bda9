#!/usr/bin/env python3
"""Bias tables of sg13_lv_nmos for sizing the moina LNA."""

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

    for name, lines in tables.items():
        (TABLES / f"{name}.csv").write_text("\n".join(lines) + "\n")
        print(f"wrote tables/{name}.csv ({len(lines) - 2} points)")


if __name__ == "__main__":
    main()

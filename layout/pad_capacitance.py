#!/usr/bin/env python3
"""Capacitance at an RF pin: the pads from Magic, the ESD diodes from ngspice."""

import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
WORK = os.path.join(ROOT, "build", "pad")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")
LIMITS = os.path.join(ROOT, "signoff", "moina.limits.toml")

FREQUENCY = 5.5e9
SCALE_TO_FEMTO = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
ESD_CORNERS = ["tt", "ss_cold", "ff_hot"]


def kit_bondpad():
    """The kit's bondpad PCell with its default parameters (80 um octagon, Metal3 to TopMetal2)."""
    path = os.path.join(GDS, "kit_bondpad.gds")
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), path],
                   input=json.dumps([["kit_bondpad", "bondpad", {}]]), text=True, check=True)
    return path


def magic_capacitance(cells):
    """Total capacitance to substrate of each cell (fF), from Magic's extraction."""
    lines = ["gds readonly true"]
    for gds in sorted({gds for gds, _ in cells}):
        lines.append(f"gds read {gds}")
    for _, cell in cells:
        lines += [f"load {cell}", "select top cell", "extract no all", "extract do capacitance",
                  "extract do coupling", "extract all", "ext2spice cthresh 0",
                  f"ext2spice -f ngspice -o {cell}.spice"]
    lines.append("quit -noprompt")
    for _, cell in cells:
        if os.path.exists(os.path.join(WORK, f"{cell}.spice")):
            os.remove(os.path.join(WORK, f"{cell}.spice"))
    script = os.path.join(WORK, "extract.tcl")
    with open(script, "w") as f:
        f.write("\n".join(lines) + "\n")
    rcfile = os.path.join(KIT, "magic", "ihp-sg13g2.magicrc")
    with open(os.path.join(WORK, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)

    figures = {}
    for _, cell in cells:
        total, count = 0.0, 0
        with open(os.path.join(WORK, f"{cell}.spice")) as f:
            for line in f:
                if not line[:1].upper() == "C":
                    continue
                fields = line.split()
                # every capacitor must run to the substrate, since the pad is one net
                if "sub" not in fields[1:3]:
                    sys.exit(f"pad_capacitance.py: {cell}: capacitor between two nets: {line.strip()}")
                value = fields[3].lower()
                if value[-1] in SCALE_TO_FEMTO:
                    total += float(value[:-1]) * SCALE_TO_FEMTO[value[-1]]
                else:
                    total += float(value) * 1e15
                count += 1
        if count == 0:
            sys.exit(f"pad_capacitance.py: {cell}: Magic extracted no capacitance")
        figures[cell] = total
    return figures


def esd_capacitance(corner):
    """Capacitance of one pin's ESD diode pair at DC 0 V (fF), from an .ac run."""
    deck = os.path.join(WORK, f"esd_{corner['name']}.spice")
    with open(deck, "w") as f:
        f.write(f"""* ESD diodes at an RF pin, {corner['name']}
.include {KIT}/ngspice/models/sg13g2_esd.lib
.temp {corner['temp']}
vdd vdd 0 {corner['vdd']}
vpin pin 0 dc 0 ac 1
xesd_vdd vdd pin 0 diodevdd_2kv
xesd_vss vdd pin 0 diodevss_2kv
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_esd = real(-imag(i(vpin)) / (2 * pi * frequency))
print c_esd
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=WORK)
    found = re.search(r"^c_esd\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        sys.exit(f"pad_capacitance.py: ESD run at {corner['name']} failed:\n{result.stdout}{result.stderr}")
    return float(found.group(1)) * 1e15


def main():
    os.makedirs(WORK, exist_ok=True)
    pad = os.path.join(GDS, "moina_pad.gds")
    figures = magic_capacitance([(kit_bondpad(), "kit_bondpad"), (pad, "moina_pad_plate"), (pad, "moina_pad")])

    corners = {corner["name"]: corner for corner in tomllib.load(open(LIMITS, "rb"))["corner"]}
    esd = {name: esd_capacitance(corners[name]) for name in ESD_CORNERS}

    print(f"kit_bondpad_ff = {figures['kit_bondpad']:.6g}")
    print(f"pad_plate_ff = {figures['moina_pad_plate']:.6g}")
    print(f"pad_feed_ff = {figures['moina_pad'] - figures['moina_pad_plate']:.6g}")
    print(f"pad_ff = {figures['moina_pad']:.6g}")
    for name in ESD_CORNERS:
        print(f"esd_{name}_ff = {esd[name]:.6g}")
    for name in ESD_CORNERS:
        print(f"pin_{name}_ff = {figures['moina_pad'] + esd[name]:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Print the main rows at tt and at the worst corner on the schematic, Magic's netlist and our own netlist."""
import re
import subprocess
import sys

from results import SCHEMATIC

CONFIG = "signoff/moina.toml"
CORNERS = "tt,ss_cold,ss_hot,ff_cold,ff_hot"
NETLISTS = {
    "schematic": SCHEMATIC,
    "Magic's netlist": ["-D", "own="],
    "own extracted": [],
}
FOLDERS = {"schematic": "schematic", "Magic's netlist": "magic", "own extracted": "own"}
# figure, bench, worst is max or min, row text
ROWS = [
    ("s11_max_db", "ac", max, "S11 over the band, dB"),
    ("gain_min_db", "ac", min, "Gain, lowest in the band, dB"),
    ("gain_max_db", "ac", max, "Gain, highest in the band, dB"),
    ("nf_db", "noise", max, "NF at 5.5 GHz, dB"),
    ("k_dm_min", "sp", min, "K, differential mode"),
    ("delta_dm_max", "sp", max, "abs(delta), differential mode"),
    ("k_cm_min", "sp", min, "K, common mode"),
    ("delta_cm_max", "sp", max, "abs(delta), common mode"),
]
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+)")


def figures(netlist, extra):
    benches = sorted({row[1] for row in ROWS})
    done = subprocess.run(["signoff", "sim", CONFIG, *benches, "--corner", CORNERS, "--samples", "0",
                           "-j", "5", "--out", f"build/compare/{FOLDERS[netlist]}", *extra],
                          capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in benches:
            for name, value in FIGURE.findall(match.group(3)):
                found[match.group(1), match.group(2), name] = float(value)
    return found


def main():
    results = {name: figures(name, extra) for name, extra in NETLISTS.items()}
    corners = CORNERS.split(",")
    print("| Row | " + " | ".join(f"tt, {name}" for name in NETLISTS) + " | "
          + " | ".join(f"worst corner, {name}" for name in NETLISTS) + " |")
    print("|---" * (1 + 2 * len(NETLISTS)) + "|")
    missing = False
    for figure, bench, pick, text in ROWS:
        typical, worst = [], []
        for name in NETLISTS:
            values = {corner: results[name].get((bench, corner, figure)) for corner in corners}
            if any(value is None for value in values.values()):
                missing = True
                typical.append("no figure")
                worst.append("no figure")
                continue
            corner = pick(values, key=values.get)
            typical.append(f"{values['tt']:.3g}")
            worst.append(f"{values[corner]:.3g} ({corner})")
        print(f"| {text} | " + " | ".join(typical) + " | " + " | ".join(worst) + " |")
    if missing:
        sys.exit("some runs gave no figure; see build/compare")


if __name__ == "__main__":
    main()

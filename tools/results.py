#!/usr/bin/env python3
"""Run each bench once at a corner with signoff sim and print its figures."""
import argparse
import re
import resource
import subprocess
import sys
import time

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# schematic runs take the core with its wire load estimates (make estimated)
SCHEMATIC = ["--schematic", "-D", "schematics=build/estimated"]


def run(config, bench, corner, extra=()):
    started, cpu = time.monotonic(), cpu_seconds()
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", *extra],
                          capture_output=True, text=True)
    elapsed, cpu = time.monotonic() - started, cpu_seconds() - cpu
    head = f"{bench} {corner}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(head)]
    if done.returncode != 0 or len(lines) != 1:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"signoff sim {bench} --corner {corner} gave no figures")
    figures = FIGURE.findall(lines[0][len(head):])
    if not figures:
        raise SystemExit(f"{bench} at {corner}: {lines[0][len(head):]}")
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    return figures, rows, cpu, elapsed


def write_record(path, title, intro, rule, header, lines):
    """Write a generated record of doc/ as a titled paragraph and one simple table, and print it."""
    text = [title, "=" * len(title), "", *intro, "", rule, header, rule, *lines, rule, ""]
    path.write_text("\n".join(text))
    print("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/moina.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true", help="the schematic with estimated wire loads")
    args = parser.parse_args()
    netlist = "schematic" if args.schematic else "extracted"

    print(f"| bench | figure | value ({args.corner}, {netlist}) |")
    print("|---|---|---|")
    verdicts, times = [], []
    for bench in args.benches:
        figures, rows, cpu, elapsed = run(args.config, bench, args.corner, SCHEMATIC if args.schematic else ())
        for name, value in figures:
            print(f"| {bench} | {name} | {value} |")
        verdicts += rows
        times.append(f"{bench}: {cpu:.0f} s CPU, {elapsed:.0f} s wall")
    print()
    print("\n".join(verdicts))
    print()
    print("\n".join(times))


if __name__ == "__main__":
    main()

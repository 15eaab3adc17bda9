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


def run(config, bench, corner):
    started, cpu = time.monotonic(), cpu_seconds()
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/moina.toml")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    print(f"| bench | figure | value ({args.corner}, schematic) |")
    print("|---|---|---|")
    verdicts, times = [], []
    for bench in args.benches:
        figures, rows, cpu, elapsed = run(args.config, bench, args.corner)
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

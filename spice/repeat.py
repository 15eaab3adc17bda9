#!/usr/bin/env python3
"""Type out the repeated device instances of the spice/ netlists.

A block lists a device once, in a line

    * repeat N: TEMPLATE

where TEMPLATE holds {i} for the instance number. This script writes the N
instances below that line, up to the line '* end repeat', and leaves every
other line as it was. With --check it only reports files that are out of date.
"""
import argparse
import re
import sys
from pathlib import Path

HEAD = re.compile(r"^\* repeat (\d+): (.+)$")
TAIL = "* end repeat"


def expand(text):
    lines, out, inside = text.split("\n"), [], False
    for number, line in enumerate(lines, 1):
        if inside:
            if line.strip() == TAIL:
                out.append(line)
                inside = False
            continue
        out.append(line)
        match = HEAD.match(line)
        if match:
            count, template = int(match[1]), match[2]
            if "{i}" not in template:
                raise SystemExit(f"line {number}: the template has no {{i}}")
            out += [template.replace("{i}", str(index)) for index in range(1, count + 1)]
            inside = True
    if inside:
        raise SystemExit(f"a '* repeat' block has no '{TAIL}' line")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    stale = []
    for path in args.files:
        text = path.read_text()
        new = expand(text)
        if new != text:
            stale.append(path)
            if not args.check:
                path.write_text(new)
    if args.check and stale:
        print("out of date:", " ".join(map(str, stale)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

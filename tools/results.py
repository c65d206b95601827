#!/usr/bin/env python3
"""Results table of a typical-corner run"""
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (.+?): (.+?) at (\S+)$")
FIGS = re.compile(r"^(\w+) (\S+): (.+)$")


def main(paths):
    """Gather the judged rows and figures of each bench log into one Markdown table."""
    rows, figures, broken = [], [], []
    for path in map(Path, paths):
        text = path.read_text(errors="replace").splitlines()
        bench = path.stem.removeprefix("typical_")
        found = False
        for line in text:
            if m := ROW.match(line):
                rows.append((m[1], m[2], m[3], m[4]))
                found = True
            elif (m := FIGS.match(line)) and m[1] == bench and "=" in m[3]:
                figures.append((bench, m[2], m[3]))
        if not found:
            broken.append(f"{path}: no row was judged ({text[-1] if text else 'empty log'})")

    # print the rows, then every figure
    print("| row | status | figure | corner |\n|---|---|---|---|")
    for name, status, figure, corner in rows:
        print(f"| {name} | {status} | {figure} | {corner} |")
    print("\nAll figures printed (typical corner; extracted core, schematic bias, generator and canceller):")
    for bench, corner, values in figures:
        print(f"  {bench} {corner}: {values}")
    for line in broken:
        print("NOT RUN: " + line)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Figures table of outside-CI runs"""
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURES = re.compile(r"^(\w+) ([^:]+): (\w+=\S+.*)$")
ROW = re.compile(r"^row (\S+), (.+?): (.+?) at (.+)$")
MORE = re.compile(r" and \d+ more$")


def parse(path):
    """Figure lines and judged rows of one log."""
    lines = path.read_text(errors="replace").splitlines()
    figures, rows = [], []
    for line in lines:
        if m := ROW.match(line):
            rows.append((m[1], m[2], m[3], m[4]))
        elif m := FIGURES.match(line):
            text = MORE.sub("", m[3])
            pairs = dict(item.split("=", 1) for item in text.split(", ") if "=" in item)
            values = {k.strip(): v.strip() for k, v in pairs.items()}
            if text != m[3]:
                values.update(post_figures(path, m[1], m[2]))
            figures.append((m[1], m[2], values))
    return lines, figures, rows


def post_figures(log, bench, where):
    """Every figure of a run whose log line signoff shortened, from its post script's log."""
    post = log.with_suffix("") / "spec" / bench / re.sub(r"[ =]", "_", where) / "post.log"
    print(f"  {bench} {where}: line shortened, reading {post}", file=sys.stderr)
    if not post.is_file():
        return {}
    found = (line.split(" = ", 1) for line in post.read_text().splitlines() if " = " in line)
    return {name.strip(): value.strip() for name, value in found}


def main(paths):
    """Print one table a bench from signoff sim logs; a log without figures is NOT RUN."""
    tables = defaultdict(dict)
    verdicts, missing = [], []
    for path in map(Path, paths):
        print(f"reading {path}", file=sys.stderr)
        lines, figures, rows = parse(path)
        if not figures:
            missing.append(f"NOT RUN: {path}: {lines[-1] if lines else 'empty log'}")
        for bench, where, values in figures:
            tables[bench][where] = values
        verdicts += rows

    # print one table a bench, runs as columns
    for bench, runs in tables.items():
        names = list(dict.fromkeys(k for values in runs.values() for k in values))
        print(f"\n### {bench}\n")
        print("| figure | " + " | ".join(runs) + " |")
        print("|---|" + "---|" * len(runs))
        for name in names:
            print(f"| {name} | " + " | ".join(runs[w].get(name, "") for w in runs) + " |")

    if verdicts:
        print("\n### rows\n\n| row | status | figure | where |\n|---|---|---|---|")
        for name, status, figure, where in verdicts:
            print(f"| {name} | {status} | {figure} | {where} |")
    for line in missing:
        print(line)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Post script of the agc_tran bench

Reads agc_tran.txt (time, differential output, VCTRL, detector) and prints the figures of
the +20 dB step at t1, the -20 dB step at t2 and the +30 dB step at t3 of the tone
schedule in benches/agc_loop.sp, measured on the peak amplitude of each period of the
output (tools/measure.py period_peaks).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

LOOP_FILE = ROOT / "benches" / "agc_loop.sp"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOL_DB = 1.0
TAIL = 10e-6
LAST_SLOT = 100e-6   # the decks run to t3 + 100 us


def spice_number(text):
    """A plain SPICE number with its scale suffix (180u, 1meg, 20m)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def schedule(path=LOOP_FILE):
    """Default parameters of agc_source and agc_loop, as {name: value}."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    values = {}
    for cell in ("agc_source", "agc_loop"):
        line = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
        if not line:
            raise measure.MeasureError(f"{path}: no .subckt {cell}")
        values.update({k.lower(): spice_number(v) for k, v in re.findall(r"(\w+)=(\S+)", line[1])})
    missing = {"f0", "t1", "t2", "t3", "target"} - set(values)
    if missing:
        raise measure.MeasureError(f"{path}: no default for {sorted(missing)}")
    return values


def steps(plan):
    """Name, start and end of each step's slot."""
    return (("up20", plan["t1"], plan["t2"]), ("down20", plan["t2"], plan["t3"]),
            ("up30", plan["t3"], plan["t3"] + LAST_SLOT))


def step_figures(t, vd, vctrl, plan):
    """Figures of every step of the schedule, each over its own slot."""
    f0, t1, target = plan["f0"], plan["t1"], plan["target"]
    end = steps(plan)[-1][2]
    if t[-1] < end - 1e-9:
        raise measure.MeasureError(f"the record ends at {t[-1]:.4g} s, before the last slot ends at {end:.4g} s")

    # check the loop had settled at a0 before the first step
    start = measure.settled_level(t, vd, f0, t1 - TAIL, t1)
    if abs(measure.level_db(start, target)) > TOL_DB:
        raise measure.MeasureError(f"the level before the step is {start * 1e3:.3f} mV, not within "
                                   f"{TOL_DB} dB of {target * 1e3:g} mV: the loop has not settled at a0")
    before = (t >= t1 - TAIL) & (t < t1)
    figures = {"agc_a0_level_mv": 1e3 * start, "agc_a0_vctrl_v": float(vctrl[before].mean())}

    # each step: settling, settled level, highest and lowest level, settled VCTRL
    for name, begin, finish in steps(plan):
        _, amplitudes = measure.period_peaks(t, vd, f0, begin, finish)
        level = measure.level_db(amplitudes, target)
        after = (t >= finish - TAIL) & (t <= finish)
        figures.update({
            f"agc_{name}_settle_us": 1e6 * measure.step_settle_time(t, vd, f0, begin, finish, target, TOL_DB),
            f"agc_{name}_level_mv": 1e3 * measure.settled_level(t, vd, f0, finish - TAIL, finish),
            f"agc_{name}_peak_db": float(level.max()),
            f"agc_{name}_min_db": float(level.min()),
            f"agc_{name}_vctrl_v": float(vctrl[after].mean()),
        })
    return figures


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {run / 'agc_tran.txt'}", file=sys.stderr)
    data = measure.read_wrdata(run / "agc_tran.txt", 4)
    figures = step_figures(data[:, 0], data[:, 1], data[:, 2], schedule())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

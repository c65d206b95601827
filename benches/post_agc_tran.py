#!/usr/bin/env python3
"""Post script of the agc_tran bench

Reads agc_tran.txt (time, differential output, VCTRL, detector) and prints the figures of
the +20 dB step at t1 of the tone schedule in benches/agc_loop.sp, measured on the peak
amplitude of each period of the output (tools/measure.py period_peaks).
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
    missing = {"f0", "t1", "t2", "target"} - set(values)
    if missing:
        raise measure.MeasureError(f"{path}: no default for {sorted(missing)}")
    return values


def step_figures(t, vd, vctrl, plan):
    """Figures of the +20 dB step at plan['t1'], over the record up to t2 or its end."""
    f0, t1, target = plan["f0"], plan["t1"], plan["target"]
    end = min(plan["t2"], t[-1])
    if end - t1 < 2 * TAIL:
        raise measure.MeasureError(f"the record ends at {t[-1]:.4g} s, too soon after the step at {t1:.4g} s")
    _, amplitudes = measure.period_peaks(t, vd, f0, t1, end)
    level = measure.level_db(amplitudes, target)
    before = (t >= t1 - TAIL) & (t < t1)
    after = (t >= end - TAIL) & (t <= end)

    # check the loop had settled at a0 before the step
    start = measure.settled_level(t, vd, f0, t1 - TAIL, t1)
    if abs(measure.level_db(start, target)) > TOL_DB:
        raise measure.MeasureError(f"the level before the step is {start * 1e3:.3f} mV, not within "
                                   f"{TOL_DB} dB of {target * 1e3:g} mV: the loop has not settled at a0")
    return {
        "agc_a0_level_mv": 1e3 * start,
        "agc_up20_settle_us": 1e6 * measure.step_settle_time(t, vd, f0, t1, end, target, TOL_DB),
        "agc_up20_level_mv": 1e3 * measure.settled_level(t, vd, f0, end - TAIL, end),
        "agc_up20_peak_db": float(level.max()),
        "agc_up20_min_db": float(level.min()),
        "agc_a0_vctrl_v": float(vctrl[before].mean()),
        "agc_up20_vctrl_v": float(vctrl[after].mean()),
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {run / 'agc_tran.txt'}", file=sys.stderr)
    data = measure.read_wrdata(run / "agc_tran.txt", 4)
    figures = step_figures(data[:, 0], data[:, 1], data[:, 2], schedule())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

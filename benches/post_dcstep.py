#!/usr/bin/env python3
"""Post script of the dcstep bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

STEPS = (30e-6, 330e-6)     # VCTRL 0.3 -> 1.5 V, then back
END = 430e-6
AFTER = 12e-6               # the step figure holds from 12 us after each step
SETTLED = 10e-6             # the settled figure is the output DC over each segment's last 10 us

run = Path(os.environ.get("SIGNOFF_DIR", "."))
data = measure.read_wrdata(run / "dcstep.txt", 2)
t, vod = data[:, 0], data[:, 1]
if t[-1] < END - 1e-9:
    raise SystemExit(f"post_dcstep: the transient ended at {t[-1]} s, before {END} s")

# output DC: the mean over one period of the 1 MHz tone
tm, dc = measure.period_mean(t, vod, 1e-6)

# worst DC from 12 us after each step to the next step, and the DC at each segment's end
ends = (STEPS[1], END)
step_mv, settled_mv = [], []
for k, (start, stop) in enumerate(zip(STEPS, ends)):
    window = (tm >= start + AFTER) & (tm <= stop)
    tail = (tm >= stop - SETTLED) & (tm <= stop)
    if window.sum() < 10 or tail.sum() < 5:
        raise SystemExit(f"post_dcstep: too few points after step {k + 1}")
    step_mv.append(float(np.max(np.abs(dc[window]))) * 1e3)
    settled_mv.append(abs(float(np.mean(dc[tail]))) * 1e3)
    print(f"dc_step{k + 1}_mv = {step_mv[-1]:.3f}")
    print(f"dc_settled{k + 1}_mv = {settled_mv[-1]:.3f}")

# tone at each end, as a check of the 20 mV drive
print(f"tone_lo_mv = {measure.amplitude(t, vod, 1e6, 20e-6, 29e-6) * 1e3:.3f}")
print(f"tone_hi_mv = {measure.amplitude(t, vod, 1e6, 320e-6, 329e-6) * 1e3:.3f}")
print(f"dc_step_mv = {measure.worst(step_mv, 'max'):.3f}")
print(f"dc_settled_mv = {measure.worst(settled_mv, 'max'):.3f}")

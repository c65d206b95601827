#!/usr/bin/env python3
"""Post script of the recover bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

BAND_V = 5e-3
ENDS = {"0": 110.1e-6, "1": 111e-6}   # the tone stops, the overload input returns

# output DC (mean over one period of the tone) and the time after each end to stay within 5 mV
run = Path(os.environ.get("SIGNOFF_DIR", "."))
for kind, name in (("0", "tone"), ("1", "overload")):
    data = measure.read_wrdata(run / f"recover_{kind}.txt", 4)
    t, vod, vi = data[:, 0], data[:, 1], data[:, 3]
    tm, dc = measure.period_mean(t, vod, 1e-6)
    after = tm >= ENDS[kind]
    print(f"{name}_vi_at_end_v = {vi[t <= ENDS[kind]][-1]:.4f}")
    print(f"{name}_dc_peak_mv = {abs(dc[after]).max() * 1e3:.3f}")
    print(f"{name}_recover_us = {(measure.settle_time(tm[after], dc[after], BAND_V) - ENDS[kind]) * 1e6:.2f}")
    print(f"{name}_final_mv = {dc[-1] * 1e3:.4f}")

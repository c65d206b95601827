#!/usr/bin/env python3
"""Post script of the residual bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# mean output difference over the last 20 us, and its drift against the 20 us before
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "residual.txt", 2)
t, vod = data[:, 0], data[:, 1]
if t[-1] < 299e-6:
    raise SystemExit(f"post_residual: the transient ended at {t[-1]} s, before 300 us")
last = vod[t >= 280e-6]
before = vod[(t >= 260e-6) & (t < 280e-6)]
if last.size < 5 or before.size < 5:
    raise SystemExit("post_residual: fewer than 5 points in a 20 us window")
print(f"residual_mv = {abs(float(np.mean(last))) * 1e3:.4f}")
print(f"drift_mv = {abs(float(np.mean(last) - np.mean(before))) * 1e3:.4f}")

#!/usr/bin/env python3
"""Post script of the ctrl bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

M = 4             # numerator multiplier of the stages
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
# read r of each stage at VCTRL 0, 0.3, 1.5 V and VDD
d = measure.read_wrdata(RUN / "ctrl.txt", 5, header=True)
if d.shape[0] != 4 or np.any(d[:, 1:] <= 0):
    raise SystemExit(f"ctrl.txt: expected 4 rows of positive sink currents, got {d.tolist()}")
r1, r2 = M * d[:, 1] / d[:, 2], M * d[:, 3] / d[:, 4]
for name, r in (("r1", r1), ("r2", r2)):
    for label, value in zip(("0v", "0v3", "1v5", "vdd"), r):
        print(f"{name}_{label} = {value:.5f}")

# move of r beyond each end of the control range, and between the stages
print(f"clamp_bottom_pct = {100 * max(abs(r[0] / r[1] - 1) for r in (r1, r2)):.4f}")
print(f"clamp_top_pct = {100 * max(abs(r[3] / r[2] - 1) for r in (r1, r2)):.4f}")
print(f"stage_match_pct = {100 * max(abs(r2 / r1 - 1)):.4f}")

# worst peak-to-peak of the output currents after the kick, in % of their mean
s = measure.read_wrdata(RUN / "steady.txt", 2, header=True)
if s.shape[0] != 3 or not np.all(np.isfinite(s)):
    raise SystemExit(f"steady.txt: expected 3 rows of finite figures, got {s.tolist()}")
print(f"steady_pct = {s[:, 1].max():.6f}")

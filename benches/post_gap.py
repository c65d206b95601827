#!/usr/bin/env python3
"""Post script of the gap bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# gain at 1 MHz with the canceller and without it, 13 VCTRL points
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "gap.txt", 3, header=True)
vctrl, closed, opened = data[:, 0], data[:, 1], data[:, 2]
if len(vctrl) != 13 or abs(vctrl[-1] - 1.5) > 1e-6:
    raise SystemExit(f"gap.txt holds {len(vctrl)} points ending at {vctrl[-1]} V; expected 13 ending at 1.5 V")
gap = np.abs(closed - opened)
k = int(np.argmax(gap))
print(f"gap_db = {gap[k]:.4f}")
print(f"gap_at_v = {vctrl[k]:.2f}")
print(f"gain_closed_hi_db = {closed[-1]:.4f}")
print(f"gain_open_hi_db = {opened[-1]:.4f}")

#!/usr/bin/env python3
"""Post script of the settle bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
import measure  # noqa: E402

F0 = 1e6
T_STEP = 10e-6
TOLERANCE_DB = 1.0

# track the tone's gain over one-period windows; settled within 1 dB of the last 10 us
run = Path(os.environ.get("SIGNOFF_DIR", "."))
times = []
for step in ("up", "down", "mid"):
    print(f"tracking the gain of step {step}", file=sys.stderr)
    data = measure.read_wrdata(run / f"settle_{step}.txt", 4)
    t, g = datasheet.tone_gain(data[:, 0], data[:, 1], data[:, 3], F0, 0.1e-6)
    settle, final = datasheet.gain_settling(t, g, T_STEP, TOLERANCE_DB)
    before = float(np.mean(g[(t >= 2e-6) & (t <= 9e-6)]))
    np.savetxt(run / f"settle_gain_{step}.txt", np.column_stack([t, g]), fmt="%.6e")
    print(f"settle_{step}_us = {settle * 1e6:.3f}")
    print(f"gain_from_{step}_db = {before:.4f}")
    print(f"gain_to_{step}_db = {final:.4f}")
    times.append(settle * 1e6)
print(f"settle_us = {measure.worst(times, 'max'):.3f}")

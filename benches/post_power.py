#!/usr/bin/env python3
"""Post script of the power bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# read the supply power of the 60 us transient
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "power.txt", 2)
t, p = data[:, 0], data[:, 1]
if t[-1] < 59e-6:
    raise SystemExit(f"the transient ended at {t[-1]} s, before 60 us")


def mean(t0, t1):
    """Time-weighted mean power from t0 to t1."""
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 10:
        raise SystemExit(f"fewer than 10 points between {t0} and {t1} s")
    return np.trapezoid(p[keep], t[keep]) / (t[keep][-1] - t[keep][0])


# mean of the last 10 us, and how much it moved between its two halves
whole, first, last = mean(50e-6, 60e-6), mean(50e-6, 55e-6), mean(55e-6, 60e-6)
print(f"pdd_mw = {whole * 1e3:.5f}")
print(f"settled_pct = {abs(last - first) / whole * 100:.4f}")

#!/usr/bin/env python3
"""Post script of the tran bench"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# fit the tone at the input and output at VCTRL 0.3 V (10 to 18 us) and 1.5 V (40 to 48 us)
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "tran.txt", 4)
t, vo, vi = data[:, 0], data[:, 1], data[:, 3]
ain_lo = measure.amplitude(t, vi, 1e6, 10e-6, 18e-6)
ain_hi = measure.amplitude(t, vi, 1e6, 40e-6, 48e-6)
lo = measure.amplitude(t, vo, 1e6, 10e-6, 18e-6)
hi = measure.amplitude(t, vo, 1e6, 40e-6, 48e-6)

# span, and the gain at each end
print(f"span_db = {20 * math.log10(hi / lo):.4f}")
print(f"gain_lo_db = {20 * math.log10(lo / ain_lo):.4f}")
print(f"gain_hi_db = {20 * math.log10(hi / ain_hi):.4f}")

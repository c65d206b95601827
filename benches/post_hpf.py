#!/usr/bin/env python3
"""Post script of the hpf bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# The passband reference is the gain at 1 MHz, where the gain bench measures; the chain's own
# roll-off there (under 0.1 dB) makes the peaking figure read high, never low.
F_REF = 1e6
F_TOP = 5e6

run = Path(os.environ.get("SIGNOFF_DIR", "."))
corners, peaks = [], []
for vset, name in (("0.3", "lo"), ("0.9", "mid"), ("1.5", "hi")):
    data = measure.read_wrdata(run / f"hpf_{vset}.txt", 2)
    f, gdb = data[:, 0], data[:, 1]
    fhp = measure.highpass_corner(f, gdb, F_REF)
    peak = measure.peaking_db(f, gdb, fhp, F_TOP, F_REF)
    corners.append(fhp / 1e3)
    peaks.append(peak)
    print(f"fhp_{name}_khz = {fhp / 1e3:.4f}")
    print(f"peak_{name}_db = {peak:.4f}")
    print(f"gain_{name}_db = {measure.value_at(f, gdb, F_REF):.4f}")
print(f"fhp_max_khz = {measure.worst(corners, 'max'):.4f}")
print(f"peak_db = {measure.worst(peaks, 'max'):.4f}")

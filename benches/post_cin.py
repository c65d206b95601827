#!/usr/bin/env python3
"""Post script of the cin bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# read the one point at 1 MHz: pin voltage and current of each side, real and imaginary
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "cin.txt", 12)
if data.shape[0] != 1 or abs(data[0, 0] - 1e6) > 1:
    raise SystemExit(f"cin.txt holds {data.shape[0]} points from {data[0, 0]:.4g} Hz; expected one at 1 MHz")

# capacitance of each side under differential drive, and the larger
row = data[0]
sides = {}
for name, base in (("p", 0), ("n", 6)):
    v = complex(row[base + 1], row[base + 2])
    i = complex(row[base + 4], row[base + 5])
    sides[name] = measure.input_capacitance(row[0], v, i)
    print(f"cin{name}_pf = {sides[name] * 1e12:.4f}")
print(f"cin_pf = {measure.worst(sides.values(), 'max') * 1e12:.4f}")

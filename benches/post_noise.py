#!/usr/bin/env python3
"""Post script of the noise bench"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# read the gains and output densities of the whole VGA and of stage 1, at 1 MHz
run = Path(os.environ.get("SIGNOFF_DIR", "."))
gain = measure.read_wrdata(run / "noise_gain.txt", 4)
out = measure.read_wrdata(run / "noise_out.txt", 2)
out1 = measure.read_wrdata(run / "noise_out1.txt", 2)
g = measure.value_at(gain[:, 0], gain[:, 1], 1e6)
g1 = measure.value_at(gain[:, 0], gain[:, 3], 1e6)
n = measure.value_at(out[:, 0], out[:, 1], 1e6)
n1 = measure.value_at(out1[:, 0], out1[:, 1], 1e6)

# name the judged figure: --stage1 judges stage 1 alone, loaded by stage 2
if "--stage1" in sys.argv[1:]:
    print(f"vn_1mhz_nv = {n1 / g1 * 1e9:.4f}")
    print(f"vga_vn_1mhz_nv = {n / g * 1e9:.4f}")
else:
    print(f"vn_1mhz_nv = {n / g * 1e9:.4f}")
    print(f"gs1_vn_1mhz_nv = {n1 / g1 * 1e9:.4f}")
print(f"vout_noise_1mhz_nv = {n * 1e9:.4f}")
print(f"gain_1mhz_db = {20 * math.log10(g):.4f}")
print(f"gs1_gain_1mhz_db = {20 * math.log10(g1):.4f}")

#!/usr/bin/env python3
"""Post script of the bw bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# read the whole VGA's gain and stage 2's, -3 dB from the passband maximum
data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "bw.txt", 4)
f, gdb, g2db = data[:, 0], data[:, 1], data[:, 3]
whole, stage2 = measure.f3db(f, gdb) / 1e6, measure.f3db(f, g2db) / 1e6

# name the judged figure: --stage2 judges stage 2 alone, driven by stage 1
if "--stage2" in sys.argv[1:]:
    print(f"f3db_mhz = {stage2:.4f}")
    print(f"vga_f3db_mhz = {whole:.4f}")
else:
    print(f"f3db_mhz = {whole:.4f}")
    print(f"gs2_f3db_mhz = {stage2:.4f}")
print(f"gain_pass_db = {gdb.max():.4f}")
print(f"gs2_gain_pass_db = {g2db.max():.4f}")

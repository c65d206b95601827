#!/usr/bin/env python3
"""Post script of the bw bench: reads bw.txt (frequency, gain in dB, stage 2's gain in dB)
and prints f3db_mhz, the -3 dB frequency against the gain at the lowest frequency, and the
gain there.  With --stage2 it prints stage 2's own -3 dB frequency (driven by stage 1, into
2 pF) as f3db_mhz, and the whole VGA's as vga_f3db_mhz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "bw.txt", 4)
f, gdb, g2db = data[:, 0], data[:, 1], data[:, 3]
whole, stage2 = measure.f3db(f, gdb) / 1e6, measure.f3db(f, g2db) / 1e6

# name the judged figure
if "--stage2" in sys.argv[1:]:
    print(f"f3db_mhz = {stage2:.4f}")
    print(f"vga_f3db_mhz = {whole:.4f}")
else:
    print(f"f3db_mhz = {whole:.4f}")
    print(f"gs2_f3db_mhz = {stage2:.4f}")
print(f"gain_lf_db = {gdb[0]:.4f}")
print(f"gs2_gain_lf_db = {g2db[0]:.4f}")

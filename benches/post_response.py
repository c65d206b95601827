#!/usr/bin/env python3
"""Post script of the response bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

GAINS = {"0.3": "lo", "0.9": "mid", "1.5": "hi"}

# read each gain's sweep and operating point
run = Path(os.environ.get("SIGNOFF_DIR", "."))
for vset, label in GAINS.items():
    print(f"reading the runs at VCTRL {vset} V", file=sys.stderr)
    data = measure.read_wrdata(run / f"resp_{vset}.txt", 2)
    f, gdb = data[:, 0], data[:, 1]
    op = measure.read_wrdata(run / f"resp_op_{vset}.txt", 6)[0]
    print(f"f3db_{label}_mhz = {measure.f3db(f, gdb) / 1e6:.4f}")
    print(f"gain_pass_{label}_db = {gdb.max():.4f}")
    print(f"gain_1mhz_{label}_db = {measure.value_at(f, gdb, 1e6):.4f}")
    print(f"out_cm_{label}_v = {op[1]:.4f}")
    print(f"out_vod_{label}_mv = {op[3] * 1e3:.4f}")
    print(f"ictl_{label}_na = {op[5] * 1e9:.4f}")

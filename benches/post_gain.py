#!/usr/bin/env python3
"""Post script of the gain bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

GMID_LOAD2 = 20.0  # 1/V, stage-2 load design point (tools/size_stage.py)

# read the 61 gains and the DC output difference at 1.5 V
run = Path(os.environ.get("SIGNOFF_DIR", "."))
data = measure.read_wrdata(run / "gain.txt", 2, header=True)
vctrl, gain = data[:, 0], data[:, 1]
vod = measure.read_wrdata(run / "gain_vod.txt", 1)[0, 0]
if len(vctrl) != 61 or abs(vctrl[-1] - 1.5) > 1e-6:
    raise SystemExit(f"gain.txt holds {len(vctrl)} points ending at {vctrl[-1]} V; expected 61 ending at 1.5 V")

# fit the dB-linear window at +-1.5 dB, and check for a 30 dB window at +-2 dB
span, i, j = measure.lin_range_db(vctrl, gain, 1.5)
print(f"lin_range_db = {span:.4f}")
print(f"max_gain_db = {gain[-1]:.4f}")
print(f"lin30_2db_ok = {measure.lin30_ok(vctrl, gain, 30.0, 2.0)}")
# stage-2 load imbalance from the DC output offset at maximum gain
print(f"x_load = {GMID_LOAD2 * abs(vod) / 2:.4f}")
print(f"window_lo_v = {vctrl[i]:.3f}")
print(f"window_hi_v = {vctrl[j]:.3f}")
print(f"min_gain_db = {gain[0]:.4f}")

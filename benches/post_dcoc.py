#!/usr/bin/env python3
"""Post script of the dcoc bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

SETTLE_V = 5e-3        # output DC band of the settling figures
RESIDUAL_S = 20e-6     # the residual is the mean of the last 20 us of each start

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# DC loop gain at VCTRL 1.5 V: the return ratio's real part at 0.1 Hz, negative for a loop
# of the wrong sign
v = measure.read_wrdata(run / "dcoc_loop_v.txt", 6)
i = measure.read_wrdata(run / "dcoc_loop_i.txt", 6)
f = v[:, 0]
t = measure.tian_return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 4] + 1j * v[:, 5],
                              i[:, 1] + 1j * i[:, 2], i[:, 4] + 1j * i[:, 5])
pm, fc, crossings = measure.loop_margin(f, t.real, t.imag)
print(f"t_dc = {t[0].real:.2f}")
print(f"loop_fc_khz = {fc / 1e3:.3f}")
print(f"loop_pm_deg = {pm:.2f}")

# residual and settling of each start: rail 0 is VSS, rail 1 is VDD
residual, settle = {}, {}
for vset, name in (("1.5", "hi"), ("0.3", "lo")):
    for rail in ("0", "1"):
        data = measure.read_wrdata(run / f"dcoc_{vset}_{rail}.txt", 4)
        time, vod = data[:, 0], data[:, 1]
        end = time >= time[-1] - RESIDUAL_S
        if end.sum() < 5:
            raise SystemExit(f"post_dcoc: fewer than 5 points in the last 20 us of dcoc_{vset}_{rail}.txt")
        residual[(name, rail)] = abs(float(np.mean(vod[end]))) * 1e3
        # A start that never enters the band is given the record's length, which is longer
        # than its limit, so its row fails.
        try:
            settle[(name, rail)] = measure.settle_time(time, vod, SETTLE_V) * 1e6
        except measure.MeasureError as exc:
            print(f"post_dcoc: dcoc_{vset}_{rail}.txt: {exc}")
            print(f"not_settled_{name}_{rail} = 1")
            settle[(name, rail)] = time[-1] * 1e6
        print(f"residual_{name}_{rail}_mv = {residual[(name, rail)]:.4f}")
        print(f"settle_{name}_{rail}_us = {settle[(name, rail)]:.2f}")
        print(f"start_{name}_{rail}_mv = {vod[0] * 1e3:.2f}")

# the judged figures: the worse of both starts
print(f"residual_mv = {measure.worst([residual[('hi', r)] for r in '01'], 'max'):.4f}")
print(f"residual_lo_mv = {measure.worst([residual[('lo', r)] for r in '01'], 'max'):.4f}")
print(f"settle_hi_us = {measure.worst([settle[('hi', r)] for r in '01'], 'max'):.2f}")
print(f"settle_lo_us = {measure.worst([settle[('lo', r)] for r in '01'], 'max'):.2f}")

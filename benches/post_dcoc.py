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
VOS = 1e-3             # the input offset of the deck's last start
LINEAR_V = 50e-3       # a loop whose output leaves this band is off its linear range

run = Path(os.environ.get("SIGNOFF_DIR", "."))


def residual_of(name):
    """Mean output over the last 20 us of a start, in V."""
    data = measure.read_wrdata(run / name, 4)
    time, vod = data[:, 0], data[:, 1]
    end = time >= time[-1] - RESIDUAL_S
    if end.sum() < 5:
        raise SystemExit(f"post_dcoc: fewer than 5 points in the last 20 us of {name}")
    return time, vod, float(np.mean(vod[end]))


# residual and settling of each start: rail 0 is VSS, rail 1 is VDD
residual, settle = {}, {}
for vset, name in (("1.5", "hi"), ("0.3", "lo")):
    for rail in ("0", "1"):
        time, vod, mean = residual_of(f"dcoc_{vset}_{rail}.txt")
        residual[(name, rail)] = abs(mean) * 1e3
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

# DC loop gain at VCTRL 1.5 V from two operating points: with the passband gain A, an input
# offset moves the settled output by A * VOS / (1 + T_DC).  A loop off its linear range (of
# the wrong sign, or at a rail) has no such figure: it is given 0, so its row fails.
g = measure.read_wrdata(run / "dcoc_gain.txt", 3)
gain = float(np.hypot(g[0, 1], g[0, 2]))
_, _, out0 = residual_of("dcoc_1.5_0.txt")
_, _, out1 = residual_of("dcoc_vos.txt")
shift = out1 - out0
print(f"gain_1mhz = {gain:.3f}")
print(f"vos_shift_mv = {shift * 1e3:.4f}")
if max(abs(out0), abs(out1)) > LINEAR_V or shift * VOS <= 0:
    print("post_dcoc: the loop is off its linear range; T_DC is given 0")
    print("t_dc = 0.00")
else:
    print(f"t_dc = {gain * VOS / shift - 1:.2f}")

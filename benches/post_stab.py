#!/usr/bin/env python3
"""Post script of the stab bench: each CMFB loop's return ratio from the two Tian-probe
runs (tools/measure.py tian_return_ratio) at VCTRL = 0.3 and 1.5 V, its phase margin,
and the worse end of each loop:

  cmfb1_pm_deg, cmfb2_pm_deg        worst of the two VCTRL ends
  cmfbN_pm_lo_deg, cmfbN_pm_hi_deg  at VCTRL = 0.3 and 1.5 V
  cmfbN_fc_lo_khz, cmfbN_fc_hi_khz  unity-gain frequency there
  pm_deg                            worst of both loops and both ends (the CMFB cell's row)
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
worst_loop = []
for loop in (1, 2):
    margins = []
    for vset, name in (("0.3", "lo"), ("1.5", "hi")):
        v = measure.read_wrdata(run / f"stab_l{loop}_{vset}_v.txt", 6)
        i = measure.read_wrdata(run / f"stab_l{loop}_{vset}_i.txt", 6)
        f = v[:, 0]
        t = measure.tian_return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 4] + 1j * v[:, 5],
                                      i[:, 1] + 1j * i[:, 2], i[:, 4] + 1j * i[:, 5])
        pm = measure.phase_margin(f, t.real, t.imag)
        k = int(np.argmax(np.abs(t) < 1))
        margins.append(pm)
        print(f"cmfb{loop}_pm_{name}_deg = {pm:.3f}")
        print(f"cmfb{loop}_fc_{name}_khz = {f[k] / 1e3:.3f}")
        print(f"cmfb{loop}_t0_{name}_db = {20 * np.log10(abs(t[0])):.3f}")
    worst_loop.append(measure.worst(margins, 'min'))
    print(f"cmfb{loop}_pm_deg = {worst_loop[-1]:.3f}")
print(f"pm_deg = {measure.worst(worst_loop, 'min'):.3f}")

#!/usr/bin/env python3
"""Post script of the stab bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# margin of each loop at both VCTRL ends; pm_deg is the worst, the CMFB cell's row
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

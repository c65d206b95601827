#!/usr/bin/env python3
"""Post script of the stab bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# A loop counts as balanced when its amplifier's output is within 1 mV of the VC it holds.
BALANCE_V = 1e-3

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# balance point of each loop at each VCTRL end (loop vctrl vbal f_bal vservo f_servo)
balance = {}
rows = (run / "stab_bal.txt").read_text().split("\n")[1:]
for line in filter(None, (r.strip() for r in rows)):
    loop, vset, vbal, fbal, vservo, fservo = line.split()
    balance[(int(loop), vset)] = (float(vbal), float(fbal), float(vservo), float(fservo))

# margin of each loop at both VCTRL ends; pm_deg is the worst, the CMFB cell's row
worst_loop = []
for loop in (1, 2):
    margins = []
    for vset, name in (("0.3", "lo"), ("1.5", "hi")):
        if (loop, vset) not in balance:
            sys.exit(f"post_stab: no balance point of loop {loop} at VCTRL {vset} V in stab_bal.txt")
        vbal, fbal, vservo, fservo = balance[(loop, vset)]
        if abs(fbal) > BALANCE_V:
            sys.exit(f"post_stab: loop {loop} at VCTRL {vset} V found no balance point: amplifier output "
                     f"less VC is {fservo:.4g} V at the servo's VC {vservo:.6f} V and {fbal:.4g} V after "
                     f"the secant steps, at {vbal:.6f} V")
        v = measure.read_wrdata(run / f"stab_l{loop}_{vset}_v.txt", 6)
        i = measure.read_wrdata(run / f"stab_l{loop}_{vset}_i.txt", 6)
        f = v[:, 0]
        t = measure.tian_return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 4] + 1j * v[:, 5],
                                      i[:, 1] + 1j * i[:, 2], i[:, 4] + 1j * i[:, 5])
        if abs(t[0]) <= 1:
            sys.exit(f"post_stab: loop {loop} at VCTRL {vset} V has |T| = {20 * np.log10(abs(t[0])):.2f} dB "
                     f"at {f[0]:.4g} Hz: no loop gain at its balance point")
        # either sign: a positive-feedback loop starts at -180 deg and has a negative margin
        pm, fc, crossings = measure.loop_margin(f, t.real, t.imag)
        margins.append(pm)
        print(f"cmfb{loop}_vbal_{name}_v = {vbal:.4f}")
        print(f"cmfb{loop}_sign_{name} = {1 if t[0].real > 0 else -1}")
        print(f"cmfb{loop}_pm_{name}_deg = {pm:.3f}")
        print(f"cmfb{loop}_fc_{name}_khz = {fc / 1e3:.3f}")
        print(f"cmfb{loop}_crossings_{name} = {crossings}")
        print(f"cmfb{loop}_t0_{name}_db = {20 * np.log10(abs(t[0])):.3f}")
    worst_loop.append(measure.worst(margins, 'min'))
    print(f"cmfb{loop}_pm_deg = {worst_loop[-1]:.3f}")
print(f"pm_deg = {measure.worst(worst_loop, 'min'):.3f}")

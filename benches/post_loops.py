#!/usr/bin/env python3
"""Post script of the loops bench: the return ratio of each loop of vga_ctrl from its two
Tian-probe runs (tools/measure.py tian_return_ratio) at VCTRL = 0.3 and 1.5 V, its phase
margin over every crossing of |T| = 1 (tools/measure.py loop_margin), and the worse end.

  LOOP_pm_deg                  worst of the two VCTRL ends
  LOOP_pm_lo_deg, _pm_hi_deg   at VCTRL = 0.3 and 1.5 V
  LOOP_fc_lo_khz, _fc_hi_khz   frequency of that margin (printed where |T| crosses 1)
  LOOP_t0_lo, _t0_hi           real part of T at 1 Hz: negative for a positive-feedback loop
  LOOP_peak_lo_db, _peak_hi_db largest |T| over the sweep

LOOP is window (OTA_B holding node B), norm (the DEN normaliser), betan and betap (the NMOS
and PMOS beta references).  The beta references are positive-feedback loops whose |T| stays
below 1 (about 0.5), and the window loop is open below the window (i = 0): such an end has
no crossing and loop_margin gives it 180 deg.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

LOOPS = {"w": "window", "n": "norm", "a": "betan", "p": "betap"}
run = Path(os.environ.get("SIGNOFF_DIR", "."))
for key, name in LOOPS.items():
    margins = []
    for vset, end in (("0.3", "lo"), ("1.5", "hi")):
        v = measure.read_wrdata(run / f"loops_{key}_{vset}_v.txt", 6)
        i = measure.read_wrdata(run / f"loops_{key}_{vset}_i.txt", 6)
        if v.shape != i.shape or not np.array_equal(v[:, 0], i[:, 0]):
            raise SystemExit(f"loop {name} at {vset} V: the two runs have other frequencies")
        f = v[:, 0]
        t = measure.tian_return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 4] + 1j * v[:, 5],
                                      i[:, 1] + 1j * i[:, 2], i[:, 4] + 1j * i[:, 5])
        pm, fc, crossings = measure.loop_margin(f, t.real, t.imag)
        margins.append(pm)
        print(f"{name}_pm_{end}_deg = {pm:.3f}")
        if fc is not None:
            print(f"{name}_fc_{end}_khz = {fc / 1e3:.3f}")
        print(f"{name}_crossings_{end} = {crossings}")
        print(f"{name}_t0_{end} = {t[0].real:.5g}")
        print(f"{name}_peak_{end}_db = {20 * np.log10(np.abs(t).max()):.3f}")
    print(f"{name}_pm_deg = {measure.worst(margins, 'min'):.3f}")

#!/usr/bin/env python3
"""Post script of the loops bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# window loop, DEN normaliser, NMOS and PMOS beta references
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
        # The beta loops are positive-feedback loops with |T| under 1, and the window loop is
        # open below the window: such an end has no crossing, and loop_margin gives 180 deg.
        pm, fc, crossings = measure.loop_margin(f, t.real, t.imag)
        margins.append(pm)
        print(f"{name}_pm_{end}_deg = {pm:.3f}")
        if fc is not None:
            print(f"{name}_fc_{end}_khz = {fc / 1e3:.3f}")
        print(f"{name}_crossings_{end} = {crossings}")
        print(f"{name}_t0_{end} = {t[0].real:.5g}")
        print(f"{name}_peak_{end}_db = {20 * np.log10(np.abs(t).max()):.3f}")
    print(f"{name}_pm_deg = {measure.worst(margins, 'min'):.3f}")

#!/usr/bin/env python3
"""Post script of the startup bench"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# watched node: (column of its values, band in V, a node of the generator)
# NM and DMC get 1 mV, about 1.5 % of I_NUM or I_DEN at the sinks' gm/ID of 15.
NODES = {
    "vcm1": (1, 5e-3, False),
    "vcm2": (3, 5e-3, False),
    "ibn": (5, 5e-3, False),
    "nm": (7, 1e-3, True),
    "dmc": (9, 1e-3, True),
    "ga": (11, 5e-3, True),
    "gpa": (13, 5e-3, True),
}
# A node whose last 10 us lie outside its band has settled elsewhere or not at all.  Count
# it beyond the 150 us record, so that no second operating point can pass.
NOT_SETTLED_US = 1000.0
run = Path(os.environ.get("SIGNOFF_DIR", "."))
worst, worst_ctrl, missed = [], [], 0
for vset in ("0.3", "1.5"):
    for cm in ("0.8", "1.0"):
        # settle time of each start against the plain operating point
        ref = np.loadtxt(run / f"startup_{vset}_{cm}_op.txt", ndmin=1)
        if ref.shape != (len(NODES),) or not np.all(np.isfinite(ref)):
            raise SystemExit(f"startup_{vset}_{cm}_op.txt does not hold {len(NODES)} numbers")
        for number, start in enumerate(("ramp", "low", "high")):
            d = measure.read_wrdata(run / f"startup_{vset}_{cm}_{number}.txt", 2 * len(NODES))
            t = d[:, 0]
            if t[-1] < 149e-6:
                raise SystemExit(f"start {vset} {cm} {start} ended at {t[-1]} s")
            times, times_ctrl = [], []
            for index, (node, (col, tol, in_ctrl)) in enumerate(NODES.items()):
                if np.any(np.abs(d[t > t[-1] - 10e-6, col] - ref[index]) > tol):
                    settle = NOT_SETTLED_US * 1e-6
                    missed += 1
                    print(f"not settled: {node} at VCTRL {vset} V, CM {cm} V, start {start}")
                else:
                    settle = measure.settle_time(t, d[:, col], tol, target=ref[index])
                times.append(settle)
                if in_ctrl:
                    times_ctrl.append(settle)
            worst.append(max(times))
            worst_ctrl.append(max(times_ctrl))
            print(f"settle_{start}_v{vset}_cm{cm}_us = {max(times) * 1e6:.3f}")
            print(f"settle_ctrl_{start}_v{vset}_cm{cm}_us = {max(times_ctrl) * 1e6:.3f}")
print(f"not_settled = {missed}")
print(f"settle_ctrl_us = {measure.worst(worst_ctrl, 'max') * 1e6:.3f}")
print(f"settle_us = {measure.worst(worst, 'max') * 1e6:.3f}")

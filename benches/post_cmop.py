#!/usr/bin/env python3
"""Post script of the cmop bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

# static error VCM - VREF of each loop at both VCTRL ends, in mV, and the largest
run = Path(os.environ.get("SIGNOFF_DIR", "."))
errors = []
for vset, name in (("0.3", "lo"), ("1.5", "hi")):
    row = measure.read_wrdata(run / f"cmop_{vset}.txt", 4)[0]
    for loop, column in ((1, 1), (2, 3)):
        print(f"cmfb{loop}_err_{name}_mv = {row[column] * 1e3:.3f}")
        errors.append(abs(row[column]) * 1e3)
print(f"cm_err_mv = {measure.worst(errors, 'max'):.3f}")

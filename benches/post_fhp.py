#!/usr/bin/env python3
"""Post script of the fhp bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

F_REF = 1e6  # the passband reference, as in the hpf bench
VSETS = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3", "1.4", "1.5")

run = Path(os.environ.get("SIGNOFF_DIR", "."))
lines = ["vctrl_v fhp_khz gain_db"]
for vset in VSETS:
    data = measure.read_wrdata(run / f"fhp_{vset}.txt", 2)
    f, gdb = data[:, 0], data[:, 1]
    fhp = measure.highpass_corner(f, gdb, F_REF)
    gain = measure.value_at(f, gdb, F_REF)
    lines.append(f"{vset} {fhp / 1e3:.4f} {gain:.4f}")
    print(f"fhp_{vset.replace('.', 'p')}_khz = {fhp / 1e3:.4f}")
(run / "fhp_table.txt").write_text("\n".join(lines) + "\n")

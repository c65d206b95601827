#!/usr/bin/env python3
"""Post script of the noise_spectrum bench"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import measure  # noqa: E402

SPOTS = {"1khz": 1e3, "10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# spectrum at maximum gain
print("reading the spectrum", file=sys.stderr)
gain = measure.read_wrdata(run / "nspec_gain.txt", 2)
out = measure.read_wrdata(run / "nspec_out.txt", 2)
if not np.allclose(gain[:, 0], out[:, 0], rtol=1e-9):
    raise SystemExit("the .ac and .noise sweeps have different frequencies")
density = out[:, 1] / gain[:, 1]
np.savetxt(run / "nspec_in.txt", np.column_stack([out[:, 0], density]), fmt="%.6e")
for name, f0 in SPOTS.items():
    print(f"vn_{name}_nv = {measure.value_at(out[:, 0], density, f0) * 1e9:.4f}")

# middle and minimum gain at 1 MHz
for vset, label in (("0.9", "mid"), ("0.3", "lo")):
    f_gain, g = measure.read_wrdata(run / f"ngain_{vset}.txt", 2)[0]
    f_noise, n = measure.read_wrdata(run / f"nout_{vset}.txt", 2)[0]
    if f_gain != 1e6 or f_noise != 1e6:
        raise SystemExit(f"VCTRL {vset} V: the gain is at {f_gain} Hz and the noise at {f_noise} Hz, not 1 MHz")
    print(f"vn_1mhz_{label}_nv = {n / g * 1e9:.4f}")

# device groups
print("grouping the noise sources", file=sys.stderr)
schematic = "\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in datasheet.CELL_GROUPS)
cells = run / "cells.spice"
groups = datasheet.device_groups(schematic, cells.read_text() if cells.is_file() else None)
deck = run / "run.sp"
top = deck.read_text() if deck.is_file() and ".subckt vga " in deck.read_text() else (ROOT / "ip" / "vga.sp").read_text()
instances = {name: cell for name, (_, cell) in datasheet.netlist_cells(top)["vga"].items()}
lines = []
for label, suffix, f0 in (("10khz", "10k", 1e4), ("1mhz", "1meg", 1e6)):
    values = datasheet.read_print(run / f"nparts_{suffix}.txt")
    if values.get("frequency") != f0:
        raise SystemExit(f"nparts_{suffix}.txt is not the plot of the one-point run at {f0:.0f} Hz")
    devices = datasheet.noise_sources(values)
    g = measure.value_at(gain[:, 0], gain[:, 1], f0)
    for block, group, nv, flicker, share in datasheet.noise_shares(devices, g, instances, groups):
        lines.append(f"{f0:.0f}\t{block}\t{group}\t{nv:.4f}\t{flicker:.4f}\t{share:.5f}")
        if label == "1mhz" and share >= 0.001:
            key = re.sub(r"\W+", "_", f"{block} {group}".replace("stage ", "gs")).strip("_").lower()
            print(f"vn_1mhz_{key}_nv = {nv:.4f}")
            print(f"share_1mhz_{key}_pct = {share * 100:.3f}")
(run / "noise_shares.txt").write_text("\n".join(lines) + "\n")

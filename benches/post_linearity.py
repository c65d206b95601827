#!/usr/bin/env python3
"""Post script of the linearity bench"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

F0 = 1e6
T_FROM, T_TO = 10e-6, 20e-6
TARGET = 0.01
GAINS = {"0.3": "lo", "0.9": "mid", "1.5": "hi"}
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def spice_number(text):
    """A number as the deck wrote it (8m, 0.25m, 50u)."""
    scale = SUFFIX.get(text[-1], 1.0)
    return float(text[:-1] if text[-1] in SUFFIX else text) * scale


# read the small-signal gains and the list of transients
run = Path(os.environ.get("SIGNOFF_DIR", "."))
ac_lines = (run / "lin_ac.txt").read_text().split("\n")[1:]
gain_ac = {fields[0]: float(fields[1]) for fields in (line.split() for line in ac_lines) if fields}
runs = [line.split() for line in (run / "lin_runs.txt").read_text().split("\n")[1:] if line.strip()]
if set(gain_ac) != set(GAINS) or {r[0] for r in runs} != set(GAINS):
    raise SystemExit(f"expected runs at VCTRL {sorted(GAINS)}; found .ac at {sorted(gain_ac)}, "
                     f"transients at {sorted({r[0] for r in runs})}")

for vset, label in GAINS.items():
    small = 20 * math.log10(gain_ac[vset])
    print(f"gain_ss_db_{label} = {small:.4f}")

    # fundamental and THD of each transient
    amps, levels, distortion = [], [], []
    for number, (_, amp_text) in enumerate(r for r in runs if r[0] == vset):
        data = measure.read_wrdata(run / f"lin_{vset}_{amp_text}.txt", 2)
        a = measure.harmonics(data[:, 0], data[:, 1], F0, T_FROM, T_TO)
        amps.append(spice_number(amp_text))
        levels.append(a[0])
        distortion.append(measure.thd(data[:, 0], data[:, 1], F0, T_FROM, T_TO))
        print(f"out_mv_{label}_{number} = {a[0] * 1e3:.4f}")
        print(f"thd_pct_{label}_{number} = {distortion[-1] * 100:.4f}")
    amps, levels = np.array(amps), np.array(levels)
    gains = 20 * np.log10(levels / amps)

    # level at 1 % THD, and the input level and gain change there
    # Drop the runs past the first one at 1 %, because the output clips there and its level
    # may fall.
    over = [n for n, value in enumerate(distortion) if value >= TARGET]
    last = over[0] + 1 if over else len(levels)
    level, k = measure.level_at(levels[:last], distortion[:last], TARGET)
    u = math.log(level / levels[k - 1]) / math.log(levels[k] / levels[k - 1])
    gain = gains[k - 1] + u * (gains[k] - gains[k - 1])
    print(f"out_1pct_mv_{label} = {level * 1e3:.4f}")
    print(f"in_1pct_mv_{label} = {level / 10 ** (gain / 20) * 1e3:.4f}")
    print(f"dgain_1pct_db_{label} = {gain - small:.4f}")

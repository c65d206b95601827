#!/usr/bin/env python3
"""Generates the wrdata input files in tests/cases/ that tests/test_measure.py reads.

Each file is written the way ngspice `wrdata` writes two real vectors, `x y1 x y2`, or is
a deliberately broken copy of that layout.  Nothing here is random.

    python3 tests/cases/make_cases.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def row(values):
    """One wrdata line: each number as ' %.8e' with its sign column, then a trailing space."""
    return "".join(f" {v: .8e}" for v in values) + " \n"


def main():
    vctrl = np.linspace(0.3, 1.5, 7)            # control voltage, V
    gain = -10.0 + 35.0 * (vctrl - 0.3)        # gain, dB
    phase = -5.0 * vctrl                       # phase, deg
    good = [row((v, g, v, p)) for v, g, p in zip(vctrl, gain, phase)]
    names = " vctrl           gain            vctrl           phase          \n"

    files = {
        "wrdata_good.txt": good,                                   # 7 rows of 4 columns
        "wrdata_names.txt": [names] + good,                        # with `set wr_vecnames`
        "wrdata_empty.txt": [],                                    # a run that wrote nothing
        "wrdata_garbled.txt": good[:3] + [good[3].replace("e+00", "e+0x", 1)] + good[4:],
        "wrdata_short_row.txt": good[:5] + [good[5][:32] + "\n"],  # last row cut after 2 columns
        "wrdata_nan.txt": good[:2] + [row((0.7, np.nan, 0.7, -3.5))] + good[3:],
    }
    for name, lines in files.items():
        (HERE / name).write_text("".join(lines))

    # write a distorted 1 MHz tone at uneven steps, as `wrdata vo` after a transient
    steps = 5e-9 * (1 + 0.5 * np.sin(np.arange(1200) * 0.7))
    t = 10e-6 + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 15e-6 + 1e-15]
    t[-1] = 15e-6
    phase = 2 * np.pi * 1e6 * t
    tone = 0.02 * np.sin(phase + 0.4) + 0.0004 * np.cos(2 * phase) - 0.0006 * np.sin(3 * phase + 1.1)
    (HERE / "wrdata_tone.txt").write_text("".join(row((x, y)) for x, y in zip(t, tone)))

    # write the cin bench's file, 12 pF on one side and 11 pF on the other, in both orders
    for folder, (c_first, c_second) in (("cin_a", (12e-12, 11e-12)), ("cin_b", (11e-12, 12e-12))):
        omega = 2 * np.pi * 1e6
        fields = []
        for c, v in ((c_first, 0.49 + 0.01j), (c_second, -0.49 - 0.01j)):
            i = v * (1 / 1e6 + 1j * omega * c)
            fields += [1e6, v.real, v.imag, 1e6, i.real, i.imag]
        (HERE / folder).mkdir(exist_ok=True)
        (HERE / folder / "cin.txt").write_text(row(fields))


if __name__ == "__main__":
    main()

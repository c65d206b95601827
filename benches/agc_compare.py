#!/usr/bin/env python3
"""AGC steps, transistors against the model

    python3 benches/agc_compare.py [TRANSISTOR_RUN] [MODEL_RUN]

TRANSISTOR_RUN holds agc_tran.txt of the agc_tran bench and MODEL_RUN agc_model.txt of the
model bench.  A missing, short or garbled waveform fails (exit status 1), and so does a
step whose settling time in the model is more than 20 % away from the transistors'.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
from post_agc_tran import schedule, step_figures, steps  # noqa: E402

TRANSISTOR_RUN = "build/agc/tran/spec/agc_tran/tt"
MODEL_RUN = "build/agc/model/spec/model/tt"
SETTLE_TOL = 0.20


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def model_record(path):
    """Time, differential output and VCTRL from the model's waveform file.

    Three columns, or the four of an ngspice wrdata of two vectors (the time repeated), with
    or without a line of vector names (a first line without a number in it).
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file (has the model bench run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise measure.MeasureError(f"{path}: no data rows")
    header = not any(is_number(field) for field in lines[0])
    columns = len(lines[1 if header and len(lines) > 1 else 0])
    data = measure.read_wrdata(path, columns, header=header)
    if columns == 4 and np.array_equal(data[:, 0], data[:, 2]):
        data = data[:, [0, 1, 3]]
    elif columns != 3:
        raise measure.MeasureError(f"{path}: {columns} columns; expected time, v(outp)-v(outn), v(vctrl)")
    return data


def main(transistor_run, model_run):
    plan = schedule()
    slots = steps(plan)
    print("steps at " + ", ".join(f"{name} {begin * 1e6:g} us" for name, begin, _ in slots)
          + f", measured up to {slots[-1][2] * 1e6:g} us", flush=True)

    # measure the transistor run
    path = Path(transistor_run) / "agc_tran.txt"
    print(f"reading {path}", flush=True)
    data = measure.read_wrdata(path, 4)
    transistors = step_figures(data[:, 0], data[:, 1], data[:, 2], plan)

    # measure the model run over the same slots
    path = Path(model_run) / "agc_model.txt"
    print(f"reading {path}", flush=True)
    data = model_record(path)
    model = step_figures(data[:, 0], data[:, 1], data[:, 2], plan)

    # print side by side
    print(f"\n{'figure':<22} {'transistors':>12} {'model':>12} {'difference':>12}")
    for name in transistors:
        a, b = transistors[name], model[name]
        print(f"{name:<22} {a:12.4f} {b:12.4f} {b - a:+12.4f}")
    print("\ndifference = model - transistors; transistors at tt")

    # judge the settling of each step
    misses = []
    for name, _, _ in slots:
        a, b = transistors[f"agc_{name}_settle_us"], model[f"agc_{name}_settle_us"]
        share = (b - a) / a
        verdict = "within" if abs(share) <= SETTLE_TOL else "outside"
        print(f"{name}: model settles {share * 100:+.1f} % against the transistors, "
              f"{verdict} {SETTLE_TOL * 100:.0f} %")
        if abs(share) > SETTLE_TOL:
            misses.append(name)
    if misses:
        raise measure.MeasureError(f"settling outside {SETTLE_TOL * 100:.0f} % of the transistors' at {', '.join(misses)}")


if __name__ == "__main__":
    arguments = sys.argv[1:] + [TRANSISTOR_RUN, MODEL_RUN][len(sys.argv[1:]):]
    try:
        main(*arguments[:2])
    except measure.MeasureError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        sys.exit(1)

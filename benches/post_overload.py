#!/usr/bin/env python3
"""Post script of the overload benches"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

NAMES = ("vid", "vod", "vocm", "vo1d", "vo1cm", "vc1", "vc2", "vinum1", "vinum2")
BAND = (20e3, 900e3)
WINDOW = 5e-6
ONSET_MV = 20.0
RAMP_END = 100e-6
RELEASE = 101e-6
RECOVER_MV = 5.0


def columns(path, names):
    data = measure.read_wrdata(path, 2 * len(names))
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def detrended_pp(t, y):
    """Peak-to-peak after a straight line is taken out, so a slow ramp does not count."""
    if len(t) < 3:
        raise measure.MeasureError("too few points in the window")
    rest = y - np.polyval(np.polyfit(t, y, 1), t)
    return float(np.ptp(rest))


def band_line(t, y):
    """Amplitude and frequency of the largest line between 20 and 900 kHz (Hann window)."""
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step[0]:
        raise measure.MeasureError("band_line needs an evenly stepped (linearized) time scale")
    rest = y - np.polyval(np.polyfit(t, y, 1), t)
    window = np.hanning(len(rest))
    spectrum = 2 * np.abs(np.fft.rfft(rest * window)) / window.sum()
    f = np.fft.rfftfreq(len(rest), step[0])
    inside = (f >= BAND[0]) & (f <= BAND[1])
    if not inside.any():
        raise measure.MeasureError("the record is too short for the band")
    k = np.argmax(np.where(inside, spectrum, 0.0))
    return float(spectrum[k]), float(f[k])


def ramp(run):
    """Slow DC ramp: onset of oscillation and its size over the last half of the ramp."""
    for name in ("dc_ramp.txt", "overload_stage.txt"):
        if (run / name).is_file():
            break
    else:
        return False
    if name == "dc_ramp.txt":
        t, v = columns(run / name, NAMES)
        watched = ("vocm", "vo1cm", "vc1", "vc2")
    else:
        t, v = columns(run / name, ("vid", "vod", "vocm", "vc", "vcm", "vref"))
        watched = ("vocm", "vc")
    print(f"# {name}: {len(t)} points to {t[-1] * 1e6:.1f} us")

    # find where the swing starts and then lasts to the end of the ramp
    # A single step at the clip edge can swing a window too, so only a run of swinging
    # windows that reaches the end counts as an oscillation.
    ramp_end = min(RAMP_END, t[-1])
    starts = np.arange(0.0, ramp_end - WINDOW / 2, WINDOW)
    swinging, level = [], []
    for start in starts:
        inside = (t >= start) & (t < start + WINDOW)
        swing = max(detrended_pp(t[inside], v[key][inside]) for key in watched)
        swinging.append(swing * 1e3 > ONSET_MV)
        level.append(float(np.mean(v["vid"][inside])))
    quiet = [k for k, flag in enumerate(swinging) if not flag]
    first = quiet[-1] + 1 if quiet else 0
    onset = level[first] if first < len(level) else None
    print(f"onset_mv = {onset * 1e3 if onset is not None else -1:.1f}")

    # size and frequency of the swing over the second half of the ramp
    late = (t >= ramp_end / 2) & (t <= ramp_end)
    for key in watched:
        amplitude, frequency = band_line(t[late], v[key][late])
        print(f"{key}_late_pp_mv = {detrended_pp(t[late], v[key][late]) * 1e3:.2f}")
        print(f"{key}_late_line_mv = {amplitude * 1e3:.2f}")
        print(f"{key}_late_line_khz = {frequency / 1e3:.1f}")
        print(f"{key}_late_mean_v = {np.mean(v[key][late]):.4f}")

    # recovery after the input returns to 0 V at 101 us: every watched node back within
    # RECOVER_MV of its operating point at 0 V (the first sample)
    if t[-1] > RELEASE + 20e-6:
        after = t >= RELEASE
        times = []
        for key in watched:
            error = np.abs(v[key][after] - v[key][0]) * 1e3
            outside = np.nonzero(error > RECOVER_MV)[0]
            if len(outside) and outside[-1] == len(error) - 1:
                times.append(float("inf"))
            else:
                times.append(t[after][outside[-1] + 1] - RELEASE if len(outside) else 0.0)
            print(f"{key}_final_error_mv = {error[-1]:.2f}")
        recovery = max(times)
        print(f"recovery_us = {recovery * 1e6 if np.isfinite(recovery) else -1:.2f}")
    return True


def listed_levels(listing):
    """Input levels that a run listing names, one a line after its header; None if the bench
    wrote no listing, and a failure if it lists no run."""
    if not listing.is_file():
        return None
    levels = [line.strip() for line in listing.read_text().splitlines()[1:] if line.strip()]
    if not levels:
        raise measure.MeasureError(f"{listing.name} lists no run")
    return levels


def tones(run):
    """Large tones: the low band of the common modes and of both VC nets after 20 us."""
    levels = listed_levels(run / "tone_runs.txt")
    if levels is None:
        return False
    for level in levels:
        t, v = columns(run / f"tone_{level}.txt", NAMES)
        tag = f"{round(float(level) * 1e3):d}mv"
        late = t >= 20e-6
        for key in ("vocm", "vo1cm", "vc1", "vc2"):
            amplitude, frequency = band_line(t[late], v[key][late])
            print(f"tone_{tag}_{key}_line_mv = {amplitude * 1e3:.2f}")
            print(f"tone_{tag}_{key}_line_khz = {frequency / 1e3:.1f}")
        for key in ("vc1", "vc2"):
            print(f"tone_{tag}_{key}_mean_v = {np.mean(v[key][late]):.4f}")
            print(f"tone_{tag}_{key}_pp_mv = {np.ptp(v[key][late]) * 1e3:.2f}")
        print(f"tone_{tag}_vod_pp_v = {np.ptp(v['vod'][late]):.4f}")
    return True


def holds(run):
    """DC holds: swing of the common modes and of both VC nets over the last 25 us."""
    levels = listed_levels(run / "hold_runs.txt")
    if levels is None:
        return False
    for level in levels:
        t, v = columns(run / f"hold_{level}.txt", NAMES)
        tag = f"{round(float(level) * 1e3):d}mv"
        late = t >= t[-1] - 25e-6
        swing = max(detrended_pp(t[late], v[key][late]) for key in ("vocm", "vo1cm", "vc1", "vc2"))
        print(f"hold_{tag}_pp_mv = {swing * 1e3:.2f}")
        for key in ("vc1", "vc2"):
            print(f"hold_{tag}_{key}_v = {np.mean(v[key][late]):.4f}")
    return True


def loops(run):
    """CMFB return ratios at each DC input: low-frequency gain, least margin and crossover."""
    listing = run / "loop_op.txt"
    if not listing.is_file():
        return False
    rows = [line.split() for line in listing.read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise measure.MeasureError("loop_op.txt lists no operating point")
    for row in rows:
        level = row[0]
        tag = f"{round(float(level) * 1e3):d}mv"
        print(f"# {level} V in: VC1 {float(row[5]):.3f} V, VC2 {float(row[6]):.3f} V, "
              f"outputs {float(row[3]):.3f} and {float(row[4]):.3f} V")
        for loop in (1, 2):
            v = measure.read_wrdata(run / f"loop_l{loop}_{level}_v.txt", 6)
            i = measure.read_wrdata(run / f"loop_l{loop}_{level}_i.txt", 6)
            f = v[:, 0]
            t = measure.tian_return_ratio(v[:, 1] + 1j * v[:, 2], v[:, 4] + 1j * v[:, 5],
                                          i[:, 1] + 1j * i[:, 2], i[:, 4] + 1j * i[:, 5])
            margin, crossing, count = measure.loop_margin(f, t.real, t.imag)
            print(f"loop{loop}_{tag}_t0_db = {20 * np.log10(abs(t[0])):.2f}")
            print(f"loop{loop}_{tag}_t0_sign = {np.sign(t[0].real):.0f}")
            print(f"loop{loop}_{tag}_pm_deg = {margin:.2f}")
            print(f"loop{loop}_{tag}_fc_khz = {(crossing or 0) / 1e3:.2f}")
    return True


def vc_sweeps(run):
    """Forced VC: slope of the stage's sensed CM at VC = VREF, the steepest fall above it
    (a cliff where the injection shuts off), and the sensed CM at the top of the sweep."""
    files = sorted(run.glob("vcsweep_*_*.txt"))
    if not files:
        return False
    for path in files:
        _, stage, level = path.stem.split("_")
        data = measure.read_wrdata(path, 8)
        vc, vcm, vref = data[:, 0], data[:, 1], data[:, 2]
        tag = f"{stage}_{round(float(level) * 1e3):d}mv"
        slope = np.gradient(vcm, vc)
        at_ref = int(np.argmin(np.abs(vc - vref)))
        above = np.nonzero(vc > vref + 0.05)[0]
        if not len(above):
            raise measure.MeasureError(f"{path.name}: the sweep stops below VREF + 50 mV")
        steepest = above[np.argmin(slope[above])]
        print(f"vcs{tag}_vref_v = {vref[at_ref]:.4f}")
        print(f"vcs{tag}_slope_at_vref = {slope[at_ref]:.3f}")
        print(f"vcs{tag}_vcm_at_vref_v = {vcm[at_ref]:.4f}")
        print(f"vcs{tag}_steepest_slope = {slope[steepest]:.3f}")
        print(f"vcs{tag}_steepest_vc_minus_vref_v = {vc[steepest] - vref[steepest]:.4f}")
        print(f"vcs{tag}_vcm_at_top_v = {vcm[-1]:.4f}")
    return True


run = Path(os.environ.get("SIGNOFF_DIR", "."))
found = [ramp(run), tones(run), holds(run), loops(run), vc_sweeps(run)]
if not any(found):
    raise SystemExit(f"{run}: no output of an overload bench")

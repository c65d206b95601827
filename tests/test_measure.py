"""Known-answer tests of tools/measure.py.

Every expected value is computed here independently of the code under test, from the
closed form of the synthetic curve, tight enough to catch a factor of 2, a swapped sign or
a swapped edge.  The wrdata files come from tests/cases/make_cases.py.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import measure as m  # noqa: E402

VCTRL = np.linspace(0.3, 1.5, 61)  # control grid of the gain bench, 20 mV steps
STEP = np.arange(61.0)


# --- read_wrdata ---------------------------------------------------------------------------

def test_read_good_file():
    d = m.read_wrdata(CASES / "wrdata_good.txt", 4)
    assert d.shape == (7, 4)
    assert np.array_equal(d[:, 0], d[:, 2])
    assert d[0].tolist() == [0.3, -10.0, 0.3, -1.5]
    assert d[-1].tolist() == [1.5, 32.0, 1.5, -7.5]


def test_read_vector_names_line():
    named = m.read_wrdata(CASES / "wrdata_names.txt", 4, header=True)
    assert np.array_equal(named, m.read_wrdata(CASES / "wrdata_good.txt", 4))
    with pytest.raises(m.MeasureError, match="not a number"):
        m.read_wrdata(CASES / "wrdata_names.txt", 4)


@pytest.mark.parametrize("name, ncols, message", [
    ("no_such_file.txt", 4, "no such file"),
    ("wrdata_empty.txt", 4, "no data rows"),
    ("wrdata_garbled.txt", 4, r":4: not a number"),
    ("wrdata_short_row.txt", 4, r":6: 2 columns, expected 4"),
    ("wrdata_nan.txt", 4, r":3: NaN"),
    ("wrdata_good.txt", 3, r":1: 4 columns, expected 3"),
])
def test_read_bad_input(name, ncols, message):
    with pytest.raises(m.MeasureError, match=message):
        m.read_wrdata(CASES / name, ncols)


# --- dB-linear range -----------------------------------------------------------------------

def test_lin_range_exact_ramp_is_whole_span():
    g = -5.0 + 0.5 * STEP
    assert m.lin_range_db(VCTRL, g) == (30.0, 0, 60)
    assert m.lin30_ok(VCTRL, g) == 1


def test_lin_range_clamped_ends_trap():
    # 27 dB linear at 0.6 dB/step, flat outside; the knees fall between grid points
    g = -6.0 + 0.6 * (np.clip(STEP, 7.5, 52.5) - 7.5)
    # the trap: the fitted line of a window reaching into the flat ends rises > 30 dB
    # while every point stays within 2 dB of it; the measured difference is only 27 dB
    xs, gs = VCTRL[3:58], g[3:58]
    slope, icpt = np.polyfit(xs, gs, 1)
    assert slope * (xs[-1] - xs[0]) > 30.5
    assert np.max(np.abs(gs - (slope * xs + icpt))) < 2.0
    assert m.lin30_ok(VCTRL, g) == 0
    figure, i, j = m.lin_range_db(VCTRL, g)
    assert 26.9 <= figure <= 27.0 + 1e-9
    assert g[i] == g.min() and g[j] == g.max()


def test_lin_range_stops_at_bump():
    g = -5.0 + 0.5 * STEP
    g[40] += 3.0  # 3 dB > 1.5 dB: no long window can hold step 40
    assert m.lin_range_db(VCTRL, g) == (19.5, 0, 39)
    g[40] -= 2.0  # a 1 dB bump stays inside the band of the whole-span line
    assert m.lin_range_db(VCTRL, g) == (30.0, 0, 60)


def test_lin_range_falling_curve_is_negative():
    # every window of a falling line is linear, but all of them fall: the best "range"
    # is the smallest fall, -1 dB over the first three points
    g = 10.0 - 0.5 * STEP
    assert m.lin_range_db(VCTRL, g) == (-1.0, 0, 2)
    assert m.lin30_ok(VCTRL, g) == 0


def test_linear_windows_counts():
    g = 0.5 * STEP[:10]
    assert len(m.linear_windows(VCTRL[:10], g, 0.1)) == 8 * 9 // 2  # all windows of >= 3 points


@pytest.mark.parametrize("x, g", [
    (VCTRL[::-1], 0.5 * STEP),                       # falling x
    (VCTRL, np.where(STEP == 30, np.nan, STEP)),      # NaN
    (VCTRL[:2], STEP[:2]),                            # too short
    (VCTRL, STEP[:60]),                               # lengths differ
])
def test_lin_range_bad_input(x, g):
    with pytest.raises(m.MeasureError):
        m.lin_range_db(x, g)


# --- bandwidth and spot values ------------------------------------------------------------

F = np.logspace(3, 9, 121)  # 1 kHz to 1 GHz, 20 points per decade


def db(h):
    return 20 * np.log10(np.abs(h))


def test_f3db_one_pole():
    fp = 7e6
    expected = fp * np.sqrt(10 ** 0.3 - 1)  # |H| = -3 dB exactly
    got = m.f3db(F, 12.0 + db(1 / (1 + 1j * F / fp)))
    assert got == pytest.approx(expected, rel=0.01)


def test_f3db_two_poles():
    p1, p2 = 5e6, 20e6
    # (1 + F/p1^2)(1 + F/p2^2) = 10^0.3 with F = f^2
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - 10 ** 0.3])
    expected = np.sqrt(roots[roots > 0][0].real)
    got = m.f3db(F, db(1 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))))
    assert got == pytest.approx(expected, rel=0.01)
    assert got < p1  # below the lower pole, unlike a one-pole reading


def test_f3db_never_drops():
    with pytest.raises(m.MeasureError, match="never falls"):
        m.f3db(F, db(1 / (1 + 1j * F / 5e9)))  # 0.2 dB down at 1 GHz


FB = np.logspace(4, 9, 201)  # 10 kHz to 1 GHz, 40 points per decade, as the bw bench


def bandpass_db(f, f_hp, f_p):
    """First-order high-pass at f_hp times two real poles at f_p."""
    s = 1j * f
    return db(s / (s + f_hp) / (1 + s / f_p) ** 2)


def bandpass_f3db(f_hp, f_p):
    """Upper -3 dB point of bandpass_db from its maximum, in closed form.

    With u = f^2 the power gain is g(u) = u fp^4 / ((u + fh^2)(u + fp^2)^2); g' = 0 gives
    2 u^2 + fh^2 u - fh^2 fp^2 = 0, and g(u) = G is the cubic G (u + fh^2)(u + fp^2)^2 = fp^4 u.
    """
    fh2, fp2 = f_hp ** 2, f_p ** 2
    peak = (-fh2 + np.sqrt(fh2 ** 2 + 8 * fh2 * fp2)) / 4
    gain = peak * fp2 ** 2 / ((peak + fh2) * (peak + fp2) ** 2) * 10 ** -0.3
    cubic = gain * np.polymul([1, fh2], [1, 2 * fp2, fp2 ** 2]) - np.array([0, 0, fp2 ** 2, 0])
    roots = np.roots(cubic / fp2 ** 3)
    upper = [r.real for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real > peak]
    assert len(upper) == 1
    return float(np.sqrt(upper[0]))


def test_f3db_band_pass_from_its_maximum():
    print("f3db of a 20 kHz high-pass times two poles at 9.7 MHz")
    expected = bandpass_f3db(20e3, 9.7e6)
    assert expected == pytest.approx(6.24e6, rel=0.01)
    got = m.f3db(FB, bandpass_db(FB, 20e3, 9.7e6))
    assert got == pytest.approx(expected, rel=1e-3)
    # against the first point, 7 dB down on the high-pass, it would read about 19 MHz
    first = FB[np.nonzero(bandpass_db(FB, 20e3, 9.7e6) <= bandpass_db(FB, 20e3, 9.7e6)[0] - 3)[0][0]]
    assert first > 2 * got


def test_f3db_high_pass_never_falls():
    s = 1j * FB
    with pytest.raises(m.MeasureError, match="never falls 3 dB below its maximum"):
        m.f3db(FB, 6.0 + db(s / (s + 20e3)))


@pytest.mark.parametrize("f, mag, message", [
    (FB, np.where(FB == FB[50], np.nan, 0.0), "NaN"),
    (FB, np.zeros(200), "differ in length"),
    (FB[::-1], bandpass_db(FB, 20e3, 9.7e6), "not strictly increasing"),
    (FB - FB[0], bandpass_db(FB, 20e3, 9.7e6), "positive"),
    (FB, ["x"] * FB.size, "not a numeric vector"),
    ([], [], "need at least 2 points"),
    (FB, None, "1-D vector"),
])
def test_f3db_bad_input(f, mag, message):
    with pytest.raises(m.MeasureError, match=message):
        m.f3db(f, mag)


FW = np.logspace(1, 9, 321)  # 10 Hz to 1 GHz, 40 points per decade


@pytest.mark.parametrize("corner", [2e3, 300.0])
def test_highpass_corner_first_order(corner):
    print(f"corner of a first-order high-pass at {corner:g} Hz against 1 MHz")
    # |H|^2 = x^2 / (1 + x^2) with x = f / corner falls to 10^-0.3 of its value at 1 MHz
    x_ref = 1e6 / corner
    level = 10 ** -0.3 * x_ref ** 2 / (1 + x_ref ** 2)
    expected = corner * np.sqrt(level / (1 - level))
    s = 1j * FW
    assert m.highpass_corner(FW, 4.0 + db(s / (s + corner)), 1e6) == pytest.approx(expected, rel=1e-3)


def test_highpass_corner_ignores_the_low_pass_above():
    # a band pass: the corner found going down from 1 MHz, not the 10 MHz pole above it
    s = 1j * FW
    mag = db(s / (s + 2e3) / (1 + s / 10e6))
    x_ref, y_ref = 1e6 / 2e3, 1e6 / 10e6
    level = 10 ** -0.3 * x_ref ** 2 / (1 + x_ref ** 2) / (1 + y_ref ** 2)
    # the pole's share at 2 kHz is 4e-8 of the power: negligible here
    expected = 2e3 * np.sqrt(level / (1 - level))
    assert m.highpass_corner(FW, mag, 1e6) == pytest.approx(expected, rel=1e-3)


def test_highpass_corner_takes_the_highest_dip():
    # a 6 dB notch at 30 kHz under a 300 Hz high-pass: its upper edge is the highest crossing
    s = 1j * FW
    notch = -6.0 * np.exp(-(np.log10(FW / 30e3) / 0.1) ** 2)
    got = m.highpass_corner(FW, db(s / (s + 300.0)) + notch, 1e6)
    expected = 30e3 * 10 ** (0.1 * np.sqrt(np.log(2.0)))  # the notch's -3 dB edge
    assert got == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("f, mag, f_ref, message", [
    (FW, np.zeros_like(FW), 1e6, "never falls"),                       # flat
    (FW, db(1 / (1 + 1j * FW / 1e5)), 1e6, "never falls"),             # low-pass only
    (FW, np.zeros_like(FW), 2e9, "outside the sweep"),
    (FW, np.zeros_like(FW), 5.0, "outside the sweep"),
    (FW, np.zeros_like(FW), "1 MHz", "not a number"),
    (FW, np.where(FW == FW[10], np.inf, 0.0), 1e6, "NaN or infinite"),
    (FW[::-1], np.zeros_like(FW), 1e6, "not strictly increasing"),
])
def test_highpass_corner_bad_input(f, mag, f_ref, message):
    with pytest.raises(m.MeasureError, match=message):
        m.highpass_corner(f, mag, f_ref)


FP = np.logspace(2, 8, 2401)  # 100 Hz to 100 MHz, 400 points per decade


def second_order_highpass_db(f, f0, q):
    s = 1j * f / f0
    return db(s ** 2 / (s ** 2 + s / q + 1))


@pytest.mark.parametrize("q", [2.0, 5.0])
def test_peaking_second_order_highpass(q):
    print(f"peaking of a second-order high-pass of Q {q:g}")
    # |H| peaks at Q / sqrt(1 - 1/(4 Q^2)); |H| at 10 MHz is 1 within 1e-6 dB
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q ** 2)))
    mag = second_order_highpass_db(FP, 10e3, q)
    assert m.peaking_db(FP, mag, 1e3, 1e6, 10e6) == pytest.approx(expected, abs=0.01)
    # a range that stops below the peak reads the slope at its upper end
    assert m.peaking_db(FP, mag, 1e3, 5e3, 10e6) == pytest.approx(
        second_order_highpass_db(np.array([5e3]), 10e3, q)[0], abs=1e-3)


@pytest.mark.parametrize("heights", [(3.0, 5.0), (5.0, 3.0)])
def test_peaking_takes_the_largest_in_range(heights):
    bumps = sum(h * np.exp(-((np.log10(FP) - c) / 0.1) ** 2) for h, c in zip(heights, (4.0, 6.0)))
    mag = 10.0 + bumps
    assert m.peaking_db(FP, mag, 100.0, 100e6, 50e6) == pytest.approx(5.0, abs=1e-3)
    assert m.peaking_db(FP, mag, 1e3, 1e5, 50e6) == pytest.approx(heights[0], abs=1e-3)
    assert m.peaking_db(FP, mag, 1e5, 1e7, 50e6) == pytest.approx(heights[1], abs=1e-3)
    # against the top of a bump the same largest value is no peaking at all
    assert m.peaking_db(FP, mag, 1e5, 1e7, 1e6) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("f_lo, f_hi, f_ref, message", [
    (1e6, 1e3, 10e6, "empty"),            # swapped ends
    (1e3, 1e3, 10e6, "empty"),
    (10.0, 1e6, 10e6, "outside the sweep"),
    (1e3, 1e6, 1e9, "outside the sweep"),
    (1e3, None, 10e6, "not a number"),
])
def test_peaking_bad_input(f_lo, f_hi, f_ref, message):
    with pytest.raises(m.MeasureError, match=message):
        m.peaking_db(FP, second_order_highpass_db(FP, 10e3, 2.0), f_lo, f_hi, f_ref)


def test_peaking_garbled_response():
    with pytest.raises(m.MeasureError, match="NaN"):
        m.peaking_db(FP, np.full_like(FP, np.nan), 1e3, 1e6, 10e6)


def test_value_at():
    y = 3e-9 + 2e-9 * np.log10(F)  # linear in log f: interpolation is exact
    # abs=0: pytest.approx would otherwise accept 1e-12 absolute, i.e. 1e-4 of these values
    assert m.value_at(F, y, 1e6) == pytest.approx(15e-9, rel=1e-12, abs=0)
    assert m.value_at(F, y, 1.5e6) == pytest.approx(3e-9 + 2e-9 * np.log10(1.5e6), rel=1e-12, abs=0)
    noise = 6e-9 * np.sqrt(1 + 1e5 / F)  # white floor with a 100 kHz flicker corner
    assert m.value_at(F, noise, 1.3e6) == pytest.approx(6e-9 * np.sqrt(1 + 1e5 / 1.3e6), rel=1e-3, abs=0)


@pytest.mark.parametrize("f0", [999.0, 1.01e9])
def test_value_at_outside(f0):
    with pytest.raises(m.MeasureError, match="outside the sweep"):
        m.value_at(F, np.ones_like(F), f0)


# --- loop stability ------------------------------------------------------------------------

FL = np.logspace(0, 10, 201)  # 1 Hz to 10 GHz, 20 points per decade


def two_pole_loop(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def analytic_pm(a0, p1, p2):
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2])
    fc = np.sqrt(roots[roots.real > 0][0].real)
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))


@pytest.mark.parametrize("p2", [2e6, 8e6, 50e6])
def test_phase_margin_two_poles(p2):
    t = two_pole_loop(FL, 1000, 1e3, p2)
    assert m.phase_margin(FL, t.real, t.imag) == pytest.approx(analytic_pm(1000, 1e3, p2), abs=0.5)


def test_phase_margin_worst_of_two_loops():
    pms = []
    for p2 in (2e6, 8e6):
        t = two_pole_loop(FL, 1000, 1e3, p2)
        pms.append(m.phase_margin(FL, t.real, t.imag))
    low = analytic_pm(1000, 1e3, 2e6)
    assert low < analytic_pm(1000, 1e3, 8e6) - 10
    assert m.worst(pms, "min") == pytest.approx(low, abs=0.5)
    assert m.worst(pms[::-1], "min") == pytest.approx(low, abs=0.5)


@pytest.mark.parametrize("t, message", [
    (two_pole_loop(FL, 0.5, 1e3, 1e6), "lowest frequency"),           # |T| < 1 from the start
    (two_pole_loop(FL, 1e9, 1e3, 1e12), "stays above 1"),             # 40 dB left at 10 GHz
    (-two_pole_loop(FL, 1000, 1e3, 1e6), "probe orientation"),        # sign flipped: not a return ratio
])
def test_phase_margin_no_crossing(t, message):
    with pytest.raises(m.MeasureError, match=message):
        m.phase_margin(FL, t.real, t.imag)


def tian_probe_runs(f):
    """Probe data of a loop broken between node x (driver side) and node y (load side).

    Driver: inverting amplifier e = -a v(y) behind output impedance zo, into x.
    Load: input impedance zi from y to ground.  Probe: Vprobe x y (v(x) - v(y) = vinj,
    branch current i from x to y) and Iprobe pushing iinj into x.  Return ratio of the
    loop: T = a zi / (zo + zi).
    """
    s = 2j * np.pi * f
    a = 2000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)))
    zo = 5e3 / (1 + s * 5e3 * 1e-12)      # 5 kOhm || 1 pF
    zi = 20e3 / (1 + s * 20e3 * 0.5e-12)  # 20 kOhm || 0.5 pF

    def run(vinj, iinj):
        n = len(f)
        mat = np.zeros((n, 3, 3), complex)  # unknowns v(x), v(y), i
        mat[:, 0] = np.stack([-1 / zo, -a / zo, -np.ones(n)], axis=1)  # KCL at x
        mat[:, 1] = np.stack([np.zeros(n), -1 / zi, np.ones(n)], axis=1)  # KCL at y
        mat[:, 2] = np.stack([np.ones(n), -np.ones(n), np.zeros(n)], axis=1)  # probe source
        rhs = np.stack([np.full(n, -iinj), np.zeros(n), np.full(n, vinj)], axis=1).astype(complex)
        sol = np.linalg.solve(mat, rhs[..., None])[..., 0]
        return sol[:, 0], sol[:, 2]

    return run(1.0, 0.0), run(0.0, 1.0), a * zi / (zo + zi)


def test_tian_gives_return_ratio_back():
    (vx_v, ix_v), (vx_i, ix_i), t_true = tian_probe_runs(FL)
    t = m.tian_return_ratio(vx_v, ix_v, vx_i, ix_i)
    assert np.allclose(t, t_true, rtol=1e-7, atol=0)  # round-off only, down to |T| = 4e-8
    assert abs(t[0]) > 1000 and abs(np.angle(t[0], deg=True)) < 1  # positive real at low frequency
    pm = m.phase_margin(FL, t.real, t.imag)
    assert pm == pytest.approx(m.phase_margin(FL, t_true.real, t_true.imag), abs=1e-6)
    assert 0 < pm < 90
    # the two runs in the wrong slots do not give the loop back
    swapped = m.tian_return_ratio(vx_i, ix_i, vx_v, ix_v)
    assert not np.allclose(swapped, t_true, rtol=0.1)


def test_tian_bad_input():
    with pytest.raises(m.MeasureError):
        m.tian_return_ratio([1, 2], [1, 2], [1, 2], [1])


# --- loop_margin: loops of either sign, with or without a crossing ---------------------------

@pytest.mark.parametrize("p2", [2e6, 8e6])
def test_loop_margin_two_poles(p2):
    t = two_pole_loop(FL, 1000, 1e3, p2)
    pm, fc, n = m.loop_margin(FL, t.real, t.imag)
    assert pm == pytest.approx(analytic_pm(1000, 1e3, p2), abs=0.5)
    roots = np.roots([1 / (1e3 * p2) ** 2, 1 / 1e3 ** 2 + 1 / p2 ** 2, 1 - 1000 ** 2])
    assert fc == pytest.approx(np.sqrt(roots[roots.real > 0][0].real), rel=0.02)
    assert n == 1


def test_loop_margin_positive_feedback_below_one():
    # a self-biased reference: T = -0.5 / (1 + jf/fp) never reaches the unit circle
    t = -two_pole_loop(FL, 0.5, 1e3, 1e6)
    assert m.loop_margin(FL, t.real, t.imag) == (180.0, None, 0)


def test_loop_margin_positive_feedback_above_one():
    # T = -2 / (1 + jf/fp): |T| = 1 at fp sqrt(3), phase -180 - 60 deg, margin -60 deg
    t = -2 / (1 + 1j * FL / 1e3)
    pm, fc, n = m.loop_margin(FL, t.real, t.imag)
    assert pm == pytest.approx(-60.0, abs=0.5)
    assert fc == pytest.approx(1e3 * np.sqrt(3), rel=0.02)
    assert n == 1


def test_loop_margin_least_of_two_crossings():
    # resonant loop T = a / (1 - x^2 + 2j zeta x), x = f / f0: |T| rises through 1 and falls
    # back; |T| = 1 where u = x^2 solves u^2 - (2 - 4 zeta^2) u + 1 - a^2 = 0
    a, zeta, f0 = 0.5, 0.1, 1e5
    f = np.logspace(0, 10, 2001)  # the phase turns fast near resonance: 200 points a decade
    x = f / f0
    t = a / (1 - x ** 2 + 2j * zeta * x)
    u = np.roots([1, -(2 - 4 * zeta ** 2), 1 - a ** 2])
    xc = np.sqrt(u[u > 0])
    expected = min(180 - np.degrees(np.arctan2(2 * zeta * xc, 1 - xc ** 2)))
    pm, fc, n = m.loop_margin(f, t.real, t.imag)
    assert n == 2
    assert pm == pytest.approx(expected, abs=0.5)
    assert fc == pytest.approx(f0 * xc.max(), rel=0.02)


def test_loop_margin_sweep_too_short():
    t = two_pole_loop(FL, 1e9, 1e3, 1e12)
    with pytest.raises(m.MeasureError, match="misses a crossing"):
        m.loop_margin(FL, t.real, t.imag)


def test_loop_margin_bad_input():
    with pytest.raises(m.MeasureError):
        m.loop_margin(FL[::-1], np.ones_like(FL), np.zeros_like(FL))


# --- time domain ---------------------------------------------------------------------------

TAU = 1e-6
DT = TAU / 50
T = np.arange(0, 10 * TAU, DT)


@pytest.mark.parametrize("v0, target", [
    (0.5, 0.0),     # falling to 0
    (-0.5, 0.0),    # rising to 0
    (-0.4, 0.9),    # rising to 0.9
    (0.4, 0.9),     # falling to 0.9
])
def test_settle_time_exponential(v0, target):
    v = target + v0 * np.exp(-T / TAU)
    expected = TAU * np.log(abs(v0) / 0.002)  # |v0| exp(-t/tau) = 2 mV
    assert abs(m.settle_time(T, v, 0.002, target=target) - expected) <= 0.1 * DT  # interpolated exit


def test_settle_time_never_left():
    later = T + 3e-6
    assert m.settle_time(later, 1 + 1e-3 * np.sin(T / TAU), 0.01, target=1.0) == later[0]
    assert m.settle_time(T, 1e-3 * np.sin(T / TAU), 0.01) == 0.0


def test_settle_time_never_settled():
    short = T < 3 * TAU
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settle_time(T[short], 1 - np.exp(-T[short] / TAU), 0.01, target=1.0)
    # the right band about the wrong target
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settle_time(T, 1 - np.exp(-T / TAU), 0.01)


def test_settle_time_bad_input():
    v = np.exp(-T / TAU)
    with pytest.raises(m.MeasureError, match="positive"):
        m.settle_time(T, v, -0.01)
    with pytest.raises(m.MeasureError, match="not a number"):
        m.settle_time(T, v, 0.01, target="zero")
    with pytest.raises(m.MeasureError, match="NaN"):
        m.settle_time(T, np.where(T > 5 * TAU, np.nan, v), 0.01)
    with pytest.raises(m.MeasureError, match="not strictly increasing"):
        m.settle_time(T[::-1], v, 0.01)
    # the order (t, y, final, tol) must not pass for (t, v, tol, target)
    with pytest.raises(TypeError):
        m.settle_time(T, v, 0.0, 0.01)


RNG_MEAN = np.random.default_rng(sum(b"period_mean"))
TM = np.concatenate(([0.0], np.cumsum(RNG_MEAN.uniform(0.2, 1.8, 20000) * 1e-9)))  # ~20 us, 1 ns steps


def stepped_sine(t, t_step=8.3e-6, low=0.1, high=0.25):
    """A 1 MHz sine of 0.3 V on a DC that steps from low to high at t_step."""
    return np.where(t < t_step, low, high) + 0.3 * np.sin(2 * np.pi * 1e6 * t + 0.4)


@pytest.mark.parametrize("t", [TM, np.linspace(0, 20e-6, 8001)], ids=["uneven", "even"])
def test_period_mean_removes_the_tone(t):
    print(f"period mean of a 1 MHz sine on a DC step, {t.size} samples")
    times, mean = m.period_mean(t, stepped_sine(t), 1e-6)
    assert times[0] == t[np.searchsorted(t, t[0] + 1e-6)]
    assert times[-1] == t[-1] and times.size == mean.size
    before, after = times < 8.3e-6, times > 9.3e-6
    assert np.max(np.abs(mean[before] - 0.1)) < 1e-6
    assert np.max(np.abs(mean[after] - 0.25)) < 1e-6
    # over a window of two periods the tone cancels too
    times2, mean2 = m.period_mean(t, stepped_sine(t), 2e-6)
    assert np.max(np.abs(mean2[times2 > 10.3e-6] - 0.25)) < 1e-6


def test_period_mean_half_period_leaves_the_tone():
    # a window of half the tone's period does not cancel it: 0.3 * 2/pi at most
    times, mean = m.period_mean(TM, stepped_sine(TM), 0.5e-6)
    assert np.max(np.abs(mean[times < 8.3e-6] - 0.1)) == pytest.approx(0.6 / np.pi, rel=1e-3)


@pytest.mark.parametrize("t, v, period, message", [
    (TM, stepped_sine(TM), 30e-6, "less than one period"),
    (TM, stepped_sine(TM), 0.0, "positive"),
    (TM, stepped_sine(TM), "1u", "not a number"),
    (TM, np.where(TM > 5e-6, np.nan, 0.0), 1e-6, "NaN"),
    (TM[::-1], stepped_sine(TM), 1e-6, "not strictly increasing"),
    (TM, stepped_sine(TM)[:-1], 1e-6, "differ in length"),
])
def test_period_mean_bad_input(t, v, period, message):
    with pytest.raises(m.MeasureError, match=message):
        m.period_mean(t, v, period)


F0 = 1e6
RNG = np.random.default_rng(sum(b"amplitude_uneven_steps"))
TU = np.concatenate(([0.0], np.cumsum(RNG.uniform(0.1, 1.9, 2000) / (200 * F0))))  # ~10 periods


def test_amplitude_uneven_steps():
    y = 0.9 + 0.37 * np.sin(2 * np.pi * F0 * TU + 0.6)
    assert m.amplitude(TU, y, F0, 1.3 / F0, 6.1 / F0) == pytest.approx(0.37, rel=1e-3)
    # harmonics over 4 whole periods, sampled 20 times more densely in the first 1.3 periods:
    # the fit must weight each sample by its time step, or it reads almost 0.1 % off
    tt = np.concatenate((np.linspace(0, 1.3 / F0, 2000, endpoint=False), np.linspace(1.3 / F0, 4 / F0, 300)))
    ph = 2 * np.pi * F0 * tt
    y3 = 0.9 + 0.37 * np.sin(ph + 0.6) + 0.03 * np.cos(2 * ph) + 0.1 * np.sin(3 * ph)
    assert m.amplitude(tt, y3, F0, 0, 4 / F0) == pytest.approx(0.37, rel=1e-4)


def test_amplitude_too_short():
    y = np.sin(2 * np.pi * F0 * TU)
    with pytest.raises(m.MeasureError, match="need at least 2"):
        m.amplitude(TU, y, F0, 1 / F0, 2.5 / F0)



# --- harmonic distortion -------------------------------------------------------------------

def distorted(t, hd2=0.02, hd3=0.03, a1=0.25):
    ph = 2 * np.pi * F0 * t
    return 0.8 + a1 * np.sin(ph + 0.3) + hd2 * a1 * np.cos(2 * ph) + hd3 * a1 * np.sin(3 * ph + 1.0)


def test_harmonics_and_thd_uneven_steps():
    t = TU[TU <= 9 / F0]
    t = np.append(t[t < 9 / F0], 9 / F0)
    a = m.harmonics(t, distorted(t), F0, 2 / F0, 9 / F0)
    assert a[:3] == pytest.approx([0.25, 0.005, 0.0075], rel=1e-3)
    assert np.all(a[3:] < 1e-5)
    assert m.thd(t, distorted(t), F0, 2 / F0, 9 / F0) == pytest.approx(np.hypot(0.02, 0.03), rel=1e-3)
    # HD2 alone and HD3 alone: neither harmonic is dropped or doubled
    assert m.thd(t, distorted(t, hd3=0.0), F0, 2 / F0, 9 / F0) == pytest.approx(0.02, rel=1e-3)
    assert m.thd(t, distorted(t, hd2=0.0), F0, 2 / F0, 9 / F0) == pytest.approx(0.03, rel=1e-3)


def test_thd_pure_tone_and_sign_of_harmonic():
    t = np.linspace(0, 4 / F0, 801)
    assert m.thd(t, distorted(t, 0.0, 0.0), F0, 0, 4 / F0) < 1e-9
    # a harmonic of either sign adds the same distortion
    assert m.thd(t, distorted(t, 0.0, -0.03), F0, 0, 4 / F0) == pytest.approx(0.03, rel=1e-6)


def test_thd_of_case_file():
    data = m.read_wrdata(CASES / "wrdata_tone.txt", 2)
    assert m.thd(data[:, 0], data[:, 1], F0, 10e-6, 15e-6) == pytest.approx(np.hypot(0.02, 0.03), rel=2e-3)
    assert m.harmonics(data[:, 0], data[:, 1], F0, 10e-6, 15e-6)[0] == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("t_from, t_to, message", [
    (0, 2.5 / F0, "whole periods"),
    (0, 1 / F0, "need at least 2 periods"),
    (20 / F0, 30 / F0, "need at least 2 periods"),  # no data there
])
def test_thd_bad_interval(t_from, t_to, message):
    t = np.linspace(0, 4 / F0, 801)
    with pytest.raises(m.MeasureError, match=message):
        m.thd(t, distorted(t), F0, t_from, t_to)


def test_thd_bad_input():
    t = np.linspace(0, 4 / F0, 801)
    y = distorted(t)
    y[100] = np.nan
    with pytest.raises(m.MeasureError, match="NaN"):
        m.thd(t, y, F0, 0, 4 / F0)
    with pytest.raises(m.MeasureError, match="no 1e\\+06 Hz component"):
        m.thd(t, np.full_like(t, 0.8), F0, 0, 4 / F0)
    with pytest.raises(m.MeasureError, match="component"):
        m.thd(t, 0.8 + 0.1 * np.sin(6 * np.pi * F0 * t), F0, 0, 4 / F0)  # third harmonic alone
    with pytest.raises(m.MeasureError, match="count"):
        m.harmonics(t, distorted(t), F0, 0, 4 / F0, count=1)


# --- level at a target -----------------------------------------------------------------------

def test_level_at_square_law():
    levels = 0.01 * 2.0 ** np.arange(6)          # 10 to 320 mV
    values = 0.01 * (levels / 0.047) ** 2        # 1 % exactly at 47 mV
    level, k = m.level_at(levels, values, 0.01)
    assert level == pytest.approx(0.047, rel=1e-9)
    assert k == 3 and levels[k - 1] < 0.047 < levels[k]


def test_level_at_takes_the_first_crossing():
    levels = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    # THD that rises, dips under the target and rises again: the lower crossing counts
    first, _ = m.level_at(levels, [0.001, 0.02, 0.005, 0.05, 0.1], 0.01)
    later, _ = m.level_at(levels, [0.001, 0.005, 0.005, 0.02, 0.1], 0.01)
    assert first == pytest.approx(1.0 * 2.0 ** (np.log(10) / np.log(20)), rel=1e-9)
    assert later == pytest.approx(4.0 * 2.0 ** (np.log(2) / np.log(4)), rel=1e-9)


@pytest.mark.parametrize("levels, values, message", [
    ([1.0, 2.0, 4.0], [0.02, 0.03, 0.05], "already reaches"),
    ([1.0, 2.0, 4.0], [0.001, 0.002, 0.004], "stays under"),
    ([4.0, 2.0, 1.0], [0.001, 0.02, 0.05], "not strictly increasing"),
    ([1.0, 2.0, 4.0], [0.001, 0.0, 0.05], "positive"),
    ([1.0, 2.0], [0.001], "differ in length"),
])
def test_level_at_bad_input(levels, values, message):
    with pytest.raises(m.MeasureError, match=message):
        m.level_at(levels, values, 0.01)


# --- input capacitance -------------------------------------------------------------------------

def test_input_capacitance_parallel_rc():
    omega = 2 * np.pi * 1e6
    for v in (0.5, 0.3 * np.exp(1j), -0.49 - 0.01j):
        i = v * (1 / 13e3 + 1j * omega * 12e-12)
        assert m.input_capacitance(1e6, v, i) == pytest.approx(12e-12, rel=1e-9)
        # the same current read at 2 MHz is half the capacitance
        assert m.input_capacitance(2e6, v, i) == pytest.approx(6e-12, rel=1e-9)


@pytest.mark.parametrize("f, v, i, message", [
    (1e6, 0.5, -0.5j * 2 * np.pi * 1e6 * 12e-12, "not capacitive"),  # current read out of the pin
    (1e6, 0.5, 0.5 / 1e3 + 0j, "not capacitive"),                    # a resistor
    (1e6, 0.0, 1e-6j, "no admittance"),
    (1e6, 0.5, complex(np.nan, 1e-6), "no admittance"),
    (0.0, 0.5, 1e-6j, "positive"),
    ("1 MHz", 0.5, 1e-6j, "not a frequency"),
])
def test_input_capacitance_bad_input(f, v, i, message):
    with pytest.raises(m.MeasureError, match=message):
        m.input_capacitance(f, v, i)


@pytest.mark.parametrize("folder", ["cin_a", "cin_b"])
def test_cin_post_script_takes_the_larger_side(folder):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "post_cin.py")], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(CASES / folder)), check=True).stdout
    figures = dict(line.split(" = ") for line in out.splitlines())
    sides = (12.0, 11.0) if folder == "cin_a" else (11.0, 12.0)
    assert float(figures["cinp_pf"]) == pytest.approx(sides[0], abs=1e-4)
    assert float(figures["cinn_pf"]) == pytest.approx(sides[1], abs=1e-4)
    assert float(figures["cin_pf"]) == pytest.approx(12.0, abs=1e-4)


# --- worst of corners ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst(values):
    assert m.worst(values, "min") == 1.0
    assert m.worst(values, "max") == 3.0


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "mean")])
def test_worst_bad_input(values, kind):
    with pytest.raises(m.MeasureError):
        m.worst(values, kind)


# --- AGC step ------------------------------------------------------------------------------

AGC_TARGET = 0.02
AGC_TAU = 10e-6
AGC_SETTLE = AGC_TAU * np.log(20.0)  # 20 dB exp(-t/tau) falls to 1 dB


def agc_tone(t, t_step, envelope_db):
    """A 1 MHz tone at AGC_TARGET before t_step and envelope_db(t - t_step) dB from it."""
    x = np.maximum(t - t_step, 0.0)
    db = np.where(t > t_step, envelope_db(x), 0.0)
    return AGC_TARGET * 10 ** (db / 20) * np.sin(2 * np.pi * F0 * t + 0.3)


def agc_time(t_end, points=100):
    return np.arange(round(t_end * F0 * points) + 1) / (F0 * points)


def test_period_peaks_tone_with_offset():
    t = agc_time(10e-6)
    times, amplitudes = m.period_peaks(t, 0.3 + 0.02 * np.sin(2 * np.pi * F0 * t + 0.3), F0, 0, 10e-6)
    assert times == pytest.approx(np.arange(10) * 1e-6 + 0.5e-6, abs=1e-12)
    assert amplitudes == pytest.approx(np.full(10, 0.02), rel=1e-3)
    # twice the amplitude, either sign
    _, doubled = m.period_peaks(t, -0.04 * np.sin(2 * np.pi * F0 * t), F0, 2e-6, 7e-6)
    assert doubled == pytest.approx(np.full(5, 0.04), rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])  # level falling from +20 dB, rising from -20 dB
def test_step_settle_exponential(sign):
    t = agc_time(120e-6)
    y = agc_tone(t, 20e-6, lambda x: sign * 20 * np.exp(-x / AGC_TAU))
    assert m.step_settle_time(t, y, F0, 20e-6, 120e-6, AGC_TARGET) == pytest.approx(AGC_SETTLE, abs=0.15e-6)
    # a band of 2 dB is reached tau ln 2 sooner
    settle_2db = m.step_settle_time(t, y, F0, 20e-6, 120e-6, AGC_TARGET, tol_db=2.0)
    assert settle_2db == pytest.approx(AGC_TAU * np.log(10.0), abs=0.15e-6)


def test_step_settle_counts_the_undershoot():
    # +20 dB for 10 us, -2 dB for the next 10 us, then on target: settled at 20 us, not 10 us
    t = agc_time(60e-6)
    y = agc_tone(t, 0.0, lambda x: np.select([x < 10e-6, x < 20e-6], [20.0, -2.0], 0.0))
    assert m.step_settle_time(t, y, F0, 0.0, 60e-6, AGC_TARGET) == pytest.approx(20e-6, abs=0.02e-6)


def test_step_settle_never_left():
    t = agc_time(20e-6)
    y = agc_tone(t, 5e-6, lambda x: 0.5 * np.ones_like(x))
    assert m.step_settle_time(t, y, F0, 5e-6, 20e-6, AGC_TARGET) == 0.0


@pytest.mark.parametrize("final_db", [20 * np.log10(2.0), -20 * np.log10(2.0)])
def test_step_settle_wrong_level(final_db):
    # a loop that settles at twice or half the target has not settled to it
    t = agc_time(100e-6)
    y = agc_tone(t, 0.0, lambda x: final_db + 20 * np.exp(-x / AGC_TAU))
    with pytest.raises(m.MeasureError, match="not settled"):
        m.step_settle_time(t, y, F0, 0.0, 100e-6, AGC_TARGET)


def test_settled_level():
    t = agc_time(20e-6)
    tone = 0.9 + 0.0213 * np.sin(2 * np.pi * F0 * t)
    assert m.settled_level(t, tone, F0, 10e-6, 20e-6) == pytest.approx(0.0213, rel=1e-3)
    # 6 dB over the target is twice the target
    doubled = agc_tone(t, 0.0, lambda x: np.full_like(x, 20 * np.log10(2.0)))
    assert m.settled_level(t, doubled, F0, 5e-6, 20e-6) == pytest.approx(2 * AGC_TARGET, rel=1e-3)


@pytest.mark.parametrize("points, t_end, message", [
    (100, 30e-6, "span"),    # record ends before t_end
    (20, 60e-6, "1/40"),     # too few samples a period to read a peak
])
def test_step_settle_short_or_sparse(points, t_end, message):
    t = agc_time(t_end, points)
    y = agc_tone(t, 0.0, lambda x: 20 * np.exp(-x / AGC_TAU))
    with pytest.raises(m.MeasureError, match=message):
        m.step_settle_time(t, y, F0, 0.0, 60e-6, AGC_TARGET)


def test_step_settle_bad_input():
    t = agc_time(60e-6)
    y = agc_tone(t, 0.0, lambda x: 20 * np.exp(-x / AGC_TAU))
    broken = y.copy()
    broken[1234] = np.nan
    with pytest.raises(m.MeasureError, match="NaN"):
        m.step_settle_time(t, broken, F0, 0.0, 60e-6, AGC_TARGET)
    with pytest.raises(m.MeasureError, match="positive"):
        m.step_settle_time(t, np.zeros_like(t), F0, 0.0, 60e-6, AGC_TARGET)
    with pytest.raises(m.MeasureError, match="target"):
        m.step_settle_time(t, y, F0, 0.0, 60e-6, -AGC_TARGET)
    with pytest.raises(m.MeasureError, match="need more than"):
        m.step_settle_time(t, y, F0, 57e-6, 60e-6, AGC_TARGET)
    with pytest.raises(m.MeasureError, match="not strictly increasing"):
        m.step_settle_time(t[::-1], y, F0, 0.0, 60e-6, AGC_TARGET)


AGC_STEPS = ((40e-6, 20.0, 0.66), (140e-6, -20.0, 1.17), (240e-6, 30.0, 0.41))  # start, dB, VCTRL after
AGC_END = 340e-6  # t3 + 100 us


def agc_envelope(t, tau=AGC_TAU, start_db=0.0):
    """Level in dB against the target: each step of AGC_STEPS jumps by its dB and decays with tau."""
    db = np.where(t < AGC_STEPS[0][0], start_db, 0.0)
    for begin, jump, _ in AGC_STEPS:
        x = t - begin
        db = np.where(x > 0, jump * np.exp(-np.maximum(x, 0.0) / tau), db)
    return db


def agc_run(folder, name, t_end, columns, tau=AGC_TAU, start_db=0.0):
    """A run folder holding a waveform of the +20, -20 and +30 dB steps at 40, 140 and 240 us
    with a known settling, VCTRL 1.17 V before the first step and stepped with each."""
    t = agc_time(t_end)
    # Start the tone at phase 0: a step then falls on a zero of it, as a continuous output
    # would, and no sample of the old level reaches into the first period after a step.
    vd = AGC_TARGET * 10 ** (agc_envelope(t, tau, start_db) / 20) * np.sin(2 * np.pi * F0 * t)
    vctrl = np.full_like(t, 1.17)
    for begin, _, level in AGC_STEPS:
        vctrl = np.where(t > begin, level, vctrl)
    table = np.column_stack([t, vd, vctrl, np.full_like(t, 0.0127)][:columns])
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / name, table, fmt="%.10e")
    return folder


def run_script(script, *arguments, folder=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder)) if folder else None
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_agc_schedule_defaults():
    sys.path.insert(0, str(ROOT / "benches"))
    import post_agc_tran
    plan = post_agc_tran.schedule()
    assert (plan["t1"], plan["t2"], plan["t3"], plan["f0"], plan["target"]) == pytest.approx(
        (40e-6, 140e-6, 240e-6, 1e6, 0.02))


def first_period_db(jump):
    """Level of the first period after a step of jump dB: half the span of the decaying tone
    over that period, found on a grid 1000 times finer than the record's."""
    x = np.linspace(0, 1 / F0, 100001)
    tone = 10 ** (jump * np.exp(-x / AGC_TAU) / 20) * np.sin(2 * np.pi * F0 * x)
    return 20 * np.log10((tone.max() - tone.min()) / 2)


def test_agc_post_script_figures(tmp_path):
    print("post_agc_tran on a record of three steps with a 10 us time constant")
    result = run_script("post_agc_tran.py", folder=agc_run(tmp_path, "agc_tran.txt", AGC_END, 4))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    # each step settles where |jump| exp(-t/tau) falls to 1 dB
    for name, jump in (("up20", 20.0), ("down20", -20.0), ("up30", 30.0)):
        assert figures[f"agc_{name}_settle_us"] == pytest.approx(AGC_TAU * np.log(abs(jump)) * 1e6, abs=0.15)
        assert figures[f"agc_{name}_level_mv"] == pytest.approx(20.0, rel=2e-3)
    assert figures["agc_a0_level_mv"] == pytest.approx(20.0, rel=2e-3)
    assert figures["agc_up20_peak_db"] == pytest.approx(first_period_db(20.0), abs=0.01)
    assert figures["agc_up30_peak_db"] == pytest.approx(first_period_db(30.0), abs=0.01)
    assert figures["agc_down20_min_db"] == pytest.approx(first_period_db(-20.0), abs=0.01)
    assert figures["agc_a0_vctrl_v"] == pytest.approx(1.17)
    assert (figures["agc_up20_vctrl_v"], figures["agc_down20_vctrl_v"], figures["agc_up30_vctrl_v"]) == \
        pytest.approx((0.66, 1.17, 0.41))


def test_agc_post_script_short_record(tmp_path):
    # a record that stops before the last slot ends
    result = run_script("post_agc_tran.py", folder=agc_run(tmp_path, "agc_tran.txt", 300e-6, 4))
    assert result.returncode != 0 and "agc_up30_settle_us" not in result.stdout


@pytest.mark.parametrize("folder", [CASES / "agc_garbled", CASES / "cin_a"])  # garbled, missing
def test_agc_post_script_bad_record(folder):
    result = run_script("post_agc_tran.py", folder=folder)
    assert result.returncode != 0 and "agc_up20_settle_us" not in result.stdout


def test_agc_compare_fails_without_model(tmp_path):
    transistors = agc_run(tmp_path / "tran", "agc_tran.txt", AGC_END, 4)
    result = run_script("agc_compare.py", transistors, tmp_path / "model")
    assert result.returncode == 1 and "FAIL" in result.stderr and "agc_model.txt" in result.stderr


def test_agc_compare_side_by_side(tmp_path):
    transistors = agc_run(tmp_path / "tran", "agc_tran.txt", AGC_END, 4)
    model = agc_run(tmp_path / "model", "agc_model.txt", AGC_END, 3)
    result = run_script("agc_compare.py", transistors, model)
    assert result.returncode == 0, result.stderr
    row = next(line.split() for line in result.stdout.splitlines() if line.startswith("agc_up20_settle_us"))
    assert float(row[1]) == pytest.approx(AGC_SETTLE * 1e6, abs=0.15)
    assert float(row[2]) == pytest.approx(float(row[1]), abs=1e-3) and float(row[3]) == pytest.approx(0.0, abs=1e-3)
    # a model record cut before the last slot ends fails
    agc_run(tmp_path / "model", "agc_model.txt", 300e-6, 3)
    assert run_script("agc_compare.py", transistors, model).returncode == 1


@pytest.mark.parametrize("tau_ratio", [1.5, 1 / 1.5])
def test_agc_compare_judges_the_settling(tmp_path, tau_ratio):
    # a model whose loop is 1.5 times slower, or faster, misses the 20 % band at every step
    transistors = agc_run(tmp_path / "tran", "agc_tran.txt", AGC_END, 4)
    model = agc_run(tmp_path / "model", "agc_model.txt", AGC_END, 3, tau=AGC_TAU * tau_ratio)
    result = run_script("agc_compare.py", transistors, model)
    assert result.returncode == 1 and "up20, down20, up30" in result.stderr
    # 10 % slower is within the band
    agc_run(tmp_path / "model", "agc_model.txt", AGC_END, 3, tau=AGC_TAU * 1.1)
    assert run_script("agc_compare.py", transistors, model).returncode == 0


def test_agc_compare_needs_a_settled_start(tmp_path):
    # a model loop still 2 dB high at the step did not start from a0 settled
    transistors = agc_run(tmp_path / "tran", "agc_tran.txt", AGC_END, 4)
    model = agc_run(tmp_path / "model", "agc_model.txt", AGC_END, 3, start_db=2.0)
    result = run_script("agc_compare.py", transistors, model)
    assert result.returncode == 1 and "has not settled at a0" in result.stderr

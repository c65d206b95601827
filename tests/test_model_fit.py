"""Known-answer tests of tools/model_fit.py

Each synthetic curve is made here from chosen parameters; the fit must give them back,
tight enough to catch a factor of 2 or a swapped sign, and bad input must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_fit as mf  # noqa: E402
from measure import MeasureError  # noqa: E402

VCTRL = np.linspace(0.0, 1.8, 181)


# --- generator law ---------------------------------------------------------------------------

def test_generator_law_recovered():
    truth = dict(v_bot=0.35, v_top=1.25, v_round=0.01, y_max=0.42, k_num=0.6, k_den=0.25, ln_r0=-0.2)
    ln_r = mf.generator_law([truth[k] for k in mf.GENERATOR], VCTRL)
    law, error_db = mf.fit_generator(VCTRL, ln_r)
    assert error_db < 1e-3
    assert law["v_bot"] == pytest.approx(0.35, abs=2e-3)
    assert law["v_top"] == pytest.approx(1.25, abs=2e-3)
    assert law["y_max"] == pytest.approx(0.42, rel=0.02)


def test_generator_law_rises_and_clamps():
    p = [0.35, 1.25, 0.005, 0.42, 0.6, 0.25, 0.0]
    low, mid, high = mf.generator_law(p, np.array([0.0, 0.8, 1.8]))
    assert low < mid < high
    assert mf.generator_law(p, np.array([0.2]))[0] == pytest.approx(low, abs=1e-6)
    # ends of the clamped law: ln((k + (1 -+ y)^2) / (k' + (1 +- y)^2))
    assert low == pytest.approx(np.log((0.6 + 0.58 ** 2) / (0.25 + 1.42 ** 2)), abs=1e-4)
    assert high == pytest.approx(np.log((0.6 + 1.42 ** 2) / (0.25 + 0.58 ** 2)), abs=1e-4)


def test_generator_sweep_too_flat_fails():
    with pytest.raises(MeasureError, match="too little"):
        mf.fit_generator(VCTRL, 0.1 * np.tanh(VCTRL))


# --- stages ----------------------------------------------------------------------------------

def test_polynomial_recovered():
    x = np.linspace(-1.2, 1.3, 12)
    coefficients, error = mf.fit_polynomial(x, 13.0 + 7.5 * x - 0.4 * x ** 2 - 0.1 * x ** 3, 3)
    assert np.allclose(coefficients, [13.0, 7.5, -0.4, -0.1], atol=1e-9)
    assert error < 1e-9
    with pytest.raises(MeasureError):
        mf.fit_polynomial(x[:4], x[:4], 3)


def test_pole_of_single_pole_response():
    f = np.logspace(4, 9, 101)
    for pole in (5e6, 12e6, 40e6):
        mag_db = 20.0 - 10 * np.log10(1 + (f / pole) ** 2)
        assert mf.pole_hz(f, mag_db) == pytest.approx(pole, rel=1e-3)


def test_pole_of_flat_or_rising_response_is_the_cap():
    f = np.logspace(4, 9, 101)
    assert mf.pole_hz(f, 3.6 + 0.5 * (f > 5e6)) == 1e9


def test_pole_needs_the_probe_frequency():
    f = np.logspace(4, 6.5, 51)
    with pytest.raises(MeasureError, match="does not span"):
        mf.pole_hz(f, np.zeros_like(f))


def test_transfer_small_signal_slope_is_one():
    for p in ((0.05, 0.001, 1.03), (0.07, 0.1, 3.0), (0.047, 0.3, 10.0)):
        d = 1e-6
        slope = (mf.stage_transfer(p, d) - mf.stage_transfer(p, -d)) / (2 * d)
        assert slope == pytest.approx(1.0, abs=1e-4)
        assert mf.stage_transfer(p, -0.3) == pytest.approx(-mf.stage_transfer(p, 0.3))


def test_transfer_recovered_from_sweep():
    truth = (0.07, 0.1, 3.0)
    gain = 6.0
    vid = np.linspace(-0.2, 0.2, 401)
    vod = mf.stage_transfer(truth, gain * vid)
    p, error, span = mf.fit_transfer(vid, vod, gain)
    assert error < 5e-3
    assert span == pytest.approx((-0.2, 0.2))
    assert np.max(np.abs(mf.stage_transfer(p, gain * vid) - vod)) < 5e-3


def test_transfer_fit_keeps_only_the_rising_stretch():
    vid = np.linspace(-0.4, 0.4, 801)
    vod = np.tanh(10 * vid) * 0.5
    wild = np.abs(vid) > 0.25
    vod[wild] += 0.2 * np.sin(400 * vid[wild])
    keep = mf.monotonic_span(vid, vod)
    assert vid[keep].max() < 0.27 and vid[keep].min() > -0.27
    assert vid[keep].max() > 0.2


def test_transfer_without_clipping_fails():
    vid = np.linspace(-0.01, 0.01, 101)
    with pytest.raises(MeasureError, match="clip"):
        mf.fit_transfer(vid, 5.0 * vid, 5.0)


# --- noise and time --------------------------------------------------------------------------

def test_noise_white_and_corner_recovered():
    f = np.logspace(3, 7, 41)
    density = 5e-9 * np.sqrt(1 + 80e3 / f)
    white, corner = mf.fit_noise(f, density)
    assert white == pytest.approx(5e-9, rel=1e-3)
    assert corner == pytest.approx(80e3, rel=1e-3)


def test_noise_with_nonpositive_points_fails():
    f = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError):
        mf.fit_noise(f, np.zeros_like(f))


def test_time_constant_rising_and_falling():
    t = np.linspace(0, 20e-6, 2001)
    for sign in (1, -1):
        y = 1.0 + sign * 0.3 * (1 - np.exp(-(t - 4e-6) / 1.5e-6)) * (t >= 4e-6)
        assert mf.time_constant(t, y, 4e-6) == pytest.approx(1.5e-6, abs=2e-8)


def test_time_constant_of_a_flat_line_fails():
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError, match="does not move"):
        mf.time_constant(t, np.ones_like(t), 4e-6)


# --- control lag -----------------------------------------------------------------------------

LAW = dict(v_bot=0.33, v_top=1.24, v_round=0.008, y_max=0.43, k_num=0.49, k_den=0.30, ln_r0=-0.14)


def test_control_lag_grows_at_the_window_ends():
    p = [-14.0, -0.6, -0.5]
    low, mid, high = mf.control_lag(p, np.array([0.02, 0.5, 0.98]))
    assert low > mid and high > mid
    assert mid == pytest.approx(np.exp(-14.0) * 0.51 ** -0.6 * 0.51 ** -0.5)


def test_control_lag_step_time_of_a_constant_lag():
    # with c1 = c2 = 0 the lag is one time constant, and ln r nearly linear over 50 mV
    times = mf.lag_step_time([np.log(2e-6), 0.0, 0.0], LAW, np.array([0.7, 0.8]), 0.05)
    assert np.allclose(times, 2e-6, rtol=0.03)


def test_control_lag_recovered():
    truth = [-14.2, -0.62, -0.48]
    v = np.arange(0.35, 1.12, 0.05)
    times = mf.lag_step_time(truth, LAW, v, 0.05)
    p, error = mf.fit_control_lag(v, 0.05, times, LAW)
    assert error < 1e-3
    assert p == pytest.approx(truth, abs=0.02)


def test_control_lag_needs_four_steps():
    with pytest.raises(MeasureError, match="need 4"):
        mf.fit_control_lag(np.array([0.5, 0.6]), 0.05, np.array([2e-6, 1.7e-6]), LAW)


# --- canceller -------------------------------------------------------------------------------

def test_sense_recovered():
    truth = (0.67e-6, 0.335e-6, 8.0)
    vd = np.linspace(-0.8, 0.8, 161)
    (g, i_max, n), error = mf.fit_sense(vd, mf.soft_limit(truth, vd) + 2e-11)
    assert g == pytest.approx(0.67e-6, rel=1e-3)
    assert i_max == pytest.approx(0.335e-6, rel=1e-3)
    assert n == pytest.approx(8.0, rel=0.02)
    assert error < 1e-10


def test_sense_without_its_limit_fails():
    vd = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasureError, match="current limit"):
        mf.fit_sense(vd, 0.67e-6 * vd)


def test_integrator_node_recovered():
    f = np.logspace(0, 5, 51)
    z = 1.0 / (1.0 / 124e6 + 2j * np.pi * f * 24e-12)
    c, r = mf.integrator_node(f, z, 1e4)
    assert c == pytest.approx(24e-12, rel=1e-6)
    assert r == pytest.approx(124e6, rel=1e-3)


def test_integrator_node_that_is_not_a_capacitor_fails():
    f = np.logspace(0, 5, 51)
    z = 1.0 / (1.0 / 124e6 + 2j * np.pi * f * 24e-12 / (1 + f / 100.0))
    with pytest.raises(MeasureError, match="not one capacitor"):
        mf.integrator_node(f, z, 1e4)


def test_integrator_leak_is_zero_at_balance_and_rises_at_the_ends():
    p = (0.32, -0.40, 0.035, 0.025)
    assert mf.integrator_leak(p, np.array([0.0]), 1e8)[0] == pytest.approx(0.0, abs=1e-20)
    inside, beyond, below = mf.integrator_leak(p, np.array([0.2, 0.45, -0.5]), 1e8)
    assert inside == pytest.approx(0.2e-8, rel=0.01)
    assert beyond > 3 * 0.45e-8
    assert below < -3 * 0.5e-8


def test_swing_recovered():
    truth = (0.32, -0.40, 0.035, 0.025)
    v = np.linspace(-0.5, 0.42, 200)
    p, error = mf.fit_swing(v, mf.integrator_leak(truth, v, 1.2e8), 1.2e8)
    assert p == pytest.approx(truth, rel=0.01)
    assert error < 1e-4


def test_two_poles_recovered():
    f = np.logspace(0, 8, 81)
    h = -0.35 * mf.pole_response([1e6, 2.8e7], f)
    poles, error = mf.fit_poles(f, h, 2)
    assert poles == pytest.approx([1e6, 2.8e7], rel=0.01)
    assert error < 1e-3


def test_poles_of_a_flat_response_fail():
    f = np.logspace(0, 8, 81)
    with pytest.raises(MeasureError, match="does not fall"):
        mf.fit_poles(f, np.ones_like(f, complex), 1)


def test_driver_recovered():
    # an integrator node of 36 pF and 1.4 Gohm, a driver of -0.07 with a 40 kohm proportional
    # path (a right-half-plane lift) and its pole at 8 MHz
    f = np.logspace(0, 8, 81)
    z = 1.0 / (1.0 / 1.4e9 + 2j * np.pi * f * 36e-12)
    h = (-0.07 + 40e3 / z) * mf.pole_response([8e6], f)
    (gamma, pole), error = mf.fit_driver(f, z, h, -0.07)
    assert (gamma, pole) == pytest.approx((40e3, 8e6), rel=0.01)
    assert error < 1e-3


def test_flat_driver_has_no_path_and_no_pole():
    f = np.logspace(0, 8, 81)
    z = 1.0 / (1.0 / 1.4e9 + 2j * np.pi * f * 36e-12)
    (gamma, pole), error = mf.fit_driver(f, z, -0.07 * np.ones_like(f, complex), -0.07)
    assert abs(gamma) < 1.0
    assert pole > 1e8
    assert error < 1e-3


def test_driver_with_a_broken_sweep_fails():
    f = np.logspace(0, 8, 81)
    z = 1.0 / (1.0 / 1.4e9 + 2j * np.pi * f * 36e-12)
    h = -0.07 * np.ones_like(f, complex)
    h[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        mf.fit_driver(f, z, h, -0.07)

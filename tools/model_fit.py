#!/usr/bin/env python3
"""Model parameter fits"""
import numpy as np

from measure import MeasureError


# --- least squares ---------------------------------------------------------------------

def levenberg_marquardt(function, p0, x, y, iterations=300):
    """Parameters p minimising sum((function(p, x) - y)^2), from the start p0."""
    p = np.array(p0, dtype=float)
    residual = function(p, x) - y
    if not np.all(np.isfinite(residual)):
        raise MeasureError("the start point of a fit gives no finite value")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(x), len(p)))
        for k in range(len(p)):
            dp = np.zeros_like(p)
            dp[k] = 1e-7 * max(1.0, abs(p[k]))
            jacobian[:, k] = (function(p + dp, x) - function(p, x)) / dp[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = function(p + step, x) - y
            if np.all(np.isfinite(trial)) and trial @ trial < residual @ residual:
                p, residual = p + step, trial
                damping *= 0.3
                break
            damping *= 10
            if damping > 1e12:
                return p
        if np.max(np.abs(step) / np.maximum(np.abs(p), 1e-12)) < 1e-10:
            break
    return p


# --- generator ---------------------------------------------------------------------------

GENERATOR = ("v_bot", "v_top", "v_round", "y_max", "k_num", "k_den", "ln_r0")


def soft_clamp(x, width):
    """x held to 0..1 with corners rounded over about `width` (a softplus on each side)."""
    def softplus(z):
        return width * np.logaddexp(0.0, z / width)
    return softplus(x) - softplus(x - 1.0)


def generator_law(p, v):
    """ln r of the pseudo-exponential law against VCTRL at the pin."""
    v_bot, v_top, v_round, y_max, k_num, k_den, ln_r0 = p
    u = soft_clamp((v - v_bot) / (v_top - v_bot), abs(v_round) + 1e-6)
    y = y_max * (2.0 * u - 1.0)
    return ln_r0 + np.log(k_num + (1.0 + y) ** 2) - np.log(k_den + (1.0 - y) ** 2)


def fit_generator(v, ln_r):
    """Generator parameters (dict) from ln r against VCTRL, and the largest error in dB."""
    v, ln_r = np.asarray(v, float), np.asarray(ln_r, float)
    span = ln_r.max() - ln_r.min()
    if len(v) < 20 or span < 1.0:
        raise MeasureError(f"the generator sweep spans {span:.2f} in ln r over {len(v)} points; too little to fit")
    low, high = ln_r.min() + 0.05 * span, ln_r.max() - 0.05 * span
    v_bot = v[np.argmax(ln_r > low)]
    v_top = v[np.argmax(ln_r > high)]
    start = [v_bot, v_top, 0.01, 0.42, 0.5, 0.3, 0.5 * (ln_r.min() + ln_r.max())]
    p = levenberg_marquardt(generator_law, start, v, ln_r)
    p[2] = abs(p[2])
    error_db = 20.0 / np.log(10.0) * np.max(np.abs(generator_law(p, v) - ln_r))
    return dict(zip(GENERATOR, p)), error_db


# --- stages ------------------------------------------------------------------------------

def fit_polynomial(x, y, degree):
    """Coefficients a0, a1, ... of y = a0 + a1 x + ..., and the largest error."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) <= degree + 1:
        raise MeasureError(f"{len(x)} points cannot fit a polynomial of degree {degree} with a check")
    coefficients = np.polyfit(x, y, degree)[::-1]
    error = np.max(np.abs(np.polyval(coefficients[::-1], x) - y))
    return list(coefficients), error


def pole_hz(f, mag_db, f_probe=10e6, f_cap=1e9):
    """Single pole that gives the response's drop from its lowest-frequency gain at f_probe;
    f_cap where the response has not dropped there (a stage whose feedthrough holds its gain
    up at high frequency)."""
    f, mag_db = np.asarray(f, float), np.asarray(mag_db, float)
    if f[0] > f_probe / 100 or f[-1] < f_probe:
        raise MeasureError(f"the response does not span {f_probe / 100:.3g} to {f_probe:.3g} Hz")
    drop_db = mag_db[0] - np.interp(np.log(f_probe), np.log(f), mag_db)
    if drop_db < 0.01:
        return f_cap
    return float(min(f_probe / np.sqrt(10 ** (drop_db / 10) - 1), f_cap))


def stage_transfer(p, drive):
    """Large-signal output of a stage against its linear drive (gain times input).  The pair
    steers a share s of the load current, limited to s_max by its own tanh; each load turns
    its share (1 + s or 1 - s) into a log voltage, floored softly (width w) where it turns
    off: v_exp/(2 q) (ln F(1 + s) - ln F(1 - s)), F(u) = softplus(u/w) / softplus(1/w), with
    q the slope that makes the small-signal gain exactly 1."""
    v_exp, w, s_max = np.abs(p)
    s = s_max * np.tanh(drive / (v_exp * s_max))
    norm = np.logaddexp(0.0, 1.0 / w)
    q = 1.0 / (w * (1.0 + np.exp(-1.0 / w)) * norm)
    return v_exp / (2.0 * q) * (ln_softplus((1.0 + s) / w) - ln_softplus((1.0 - s) / w))


def ln_softplus(z):
    """ln(ln(1 + e^z)), which is z itself far below zero, where ln(1 + e^z) underflows."""
    z = np.asarray(z, float)
    with np.errstate(divide="ignore"):
        return np.where(z < -30.0, z, np.log(np.logaddexp(0.0, np.maximum(z, -30.0))))


def _best_fit(function, starts, x, y):
    best = None
    for start in starts:
        with np.errstate(all="ignore"):
            try:
                p = levenberg_marquardt(function, start, x, y, iterations=150)
            except MeasureError:
                continue
            error = np.max(np.abs(function(p, x) - y))
        if np.isfinite(error) and (best is None or error < best[1]):
            best = (p, float(error))
    if best is None:
        raise MeasureError("no start point gives a finite fit")
    return best


def monotonic_span(vid, vod):
    """Indices of the stretch around vid = 0 over which vod rises steadily with vid (a stage
    that breaks into oscillation deep in clipping leaves this stretch)."""
    vid, vod = np.asarray(vid, float), np.asarray(vod, float)
    order = np.argsort(vid)
    vid, vod = vid[order], vod[order]
    centre = int(np.argmin(np.abs(vid)))
    slack = 0.02 * (vod.max() - vod.min())
    low = centre
    while low > 0 and vod[low - 1] <= vod[low] + slack and vod[low - 1] <= vod[low:centre + 1].min() + slack:
        low -= 1
    high = centre
    while high < len(vod) - 1 and vod[high + 1] >= vod[high] - slack and vod[high + 1] >= vod[centre:high + 1].max() - slack:
        high += 1
    return order[low:high + 1]


def fit_transfer(vid, vod, gain):
    """v_exp, w and s_max of the stage transfer from a sweep of differential input, given the
    small-signal gain (linear), over the stretch where the output rises steadily.  Returns
    the parameters, the largest error in V and the input span fitted."""
    keep = monotonic_span(vid, vod)
    vid, vod = np.asarray(vid, float)[keep], np.asarray(vod, float)[keep]
    drive = gain * vid
    reach = 0.5 * (vod.max() - vod.min())
    if len(vid) < 20 or np.max(np.abs(vod - drive)) < 0.1 * reach:
        raise MeasureError("the large-signal sweep does not reach the clip level")
    # fit in an unbounded space mapped onto the physical ranges
    bounds = np.array([[0.01, 0.5], [1e-3, 0.5], [1.02, 10.0]])

    def physical(q):
        return bounds[:, 0] * (bounds[:, 1] / bounds[:, 0]) ** (0.5 + 0.5 * np.tanh(q))

    def shape(q, x):
        return stage_transfer(physical(q), x)

    starts = [[a, b, c] for a in (-1.0, 0.0, 1.0) for b in (-1.0, 0.0, 1.0) for c in (-1.0, 0.0, 1.0)]
    q, error = _best_fit(shape, starts, drive, vod)
    p = physical(q)
    return tuple(float(v) for v in p), error, (float(vid.min()), float(vid.max()))


def common_mode_rise(p, drive):
    """Rise of the output common mode with the drive: h q / (1 + q), q = (drive / v_h)^m with
    m = 2 + m_extra, so that the rise is smooth through zero drive."""
    h, v_h, m_extra = p
    q = ((drive / v_h) ** 2) ** (1.0 + abs(m_extra) / 2.0)
    return h * q / (1.0 + q)


def fit_common_mode(vid, rise, gain, keep):
    """h, v_h and m of the output common-mode rise against the drive, over the samples
    `keep`; the largest error in V."""
    drive, rise = gain * np.asarray(vid, float)[keep], np.asarray(rise, float)[keep]
    h = max(np.max(rise), 1e-4)
    starts = [[h, np.max(np.abs(drive)) * f, m] for f in (0.05, 0.2, 0.5) for m in (0.5, 2.0)]
    p, error = _best_fit(common_mode_rise, starts, drive, rise)
    return tuple(float(abs(v)) for v in p), error


# --- noise and time ------------------------------------------------------------------------

def fit_noise(f, density):
    """White density (V/rtHz) and flicker corner (Hz) of S(f) = w^2 (1 + f_c / f), fitted on
    the power density from its lowest frequency to 1 MHz."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    keep = f <= 1.0e6 * 1.0001
    if keep.sum() < 5 or np.any(density[keep] <= 0):
        raise MeasureError("the noise spectrum has too few positive points up to 1 MHz")
    basis = np.column_stack([np.ones(keep.sum()), 1.0 / f[keep]])
    (white, flicker), *_ = np.linalg.lstsq(basis, density[keep] ** 2, rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"the noise fit gives a white part {white:.3g} and a flicker part {flicker:.3g}")
    return float(np.sqrt(white)), float(flicker / white)


def time_constant(t, y, t_step):
    """Time from t_step until y has made 63.2 % of its change (first order)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    before = y[t < t_step]
    if len(before) < 2 or t[-1] <= t_step:
        raise MeasureError("the step waveform does not hold both sides of the step")
    start, final = before[-1], y[-1]
    change = final - start
    if abs(change) < 1e-12 * max(1.0, abs(start)):
        raise MeasureError("the waveform does not move after the step")
    after = (t >= t_step) & ((y - start) / change >= 1.0 - np.exp(-1.0))
    if not after.any():
        raise MeasureError("the waveform never makes 63 % of its change")
    return float(t[np.argmax(after)] - t_step)


# --- control lag ---------------------------------------------------------------------------

U_FLOOR = 0.01   # as in model/vga.va: keeps the lag finite where the window clamps u


def control_lag(p, u):
    """Control lag (s) at the window position u: exp(c0) (u + e)^c1 (1 + e - u)^c2."""
    c0, c1, c2 = p
    return np.exp(c0) * (u + U_FLOOR) ** c1 * (1.0 + U_FLOOR - u) ** c2


def lag_step_time(p, law, v_from, dv):
    """63 % time of ln r after a step of VCTRL from v_from by dv through the lag
    dv_lag/dt = (v_from + dv - v_lag) / control_lag(u(v_lag)).  v_lag moves monotonically,
    so the time to reach w is the integral of control_lag / (v_from + dv - v_lag) up to w."""
    v_bot, v_top, v_round = law["v_bot"], law["v_top"], law["v_round"]
    ln_r = [law[k] for k in GENERATOR]
    times = []
    for v0 in np.atleast_1d(v_from):
        path = v0 + dv * (1.0 - np.logspace(0, -6, 4001))
        r = generator_law(ln_r, path)
        change = r[-1] - r[0]
        if abs(change) < 1e-9:
            raise MeasureError(f"ln r does not move for a step from {v0:.3f} V")
        w = path[np.argmax((r - r[0]) / change >= 1.0 - np.exp(-1.0))]
        grid = np.linspace(v0, w, 801)
        u = soft_clamp((grid - v_bot) / (v_top - v_bot), abs(v_round) + 1e-6)
        integrand = control_lag(p, u) / (v0 + dv - grid)
        times.append(float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid))))
    return np.array(times)


def fit_control_lag(v_from, dv, times, law):
    """Coefficients of control_lag that give the measured 63 % times of ln r after steps of
    dv from each v_from, and the largest relative error of the times."""
    v_from, times = np.asarray(v_from, float), np.asarray(times, float)
    if len(v_from) < 4 or np.any(times <= 0):
        raise MeasureError(f"{len(v_from)} control steps with positive times; need 4 to fit the lag")
    u = soft_clamp((v_from + dv / 2 - law["v_bot"]) / (law["v_top"] - law["v_bot"]), abs(law["v_round"]) + 1e-6)
    basis = np.column_stack([np.ones_like(u), np.log(u + U_FLOOR), np.log(1.0 + U_FLOOR - u)])
    start, *_ = np.linalg.lstsq(basis, np.log(times), rcond=None)

    def model(p, v):
        return np.log(lag_step_time(p, law, v, dv))

    p = levenberg_marquardt(model, start, v_from, np.log(times), iterations=60)
    error = float(np.max(np.abs(lag_step_time(p, law, v_from, dv) / times - 1.0)))
    return [float(c) for c in p], error


# --- canceller -----------------------------------------------------------------------------

def soft_limit(p, x):
    """g x, limited softly to +-i_max: g x / (1 + |g x / i_max|^n)^(1/n)."""
    g, i_max, n = p
    z = g * x / abs(i_max)
    return g * x / (1.0 + np.abs(z) ** abs(n)) ** (1.0 / abs(n))


def fit_sense(vd, current):
    """Transconductance g, current limit i_max and sharpness n of soft_limit from a sweep of
    the input with the output held, less its current at zero input; the largest error."""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    current = current - np.interp(0.0, vd, current)
    centre = np.abs(vd) <= 0.1 * np.max(np.abs(vd))
    g = np.polyfit(vd[centre], current[centre], 1)[0]
    i_max = np.max(np.abs(current))
    end_slope = max(abs(np.polyfit(vd[:3], current[:3], 1)[0]), abs(np.polyfit(vd[-3:], current[-3:], 1)[0]))
    if end_slope > 0.2 * abs(g):
        raise MeasureError("the transconductor does not reach its current limit in the sweep")
    starts = [[g, i_max * f, n] for f in (0.95, 1.0, 1.05) for n in (2.0, 4.0, 8.0)]
    scale = i_max

    def shape(p, x):
        return soft_limit(p, x) / scale

    p, error = _best_fit(shape, starts, vd, current / scale)
    return (float(p[0]), float(abs(p[1])), float(abs(p[2]))), error * scale


def integrator_node(f, z, f_max):
    """Capacitance (F) and resistance (ohm) of a node from its impedance z against f:
    the resistance from the lowest frequency, the capacitance the mean of Im(1/z)/omega
    from there up to f_max."""
    f, y = np.asarray(f, float), 1.0 / np.asarray(z, complex)
    band = f <= f_max
    if band.sum() < 3 or y[0].real <= 0:
        raise MeasureError("the node impedance has no resistive part or too few points below f_max")
    c = y[band].imag / (2 * np.pi * f[band])
    if np.any(c <= 0) or np.ptp(c) > 0.05 * np.mean(c):
        raise MeasureError(f"the node is not one capacitor up to {f_max:.3g} Hz ({c.min():.3g} to {c.max():.3g} F)")
    return float(np.mean(c)), float(1.0 / y[0].real)


def integrator_leak(p, v, r):
    """Current that leaves the integrator node at v (against its reference): v / r, plus a
    conductance that rises exponentially beyond v_hi over soft_hi and below v_lo over
    soft_lo (the ends of the swing), nought at v = 0."""
    v_hi, v_lo, soft_hi, soft_lo = p
    soft_hi, soft_lo = abs(soft_hi), abs(soft_lo)
    upper = soft_hi * (np.exp(np.minimum((v - v_hi) / soft_hi, 80.0)) - np.exp(-v_hi / soft_hi))
    lower = soft_lo * (np.exp(np.minimum((v_lo - v) / soft_lo, 80.0)) - np.exp(v_lo / soft_lo))
    return (v + upper - lower) / r


def fit_swing(v, current, r):
    """v_hi, v_lo, soft_hi and soft_lo of integrator_leak from the node voltage against the
    current that holds it there at DC; the largest error relative to the current's range."""
    v, current = np.asarray(v, float), np.asarray(current, float)
    if v.max() <= 0 or v.min() >= 0:
        raise MeasureError("the swing sweep does not cross the balance point")
    scale = np.max(np.abs(current))
    starts = [[v.max() * a, v.min() * a, s_hi, s_lo] for a in (0.8, 1.0)
              for s_hi in (0.02, 0.05, 0.1) for s_lo in (0.02, 0.05, 0.1)]

    def shape(p, x):
        return integrator_leak(p, x, r) / scale

    p, error = _best_fit(shape, starts, v, current / scale)
    return (float(p[0]), float(p[1]), float(abs(p[2])), float(abs(p[3]))), error


def pole_response(poles, f):
    """Product of single real poles (Hz) at the frequencies f."""
    h = np.ones(len(np.atleast_1d(f)), complex)
    for pole in poles:
        h = h / (1.0 + 1j * np.asarray(f) / pole)
    return h


def fit_poles(f, h, count, floor=0.3):
    """count real poles (Hz, ascending) of the response h normalised to its first point,
    fitted to its log magnitude and phase down to the frequency where |h| falls to floor;
    the largest error of the normalised response."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    h = h / h[0]
    band = np.arange(len(f)) <= np.argmax(np.abs(h) < floor)
    if np.abs(h).min() >= floor or band.sum() < 2 * count + 2:
        raise MeasureError(f"the response does not fall to {floor} of its start within the sweep")
    target = np.concatenate([np.log(np.abs(h[band])), np.unwrap(np.angle(h[band]))])
    corner = f[np.argmax(np.abs(h) < np.sqrt(0.5))]

    # log magnitude, then phase, each against the band's frequencies
    def shape(q, x):
        response = pole_response(np.exp(q), x[:len(x) // 2])
        return np.concatenate([np.log(np.abs(response)), np.unwrap(np.angle(response))])

    starts = [np.log(corner * np.array(s)) for s in ([1.0], [0.7, 3.0], [1.0, 3.0, 10.0])[count - 1:count]]
    starts += [start + np.log(factor) for start in starts for factor in (0.5, 2.0)]
    q, _ = _best_fit(shape, starts, np.concatenate([f[band], f[band]]), target)
    poles = sorted(float(p) for p in np.exp(q))
    error = float(np.max(np.abs(pole_response(poles, f[band]) - h[band])))
    return poles, error


def fit_driver(f, z, h, alpha, f_top=3e6):
    """The correction driver from the integrator node's impedance z (against DR) and the
    driver's transfer h = cor / (VI - DR), both with the node driven by a current i:
    cor = (alpha (VI - DR) + gamma i) / (1 + jf/f_pole), over the band up to f_top, where the
    loop still acts.  gamma (ohm) is the proportional path: the current through C_I moves DR,
    and the driver turns that common-mode swing into a difference.  For each pole on a
    logarithmic grid from 100 kHz to 1 GHz gamma is the real least-squares fit, and the pole
    with the smallest largest error is kept (1 GHz: no pole inside the band).  Returns
    (gamma, f_pole) and the largest error relative to |h| over the band."""
    f, z, h = np.asarray(f, float), np.asarray(z, complex), np.asarray(h, complex)
    band = f <= f_top
    if band.sum() < 6:
        raise MeasureError(f"fewer than 6 points of the driver's transfer below {f_top:g} Hz")
    if not (np.all(np.isfinite(z[band])) and np.all(np.isfinite(h[band])) and np.all(np.abs(h[band]) > 0)):
        raise MeasureError("the driver's transfer or the node impedance is not finite, or the transfer is zero")
    fb, zb, hb = f[band], z[band], h[band]
    best = None
    for pole in np.logspace(5, 9, 2001):
        p = pole_response([pole], fb)
        a, b = p / zb, hb - p * alpha
        gamma = float(np.sum((np.conj(a) * b).real) / np.sum(np.abs(a) ** 2))
        error = float(np.max(np.abs(p * (alpha + gamma / zb) / hb - 1.0)))
        if best is None or error < best[2]:
            best = (gamma, float(pole), error)
    return (best[0], best[1]), best[2]

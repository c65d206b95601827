"""Measurement figures of yelder-vga, computed from the data the ngspice benches write.

Benches write their vectors with `wrdata`: whitespace-separated ASCII columns.  For several
real vectors the columns are `x y1 x y2 ...`; a complex vector takes two columns after its
scale, `x re im`; with `set wr_singlescale` the scale is written once.  The caller says how
many columns to expect.  Every function raises `MeasureError` (a ValueError) on missing,
empty, non-finite, non-monotonic or garbled input, and whenever the figure does not exist in
the data; no function returns a silent 0 or NaN in place of a figure.

Frequencies are in Hz, times in s, gains in dB, phases in degrees.
"""
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the requested figure."""


# --- input checks ------------------------------------------------------------------------

def _vectors(*arrays, increasing=True, positive=False, n_min=2):
    """Equal-length finite float vectors; the first one is the scale (x, f or t)."""
    out = []
    for a in arrays:
        try:
            v = np.asarray(a, dtype=float)
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"not a numeric vector: {exc}") from None
        if v.ndim != 1:
            raise MeasureError(f"expected a 1-D vector, got shape {v.shape}")
        if not np.all(np.isfinite(v)):
            raise MeasureError("vector holds NaN or infinite values")
        out.append(v)
    if len({len(v) for v in out}) != 1:
        raise MeasureError(f"vectors differ in length: {[len(v) for v in out]}")
    if len(out[0]) < n_min:
        raise MeasureError(f"need at least {n_min} points, got {len(out[0])}")
    if increasing and np.any(np.diff(out[0]) <= 0):
        raise MeasureError("the scale is not strictly increasing")
    if positive and out[0][0] <= 0:
        raise MeasureError("frequencies must be positive for log-frequency interpolation")
    return out


def _number(value, name):
    """A finite float, or MeasureError naming the argument."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(x):
        raise MeasureError(f"{name} must be finite, got {x}")
    return x


def read_wrdata(path, ncols, header=False):
    """Rows of an ngspice `wrdata` file as an (n, ncols) array.

    header: True if the file was written with `set wr_vecnames` (first line: vector names).
    Blank lines are skipped; any other line must hold exactly ncols finite numbers.
    """
    if not isinstance(ncols, int) or ncols < 1:
        raise MeasureError(f"ncols must be a positive integer, got {ncols!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    start = 1 if header else 0
    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
        try:
            row = [float(s) for s in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return np.array(rows)


# --- gain law ----------------------------------------------------------------------------

def linear_windows(x, g_db, tol_db):
    """All windows (i, j), j - i >= 2, whose own least-squares line g = a + b*x leaves every
    point g[i..j] within +-tol_db.  The line of each window comes from running sums."""
    x, g = _vectors(x, g_db, n_min=3)
    if not tol_db > 0:
        raise MeasureError(f"tol_db must be positive, got {tol_db}")
    x = x - x.mean()  # centring changes no residual and keeps the sums well conditioned
    s = [np.concatenate(([0.0], np.cumsum(v))) for v in (np.ones_like(x), x, g, x * x, x * g)]
    windows = []
    for i in range(len(x) - 2):
        for j in range(i + 2, len(x)):
            m, sx, sg, sxx, sxg = (c[j + 1] - c[i] for c in s)
            b = (m * sxg - sx * sg) / (m * sxx - sx * sx)
            a = (sg - b * sx) / m
            if np.max(np.abs(g[i:j + 1] - (a + b * x[i:j + 1]))) <= tol_db:
                windows.append((i, j))
    return windows


def lin_range_db(x, g_db, tol_db=1.5):
    """dB-linear range of a gain-versus-control curve, and the window (figure, i, j).

    Among all contiguous windows [i, j] (at least 3 points) of the control grid whose own
    least-squares line leaves every point within +-tol_db, take the one that maximises the
    measured gain difference g[j] - g[i]; the figure is that difference in dB.  The measured
    difference is used, not the rise of the fitted line, which overstates the range when a
    window reaches into flat, clamped ends.  Gain is expected to rise with x; a curve that
    falls everywhere gives a negative figure (the smallest fall over three points).
    """
    x, g = _vectors(x, g_db, n_min=3)
    windows = linear_windows(x, g, tol_db)
    if not windows:
        raise MeasureError(f"no window of 3 points is linear within +-{tol_db} dB")
    i, j = max(windows, key=lambda w: g[w[1]] - g[w[0]])  # first of equals
    return float(g[j] - g[i]), i, j


def lin30_ok(x, g_db, span_db=30.0, tol_db=2.0):
    """1 if some window linear within +-tol_db has a measured end-point difference of at
    least span_db (the mismatch pass/fail of one sample), else 0."""
    figure = lin_range_db(x, g_db, tol_db)[0]
    return int(figure >= span_db)


# --- frequency response ------------------------------------------------------------------

def f3db(f, mag_db):
    """-3 dB frequency of a band-pass or low-pass response: the first frequency above the
    passband maximum at which the magnitude is 3 dB below that maximum (log-f
    interpolation).  The sweep's first point may lie on a high-pass slope and does not
    count as the reference."""
    f, m = _vectors(f, mag_db, positive=True)
    peak = int(np.argmax(m))
    target = m[peak] - 3.0
    below = np.nonzero(m[peak:] <= target)[0]
    if below.size == 0:
        raise MeasureError(f"magnitude never falls 3 dB below its maximum {m[peak]:.3f} dB "
                           f"(at {f[peak]:.4g} Hz) up to {f[-1]:.4g} Hz")
    k = peak + below[0]
    return _crossing(f, m, k - 1, k, target)


def _crossing(f, m, i, j, level):
    """Frequency between points i and j at which m passes level (log-f interpolation)."""
    u = (m[i] - level) / (m[i] - m[j])
    return float(np.exp(np.log(f[i]) + u * (np.log(f[j]) - np.log(f[i]))))


def highpass_corner(f, mag_db, f_ref):
    """Corner of a high-pass: the highest frequency below f_ref at which the magnitude is
    3 dB below its value at f_ref, found going down from f_ref (log-f interpolation)."""
    f, m = _vectors(f, mag_db, positive=True)
    reference = value_at(f, m, f_ref)
    target = reference - 3.0

    # points under f_ref, closed by the reference itself
    under = f < f_ref
    fs = np.append(f[under], f_ref)
    ms = np.append(m[under], reference)
    below = np.nonzero(ms[:-1] <= target)[0]
    if below.size == 0:
        raise MeasureError(f"magnitude never falls 3 dB below {reference:.3f} dB (at {f_ref:.4g} Hz) "
                           f"down to {f[0]:.4g} Hz")
    k = below[-1]
    return _crossing(fs, ms, k + 1, k, target)


def peaking_db(f, mag_db, f_lo, f_hi, f_ref):
    """Peaking in dB: the largest magnitude over [f_lo, f_hi], its ends interpolated in
    log f, less the magnitude at f_ref."""
    f, m = _vectors(f, mag_db, positive=True)
    f_lo, f_hi = _number(f_lo, "f_lo"), _number(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise MeasureError(f"the range {f_lo:.4g} to {f_hi:.4g} Hz is empty")
    ends = [value_at(f, m, f_lo), value_at(f, m, f_hi)]
    inside = m[(f >= f_lo) & (f <= f_hi)]
    return float(max(ends + inside.tolist()) - value_at(f, m, f_ref))


def value_at(f, y, f0):
    """y at frequency f0, linear in log(f) (e.g. input-referred noise density at 1 MHz)."""
    f, y = _vectors(f, y, positive=True)
    f0 = _number(f0, "the frequency")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:.4g} Hz is outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    return float(np.interp(np.log(f0), np.log(f), y))


# --- loop stability ----------------------------------------------------------------------

def tian_return_ratio(vx_v, ix_v, vx_i, ix_i):
    """Return ratio T of a loop from the two runs of a Tian probe (complex arrays per frequency).

    The probe breaks the loop at node x on the driving side:
        Vprobe x y  AC {vinj}      (y is the loaded side, the rest of the loop)
        Iprobe 0 x  AC {iinj}      (pushes current into x)
    Run 1 is the voltage injection (vinj = 1, iinj = 0) and gives vx_v = v(x), ix_v = i(Vprobe);
    run 2 is the current injection (vinj = 0, iinj = 1) and gives vx_i = v(x), ix_i = i(Vprobe);
    i(Vprobe) is ngspice's branch current, from x through the source to y.  Then
        T = -1 / (1 - 1 / (2 (ix_v vx_i - vx_v ix_i) + vx_v + ix_i))
    which is Tian's double-injection result in the form given by F. Wiedmann, "Loop Gain
    Simulation" (after M. Tian et al., "Striving for Small-Signal Stability", IEEE Circuits
    and Devices Magazine, 2001).  T is the return ratio: positive real at low frequency for
    negative feedback, unstable at T = -1.  Reversing either source reverses the meaning.
    """
    arrays = []
    for a in (vx_v, ix_v, vx_i, ix_i):
        try:
            v = np.asarray(a, dtype=complex)
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"not a complex vector: {exc}") from None
        if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
            raise MeasureError("probe data must be non-empty finite 1-D complex vectors")
        arrays.append(v)
    if len({v.size for v in arrays}) != 1:
        raise MeasureError("probe vectors differ in length")
    vx_v, ix_v, vx_i, ix_i = arrays
    d = 2 * (ix_v * vx_i - vx_v * ix_i) + vx_v + ix_i
    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1.0 / (1.0 - 1.0 / d)
    if not np.all(np.isfinite(t)):
        raise MeasureError("probe data give no finite return ratio (check the two runs)")
    return t


def phase_margin(f, t_re, t_im):
    """Phase margin in degrees of a loop given as its return ratio T = t_re + j t_im.

    T is the return ratio a Tian probe measures (see tian_return_ratio): for negative
    feedback it is near positive real at the lowest frequency (phase near 0 deg).  The phase
    is unwrapped from the lowest frequency; at the first frequency where |T| falls through 1
    (log-f interpolation of |T| in dB and of the phase), PM = 180 + phase(T).
    """
    f, re, im = _vectors(f, t_re, t_im, positive=True)
    t = re + 1j * im
    mag_db = 20 * np.log10(np.maximum(np.abs(t), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag_db[0] <= 0:
        raise MeasureError(f"|T| = {mag_db[0]:.2f} dB at the lowest frequency: no loop gain to cross 1")
    if abs(phase[0]) > 120:
        raise MeasureError(f"phase(T) is {phase[0]:.1f} deg at the lowest frequency: not the return "
                           "ratio of a negative-feedback loop (check the probe orientation)")
    below = np.nonzero(mag_db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {f[-1]:.4g} Hz: the sweep misses the crossing")
    k = below[0]
    u = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
    return float(180.0 + phase[k - 1] + u * (phase[k] - phase[k - 1]))


def loop_margin(f, t_re, t_im):
    """Least phase margin of a loop over every frequency where |T| crosses 1, for loops of
    either feedback sign: returns (margin in degrees, its frequency in Hz, the number of
    crossings).

    T is the return ratio of tian_return_ratio.  The phase is unwrapped from the lowest
    frequency, where it is taken between -270 and +90 deg, so a positive-feedback loop (T
    negative real, as in a self-biased reference) starts at -180 deg: a margin of 0 where
    its |T| reaches 1.  At each crossing (log-f interpolation of |T| in dB and of the phase)
    the margin is 180 + phase(T).  A loop whose |T| stays below 1 at every frequency cannot
    reach -1 with any added phase, and is given 180 deg, the most that a crossing can have;
    its frequency is then None.
    """
    f, re, im = _vectors(f, t_re, t_im, positive=True)
    t = re + 1j * im
    mag_db = 20 * np.log10(np.maximum(np.abs(t), 1e-300))
    if mag_db[-1] >= 0:
        raise MeasureError(f"|T| = {mag_db[-1]:.2f} dB at {f[-1]:.4g} Hz: the sweep misses a crossing")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if phase[0] > 90:
        phase -= 360.0
    cross = np.nonzero(np.sign(mag_db[:-1]) != np.sign(mag_db[1:]))[0]
    if cross.size == 0:
        return 180.0, None, 0
    margins = []
    for k in cross:
        u = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        fc = float(np.exp(np.log(f[k]) + u * (np.log(f[k + 1]) - np.log(f[k]))))
        margins.append((float(180.0 + phase[k] + u * (phase[k + 1] - phase[k])), fc))
    pm, fc = min(margins)
    return pm, fc, int(cross.size)


# --- time domain -------------------------------------------------------------------------

def settle_time(t, v, tol, *, target=0.0):
    """Settling instant: the time after which |v - target| stays within tol to the end of
    the record, with the exit from the band interpolated linearly (same time axis as t).
    The first sample's time if v never leaves the band.

    target is keyword-only, so that a call written as (t, y, final, tol) fails instead of
    swapping the band and the target.
    """
    t, v = _vectors(t, v)
    tol, target = _number(tol, "tol"), _number(target, "target")
    if not tol > 0:
        raise MeasureError(f"tol must be positive, got {tol}")
    err = np.abs(v - target)
    if err[-1] > tol:
        raise MeasureError(f"not settled: |v - target| = {err[-1]:.4g} > {tol:.4g} at the end of the record")
    outside = np.nonzero(err > tol)[0]
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    u = (err[k] - tol) / (err[k] - err[k + 1])
    return float(t[k] + u * (t[k + 1] - t[k]))


def period_mean(t, v, period):
    """Mean of v over the one period that ends at each sample, from the first sample one
    period into the record on: returns (times, means).

    v is taken as linear between samples and integrated exactly, so an uneven ngspice time
    axis needs no resampling and a tone of that period averages out to its offset.
    """
    t, v = _vectors(t, v)
    period = _number(period, "period")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    if t[-1] - t[0] < period:
        raise MeasureError(f"the record spans {t[-1] - t[0]:.4g} s, less than one period of {period:.4g} s")

    # integral of v from t[0] to every sample, and to every window's start
    step = np.diff(t)
    total = np.concatenate(([0.0], np.cumsum(step * (v[:-1] + v[1:]) / 2)))
    ends = np.nonzero(t >= t[0] + period * (1 - 1e-9))[0]
    starts = np.maximum(t[ends] - period, t[0])
    k = np.clip(np.searchsorted(t, starts, side="right") - 1, 0, t.size - 2)
    s = starts - t[k]
    slope = (v[k + 1] - v[k]) / step[k]
    head = total[k] + v[k] * s + slope * s * s / 2
    return t[ends], (total[ends] - head) / period


def amplitude(t, y, f0, t_from, t_to):
    """Amplitude of the f0 component of y between t_from and t_to.

    y is fitted with a sin(2 pi f0 t) + b cos(2 pi f0 t) + c by least squares, each sample
    weighted by the time it stands for, so uneven time steps approximate the integral over
    the interval; the amplitude is sqrt(a^2 + b^2).  The interval must hold 2 whole periods.
    """
    t, y = _vectors(t, y)
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    sel = (t >= t_from) & (t <= t_to)
    ts, ys = t[sel], y[sel]
    if ts.size < 8 or (ts[-1] - ts[0]) * f0 < 2.0:
        span = (ts[-1] - ts[0]) * f0 if ts.size else 0.0
        raise MeasureError(f"{span:.3g} periods of {f0:.4g} Hz in the data between {t_from:.4g} "
                           f"and {t_to:.4g} s; need at least 2")
    d = np.diff(ts)
    w = np.sqrt(np.concatenate(([d[0]], d[:-1] + d[1:], [d[-1]])) / 2)  # sqrt of each sample's time
    phase = 2 * np.pi * f0 * ts
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(ts)])
    (a, b, _), *_ = np.linalg.lstsq(basis * w[:, None], ys * w, rcond=None)
    return float(np.hypot(a, b))


def harmonics(t, y, f0, t_from, t_to, count=7):
    """Amplitudes of the first `count` harmonics of f0 in y between t_from and t_to.

    y is fitted with a constant plus sin and cos at k f0, k = 1..count, by least squares,
    each sample weighted by the time it stands for (as in amplitude).  The interval must
    hold whole periods (within 1 % of one), at least 2, so that every harmonic and the DC
    term are orthogonal over it.  Returns the array of amplitudes, fundamental first.
    """
    t, y = _vectors(t, y)
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    if not isinstance(count, int) or count < 2:
        raise MeasureError(f"count must be an integer of at least 2, got {count!r}")
    sel = (t >= t_from) & (t <= t_to)
    ts, ys = t[sel], y[sel]
    periods = (ts[-1] - ts[0]) * f0 if ts.size else 0.0
    if ts.size < 8 * count or periods < 2.0 - 1e-9:
        raise MeasureError(f"{periods:.3g} periods in {ts.size} samples between {t_from:.4g} and "
                           f"{t_to:.4g} s; need at least 2 periods and {8 * count} samples")
    if abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"{periods:.4f} periods of {f0:.4g} Hz: the interval must hold whole periods")
    d = np.diff(ts)
    w = np.sqrt(np.concatenate(([d[0]], d[:-1] + d[1:], [d[-1]])) / 2)
    phase = 2 * np.pi * f0 * ts
    columns = [np.ones_like(ts)]
    for k in range(1, count + 1):
        columns += [np.sin(k * phase), np.cos(k * phase)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns) * w[:, None], ys * w, rcond=None)
    return np.hypot(coef[1::2], coef[2::2])


def thd(t, y, f0, t_from, t_to, count=7):
    """Total harmonic distortion of y as a ratio: the root sum of squares of harmonics 2 to
    `count` over the fundamental (harmonics)."""
    a = harmonics(t, y, f0, t_from, t_to, count)
    if not a[0] > max(1e-12, 1e-3 * a[1:].max()):
        raise MeasureError(f"no {f0:.4g} Hz component in the data (fundamental {a[0]:.3g})")
    return float(np.sqrt(np.sum(a[1:] ** 2)) / a[0])


def level_at(levels, values, target):
    """The level at which a rising figure first reaches target (THD against output level).

    levels must rise; values is interpolated linearly in log(value) against log(level),
    the law of a harmonic ratio against amplitude.  Raises when the first value is already
    at or over target or when no value reaches it.  Returns (level, index) where index is
    the upper point of the interpolated interval.
    """
    levels, values = _vectors(levels, values)
    if np.any(levels <= 0) or np.any(values <= 0):
        raise MeasureError("levels and values must be positive for log interpolation")
    if not target > 0:
        raise MeasureError(f"target must be positive, got {target}")
    if values[0] >= target:
        raise MeasureError(f"{values[0]:.4g} at the lowest level {levels[0]:.4g} already reaches {target:.4g}")
    over = np.nonzero(values >= target)[0]
    if over.size == 0:
        raise MeasureError(f"the figure stays under {target:.4g} up to the level {levels[-1]:.4g} "
                           f"(largest {values.max():.4g})")
    k = over[0]
    lx, ly = np.log(levels[k - 1:k + 1]), np.log(values[k - 1:k + 1])
    u = (np.log(target) - ly[0]) / (ly[1] - ly[0])
    return float(np.exp(lx[0] + u * (lx[1] - lx[0]))), int(k)


# --- input admittance --------------------------------------------------------------------

def input_capacitance(f, v, i):
    """Capacitance of an input from its voltage v and the current i flowing into it (complex
    phasors from an .ac run at frequency f, in Hz, V and A): Im(i/v) / (2 pi f), in F.

    Raises when the admittance is not capacitive (Im(i/v) <= 0), which is also what a
    current read in the wrong direction gives.
    """
    try:
        f, v, i = float(f), complex(v), complex(i)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"not a frequency and two phasors: {exc}") from None
    if not (np.isfinite(f) and f > 0):
        raise MeasureError(f"frequency must be positive and finite, got {f}")
    if not (np.isfinite(v) and np.isfinite(i)) or v == 0:
        raise MeasureError(f"voltage {v} and current {i} give no admittance")
    y = i / v
    if not y.imag > 0:
        raise MeasureError(f"admittance {y:.4g} S is not capacitive (check the current's direction)")
    return float(y.imag / (2 * np.pi * f))


# --- corners -----------------------------------------------------------------------------

def worst(values, kind):
    """Worst of several figures: kind 'min' gives the smallest (a figure with a minimum
    limit), 'max' the largest (a figure with a maximum limit)."""
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', got {kind!r}")
    try:
        v = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"not numeric figures: {exc}") from None
    if v.ndim != 1 or v.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"NaN or infinite value among {v.tolist()}")
    return float(v.min() if kind == "min" else v.max())


# --- AGC step ----------------------------------------------------------------------------

def period_peaks(t, y, f0, t_from, t_to):
    """Peak amplitude of a tone y in each whole period of f0 from t_from on, up to t_to.

    The level of a period is half the difference between its largest and smallest sample,
    so an offset of y does not count, and it is timed at the period's middle.  The data
    must cover every period with steps of at most 1/40 period, so that a sampled peak reads
    low by less than 0.3 %.  Returns (times, amplitudes).
    """
    t, y = _vectors(t, y)
    if not f0 > 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    period = 1.0 / f0
    count = int(np.floor((t_to - t_from) * f0 + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole period of {f0:.4g} Hz between {t_from:.4g} and {t_to:.4g} s")
    edges = t_from + period * np.arange(count + 1)
    slack = 1e-6 * period
    if t[0] > edges[0] + slack or t[-1] < edges[-1] - slack:
        raise MeasureError(f"the data span {t[0]:.4g} to {t[-1]:.4g} s, not {edges[0]:.4g} to {edges[-1]:.4g} s")
    lo, hi = np.searchsorted(t, edges[0] - slack), np.searchsorted(t, edges[-1] + slack, side="right")
    steps = np.diff(t[max(lo - 1, 0):min(hi + 1, t.size)])
    if steps.max() > period / 40 * (1 + 1e-6):
        raise MeasureError(f"a step of {steps.max():.4g} s is longer than 1/40 of the period {period:.4g} s")
    amplitudes = np.empty(count)
    for k in range(count):
        sel = (t >= edges[k] - slack) & (t <= edges[k + 1] + slack)
        amplitudes[k] = (y[sel].max() - y[sel].min()) / 2
    return edges[:-1] + period / 2, amplitudes


def level_db(amplitudes, target):
    """Levels in dB against target (both peak amplitudes, in V)."""
    try:
        a = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"not numeric amplitudes: {exc}") from None
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"target must be positive, got {target}")
    if a.size == 0 or not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise MeasureError("amplitudes must be positive and finite (no tone in the data?)")
    return 20 * np.log10(a / target)


def step_settle_time(t, y, f0, t_step, t_end, target, tol_db=1.0, hold=5):
    """Settling time of a tone's level after an amplitude step at t_step, in s after t_step.

    The level is the peak amplitude of each whole period from t_step to t_end
    (period_peaks), in dB against target.  The figure is the last time at which the level
    is outside +-tol_db of the target, interpolated in dB between the middles of the last
    period outside and the next one.  The last `hold` periods must be inside, or the tone
    has not settled; 0 if no period leaves the band.
    """
    if not tol_db > 0:
        raise MeasureError(f"tol_db must be positive, got {tol_db}")
    times, amplitudes = period_peaks(t, y, f0, t_step, t_end)
    if times.size <= hold:
        raise MeasureError(f"{times.size} periods after the step; need more than {hold}")
    level = level_db(amplitudes, target)
    if np.any(np.abs(level[-hold:]) > tol_db):
        raise MeasureError(f"not settled: the last {hold} periods read {level[-hold:].min():+.3f} to "
                           f"{level[-hold:].max():+.3f} dB against {target:.4g}")
    if np.all(np.abs(level) <= tol_db):
        return 0.0
    return settle_time(times, level, tol_db) - t_step


def settled_level(t, y, f0, t_from, t_to):
    """Mean peak amplitude per period (period_peaks) of y over the whole periods from t_from
    to t_to."""
    return float(period_peaks(t, y, f0, t_from, t_to)[1].mean())

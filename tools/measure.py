"""Waveform measurements of the tune bench: lock, ring-down, spectrum and power."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _window(t, y, start, stop):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise MeasureError("time and value must be equal 1-D arrays of four or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("samples must be finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    keep = (t >= start) & (t <= stop)
    return t[keep], y[keep]


def resample(t, y, start, stop, count):
    """y on count equal steps from start, last point before stop."""
    t, y = _window(t, y, start, stop)
    grid = start + (stop - start) * np.arange(count) / count
    unique = np.concatenate(([True], np.diff(t) > 0))
    return grid, np.interp(grid, t[unique], y[unique])


def settling(t, y, start, stop, final_span, tolerance=0.01):
    """First time after start from which y stays within tolerance of its final value up to stop.

    The final value is the mean of y over the last final_span before stop. Returns (time, final),
    time None when y is outside the band at stop.
    """
    grid, tail = resample(t, y, stop - final_span, stop, 400)
    final = float(np.mean(tail))
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    tw, yw = _window(t, y, start, stop)
    outside = np.abs(yw - final) > tolerance * abs(final)
    if outside[-1]:
        return None, final
    if not outside.any():
        return float(tw[0]), final
    last = int(np.flatnonzero(outside)[-1])
    return float(tw[last + 1]), final


def overshoot(t, y, start, stop, final):
    """Largest excursion past final, after y first reaches it, as a share of final."""
    tw, yw = _window(t, y, start, stop)
    direction = math.copysign(1.0, final - yw[0])
    reached = np.flatnonzero(direction * (yw - final) >= 0)
    if reached.size == 0:
        return 0.0
    return max(0.0, float(np.max(direction * (yw[reached[0]:] - final)))) / abs(final)


def ripple(t, y, start, stop, final):
    """Half the peak-to-peak of y in the window, as a share of final."""
    _, yw = _window(t, y, start, stop)
    return float(np.max(yw) - np.min(yw)) / 2 / abs(final)


def ringdown(t, y, start, stop, frequency, points=64, lag=8):
    """Natural frequency (Hz) and Q of a damped sine plus offset, by linear prediction.

    y is taken at points per period of the expected frequency; x[n] = a1 x[n-L] + a2 x[n-2L] + c
    holds exactly for A exp(-s t) sin(wd t + p) + offset, and its poles give s and wd, so
    w0 = sqrt(wd^2 + s^2) and Q = w0 / (2 s). A lag of an eighth of a period keeps the fit well
    conditioned where neighbouring samples would be nearly equal.
    """
    rate = points * frequency
    count = int(math.floor((stop - start) * rate * (1 + 1e-12)))
    if count < 4 * lag + 10:
        raise MeasureError("ring-down window is too short")
    _, x = resample(t, y, start, start + count / rate, count)
    if np.ptp(x) <= 0:
        raise MeasureError("ring-down window is flat")
    rows = np.column_stack((x[lag:-lag], x[:-2 * lag], np.ones(count - 2 * lag)))
    (a1, a2, _), *_ = np.linalg.lstsq(rows, x[2 * lag:], rcond=None)
    if a2 >= 0 or a1 * a1 + 4 * a2 >= 0:
        raise MeasureError("ring-down has no damped oscillation")
    radius = math.sqrt(-a2)
    if radius >= 1:
        raise MeasureError("ring-down grows instead of decaying")
    step = lag / rate
    sigma = -math.log(radius) / step
    omega_d = math.acos(a1 / (2 * radius)) / step
    omega_0 = math.hypot(omega_d, sigma)
    return omega_0 / (2 * math.pi), omega_0 / (2 * sigma)


def harmonics(t, y, start, periods, frequency, count=9, points=64):
    """Peak amplitudes of harmonics 1..count over a whole number of periods ending at start + periods/frequency."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the spectrum needs a whole number of periods")
    stop = start + periods / frequency
    _, x = resample(t, y, start, stop, int(periods * points))
    spectrum = np.fft.rfft(x - np.mean(x)) * 2 / x.size
    bins = [int(periods * k) for k in range(1, count + 1)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("too few points a period for the harmonics asked")
    return np.abs(spectrum[bins])


def thd_dbc(amplitudes):
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.size < 2 or amplitudes[0] <= 0:
        raise MeasureError("THD needs a fundamental and at least one harmonic")
    return 10 * math.log10(max(float(np.sum(amplitudes[1:] ** 2)), 1e-30) / amplitudes[0] ** 2)


def average(t, y, start, stop):
    tw, yw = _window(t, y, start, stop)
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))

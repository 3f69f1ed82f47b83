"""Figures of the filter: f0 and Q fit, tone amplitudes, THD, integrated noise and picks."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class MeasureError(Exception):
    """A response or waveform that the measurement cannot use."""


@dataclass(frozen=True)
class Bandpass:
    f0: float
    q: float
    gain: float  # signed passband gain at f0

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        w0 = 2 * np.pi * self.f0
        return self.gain * (s * w0 / self.q) / (s * s + s * w0 / self.q + w0 * w0)


def _check_axis(x, name):
    x = np.asarray(x, dtype=float).real
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must be finite and strictly increasing")
    return x


def fit_bandpass(frequency, response, level=0.3):
    """Fit H(s) = K (s w0/Q) / (s^2 + s w0/Q + w0^2) to a complex AC response.

    The phase only gives the start and the sign of K; the fit itself is on magnitude. Only the points whose magnitude is at least `level` times the peak are fitted, so that
    poles far from the passband do not pull the fit.
    """
    frequency = _check_axis(frequency, "frequency")
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise MeasureError("response must be finite and match the frequency axis")
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise MeasureError("the response peaks at an end of the sweep, so no bandpass is seen")
    used = magnitude >= level * magnitude[peak]
    low = peak
    while low > 0 and used[low - 1]:
        low -= 1
    high = peak
    while high < len(frequency) - 1 and used[high + 1]:
        high += 1
    if low == 0 or high == len(frequency) - 1:
        raise MeasureError("the passband is not inside the sweep")
    f = frequency[low:high + 1]
    h = response[low:high + 1]
    if len(f) < 5:
        raise MeasureError("too few points in the passband to fit")

    # Linear start (Levy): h s^2 + a1 s h + a0 h - b1 s = 0, weighted by 1/|s^2|
    s = 2j * np.pi * f
    matrix = np.column_stack([s * h, h, -s]) / (s * s)[:, None]
    target = -h
    stacked = np.vstack([matrix.real, matrix.imag])
    a1, a0, b1 = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
    if a0 <= 0 or a1 <= 0:
        raise MeasureError("the response is not that of a second-order bandpass")
    w0 = np.sqrt(a0)
    start = np.array([np.log(w0 / (2 * np.pi)), np.log(w0 / a1), b1 / a1])

    # Magnitude refinement, so that a small excess phase (delay) does not move f0 or Q
    def residual(x):
        model = Bandpass(np.exp(x[0]), np.exp(x[1]), x[2]).response(f)
        return np.log(np.abs(model) / np.abs(h))

    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"bandpass fit did not converge: {result.message}")
    return Bandpass(float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2]))


def _uniform_window(time, signal, start, stop, points):
    time = _check_axis(time, "time")
    signal = np.asarray(signal, dtype=float).real
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("signal must be finite and match the time axis")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def tone_amplitude(time, signal, frequency, start, stop, points=8192):
    """Peak amplitude of one tone over a window that holds a whole number of its periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")
    grid, values = _uniform_window(time, signal, start, stop, points)
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * frequency * grid))))


def thd_dbc(time, signal, fundamental, periods, harmonics=5, points=8192):
    """THD in dBc over the last `periods` periods of the fundamental, harmonics 2 to `harmonics`."""
    time = _check_axis(time, "time")
    stop = time[-1]
    start = stop - periods / fundamental
    first = tone_amplitude(time, signal, fundamental, start, stop, points)
    if first <= 0:
        raise MeasureError("no fundamental in the waveform")
    rest = [tone_amplitude(time, signal, k * fundamental, start, stop, points)
            for k in range(2, harmonics + 1)]
    if k_nyquist := [k for k in range(2, harmonics + 1) if k * fundamental >= points / (2 * (stop - start))]:
        raise MeasureError(f"harmonics {k_nyquist} lie above the window's Nyquist frequency")
    return float(20 * np.log10(np.sqrt(np.sum(np.square(rest))) / first))


def integrate_noise(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) from `low` to `high` Hz.

    The power density is taken as a power law between points, which is exact for white and 1/f
    noise and for log-spaced .noise sweeps.
    """
    frequency = _check_axis(frequency, "frequency")
    power = np.square(np.abs(np.asarray(density, dtype=float)))
    if power.shape != frequency.shape or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise MeasureError("noise density must be finite, positive and match the frequency axis")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the sweep")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    logp = np.interp(np.log(f), np.log(frequency), np.log(power))
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], logp[:-1], logp[1:]):
        slope = (p2 - p1) / np.log(f2 / f1)
        c = np.exp(p1) / f1 ** slope
        if abs(slope + 1) < 1e-9:
            total += c * np.log(f2 / f1)
        else:
            total += c / (slope + 1) * (f2 ** (slope + 1) - f1 ** (slope + 1))
    return float(np.sqrt(total))


def worst_case(values, sense):
    """The (key, value) pair that is worst: the largest for sense 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise ValueError("sense must be 'max' or 'min'")
    if not values:
        raise MeasureError("no values to pick from")
    pick = max if sense == "max" else min
    return pick(values.items(), key=lambda item: item[1])


def best_code(f0_by_code, target):
    """The code whose f0 lies nearest the target, with that f0; a tie goes to the lower code."""
    if not f0_by_code:
        raise MeasureError("no codes to pick from")
    code = min(f0_by_code, key=lambda c: (abs(f0_by_code[c] - target), c))
    return code, f0_by_code[code]

"""Harmonics, power and settling of periodic transients"""

import numpy as np

from .table import MeasureError

SAMPLES_PER_PERIOD = 64


def window(time, values, frequency, periods, end=None):
    """The last whole periods before end, resampled on a uniform grid of exact periods."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # Keep the later of two samples at one time, as ngspice writes at some breakpoints
    if time.size > 1:
        later = np.concatenate([np.diff(time) != 0, [True]])
        time, values = time[later], values[later]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasureError(f"the window of {periods} periods before {end:.4g} s lies outside the record")
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (frequency * SAMPLES_PER_PERIOD)
    return grid, np.interp(grid, time, values)


def harmonics(time, values, frequency, periods, count=5, end=None):
    """Complex peak amplitudes of harmonics 0 to count (index 0 is the mean) over the window."""
    _, sampled = window(time, values, frequency, periods, end)
    spectrum = np.fft.rfft(sampled) / sampled.size
    picked = spectrum[np.arange(count + 1) * periods]
    picked[1:] *= 2
    return picked


def mean(time, values, frequency, periods, end=None):
    return float(np.real(harmonics(time, values, frequency, periods, 0, end)[0]))


def dbm(peak_volts, ohms):
    """Power of a sinusoid of this peak amplitude into a resistor, in dBm."""
    power = abs(peak_volts) ** 2 / (2 * ohms)
    if power <= 0:
        raise MeasureError("no power at the fundamental")
    return 10 * np.log10(power / 1e-3)


def settled(time, current, frequency, periods=5, tolerance=0.01, what="supply current"):
    """Relative change of the mean over the last two windows of periods; raises past the tolerance."""
    end = np.asarray(time)[-1]
    last = mean(time, current, frequency, periods, end)
    before = mean(time, current, frequency, periods, end - periods / frequency)
    if last == 0:
        raise MeasureError(f"the {what} is zero")
    change = abs(last - before) / abs(last)
    if change > tolerance:
        raise MeasureError(f"unsettled: the mean {what} moved {100 * change:.2f}% between its last two "
                           f"{periods}-period windows (limit {100 * tolerance:.3g}%)")
    return change

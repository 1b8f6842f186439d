# ==============================================================================
# powerpoint.py   Mean of a settled waveform over whole RF periods
# ==============================================================================

import numpy as np

from .waveform import WaveformError, series


def period_mean(time, value, frequency, periods, end=None):
    """Mean of value over exactly `periods` whole periods ending at `end`
    (default: the last time point), by trapezoidal integration with the
    window edges interpolated."""
    time, value = series(time, value)
    if frequency <= 0 or periods < 1:
        raise WaveformError("frequency and period count must be positive")

    stop = time[-1] if end is None else float(end)
    start = stop - periods / frequency
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.interp(window_time, time, value)
    area = np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time))
    return area / (stop - start)


def successive_means(time, value, frequency, periods, end=None):
    """Means over the last `periods` periods up to `end` (default: the last
    time point) and over the `periods` before them: (last, before)."""
    stop = np.asarray(time, dtype=float)[-1] if end is None else float(end)
    last = period_mean(time, value, frequency, periods, stop)
    before = period_mean(time, value, frequency, periods, stop - periods / frequency)
    return last, before


def settled_mean(time, value, frequency, periods, tolerance, end=None):
    """Mean over the last `periods` periods up to `end` (default: the last
    time point), checked against the mean of the `periods` before them.
    Raises when the two windows differ by more than `tolerance` (same unit
    as value).  Returns (mean, change)."""
    last, before = successive_means(time, value, frequency, periods, end)
    change = last - before
    if abs(change) > tolerance:
        raise WaveformError(
            f"not settled: successive windows read {before:.6g} and {last:.6g} "
            f"(change {change:.3g}, tolerance {tolerance:.3g})")
    return last, change


def settling_db(time, value, frequency, periods, end=None):
    """Mean over the last `periods` periods up to `end` and its change from
    the `periods` before them in dB: (mean, |change|), the change infinite
    where the two windows differ in sign."""
    last, before = successive_means(time, value, frequency, periods, end)
    change = abs(10 * np.log10(last / before)) if last * before > 0 else np.inf
    return last, change


def peak_to_peak(time, value, start, end):
    """Largest less smallest value from start to end, with the window's edges
    interpolated; the window must lie inside the record."""
    time, value = series(time, value)
    if not start < end:
        raise WaveformError("the window must end after it starts")
    if start < time[0] or end > time[-1]:
        raise WaveformError(
            f"window {start:.4g} to {end:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    window = np.concatenate((np.interp([start, end], time, value), value[inside]))
    return float(window.max() - window.min())


def whole_periods(seconds, frequency, name):
    """seconds as a count of RF periods; raises unless it is a whole one."""
    periods = seconds * frequency
    if abs(periods - round(periods)) > 0.1:
        raise WaveformError(f"{name} = {seconds:.6g} s is not a whole number of periods")
    return round(periods)

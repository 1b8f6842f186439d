# ==============================================================================
# settling.py   Time constant of a settled step response
# ==============================================================================

import numpy as np

from .waveform import WaveformError, series

SETTLED_SHARE = 0.01                     # last fifth may still move by this share of the step


def time_constant(time, value, step_time):
    """Time from step_time until value has covered 1 - 1/e of its step, the
    step being taken from the value at step_time to the last value.  The
    record must be settled: over its last fifth the value may move by at most
    SETTLED_SHARE of the step."""
    time, value = series(time, value, least=3)
    if not time[0] <= step_time < time[-1]:
        raise WaveformError(f"step at {step_time:.4g} s lies outside the record")

    initial = float(np.interp(step_time, time, value))
    final = float(value[-1])
    step = final - initial
    if step == 0:
        raise WaveformError("no step in the record")

    tail = time >= time[-1] - 0.2 * (time[-1] - step_time)
    if np.ptp(value[tail]) > SETTLED_SHARE * abs(step):
        raise WaveformError("response not settled over the last fifth of the record")

    # share of the step covered, first crossing of 1 - 1/e after the step
    share = (value - initial) / step
    after = time > step_time
    crossing = np.flatnonzero(after & (share >= 1 - np.exp(-1)))
    if crossing.size == 0:
        raise WaveformError("response never reaches 1 - 1/e of its step")
    index = crossing[0]
    before = max(index - 1, int(np.flatnonzero(after)[0]) - 1)
    crossed = np.interp(1 - np.exp(-1), share[before:index + 1], time[before:index + 1])
    return float(crossed - step_time)

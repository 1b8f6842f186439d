# ==============================================================================
# squarelaw.py   One-parameter square-law fit and power-point error
# ==============================================================================

import math

import numpy as np


LOW_POINTS_DBM = (-32.0, -30.0)
MINUS40_MW = 1e-4


class FitError(ValueError):
    pass


def dbm_to_mw(power_dbm):
    return 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0)


def fit_responsivity(power_dbm, output):
    """Responsivity k (output per mW) of output = k * P, fitted by least
    squares in decibels, so that the errors in dB sum to zero."""
    power = dbm_to_mw(power_dbm)
    output = np.asarray(output, dtype=float)
    if power.size == 0 or power.size != output.size:
        raise FitError("power and output lists must be equal and not empty")
    if np.any(output <= 0):
        bad = ", ".join(f"{p:g} dBm" for p, v in zip(power_dbm, output) if v <= 0)
        raise FitError(f"output not positive at {bad}: wrong sign or no response")
    return float(np.exp(np.mean(np.log(output / power))))


def errors_db(power_dbm, output, responsivity):
    """Power-point error of each point in dB: the power that the fit reads
    from the output, less the power applied."""
    output = np.asarray(output, dtype=float)
    if np.any(output <= 0):
        raise FitError("output not positive: wrong sign or no response")
    read_dbm = 10.0 * np.log10(output / responsivity)
    return read_dbm - np.asarray(power_dbm, dtype=float)


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise FitError("no errors to judge")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def equivalent_dbm(output, responsivity, floor_dbm=-120.0):
    """Input power whose fitted output equals |output|; at least floor_dbm."""
    magnitude = abs(float(output))
    if responsivity <= 0 or not math.isfinite(responsivity):
        raise FitError("responsivity must be positive")
    if magnitude == 0:
        return floor_dbm
    return max(floor_dbm, 10.0 * math.log10(magnitude / responsivity))


def minus40_equivalent(power_dbm, output):
    """Output at -40 dBm, V(-40): the one-parameter square-law fit over the
    band's two lowest points (-32 and -30 dBm), read at 1e-4 mW.  Both points
    must be present, once each; other points are ignored."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    output = np.asarray(output, dtype=float)
    if power_dbm.size != output.size:
        raise FitError("power and output lists must be equal")
    chosen = []
    for level in LOW_POINTS_DBM:
        index = np.flatnonzero(np.isclose(power_dbm, level))
        if index.size != 1:
            raise FitError(f"need exactly one point at {level:g} dBm, found {index.size}")
        chosen.append(int(index[0]))
    return fit_responsivity(power_dbm[chosen], output[chosen]) * MINUS40_MW


def expansion_fit(power_dbm, output):
    """Responsivity k and expansion e of output = k P (1 + e P), with P in mW,
    through exactly two points."""
    power = dbm_to_mw(power_dbm)
    output = np.asarray(output, dtype=float)
    if power.size != 2 or output.size != 2:
        raise FitError("the expansion fit takes exactly two points")
    if power[0] == power[1]:
        raise FitError("the two points must be at different powers")
    if np.any(output <= 0):
        raise FitError("output not positive: wrong sign or no response")
    low, high = power
    ratio = (output[1] / high) / (output[0] / low)
    expansion = (ratio - 1) / (high - ratio * low)
    if 1 + expansion * low <= 0 or 1 + expansion * high <= 0:
        raise FitError("the points give no square law with expansion")
    return float(output[0] / (low * (1 + expansion * low))), float(expansion)


def level_error_db(output, reference):
    """Error in dB of input power between two square-law outputs."""
    if output <= 0 or reference <= 0:
        raise FitError("outputs must be positive")
    return 10.0 * math.log10(output / reference)

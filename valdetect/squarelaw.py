# ==============================================================================
# squarelaw.py   One-parameter square-law fit and power-point error
# ==============================================================================

import math

import numpy as np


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

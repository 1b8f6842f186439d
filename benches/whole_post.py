# ==============================================================================
# whole_post.py   Residual, readings and fit of the whole-circuit benches
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import peak_to_peak, period_mean, settling_db
from valdetect.scalars import read_scalars
from valdetect.squarelaw import (MINUS40_MW, equivalent_dbm, errors_db, fit_responsivity,
                                 minus40_equivalent, worst)
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW = 10e-9
ZERO_WINDOW = 100e-9
BURSTS = {-32: "end_32", -30: "end_30", -20: "end_20", -10: "end_10"}
LOW = (-32, -30)
FIT = (-30, -20, -10)


def periods(length):
    return int(round(length * FREQUENCY))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    scalars = read_scalars(folder / "scalars.txt", ["done", "burst_start"])
    zero_start = scalars["burst_start"] - ZERO_WINDOW
    if scalars["done"] > zero_start:
        sys.exit(f"done rose at {1e6 * scalars['done']:.3f} us, after the zero window starts "
                 f"({1e6 * zero_start:.2f} us)")

    table = read_table(folder / "out.txt", ["time", "out", "cm"])
    time, out = table["time"], table["out"]

    zero = period_mean(time, out, FREQUENCY, periods(ZERO_WINDOW), scalars["burst_start"])
    ripple = peak_to_peak(time, out, zero_start, scalars["burst_start"])
    cm_ripple = peak_to_peak(time, table["cm"], zero_start, scalars["burst_start"])

    # bursts that ended within the record; a deck that stops early reads the
    # low ones only
    read = [power for power in sorted(BURSTS) if BURSTS[power] in scalars
            and scalars[BURSTS[power]] <= time[-1] + 1e-12]
    if not set(LOW) <= set(read):
        sys.exit("the record holds no -32 and -30 dBm readings")
    powers = np.array(read)
    readings = []
    settle = []
    for power in powers:
        last, change = settling_db(time, out, FREQUENCY, periods(WINDOW), scalars[BURSTS[power]])
        readings.append(last)
        settle.append(change)
    readings = np.array(readings)

    # the channel is judged as read, and V(-40) on the response above its zero
    m40 = minus40_equivalent(powers, readings - zero)

    for power, reading in zip(powers, readings):
        print(f"out_{-power}_mv = {1000 * reading:.4f}")
    print(f"zero_uv = {1e6 * zero:.2f}")
    if set(FIT) <= set(read):
        fitted = np.isin(powers, FIT)
        responsivity = fit_responsivity(powers[fitted], readings[fitted])
        error, _ = worst(errors_db(powers[fitted], readings[fitted], responsivity))
        print(f"responsivity_v_per_mw = {responsivity:.5g}")
        print(f"ppe_db = {abs(error):.4f}")
        print(f"ppe_signed_db = {error:.4f}")
    print(f"residual_dbm = {equivalent_dbm(zero, m40 / MINUS40_MW):.2f}")
    print(f"residual_ratio = {zero / m40:.4f}")
    print(f"zero_ripple_ratio = {ripple / m40:.4f}")
    print(f"cm_ripple_mv = {1000 * cm_ripple:.4f}")
    print(f"settle_db = {max(settle):.4f}")


if __name__ == "__main__":
    main()

# ==============================================================================
# whole_post.py   Residual, readings and fit of the whole-circuit bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import period_mean, settling_db
from valdetect.scalars import read_scalars
from valdetect.squarelaw import (MINUS40_MW, equivalent_dbm, errors_db, fit_responsivity,
                                 minus40_equivalent, worst)
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW = 10e-9
ZERO_START = 6.80e-6
ZERO_END = 6.90e-6
BURSTS = {-32: 6.94e-6, -30: 6.975e-6, -20: 7.015e-6, -10: 7.055e-6}   # dBm: end of burst
FIT = (-30, -20, -10)


def periods(length):
    return int(round(length * FREQUENCY))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    done = read_scalars(folder / "scalars.txt", ["done"])["done"]
    if done > ZERO_START:
        sys.exit(f"done rose at {1e6 * done:.3f} us, after the zero window starts "
                 f"({1e6 * ZERO_START:.2f} us)")

    table = read_table(folder / "out.txt", ["time", "out"])
    time, out = table["time"], table["out"]

    zero = period_mean(time, out, FREQUENCY, periods(ZERO_END - ZERO_START), ZERO_END)

    powers = np.array(sorted(BURSTS))
    readings = []
    settle = []
    for power in powers:
        end = BURSTS[power]
        last, change = settling_db(time, out, FREQUENCY, periods(WINDOW), end)
        readings.append(last)
        settle.append(change)
    readings = np.array(readings)

    fitted = np.isin(powers, FIT)
    responsivity = fit_responsivity(powers[fitted], readings[fitted])
    error, _ = worst(errors_db(powers[fitted], readings[fitted], responsivity))
    # the channel is judged as read, and V(-40) on the response above its zero
    m40 = minus40_equivalent(powers, readings - zero)

    for power, reading in zip(powers, readings):
        print(f"out_{-power}_mv = {1000 * reading:.4f}")
    print(f"zero_uv = {1e6 * zero:.2f}")
    print(f"responsivity_v_per_mw = {responsivity:.5g}")
    print(f"ppe_db = {abs(error):.4f}")
    print(f"ppe_signed_db = {error:.4f}")
    print(f"residual_dbm = {equivalent_dbm(zero, m40 / MINUS40_MW):.2f}")
    print(f"residual_ratio = {zero / m40:.4f}")
    print(f"settle_db = {max(settle):.4f}")


if __name__ == "__main__":
    main()

# ==============================================================================
# whole_post.py   Residual, readings and fit of the whole-circuit bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import period_mean
from valdetect.squarelaw import equivalent_dbm, errors_db, fit_responsivity, worst
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW = 10e-9
ZERO_END = 6.40e-6
ZERO_LENGTH = 100e-9
BURSTS = {-30: 6.47e-6, -20: 6.54e-6, -10: 6.61e-6}     # dBm: end of burst


def periods(length):
    return int(round(length * FREQUENCY))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "out.txt", ["time", "out"])
    time, out = table["time"], table["out"]

    zero = period_mean(time, out, FREQUENCY, periods(ZERO_LENGTH), ZERO_END)

    powers = np.array(sorted(BURSTS))
    readings = []
    settle = []
    for power in powers:
        end = BURSTS[power]
        last = period_mean(time, out, FREQUENCY, periods(WINDOW), end)
        before = period_mean(time, out, FREQUENCY, periods(WINDOW), end - WINDOW)
        readings.append(last)
        settle.append(abs(10 * np.log10(last / before)) if last * before > 0 else np.inf)
    readings = np.array(readings)

    responsivity = fit_responsivity(powers, readings)
    error, _ = worst(errors_db(powers, readings, responsivity))

    for power, reading in zip(powers, readings):
        print(f"out_{-power}_mv = {1000 * reading:.4f}")
    print(f"zero_uv = {1e6 * zero:.2f}")
    print(f"responsivity_v_per_mw = {responsivity:.5g}")
    print(f"ppe_db = {abs(error):.4f}")
    print(f"ppe_signed_db = {error:.4f}")
    print(f"residual_dbm = {equivalent_dbm(zero, responsivity):.2f}")
    print(f"residual_ratio = {zero / (responsivity * 1e-4):.4f}")
    print(f"settle_db = {max(settle):.4f}")


if __name__ == "__main__":
    main()

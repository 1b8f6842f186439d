# ==============================================================================
# noise_post.py   Output noise as an equivalent input power
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import period_mean, settled_mean, whole_periods
from valdetect.scalars import read_scalars
from valdetect.squarelaw import MINUS40_MW, equivalent_dbm, minus40_equivalent
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    scalars = read_scalars(folder / "scalars.txt", [
        "gain_measure", "gain_calibrate", "noise_measure", "noise_calibrate", "core_zero",
        "start_m32", "start_m30", "stop"])
    ends = [whole_periods(scalars[name], FREQUENCY, name) / FREQUENCY
            for name in ("start_m32", "start_m30", "stop")]
    table = read_table(folder / "staircase.txt", ["time", "core"])
    time, trace = table["time"], table["core"]

    # each power's windows at the end of its own hold
    points = []
    for power, end in zip((-32, -30), ends[1:]):
        scale = abs(period_mean(time, trace, FREQUENCY, WINDOW_PERIODS, end))
        last, _ = settled_mean(time, trace, FREQUENCY, WINDOW_PERIODS,
                               tolerance=0.01 * scale, end=end)
        points.append(last - scalars["core_zero"])
    core_m40 = minus40_equivalent([-32, -30], points)

    zero_last = period_mean(time, trace, FREQUENCY, WINDOW_PERIODS, ends[0])

    output_responsivity = core_m40 * scalars["gain_measure"] / MINUS40_MW
    calibrate_input = scalars["noise_calibrate"] / scalars["gain_calibrate"]

    print(f"noise_uv = {1e6 * scalars['noise_measure']:.2f}")
    print(f"noise_dbm = {equivalent_dbm(scalars['noise_measure'], output_responsivity):.2f}")
    print(f"gain_measure_db = {20 * math.log10(scalars['gain_measure']):.3f}")
    print(f"gain_calibrate_db = {20 * math.log10(scalars['gain_calibrate']):.3f}")
    print(f"calibrate_noise_ratio = {calibrate_input / core_m40:.4f}")
    print(f"zero_ratio = {abs(zero_last - scalars['core_zero']) / core_m40:.4f}")


if __name__ == "__main__":
    main()

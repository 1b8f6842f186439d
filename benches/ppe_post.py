# ==============================================================================
# ppe_post.py   Square-law fit and error figures of the ppe bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import period_mean, settling_db, whole_periods
from valdetect.scalars import read_scalars
from valdetect.squarelaw import errors_db, fit_responsivity, minus40_equivalent, worst
from valdetect.waveform import WaveformError, read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158                     # 2 ns, two windows at the end of each hold
POWERS = np.arange(-32, -7, 2)
BAND = (-30, -10)
CODES = 64
TYPICAL_RESPONSIVITY = 1.643             # V/mW, the datasheet's typical figure (ppe at tt, extracted core)


def hold_ends(scalars):
    """End of the zero-input hold and of each power's hold, in seconds."""
    starts = [whole_periods(scalars[f"start_m{-power}"], FREQUENCY, f"start_m{-power}")
              for power in POWERS]
    ends = starts + [whole_periods(scalars["stop"], FREQUENCY, "stop")]
    if ends[0] < WINDOW_PERIODS:
        raise WaveformError("zero input is held for less than one window")
    if any(later - earlier < 2 * WINDOW_PERIODS for earlier, later in zip(ends, ends[1:])):
        raise WaveformError("a power is held for less than two windows")
    return ends[0] / FREQUENCY, [end / FREQUENCY for end in ends[1:]]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    scalars = read_scalars(folder / "scalars.txt",
                           ["code", "core_step", "out_zero", "core_zero", "supply", "stop"]
                           + [f"start_m{-power}" for power in POWERS])

    transfer = read_table(folder / "transfer.txt", ["vin", "vout", "follower", "follower_n"])
    vin = transfer["vin"]
    if np.any(np.diff(vin) <= 0):
        raise WaveformError("transfer.txt: input not increasing")

    # core output at the end of each hold, and how far it still moved
    staircase = read_table(folder / "staircase.txt", ["time", "core"])
    time, trace = staircase["time"], staircase["core"]
    zero_end, ends = hold_ends(scalars)
    core = []
    settle = []
    for end in ends:
        last, change = settling_db(time, trace, FREQUENCY, WINDOW_PERIODS, end)
        core.append(last)
        settle.append(change)
    core = np.array(core)
    zero_last = period_mean(time, trace, FREQUENCY, WINDOW_PERIODS, zero_end)

    # channel output through the chain's DC transfer
    if core.max() > vin[-1]:
        raise WaveformError("core output beyond the measured DC transfer")
    offset = np.interp(scalars["core_zero"], vin, transfer["vout"])
    gain = (transfer["vout"][1] - transfer["vout"][0]) / (vin[1] - vin[0])
    step = scalars["core_step"] * gain
    output = np.interp(core, vin, transfer["vout"]) - offset + scalars["out_zero"]

    band = (POWERS >= BAND[0]) & (POWERS <= BAND[1])
    responsivity = fit_responsivity(POWERS[band], output[band])
    error, _ = worst(errors_db(POWERS[band], output[band], responsivity))
    responsivity_wide = fit_responsivity(POWERS, output)
    error_wide, _ = worst(errors_db(POWERS, output, responsivity_wide))

    output_m40 = minus40_equivalent(POWERS, output)
    core_m40 = minus40_equivalent(POWERS, core - scalars["core_zero"])

    # transfer and follower headroom at the top point
    top = core[-1]
    large_gain = (np.interp(top, vin, transfer["vout"]) - offset) / (top - scalars["core_zero"])
    followers = np.maximum(np.interp(top, vin, transfer["follower"]),
                           np.interp(top, vin, transfer["follower_n"]))

    print(f"code = {scalars['code']:.0f}")
    print(f"responsivity_v_per_mw = {responsivity:.5g}")
    print(f"m40_uv = {1e6 * output_m40:.3f}")
    print(f"ppe_db = {abs(error):.4f}")
    print(f"ppe_signed_db = {error:.4f}")
    print(f"ppe_wide_db = {abs(error_wide):.4f}")
    print(f"lsb_ratio = {step / output_m40:.4f}")
    print(f"range_ratio = {(CODES - 1) * step / output_m40:.2f}")
    print(f"zero_ratio = {abs(zero_last - scalars['core_zero']) / core_m40:.4f}")
    print(f"settle_db = {max(settle[i] for i in np.flatnonzero(band)):.4f}")
    print(f"residual_ratio = {scalars['out_zero'] / output_m40:.4f}")
    print(f"residual_steps = {scalars['out_zero'] / step:.4f}")
    print(f"responsivity_dev_db = {10 * np.log10(responsivity / TYPICAL_RESPONSIVITY):.3f}")
    print(f"follower_margin_v = {scalars['supply'] - followers:.4f}")
    print(f"transfer_error_db = {20 * np.log10(large_gain / gain):.4f}")

    # each point, for the datasheet plots
    for power, value in zip(POWERS, output):
        print(f"out_m{-power}_mv = {1000 * value:.6g}")
    for power, point_error in zip(POWERS, errors_db(POWERS, output, responsivity)):
        print(f"error_m{-power}_db = {point_error:.4f}")


if __name__ == "__main__":
    main()

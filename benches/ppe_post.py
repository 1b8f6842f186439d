# ==============================================================================
# ppe_post.py   Square-law fit and error figures of the ppe bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from valdetect.powerpoint import period_mean
from valdetect.scalars import read_scalars
from valdetect.squarelaw import errors_db, fit_responsivity, worst
from valdetect.waveform import WaveformError, read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158                     # 2 ns, two windows in the kept 4.1 ns
POWERS = np.arange(-32, -7, 2)
BAND = (-30, -10)
TYPICAL_RESPONSIVITY = 1.81              # V/mW at the output, tt schematic (ppe run)


def window_means(path):
    table = read_table(path, ["time", "core"])
    time, core = table["time"], table["core"]
    stop = time[-1]
    last = period_mean(time, core, FREQUENCY, WINDOW_PERIODS, stop)
    before = period_mean(time, core, FREQUENCY, WINDOW_PERIODS,
                         stop - WINDOW_PERIODS / FREQUENCY)
    return last, before


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    scalars = read_scalars(folder / "scalars.txt", ["code", "core_step", "out_zero", "core_zero"])

    transfer = read_table(folder / "transfer.txt", ["vin", "vout"])
    if np.any(np.diff(transfer["vin"]) <= 0):
        raise WaveformError("transfer.txt: input not increasing")

    # core output of each point, and how far it still moved
    core = []
    settle = []
    for power in POWERS:
        last, before = window_means(folder / f"point_{power}.txt")
        core.append(last)
        settle.append(abs(10 * np.log10(abs(last / before))) if last * before > 0 else np.inf)
    core = np.array(core)
    zero_last, _ = window_means(folder / "point_99.txt")

    # channel output through the chain's DC transfer
    if core.max() > transfer["vin"][-1]:
        raise WaveformError("core output beyond the measured DC transfer")
    offset = np.interp(scalars["core_zero"], transfer["vin"], transfer["vout"])
    gain = (transfer["vout"][1] - transfer["vout"][0]) / (transfer["vin"][1] - transfer["vin"][0])
    step = scalars["core_step"] * gain
    output = np.interp(core, transfer["vin"], transfer["vout"]) - offset + scalars["out_zero"]

    band = (POWERS >= BAND[0]) & (POWERS <= BAND[1])
    responsivity = fit_responsivity(POWERS[band], output[band])
    error, _ = worst(errors_db(POWERS[band], output[band], responsivity))
    responsivity_wide = fit_responsivity(POWERS, output)
    error_wide, _ = worst(errors_db(POWERS, output, responsivity_wide))

    core_responsivity = fit_responsivity(POWERS[band], core[band] - scalars["core_zero"])
    core_m40 = core_responsivity * 1e-4
    output_m40 = responsivity * 1e-4

    print(f"code = {scalars['code']:.0f}")
    print(f"responsivity_v_per_mw = {responsivity:.5g}")
    print(f"ppe_db = {abs(error):.4f}")
    print(f"ppe_signed_db = {error:.4f}")
    print(f"ppe_wide_db = {abs(error_wide):.4f}")
    print(f"lsb_ratio = {step / output_m40:.4f}")
    print(f"zero_ratio = {abs(zero_last - scalars['core_zero']) / core_m40:.4f}")
    print(f"settle_db = {max(settle[i] for i in np.flatnonzero(band)):.4f}")
    print(f"residual_ratio = {scalars['out_zero'] / output_m40:.4f}")
    print(f"residual_steps = {scalars['out_zero'] / step:.4f}")
    print(f"responsivity_dev_db = {10 * np.log10(responsivity / TYPICAL_RESPONSIVITY):.3f}")


if __name__ == "__main__":
    main()

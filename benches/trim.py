# ==============================================================================
# trim.py   Trim search over the 64 codes for one mismatch sample
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck
from valdetect.powerpoint import period_mean, settled_mean
from valdetect.scalars import read_scalars
from valdetect.squarelaw import MINUS40_MW, equivalent_dbm, minus40_equivalent
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158
DRIFT_SAMPLES = 5                       # seeds that also read the -40 C points

BENCH = """
{supply}

{drivers}

* ------------------------------------------------------------------------------
* 100 ohm differential source and channel
* ------------------------------------------------------------------------------

{rf_source}
Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

{trip_comparator}

* Options on a dot line, because reset drops those set in .control
* (failures 2.12); the power points set their own after each reset. The
* kit's default abstol of 1 pA, because with 1e-14 the operating point at
* one code failed in samples 11 and 14 of a CI run, in the trim reference's
* HBT, while 1 pA reads the other codes to the printed 6 digits at
* calibration gain (failures 2.13).
.option reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let half = supply/2

* Vectors made by let live in the plot of the last analysis, so results that
* must outlive the next op or tran are declared here, in the constant plot.
let common = 0
let low = 0
let high = 0
let middle = 0
let count = 0
let trip = 0
let found = 0
let trial = 0
let neighbour = 0
let pretrim = 0
let residual = 0
let core_zero = 0
let gain = 0

* ------------------------------------------------------------------------------
* Output at calibration gain over the 64 codes
* ------------------------------------------------------------------------------

* Every operating point starts afresh (reset, then cal and the code again),
* as in the ppe deck, so that no code's solution depends on the one before.
let out_cal = vector(64)
let code = 0
while code < 64
  reset
  alter vcal dc = $&supply
  let rest = code
  {code_bits}
  op
  let out_cal[code] = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  let code = code + 1
end
echo "code out_cal" > sweep.txt
let row = 0
while row < 64
  let value = out_cal[row]
  echo "$&row $&value" >> sweep.txt
  let row = row + 1
end

{trip_search}

* ------------------------------------------------------------------------------
* Search as the logic makes it, then zero at measurement gain
* ------------------------------------------------------------------------------

let found = 0
let weight = 32
while weight >= 1
  let trial = found + weight
  if out_cal[trial] < trip
    let found = trial
  end
  let weight = weight/2
end

* ------------------------------------------------------------------------------
* Measurement gain at mid-code, the found code and its neighbour
* ------------------------------------------------------------------------------

let neighbour = found + 1
if found = 63
  let neighbour = 62
end
let codes = vector(3)
let codes[0] = 32
let codes[1] = found
let codes[2] = neighbour
let out_measure = vector(3)
let core_measure = vector(3)
let row = 0
while row < 3
  reset
  alter vcal dc = 0
  let rest = codes[row]
  {code_bits}
  op
  let out_measure[row] = v(outp) - v(outn)
  let core_measure[row] = v(xch.rep) - v(xch.det)
  let row = row + 1
end
let pretrim = out_measure[0]
let residual = out_measure[1]
let core_zero = core_measure[1]
let gain = (out_measure[2] - out_measure[1])/(core_measure[2] - core_measure[1])
echo "found $&found" > scalars.txt
echo "trip $&trip" >> scalars.txt
echo "pretrim $&pretrim" >> scalars.txt
echo "residual $&residual" >> scalars.txt
echo "core_zero $&core_zero" >> scalars.txt
echo "gain $&gain" >> scalars.txt

* ------------------------------------------------------------------------------
* Power points at the found code, at 27 C and at -40 C
* ------------------------------------------------------------------------------

* The found code stays set while the temperature moves, as on a chip that
* was calibrated at 27 C. Each temperature gets its own zero and its own
* -32 and -30 dBm points, so the drift is read in that temperature's V(-40).
* Same circuit and settings as the ppe points (trapezoidal integration),
* with 16 steps a period where ppe takes 32: on the extracted core 16 paced
* Gear steps read -30 dBm 1.2 % under a reference of 32 steps and reltol
* 1e-6 (make numerics, failures 2.9), 0.05 dB in the residual's dBm, and the
* seven points of a sample take half the time. With trapezoidal steps in
* place of Gear, samples 1 and 2 read their residuals 0.11 dB lower, so
* V(-40) 2.6 % higher (failures 2.9). The zero-input run for the
* numerical floor is made at 27 C only.
* 125 C is left out: there the operating point of some samples fails while
* ngspice's VBIC self-heating limiter receives NaN, and the failed sample
* lost every figure (failures 2.10); the hot drift is listed in
* signoff/pending.
* The -40 C points run for the first DRIFT_SAMPLES seeds only; the rows of
* this bench read 27 C, and the drift is a reported figure. They took about
* 5 of the 17 minutes of a sample in CI, where the run had to stay within
* its time limit.
* Each temperature starts from a fresh operating point: reset clears the
* last solution and the alterations, so the measurement gain and the found
* code are set again (the mismatch values stay). Started from the -40 C
* solution, the 125 C operating point of some samples failed, and the -40 C
* one came out 15 % apart from a fresh start (failures 2.10).
foreach temperature {temperatures}
  reset
  option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap
  alter vcal dc = 0
  let rest = found
  {code_bits}
  option temp=$temperature
  op
  let out_zero = v(outp) - v(outn)
  let core_offset = v(xch.rep) - v(xch.det)
  echo "out_zero_$temperature $&out_zero" >> scalars.txt
  echo "core_zero_$temperature $&core_offset" >> scalars.txt
  set powers = ( -32 -30 )
  if $temperature = 27
    set powers = ( -32 -30 99 )
  end
  foreach power $powers
    let amplitude = 0
    if $power < 50
      let amplitude = sqrt(200e-3*10^($power/10))
    end
    let negative = -amplitude
    alter @vrfp[sin] = [ 0 $&amplitude 79e9 ]
    alter @vrfn[sin] = [ 0 $&negative 79e9 ]
    tran 0.7911p 10n 5.9n 0.7911p
    let core = v(xch.rep) - v(xch.det)
    wrdata point_{$temperature}_{$power}.txt core
    destroy all
  end
  alter @vrfp[sin] = [ 0 0 79e9 ]
  alter @vrfn[sin] = [ 0 0 79e9 ]
end
quit
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperatures = (27, -40) if int(os.environ["SIGNOFF_SEED"]) <= DRIFT_SAMPLES else (27,)
    listed = " ".join(str(temperature) for temperature in temperatures)
    bench = deck.expand(BENCH.replace("{temperatures}", listed))
    deck.run(folder, "trim", deck.assemble("trim: code search for one mismatch sample",
                                           ["spice/channel.sp", "benches/fixture.sp"], bench))
    report(folder, temperatures)


def report(folder, temperatures):
    scalars = read_scalars(folder / "scalars.txt",
                           ["found", "trip", "pretrim", "residual", "core_zero", "gain"]
                           + [f"{kind}_zero_{t}" for t in temperatures for kind in ("out", "core")])
    sweep = read_table(folder / "sweep.txt", ["code", "out_cal"])["out_cal"]
    if sweep.size != 64:
        sys.exit(f"sweep.txt holds {sweep.size} codes, not 64")

    # V(-40) at the output at each temperature, from its own two points
    m40 = {}
    for temperature in temperatures:
        core_zero = scalars[f"core_zero_{temperature}"]
        points = []
        for power in (-32, -30):
            table = read_table(folder / f"point_{temperature}_{power}.txt", ["time", "core"])
            # 2 % of the response between the last two windows; at 125 C the
            # core still creeps by up to 1.4 % over 2 ns at the end of 10 ns.
            core, _ = settled_mean(table["time"], table["core"], FREQUENCY, WINDOW_PERIODS,
                                   tolerance=0.02 * abs(table["core"][-1] - core_zero))
            points.append(core - core_zero)
        core_m40 = minus40_equivalent([-32, -30], points)
        m40[temperature] = core_m40 * scalars["gain"]
        if temperature == 27:
            zero = read_table(folder / "point_27_99.txt", ["time", "core"])
            zero_last = period_mean(zero["time"], zero["core"], FREQUENCY, WINDOW_PERIODS)
            zero_ratio = abs(zero_last - core_zero) / core_m40

    responsivity = m40[27] / MINUS40_MW
    in_range = sweep[0] < scalars["trip"] < sweep[-1]

    print(f"code = {scalars['found']:.0f}")
    print(f"trip_mv = {1000 * scalars['trip']:.4f}")
    print(f"residual_dbm = {equivalent_dbm(scalars['residual'], responsivity):.2f}")
    print(f"residual_ratio = {scalars['residual'] / m40[27]:.4f}")
    print(f"offset_pretrim_dbm = {equivalent_dbm(scalars['pretrim'], responsivity):.2f}")
    print(f"offset_pretrim_ratio = {scalars['pretrim'] / m40[27]:.3f}")
    print(f"in_range = {int(in_range)}")
    print(f"monotonic = {int(np.all(np.diff(sweep) > 0))}")
    print(f"zero_ratio = {zero_ratio:.4f}")
    if -40 in temperatures:
        drift = scalars["out_zero_-40"]
        print(f"residual_cold_ratio = {drift / m40[-40]:.4f}")
        print(f"residual_cold_dbm = {equivalent_dbm(drift, m40[-40] / MINUS40_MW):.2f}")

if __name__ == "__main__":
    main()

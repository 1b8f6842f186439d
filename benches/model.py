# ==============================================================================
# model.py   Model parameters from block runs, and the -20 dBm check
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck
from valdetect.powerpoint import settled_mean
from valdetect.scalars import read_scalars
from valdetect.settling import time_constant
from valdetect.squarelaw import expansion_fit, level_error_db
from valdetect.waveform import WaveformError, read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158                     # 2 ns
FIT_DBM = (-30, -10)
READ_DBM = -20
SETTLE_CALIBRATE = 50e-9                 # step times in the settling runs
SETTLE_MEASURE = 20e-9
SOURCES = ["rtl/cal_sar.sv", "model/valdetect.sv", "benches/model_run.sv"]

CIRCUIT = """
{supply}

{drivers}

* ------------------------------------------------------------------------------
* 100 ohm differential source
* ------------------------------------------------------------------------------

{rf_source}

* ------------------------------------------------------------------------------
* Channel, as wired in spice/channel.sp
* ------------------------------------------------------------------------------

* Vshift is a wire except in the settling runs, where it steps the
* amplifier's input.
Xbias   ibias ibc iamp itrim vdd 0                                    biasgen
Xcore   rfp rfn det rep trimd trimr ibc vdd 0                         detcore
Xdac    code0 code1 code2 code3 code4 code5 cal trimd trimr itrim
+       vdd 0                                                         trimdac
Vshift  det detamp dc 0 pulse(0 0 1u 1n 1n 10u 20u)
Xamp    rep detamp outp outn cal iamp vdd 0                           bbamp
Xcomp   outp outn strobe comp compb vdd 0                             strongarm

XWdet   det 0                     cparasitic c=10f
XWrep   rep 0                     cparasitic c=30f
XWtrimd trimd 0                   cparasitic c=5f
XWtrimr trimr 0                   cparasitic c=10f
XWibc   ibc 0                     cparasitic c=5f

"""

# Codes 32 and 33 at both gains, which also give the calibration common mode
BLOCKS = CIRCUIT + """* Options as in the trim bench's DC part.
.option reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* Vectors made by let live in the plot of the last analysis, so results that
* must outlive the next op or tran are declared here, in the constant plot.
let common = 0
let core_32 = 0
let core_33 = 0

* ------------------------------------------------------------------------------
* Codes 32 and 33 at calibration and measurement gain
* ------------------------------------------------------------------------------

echo "cal code out core" > blocks.txt
foreach level 1 0
  foreach code 32 33
    reset
    let drive = $level*supply
    alter vcal dc = $&drive
    let rest = $code
    {code_bits}
    op
    let out_now = v(outp) - v(outn)
    let core_now = v(rep) - v(det)
    echo "$level $code $&out_now $&core_now" >> blocks.txt
    if $level = 1
      let common = (v(outp) + v(outn))/2
    else
      let core_$code = core_now
    end
  end
end
let step = core_33 - core_32
echo "cal_common $&common" > scalars.txt
echo "step $&step" >> scalars.txt
quit
.endc
.end

"""

# Search against that trip, settling runs and RF runs
SEARCH = CIRCUIT + """
* DC part and settling runs as in the trim bench; the RF runs set their own
* options after reset, as the ppe points do.
.option reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* Vectors made by let live in the plot of the last analysis, so results that
* must outlive the next op or tran are declared here, in the constant plot.
let trip = {trip}
let step = {step}
let found = 0
let trial = 0
let out_zero = 0
let core_zero = 0

* ------------------------------------------------------------------------------
* Code search as the logic makes it, by operating points
* ------------------------------------------------------------------------------

* Code 32, the first trial, was read in the block run at calibration gain.
let found = 0
if {out_cal_32} < trip
  let found = 32
end
let weight = 16
while weight >= 1
  let trial = found + weight
  reset
  alter vcal dc = $&supply
  let rest = trial
  {code_bits}
  op
  if v(outp) - v(outn) < trip
    let found = trial
  end
  let weight = weight/2
end
echo "found $&found" > search.txt

* ------------------------------------------------------------------------------
* Loop settling at both gains, one code step at the input
* ------------------------------------------------------------------------------

reset
alter vcal dc = $&supply
let rest = found
{code_bits}
alter @vshift[pulse] = [ 0 $&step {settle_calibrate} 1n 1n 10u 20u ]
tran 2n 2u
let out = v(outp) - v(outn)
wrdata settle_calibrate.txt out
destroy all

* At measurement gain the step is that of a -20 dBm reading.
reset
let rest = found
{code_bits}
alter @vshift[pulse] = [ 0 16m {settle_measure} 1n 1n 10u 20u ]
tran 0.1n 100n 0 0.1n
let out = v(outp) - v(outn)
wrdata settle_measure.txt out
destroy all

* ------------------------------------------------------------------------------
* Zero and power points at the found code, measurement gain
* ------------------------------------------------------------------------------

* KLU as in the ppe points. trtol=50 leaves the step to the fixed maximum,
* because with the default the truncation error cut the steps of the -10 dBm
* point, and at 12 steps a period those of the reading too, until the bench
* ran longer than at 16 (failures 2.14).
reset
option klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50
save v(rep) v(det) v(outp) v(outn)
let rest = found
{code_bits}
op
let out_zero = v(outp) - v(outn)
let core_zero = v(rep) - v(det)
echo "out_zero $&out_zero" >> search.txt
echo "core_zero $&core_zero" >> search.txt

* The core points are 10 ns long as in ppe. The channel reading runs for
* 30 ns, about seven time constants of the loop at measurement gain. All
* three take 12 steps a period, where the trim points take 16 and ppe 32:
* the model's parameters and the reading it is held to share that numerical
* floor, which cancels in their ratio (failures 2.14).
foreach power {fit_dbm} {read_dbm}
  let amplitude = sqrt(200e-3*10^($power/10))
  let negative = -amplitude
  alter @vrfp[sin] = [ 0 $&amplitude 79e9 ]
  alter @vrfn[sin] = [ 0 $&negative 79e9 ]
  if $power = {read_dbm}
    tran 1.0548p 30n 25.9n 1.0548p
  else
    tran 1.0548p 10n 5.9n 1.0548p
  end
  let core = v(rep) - v(det)
  let out = v(outp) - v(outn)
  wrdata point_{$power}.txt core out
  destroy all
end
quit
.endc
.end
"""



def settled(path, column, zero):
    """Mean of a column over its last window, which may differ from the
    window before it by 1 % of its distance from zero (0.04 dB)."""
    table = read_table(path, ["time", column])
    tail = table[column][-1] - zero
    value, _ = settled_mean(table["time"], table[column], FREQUENCY, WINDOW_PERIODS,
                            tolerance=0.01 * abs(tail))
    return value


def parameters(folder):
    """Model parameters from the block runs in folder."""
    s = read_scalars(folder / "scalars.txt", ["cal_common", "step"])
    s.update(read_scalars(folder / "trip.txt", ["trip"]))
    s.update(read_scalars(folder / "search.txt", ["found", "out_zero", "core_zero"]))
    blocks = read_table(folder / "blocks.txt", ["cal", "code", "out", "core"])
    for cal, code, out, core in zip(blocks["cal"], blocks["code"], blocks["out"], blocks["core"]):
        mode = "cal" if cal == 1 else "measure"
        s[f"out_{mode}_{code:.0f}"] = out
        s[f"core_{mode}_{code:.0f}"] = core
    needed = [f"{kind}_{mode}_{code}" for kind in ("out", "core") for mode in ("cal", "measure")
              for code in (32, 33)]
    if sorted(needed) != sorted(key for key in s if key.startswith(("out_cal", "out_measure",
                                                                     "core_cal", "core_measure"))):
        raise WaveformError(f"blocks.txt does not hold the four operating points")
    step = s["core_measure_33"] - s["core_measure_32"]
    gain_measure = (s["out_measure_33"] - s["out_measure_32"]) / step
    gain_calibrate = (s["out_cal_33"] - s["out_cal_32"]) / (s["core_cal_33"] - s["core_cal_32"])

    response = [settled(folder / f"point_{power}.txt", "core", s["core_zero"]) - s["core_zero"]
                for power in FIT_DBM]
    if min(response) <= 0:
        raise WaveformError(f"core response not positive: {response}")
    responsivity, expansion = expansion_fit(FIT_DBM, response)

    calibrate = read_table(folder / "settle_calibrate.txt", ["time", "out"])
    measure = read_table(folder / "settle_measure.txt", ["time", "out"])

    return {
        "RESPONSIVITY":     responsivity,
        "EXPANSION":        expansion,
        "CORE_ZERO":        s["core_measure_32"],
        "TRIM_STEP":        step,
        "CAL_SHIFT":        (s["core_cal_32"] - s["core_measure_32"]) / step,
        "GAIN_MEASURE":     gain_measure,
        "GAIN_CALIBRATE":   gain_calibrate,
        "OFFSET_MEASURE":   s["out_measure_32"] / gain_measure - s["core_measure_32"],
        "OFFSET_CALIBRATE": s["out_cal_32"] / gain_calibrate - s["core_cal_32"],
        "TAU_MEASURE_NS":   1e9 * time_constant(measure["time"], measure["out"], SETTLE_MEASURE),
        "TAU_CALIBRATE_NS": 1e9 * time_constant(calibrate["time"], calibrate["out"],
                                                SETTLE_CALIBRATE),
        "COMMON_MODE":      s["cal_common"],
        "COMP_OFFSET":      s["trip"],
    }, s


def run_model(folder, values, vdd):
    """Calibrate the model with values and read it at READ_DBM."""
    overrides = [f"-Pmodel_run.{name}={value:.9g}" for name, value in values.items()]
    overrides += [f"-Pmodel_run.VDD={vdd:.6g}", f"-Pmodel_run.READ_DBM={READ_DBM:.1f}"]
    image = folder / "model_run.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *overrides,
                            *[str(ROOT / source) for source in SOURCES]],
                           capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder) \
        if build.returncode == 0 else build
    (folder / "model_run.log").write_text(build.stdout + build.stderr + run.stdout + run.stderr)
    if build.returncode != 0 or run.returncode != 0 or "error" in run.stdout.lower():
        sys.exit(f"model run failed; see {folder / 'model_run.log'}")
    results = {}
    for line in run.stdout.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].startswith("model_"):
            results[parts[0]] = float(parts[1])
    missing = {"model_code", "model_cycles", "model_zero", "model_out"} - results.keys()
    if missing:
        sys.exit(f"model run printed no {', '.join(sorted(missing))}")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = ["spice/channel.sp", "benches/fixture.sp"]
    deck.run(folder, "blocks", deck.assemble("model: operating points at codes 32 and 33",
                                             sources, deck.expand(BLOCKS)))
    found = read_scalars(folder / "scalars.txt", ["cal_common", "step"])

    # The comparator alone at that common mode. With no mismatch it read
    # +4.9 uV at tt where the same bisection inside the channel deck read
    # -4.9 uV, one bisection step apart, in seconds where the twelve
    # transients of the whole channel took about two minutes.
    trip = deck.trip_deck(found["cal_common"])
    deck.run(folder, "trip", deck.assemble("model: comparator trip point", sources, trip))
    found.update(read_scalars(folder / "trip.txt", ["trip"]))

    blocks = read_table(folder / "blocks.txt", ["cal", "code", "out", "core"])
    first = [out for cal, code, out in zip(blocks["cal"], blocks["code"], blocks["out"])
             if cal == 1 and code == 32]
    if len(first) != 1:
        raise WaveformError("blocks.txt does not hold code 32 at calibration gain once")

    search = deck.expand(SEARCH)
    for key, value in {"{trip}": f"{found['trip']:.9g}",
                       "{out_cal_32}": f"{first[0]:.9g}",
                       "{step}": f"{found['step']:.9g}",
                       "{fit_dbm}": " ".join(str(p) for p in FIT_DBM),
                       "{read_dbm}": str(READ_DBM),
                       "{settle_calibrate}": f"{SETTLE_CALIBRATE:g}",
                       "{settle_measure}": f"{SETTLE_MEASURE:g}"}.items():
        search = search.replace(key, value)
    deck.run(folder, "model", deck.assemble("model: search, settling and -20 dBm reading",
                                            sources, search))

    values, scalars = parameters(folder)
    transistors = settled(folder / f"point_{READ_DBM}.txt", "out", scalars["out_zero"])
    model = run_model(folder, values, float(os.environ.get("SIGNOFF_VDD", "1.2")))
    error = level_error_db(model["model_out"], transistors)

    for name, value in values.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"code = {scalars['found']:.0f}")
    print(f"model_code = {model['model_code']:.0f}")
    print(f"model_cycles = {model['model_cycles']:.0f}")
    print(f"out_m20_mv = {1000 * transistors:.4f}")
    print(f"model_out_m20_mv = {1000 * model['model_out']:.4f}")
    print(f"error_m20_signed_db = {error:.4f}")
    print(f"error_m20_db = {abs(error):.4f}")
    deck.report_cpu()


if __name__ == "__main__":
    main()

# ==============================================================================
# trim.py   Trim search over the 64 codes for one mismatch sample
# ==============================================================================

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
WINDOW_PERIODS = 158                    # 2 ns
POWERS = (-32, -30)
# Periods of the zero window and of each power, per temperature
PERIODS = {27:  (158, 632, 553),        # 2, 8 and 7 ns
           -40: (0,   632, 553)}
DRIFT_SAMPLES = 5                       # seeds that also read the -40 C points
# Comparator bisection over +-5 mV, about nine sigma of the comparator's
# offset (failures 1.9), in 10 decisions of 24 ns after the clock edge. It
# tests the 9.8 uV grid of trip_deck's default search, 12 decisions over
# +-20 mV, and ends at the same trip point (failures 2.21).
TRIP = {"span": 5e-3, "decisions": 10, "delay": 1e-9, "stop": 26e-9}
SOURCES = ["spice/channel.sp", "benches/fixture.sp"]

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

CIRCUIT = """
{supply}

{selector}

* ------------------------------------------------------------------------------
* 100 ohm differential source and channel
* ------------------------------------------------------------------------------

{rf_source}
Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

* Every operating point of a sample goes straight to gmin stepping. From the
* kit's initial junction guess, Newton's first pass runs the core's resistors
* beyond their jmax and feeds NaN to the HBTs' self-heating limiter in every
* sample; gmin stepping then starts from that state and, on some seeds,
* never leaves it (failures 2.16). Source stepping alone fails at the trim
* reference's HBT.
.option noopiter
"""

# ------------------------------------------------------------------------------
# Every code at calibration gain, one transient
# ------------------------------------------------------------------------------

# The kit's default abstol of 1 pA, because with 1e-14 fresh operating points
# at some codes failed in samples 11 and 14 of a CI run (failures 2.13).
#
# The codes are stepped in one transient from a single operating point, each
# held for HOLD after an edge of EDGE and read at the end of its hold. A dc
# sweep from code to code falls back to gmin stepping at every falling bit:
# the DAC derives each switch's complement through an inverter, which does
# not respond in Newton's first iteration, so both switches of the pair are
# off, their tail floats, and the next iterations drive the replica past
# jmax and the HBTs' self-heating limiter to NaN (failures 2.15). In the
# transient the node capacitances hold the tail. trtol=50 and a charge
# tolerance of 1 pC leave the step to Newton and the 250 ns limit, because
# only the settled end of each hold is read. With ngspice's default of
# 10 fC the steps stayed near 7 ps for 15 to 30 steps after each edge. A 4 us
# hold reads every code within 22 nV of fresh operating points (failures
# 2.21).
HOLD = 4e-6
EDGE = 20e-12

SWEEP = CIRCUIT + """
Vselect select 0 pwl({ramp})

.option reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear trtol=50 chgtol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n {stop} 0 250n
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
wrdata sweep_raw.txt out common
quit
.endc
.end
"""


def sweep_deck():
    ramp = ["0 0"] + [f"{code * HOLD:.9g} {code - 1} {code * HOLD + EDGE:.9g} {code}"
                      for code in range(1, 64)]
    text = SWEEP.replace("{ramp}", "\n+ ".join(ramp)).replace("{stop}", f"{64 * HOLD:.9g}")
    return deck.expand(text)


def held(raw):
    """out and common at the end of each code's hold."""
    stops = HOLD * np.arange(1, 65)
    ends = np.searchsorted(raw["time"], stops * (1 + 1e-9)) - 1
    if np.any(np.abs(raw["time"][ends] - stops) > EDGE):
        sys.exit("sweep_raw.txt does not reach the end of every code's hold")
    return raw["out"][ends], raw["common"][ends]


# ------------------------------------------------------------------------------
# Power points at the found code, at 27 C and at -40 C
# ------------------------------------------------------------------------------

# The found code stays set while the temperature moves, as on a chip that was
# calibrated at 27 C. Each temperature gets its own zero and its own -32 and
# -30 dBm points in one transient, the amplitudes adding in series sources
# whose delays are whole periods. Only 27 C reads the 2 ns window at zero
# input, so at -40 C the -32 dBm point starts at 0. The -30 dBm point starts
# from the settled -32 dBm one and takes 7 ns (failures 2.21).
# Trapezoidal integration at 12 steps a period with trtol=50, as in the model
# bench, so that every step is the fixed one (failures 2.14, 2.15). Sparse and
# not KLU, because with KLU the gmin stepping of a fresh operating point
# failed on seeds 127 and 169 (failures 2.16). 125 C is left out (failures
# 2.10).
POINTS = CIRCUIT + """
Vselect select 0 0
Vrf32p  srcp rf30p sin(0 0 79e9 0)
Vrf30p  rf30p 0    sin(0 0 79e9 0)
Vrf32n  srcn rf30n sin(0 0 79e9 0)
Vrf30n  rf30n 0    sin(0 0 79e9 0)

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "found {found}" > points.txt
option abstol=1e-12
foreach code {codes}
  let select = 64 + $code
  alter vselect dc = $&select
  op
  let out_now = v(outp) - v(outn)
  let core_now = v(xch.rep) - v(xch.det)
  echo "out_$code $&out_now" >> points.txt
  echo "core_$code $&core_now" >> points.txt
  destroy all
end
let select = 64 + {found}
alter vselect dc = $&select
option abstol=1e-14
{transients}
quit
.endc
.end
"""

TRANSIENT = """
option temp={temperature}
alter @vrf32p[sin] = [ 0 {a32} 79e9 {t32} ]
alter @vrf32n[sin] = [ 0 -{a32} 79e9 {t32} ]
alter @vrf30p[sin] = [ 0 {a30} 79e9 {t30} ]
alter @vrf30n[sin] = [ 0 -{a30} 79e9 {t30} ]
save v(outp) v(outn) v(xch.rep) v(xch.det)
tran 1.0548p {stop} 0 1.0548p
let out_zero = v(outp)[0] - v(outn)[0]
let core_offset = v(xch.rep)[0] - v(xch.det)[0]
echo "out_zero_{temperature} $&out_zero" >> points.txt
echo "core_zero_{temperature} $&core_offset" >> points.txt
let core = v(xch.rep) - v(xch.det)
wrdata point_{temperature}.txt core
destroy all"""


def amplitude(power_dbm):
    """Peak of each side's source for power_dbm into 100 ohm differential."""
    return float(np.sqrt(200e-3 * 10 ** (power_dbm / 10)))


def starts(temperature):
    """Start of the -32 dBm point, start of the -30 dBm point and end of the
    record (s)."""
    zero, low, high = (periods / FREQUENCY for periods in PERIODS[temperature])
    return zero, zero + low, zero + low + high


def points_deck(found, temperatures):
    low, high = (amplitude(power) for power in POWERS)
    transients = []
    for temperature in temperatures:
        t32, t30, stop = starts(temperature)
        values = {"{temperature}": str(temperature), "{a32}": f"{low:.6g}",
                  "{a30}": f"{high - low:.6g}", "{t32}": f"{t32:.6g}", "{t30}": f"{t30:.6g}",
                  "{stop}": f"{stop:.6g}"}
        text = TRANSIENT
        for key, value in values.items():
            text = text.replace(key, value)
        transients.append(text)
    values = {"{found}": str(found), "{codes}": " ".join(map(str, codes(found))),
              "{transients}": "\n".join(transients)}
    text = POINTS.replace("{rf_source}", "Rsrcp   srcp rfp 50\nRsrcn   srcn rfn 50")
    for key, value in values.items():
        text = text.replace(key, value)
    return deck.expand(text)


def codes(found):
    """Codes read at measurement gain by operating point: mid-code and the
    found code's neighbour. The found code itself is read from the operating
    point that starts the 27 C transient."""
    return sorted({32, 62 if found == 63 else found + 1})


def search(out_cal, trip):
    """The code that the logic's binary search ends at."""
    found = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if out_cal[found + weight] < trip:
            found += weight
    return found


def run(folder, seed):
    folder = Path(folder)
    temperatures = (27, -40) if seed <= DRIFT_SAMPLES else (27,)

    # every code at calibration gain
    deck.run(folder, "trim", deck.assemble("trim: every code at calibration gain", SOURCES,
                                           sweep_deck()))
    raw = read_table(folder / "sweep_raw.txt", ["time", "out", "common"])
    out_cal, commons = held(raw)
    common = commons[-1]
    (folder / "sweep.txt").write_text("code out_cal\n" + "".join(
        f"{code} {value:.6g}\n" for code, value in enumerate(out_cal)))

    # comparator trip at the calibration common mode, and the search
    deck.run(folder, "trip", deck.assemble("trim: comparator trip point", SOURCES,
                                           deck.trip_deck(common, "noopiter", **TRIP)))
    trip = read_scalars(folder / "trip.txt", ["trip"])["trip"]
    if abs(trip) > TRIP["span"] * (1 - 2.0 ** (1 - TRIP["decisions"])):
        sys.exit(f"trip point {trip:.6g} V at the edge of the +-{TRIP['span']:g} V search")
    found = search(out_cal, trip)
    neighbour = 62 if found == 63 else found + 1

    deck.run(folder, "points", deck.assemble("trim: power points at the found code", SOURCES,
                                             points_deck(found, temperatures)))
    scalars = read_scalars(folder / "points.txt",
                           [f"{kind}_zero_{t}" for t in temperatures for kind in ("out", "core")]
                           + [f"{kind}_{code}" for code in codes(found) for kind in ("out", "core")])
    out, core = ("out_zero_27", "core_zero_27")
    scalars.update(found=found, trip=trip, pretrim=scalars["out_32"],
                   residual=scalars[out], core_zero=scalars[core],
                   gain=(scalars[f"out_{neighbour}"] - scalars[out])
                   / (scalars[f"core_{neighbour}"] - scalars[core]))
    return report(folder, temperatures, scalars, out_cal)


def report(folder, temperatures, scalars, sweep):
    # V(-40) at the output at each temperature, from its own two points
    m40 = {}
    for temperature in temperatures:
        core_zero = scalars[f"core_zero_{temperature}"]
        table = read_table(folder / f"point_{temperature}.txt", ["time", "core"])
        start, *ends = starts(temperature)
        points = []
        for end in ends:
            # the transient stops at the last hold's end, whose time point
            # may fall short of the computed end by rounding
            end = min(end, table["time"][-1])
            # 2 % of the response between the last two windows of the hold
            response = np.interp(end, table["time"], table["core"]) - core_zero
            core, _ = settled_mean(table["time"], table["core"], FREQUENCY, WINDOW_PERIODS,
                                   tolerance=0.02 * abs(response), end=end)
            points.append(core - core_zero)
        core_m40 = minus40_equivalent(list(POWERS), points)
        m40[temperature] = core_m40 * scalars["gain"]
        if temperature == 27:
            zero_last = period_mean(table["time"], table["core"], FREQUENCY, WINDOW_PERIODS,
                                    start)
            zero_ratio = abs(zero_last - core_zero) / core_m40

    responsivity = m40[27] / MINUS40_MW
    in_range = sweep[0] < scalars["trip"] < sweep[-1]

    lines = [f"code = {scalars['found']:.0f}",
             f"trip_mv = {1000 * scalars['trip']:.4f}",
             f"residual_dbm = {equivalent_dbm(scalars['residual'], responsivity):.2f}",
             f"residual_ratio = {scalars['residual'] / m40[27]:.4f}",
             f"offset_pretrim_dbm = {equivalent_dbm(scalars['pretrim'], responsivity):.2f}",
             f"offset_pretrim_ratio = {scalars['pretrim'] / m40[27]:.3f}",
             f"in_range = {int(in_range)}",
             f"monotonic = {int(np.all(np.diff(sweep) > 0))}",
             f"zero_ratio = {zero_ratio:.4f}"]
    if -40 in temperatures:
        drift = scalars["out_zero_-40"]
        lines += [f"residual_cold_ratio = {drift / m40[-40]:.4f}",
                  f"residual_cold_dbm = {equivalent_dbm(drift, m40[-40] / MINUS40_MW):.2f}"]
    return lines


# ------------------------------------------------------------------------------
# Samples outside CI
# ------------------------------------------------------------------------------

def sample(folder, seed, netlist):
    """One run of this script for seed in its own folder; returns its exit
    code, CPU seconds and output."""
    folder.mkdir(parents=True, exist_ok=True)
    header = deck.typical_header("", seed).splitlines()[1:] + [".option reltol=1e-5"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    deck.write_spiceinit(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SEED=str(seed),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([sys.executable, __file__], cwd=ROOT, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    return code, usage.ru_utime + usage.ru_stime, (folder / "run.log").read_text()


def symptom(folder, output):
    """First reason that a failed sample gives: its error line and any NaN."""
    lines = [line for line in output.splitlines() if line.strip()]
    reason = lines[-1] if lines else "no output"
    for log in sorted(folder.glob("*.log")):
        text = log.read_text().lower()
        if "nan" in text.replace("received nan", ""):
            reason += f"; NaN in {log.name}"
    return reason


def seeds(first, last, jobs, out):
    """The bench over seeds first to last at tt, on the extracted core that
    signoff extract leaves in build/extracted, one folder a seed."""
    core = ROOT / "build/extracted/detcore.spice"
    if not core.is_file():
        sys.exit(f"{core} is missing; run signoff extract signoff/valdetect.toml detcore")
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    netlist.write_text("\n".join([core.read_text()] + [
        deck.without_includes(ROOT / f"spice/{block}.sp")
        for block in ("biasgen", "trimdac", "bbamp", "strongarm")]) + "\n")

    def one(seed):
        folder = out / f"seed_{seed}"
        code, seconds, output = sample(folder, seed, netlist)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        if code == 0:
            return f"{seed:5d}  {'pass':6s}  {seconds:7.1f}  {figures.get('code', '-'):>4s}  " \
                   f"{figures.get('residual_dbm', '-'):>8s}  {figures.get('zero_ratio', '-')}"
        return f"{seed:5d}  {'fail':6s}  {seconds:7.1f}  {symptom(folder, output)}"

    started = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, range(first, last + 1)))
    passed = sum(" pass " in row for row in rows)
    summary = [" seed  result  cpu_s    code  residual_dbm  zero_ratio", *rows,
               f"{passed} of {len(rows)} seeds passed, "
               f"{sum(float(row.split()[2]) for row in rows) / 60:.1f} CPU minutes, "
               f"{(time.monotonic() - started) / 60:.1f} minutes on {jobs} jobs"]
    (out / "seeds.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return passed == len(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", help="a range FIRST-LAST run outside signoff, e.g. 101-200")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/trimseeds")
    args = parser.parse_args()
    if args.seeds:
        first, last = (int(value) for value in args.seeds.split("-"))
        sys.exit(0 if seeds(first, last, args.jobs, args.out) else 1)
    print("\n".join(run(os.environ["SIGNOFF_DIR"], int(os.environ["SIGNOFF_SEED"]))))
    deck.report_cpu()


if __name__ == "__main__":
    main()

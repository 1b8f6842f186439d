# ==============================================================================
# trim.py   Trim search over the 64 codes for one mismatch sample
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from valdetect.powerpoint import period_mean, settled_mean
from valdetect.scalars import read_scalars
from valdetect.squarelaw import equivalent_dbm
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 158
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_LIMIT = 3600                    # seconds, one sample

BENCH = """
* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Code, cal and strobe through kit buffers
* ------------------------------------------------------------------------------

Vb0     b0  0 0
Vb1     b1  0 0
Vb2     b2  0 0
Vb3     b3  0 0
Vb4     b4  0 0
Vb5     b5  0 {vdd}
Vcal    bc  0 0
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers

* ------------------------------------------------------------------------------
* 100 ohm differential source and channel
* ------------------------------------------------------------------------------

Vrfp    srcp 0 dc 0 sin(0 0 79e9)
Vrfn    srcn 0 dc 0 sin(0 0 79e9)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50
Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

* ------------------------------------------------------------------------------
* Second comparator for the trip point
* ------------------------------------------------------------------------------

Vcm2    cm2 0 0.4
Voff2   inp2 cm2 0
Rcm2    cm2 inn2 1
Vclk2   clks2 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
Xdclk2  clk2 clks2 vdd 0 sg13g2_buf_2
Xcmp2   inp2 inn2 clk2 q2 qb2 vdd 0                                   strongarm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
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
let pass = 0
let pretrim = 0
let residual = 0
let core_zero = 0

* ------------------------------------------------------------------------------
* Output at calibration gain over the 64 codes
* ------------------------------------------------------------------------------

alter vcal dc = $&supply
let out_cal = vector(64)
let code = 0
while code < 64
  let rest = code
  foreach index 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vb$index dc = $&level
  end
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

* ------------------------------------------------------------------------------
* Comparator trip point by bisection, at the outputs' common mode
* ------------------------------------------------------------------------------

* One decision a run, at a 25 ps step limit. With longer steps the latch's
* regeneration from a small imbalance is lost, and the trip moves by up to
* 11 mV (trip.sp).
alter vcm2 dc = $&common
let low = -20m
let high = 20m
let count = 0
while count < 12
  let middle = (low + high)/2
  alter voff2 dc = $&middle
  tran 1n 30n 0 25p
  if v(q2)[length(time)-1] gt half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let trip = (low + high)/2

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
alter vcal dc = 0
let pass = 0
while pass < 2
  let rest = 32 + pass*(found - 32)
  foreach index 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vb$index dc = $&level
  end
  op
  if pass = 0
    let pretrim = v(outp) - v(outn)
  end
  let residual = v(outp) - v(outn)
  let core_zero = v(xch.rep) - v(xch.det)
  let pass = pass + 1
end
echo "found $&found" > scalars.txt
echo "trip $&trip" >> scalars.txt
echo "pretrim $&pretrim" >> scalars.txt
echo "residual $&residual" >> scalars.txt
echo "core_zero $&core_zero" >> scalars.txt

* ------------------------------------------------------------------------------
* Responsivity from a -30 dBm point at the found code, and zero input
* ------------------------------------------------------------------------------

* Same circuit, settings and step as the ppe points. The numerical floor was
* measured on the ppe deck and not repeated here.

alter @vrfp[sin] = [ 0 14.1421m 79e9 ]
alter @vrfn[sin] = [ 0 -14.1421m 79e9 ]
tran 0.4p 10n 5.9n 0.4p
let core = v(xch.rep) - v(xch.det)
wrdata point_-30.txt core
destroy all

* zero input with the same settings, for the numerical floor
alter @vrfp[sin] = [ 0 0 79e9 ]
alter @vrfn[sin] = [ 0 0 79e9 ]
tran 0.4p 10n 5.9n 0.4p
let core = v(xch.rep) - v(xch.det)
wrdata point_99.txt core
quit
.endc
.end
"""


def subcircuits(text):
    """Names and bodies of the .subckt blocks in a SPICE text."""
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", re.I | re.M | re.S)
    return {match.group(1).lower(): match.group(0) for match in pattern.finditer(text)}


def without_includes(path):
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lower().startswith(".include"))


def deck(header, netlist):
    defined = subcircuits(Path(netlist).read_text())
    kit = subcircuits(KIT_CELLS.read_text())
    buffers = [kit[name] for name in ("sg13g2_buf_1", "sg13g2_buf_2") if name not in defined]
    return "\n".join([
        "trim: code search for one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        *buffers,
        without_includes(ROOT / "spice/channel.sp"),
        without_includes(ROOT / "benches/fixture.sp"),
        BENCH,
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "trim.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                         text=True, timeout=NGSPICE_LIMIT)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    failed = [line for line in run.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or failed:
        sys.exit(f"ngspice failed with code {run.returncode}; see {folder / 'trim.log'}")

    scalars = read_scalars(folder / "scalars.txt",
                           ["found", "trip", "pretrim", "residual", "core_zero"])
    sweep = read_table(folder / "sweep.txt", ["code", "out_cal"])["out_cal"]
    if sweep.size != 64:
        sys.exit(f"sweep.txt holds {sweep.size} codes, not 64")
    point = read_table(folder / "point_-30.txt", ["time", "core"])
    core, _ = settled_mean(point["time"], point["core"], FREQUENCY, WINDOW_PERIODS,
                           tolerance=0.01 * abs(point["core"][-1]))

    zero = read_table(folder / "point_99.txt", ["time", "core"])
    zero_last = period_mean(zero["time"], zero["core"], FREQUENCY, WINDOW_PERIODS)

    # responsivity at measurement gain (0 dB), referred to the output
    responsivity = (core - scalars["core_zero"]) / 1e-3
    m40 = responsivity * 1e-4
    in_range = sweep[0] < scalars["trip"] < sweep[-1]

    print(f"code = {scalars['found']:.0f}")
    print(f"trip_mv = {1000 * scalars['trip']:.4f}")
    print(f"residual_dbm = {equivalent_dbm(scalars['residual'], responsivity):.2f}")
    print(f"residual_ratio = {scalars['residual'] / m40:.4f}")
    print(f"offset_pretrim_dbm = {equivalent_dbm(scalars['pretrim'], responsivity):.2f}")
    print(f"offset_pretrim_ratio = {scalars['pretrim'] / m40:.3f}")
    print(f"in_range = {int(in_range)}")
    print(f"monotonic = {int(np.all(np.diff(sweep) > 0))}")
    print(f"zero_ratio = {abs(zero_last - scalars['core_zero']) / m40:.4f}")


if __name__ == "__main__":
    main()

# ==============================================================================
# caledge.py   Calibration with the true code next to a major carry
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck
from valdetect.scalars import read_scalars
from valdetect.waveform import read_table

TARGET = 47.5                           # crossing between 47 and the carry to 48
GUESS = 2e-6                            # A, first offset current
SECANT_STEPS = 3

SWEEP = """
{supply}

{drivers}

* ------------------------------------------------------------------------------
* Channel with an offset current drawn from the detector trim node
* ------------------------------------------------------------------------------

Rsrcp   rfp 0 50
Rsrcn   rfn 0 50
Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel
Ioffset xch.trimd 0 dc 0

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
let supply = @vdd[dc]
let found = 0
let weight = 0
let trial = 0
let below = 0
let above = 0
let pass = 0

* For each offset current: the search as the logic makes it, then the
* output at the found code and the next one, at calibration gain.
echo "current code below above" > crossing.txt
foreach current {currents}
  alter ioffset dc = $current
  let found = 0
  let weight = 32
  while weight >= 1
    let trial = found + weight
    let rest = trial
    {code_bits}
    op
    if v(outp) - v(outn) < 0
      let found = trial
    end
    let weight = weight/2
  end
  let pass = 0
  while pass < 2
    let rest = found + pass
    if rest gt 63
      let rest = 63
    end
    {code_bits}
    op
    if pass = 0
      let below = v(outp) - v(outn)
    else
      let above = v(outp) - v(outn)
    end
    let pass = pass + 1
  end
  echo "$current $&found $&below $&above" >> crossing.txt
end
quit
.endc
.end
"""

CALIBRATION = """
{supply}

* ------------------------------------------------------------------------------
* Clock and start through kit drivers, no RF
* ------------------------------------------------------------------------------

Vclk    clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vstart  starts 0 pwl(0 0 250n 0 251n {vdd})
Xdclk   clk   clks   vdd 0 sg13g2_buf_2
Xdstart start starts vdd 0 sg13g2_buf_1
Rsrcp   rfp 0 50
Rsrcn   rfn 0 50
.include benches/pacing.sp

* ------------------------------------------------------------------------------
* Whole circuit with the offset current
* ------------------------------------------------------------------------------

* The offset current ramps in over the first 50 ns, 200 ns before start, so
* that the operating point is the whole bench's.
Xdut    rfp rfn outp outn ibias clk start done code0 code1 code2 code3 code4 code5
+       vdd 0                                                         valdetect
Ioffset xdut.xchannel.trimd 0 pwl(0 0 50n {offset})

.control
set num_threads=1
* KLU: Sparse 1.3 missed this operating point at fast_hot (failures 2.11).
* The integration and trtol are the whole bench's calibration settings.
option klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=trap
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
let half = @vdd[dc]/2

* The last code bit changes on the clock edge that raises done, so the run
* goes on for 20 ns after done and then ends.
set xtrtol=7
stop when v(done) > $&half
tran 1n 6.8u
if time[length(time)-1] < 6.8u
  let finish = time[length(time)-1] + 20n
  delete all
  stop when time > $&finish
  resume
end

meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
let cycles = floor((t_done - 50n)/100n) - floor((t_start - 50n)/100n)
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5
  let code = code + weight*(v(code$index)[length(time)-1] gt half)
  let weight = 2*weight
end
echo "cycles $&cycles" > scalars.txt
echo "found $&code" >> scalars.txt
quit
.endc
.end
"""


def crossings(folder, name, currents):
    """Found code and fractional zero crossing for each offset current."""
    sources = ["spice/channel.sp", "benches/fixture.sp"]
    listed = " ".join(f"{current:.6g}" for current in currents)
    bench = deck.expand(SWEEP.replace("{currents}", listed), cal_level="{vdd}")
    deck.run(folder, name, deck.assemble(f"caledge: code search, {name}", sources, bench))
    table = read_table(folder / "crossing.txt", ["current", "code", "below", "above"])
    if table["code"].size != len(currents):
        sys.exit(f"{name}: {table['code'].size} searches for {len(currents)} currents")
    below, above = table["below"], table["above"]
    position = table["code"] + np.where(above > below, -below / (above - below), 0.0)
    return table["code"], position


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # offset current that puts the crossing half a code below the carry, by
    # the secant rule from no offset and a first guess
    codes, positions = crossings(folder, "start", [0.0, GUESS])
    currents = [0.0, GUESS]
    for attempt in range(SECANT_STEPS):
        slope = (positions[-1] - positions[-2]) / (currents[-1] - currents[-2])
        if slope == 0:
            sys.exit("the offset current does not move the crossing")
        currents.append(currents[-1] + (TARGET - positions[-1]) / slope)
        code, position = crossings(folder, f"secant{attempt}", [currents[-1]])
        codes = np.append(codes, code)
        positions = np.append(positions, position)
        if abs(positions[-1] - TARGET) < 0.25:
            break
    offset = currents[-1]
    true = int(codes[-1])
    if offset < 0:
        sys.exit(f"offset current {offset:.3g} A would need a source, not a sink")

    # whole circuit, its own calibration
    deck.run(folder, "calibration", deck.assemble(
        "caledge: calibration next to a major carry",
        ["spice/channel.sp", "spice/cal_sar.sp", "spice/valdetect.sp"],
        deck.expand(CALIBRATION.replace("{offset}", f"{offset:g}"))))
    scalars = read_scalars(folder / "scalars.txt", ["cycles", "found"])

    print(f"offset_ua = {1e6 * offset:.4f}")
    print(f"crossing_code = {positions[-1]:.3f}")
    print(f"true_code = {true}")
    print(f"found_code = {scalars['found']:.0f}")
    print(f"code_error = {scalars['found'] - true:.0f}")
    print(f"cal_cycles = {scalars['cycles']:.0f}")
    deck.report_cpu()


if __name__ == "__main__":
    main()

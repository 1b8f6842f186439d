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

CODES = 64
CARRY = 48                              # true code lands on 47, next to 48
PROBE = 100e-9                          # A, for the offset gain

SWEEP = """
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
Vcal    bc  0 {vdd}
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers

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
let out_sweep = vector(64)
let row = 0
let value = 0

* output at calibration gain over the codes, with no offset and with the
* probe current at the carry's lower code
foreach current 0 {probe}
  alter ioffset dc = $current
  let code = 0
  while code < 64
    let rest = code
    foreach index 0 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*supply
      let rest = floor(rest/2)
      alter vb$index dc = $&level
    end
    op
    let out_sweep[code] = v(outp) - v(outn)
    let code = code + 1
  end
  echo "code out" > sweep_{$current}.txt
  let row = 0
  while row < 64
    let value = out_sweep[row]
    echo "$&row $&value" >> sweep_{$current}.txt
    let row = row + 1
  end
end
quit
.endc
.end
"""

CALIBRATION = """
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

Xdut    rfp rfn outp outn ibias clk start done code0 code1 code2 code3 code4 code5
+       vdd 0                                                         valdetect
Ioffset xdut.xchannel.trimd 0 dc {offset}

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 6.8u
let half = @vdd[dc]/2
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


def search(levels, threshold=0.0):
    """The code that the logic finds: keep a bit while the output is below
    the threshold."""
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if levels[code + weight] < threshold:
            code += weight
    return code


def sweep(folder, current):
    values = read_table(folder / f"sweep_{current:g}.txt", ["code", "out"])["out"]
    if values.size != CODES:
        sys.exit(f"sweep_{current:g}.txt holds {values.size} codes, not {CODES}")
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sources = ["spice/channel.sp", "benches/fixture.sp"]

    # offset gain, then the offset that centres the crossing between 47 and 48
    deck.run(folder, "sweep", deck.assemble("caledge: code sweep at calibration gain", sources,
                                            SWEEP.replace("{probe}", f"{PROBE:g}")))
    plain = sweep(folder, 0)
    probed = sweep(folder, PROBE)
    gain = (probed[CARRY - 1] - plain[CARRY - 1]) / PROBE
    offset = -(plain[CARRY - 1] + plain[CARRY]) / 2 / gain
    if offset < 0:
        sys.exit(f"offset current {offset:.3g} A would need a source, not a sink")
    deck.run(folder, "check", deck.assemble("caledge: code sweep with the offset", sources,
                                            SWEEP.replace("{probe}", f"{offset:g}")))
    levels = sweep(folder, offset)
    true = search(levels)

    # whole circuit, its own calibration
    deck.run(folder, "calibration", deck.assemble(
        "caledge: calibration next to a major carry",
        ["spice/channel.sp", "spice/cal_sar.sp", "spice/valdetect.sp"],
        CALIBRATION.replace("{offset}", f"{offset:g}")))
    scalars = read_scalars(folder / "scalars.txt", ["cycles", "found"])

    print(f"offset_ua = {1e6 * offset:.4f}")
    print(f"true_code = {true}")
    print(f"found_code = {scalars['found']:.0f}")
    print(f"code_error = {scalars['found'] - true:.0f}")
    print(f"cal_cycles = {scalars['cycles']:.0f}")


if __name__ == "__main__":
    main()

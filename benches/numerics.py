# ==============================================================================
# numerics.py   Numerical floor of the 79 GHz readings
# ==============================================================================

# The channel at its nominal code (29) and measurement gain, at tt, takes
# -30 dBm for 20 ns and then -10 dBm for 20 ns with the whole bench's burst
# settings (trapezoidal, reltol 3e-5, trtol=50 and the quadrature pacing
# capacitors of about 12 steps a period), with the earlier settings of the
# truncation error alone at reltol 3e-5, 1e-5 and 1e-4, with the earlier
# Gear settings (reltol 1e-5 and 3e-5, with Sparse 1.3 and with a pacing
# triangle of 16 steps a period), and with two references of reltol 1e-6
# and a triangle of 32 steps a period, Gear and trapezoidal.
# Errors are given against the Gear reference. With no names it runs them
# all; `python benches/numerics.py NAME ...` runs some of them.
# The core is the extracted netlist that `signoff extract` writes.

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import deck
from valdetect.powerpoint import period_mean
from valdetect.waveform import read_table

FREQUENCY = 79e9
WINDOW_PERIODS = 395
BLOCKS = ("biasgen", "trimdac", "bbamp", "strongarm", "channel")
CORE = ROOT / "build/extracted/detcore.spice"

# name: simulator options, half period of the pacing triangle (a corner,
# and so a breakpoint, every half period), QUADRATURE for the whole bench's
# burst pacing, or None for no pacing source
QUADRATURE = "quadrature"
VARIANTS = {
    "bench":     ("klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50", QUADRATURE),
    "unpaced":   ("klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=trap", None),
    "trap":      ("klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap", None),
    "loose":     ("klu reltol=1e-4 vntol=1e-8 abstol=1e-14 method=trap", None),
    "gear":      ("klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear", None),
    "gear_3e5":  ("klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=gear", None),
    "sparse":    ("reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear", None),
    "paced":     ("klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear", "0.7911p"),
    "trap_reference": ("klu reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap", "0.3956p"),
    "reference": ("klu reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear", "0.3956p"),
}

DECK = """{blocks}

* ------------------------------------------------------------------------------
* Supply, bias, loads and code 29
* ------------------------------------------------------------------------------

Vdd     vdd 0 {{vdd}}
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u
Vb0     b0  0 {{vdd}}
Vb1     b1  0 0
Vb2     b2  0 {{vdd}}
Vb3     b3  0 {{vdd}}
Vb4     b4  0 {{vdd}}
Vb5     b5  0 0
Vcal    bc  0 0
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers

* ------------------------------------------------------------------------------
* -30 dBm, then -10 dBm from 20 ns
* ------------------------------------------------------------------------------

Vp30    srcp  p1 sin(0 14.1421m 79e9 0)
Vp10    p1    0  sin(0 127.279m 79e9 20n)
Vn30    srcn  n1 sin(0 -14.1421m 79e9 0)
Vn10    n1    0  sin(0 -127.279m 79e9 20n)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50
{pace}

Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save v(outp) v(outn)
tran 1n 40n
let out = v(outp) - v(outn)
wrdata {name}.txt out
.endc
.end
"""


def blocks():
    if not CORE.is_file():
        sys.exit(f"{CORE} is missing; run signoff extract signoff/valdetect.toml detcore")
    text = CORE.read_text().splitlines()
    text += [deck.without_includes(ROOT / f"spice/{block}.sp") for block in BLOCKS]
    text.append(deck.without_includes(ROOT / "benches/fixture.sp"))
    return "\n".join(text)


def deck_text(name):
    options, half = VARIANTS[name]
    pace = "* no pacing source"
    if half == QUADRATURE:
        pace = ".param burst_start=0\n" + deck.without_includes(ROOT / "benches/burst_pacing.sp")
    elif half:
        period = f"{2 * float(half[:-1]):.4f}p"
        pace = f"Vpace   pace 0 pulse(0 1 0 {half} {half} 0 {period})\nRpace   pace 0 1k"
    return deck.typical_header(f"numerics: {name}") + DECK.format(
        name=name, blocks=blocks(), options=options, pace=pace)


def run(folder, name):
    folder = folder / name
    folder.mkdir(exist_ok=True)
    deck.write_spiceinit(folder)
    start = time.monotonic()
    deck.run(folder, name, deck_text(name))
    minutes = (time.monotonic() - start) / 60
    table = read_table(folder / f"{name}.txt", ["time", "out"])
    return [period_mean(table["time"], table["out"], FREQUENCY, WINDOW_PERIODS, end)
            for end in (20e-9, 40e-9)] + [minutes]


def main():
    folder = ROOT / "build/numerics"
    folder.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        sys.exit(f"unknown variants: {', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    with ThreadPoolExecutor(min(len(names), os.cpu_count() or 1)) as pool:
        readings = dict(zip(names, pool.map(lambda name: run(folder, name), names)))

    for name, (at30, at10, minutes) in readings.items():
        print(f"{name:10s} out_30_mv = {1e3 * at30:.5f}  out_10_mv = {1e3 * at10:.4f}  "
              f"minutes = {minutes:.1f}")
    if "reference" not in readings:
        return
    for name in [name for name in readings if name != "reference"]:
        for index, power in enumerate((30, 10)):
            ratio = readings[name][index] / readings["reference"][index]
            print(f"{name}_error_{power}_pct = {100 * (ratio - 1):+.3f}")


if __name__ == "__main__":
    main()

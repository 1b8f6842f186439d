# valdetect

valdetect is a self-calibrating differential-mode power detector channel for the
built-in self-test of a 76 to 81 GHz radar transceiver in IHP SG13G2, at
transistor level. It taps a 100 ohm differential line through on-chip MIM
capacitors. A common-emitter differential square-law detector (one npn13G2 per
side, rsil emitter resistors) carries the differential-mode power in its summed
collector current. Its output is taken against a replica with no RF input and
buffered at 0 dB into a differential DC voltage for the radar's ADC. At start-up,
with the RF off, a SAR search sets a 6-bit base-side current trim that nulls the
detector-replica offset while the amplifier runs at 30 dB more gain and a
StrongARM comparator reads its sign.

```
 rfp,rfn --Cc x4--> detcore --det,rep--> bbamp --outp,outn--> ADC
                      ^    ^                | ^cal
          trimd,trimr |    | ibc            v |
                   trimdac  biasgen <-ibias strongarm --comp--> cal_sar <-clk,start
                      ^                       ^strobe             |
                      +----------code[5:0]----+-------------------+ done, code
```

## 1. Results

The table below gives the figures of one `signoff run signoff/valdetect.toml`
on 2026-12-22 at the typical corner (tt, 1.2 V, 27 C). Every figure comes from
the schematic with estimated wire loads; nothing is drawn or extracted yet, and
no figure comes from a model.

| Quantity | Limit | Figure | Bench |
|---|---|---|---|
| Differential return loss, 76 GHz | at least 10 dB | 13.44 dB | rl |
| Differential return loss, 81 GHz | at least 10 dB | 13.03 dB | rl |
| Power-point error, -30 to -10 dBm, against the fit | at most 1 dB | 0.514 dB | ppe |
| Trim step over the -40 dBm equivalent | at most 0.5 | 0.488 | ppe |
| Responsivity at the output | | 1.806 V/mW | ppe |
| Calibration, clock cycles from start to done | at most 64 | 56 | whole |
| Trim code found | | 29 | whole |
| Residual zero-input output after calibration | at most -40 dBm | -53.31 dBm | whole |
| Readings at -30, -20 and -10 dBm | | 1.690, 17.73 and 204.9 mV | whole |
| Error of those readings against their own fit | at most 1 dB | 0.488 dB | whole |
| Supply current, largest of zero input and -10 dBm | at most 2 mA | 1.50 mA | whole |
| Output noise, 1 kHz to 1 MHz (.noise estimate) | at most -45 dBm | -45.72 dBm (44.8 µV) | noise |
| Phase margin, measurement gain | at least 55 deg | 78.0 deg | pm |
| Phase margin, calibration gain | at least 55 deg | 90.0 deg | pm |
| Calibration gain | 29.5 to 30.5 dB | 30.16 dB | pm |
| Residual after the code search, 20 mismatch samples | at most -40 dBm | -34.79 dBm at worst, 11 samples outside | trim |
| Offset before trim, 20 mismatch samples | reported | -36.36 to -26.64 dBm | trim |

The same run holds the slow_cold and fast_hot corners. There the whole
channel calibrates in 56 cycles and reads within 0.81 dB of its fit, but the
trim step reaches 0.648 of the -40 dBm equivalent at slow_cold, and the last
burst of the whole bench settles to 0.0504 dB at fast_hot against 0.05 dB.
These rows and every other open item are listed with their figures in
signoff/pending, which CI prints.

## 2. Use

The sign-off command `signoff` must be on PATH. The project needs it and does
not ship it. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure is on the list in signoff/pending.

The Python packages of the post scripts and tests (requirements.txt) are
installed by the Makefile into a virtual environment in build/venv, because
the system's python3 refuses pip installs. KLayout, Magic, Netgen, ngspice
and Icarus Verilog are the machine's own.

Run the whole channel at the typical corner (calibration, code, residual and
readings at -32, -30, -20 and -10 dBm). It is one ngspice run of about
35 minutes, and its results go to build/signoff/valdetect.sim.whole:

    make whole

Draw the detector core into build/layout/detcore.gds, and render its
picture into doc/detcore_layout.png:

    make layout
    make layout-picture

Break the pre-trim offset down by device group over 20 mismatch samples at
tt (about 15 minutes, results on the terminal, decks in build/breakdown):

    make breakdown

Run the tests (product tests, the logic bench and `signoff run` on every
configuration in signoff/):

    make test

`.ci/run` installs what the tests use and calls `make test`.

## 3. Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: detcore, biasgen (with the trim reference), trimdac, bbamp, strongarm, cal_sar (d_cosim view), channel and the top valdetect |
| rtl/ | cal_sar in SystemVerilog and its d_cosim wrapper |
| layout/ | detcore.py, the KLayout script that draws the core on the kit's PCells, and picture.py, which renders doc/detcore_layout.png from the built GDS |
| benches/ | ngspice decks, command benches and post scripts: rl, core_rl, ppe, whole, caledge, trim, noise, pm, dac, trimstart, comp, comp_offset, and the breakdown of the pre-trim offset (`make breakdown`) |
| valdetect/ | power-point extraction, square-law fit and the -40 dBm equivalent |
| sizing/ | gm/ID and gm/IC table generators and their tables |
| signoff/ | sign-off configurations (valdetect, detcore), locked limits and the pending list |
| doc/ | design review, design failures and the layout picture |
| tests/ | product tests, logic bench, test cases and planted faults |

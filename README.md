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

The table below gives the figures of one `bash .ci/run` on a fresh clone of
commit ab2e01e on 2026-12-23 (run 1), at tt (1.2 V, 27 C), slow_cold (ss,
1.14 V, -40 C) and fast_hot (ff, 1.26 V, 125 C). Every figure comes from the
schematic with estimated wire loads and the coupling plates' bottom-plate
loads. The core is drawn, DRC and LVS clean, but its return loss misses the
limit on the extracted netlist, so no channel figure comes from the
extracted core yet (the last row is the only extracted one). No figure
comes from a model. In run 1 signoff voided the ppe bench at tt and
slow_cold, because an operating point of its code search failed. The code
search now starts every operating point afresh, and the ppe figures of
those two corners (marked *) come from run 2, the same run on commit
592fef7.

| Quantity | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Differential return loss, 76 GHz | at least 10 dB | 11.63 dB | 11.16 dB | 11.70 dB | rl |
| Differential return loss, 81 GHz | at least 10 dB | 11.30 dB | 10.84 dB | 11.41 dB | rl |
| Power-point error, -30 to -10 dBm | at most 1 dB | 0.468 dB* | 0.134 dB* | 0.834 dB | ppe |
| Trim step over V(-40) | at most 0.5 | 0.494* | 0.477* | 0.460 | ppe |
| Trim range, 63 steps, in V(-40) | | 31.1* | 30.0* | 29.0 | ppe |
| Calibration, cycles from start to done | at most 64 | 56 | 56 | 56 | whole |
| Residual after calibration | at most -40 dBm | -47.79 dBm | -46.14 dBm | -50.54 dBm | whole |
| Error at -30, -20, -10 dBm against the fit | at most 1 dB | 0.468 dB | 0.044 dB | 0.753 dB | whole |
| Readings at -30, -20, -10 dBm | | 1.60, 16.97, 193.5 mV | 1.96, 19.93, 198.8 mV | 1.24, 12.83, 163.4 mV | whole |
| Settling of the bursts, last two 10 ns windows | at most 0.05 dB | 0.036 dB | 0.129 dB | 0.004 dB | whole |
| Calibration next to the carry 47 to 48, code error | within 1 | 0 | 0 | 0 | caledge |
| Supply current | at most 2 mA | 1.78 mA | | | whole |
| Output noise, 1 kHz to 1 MHz (.noise estimate) | at most -45 dBm | -45.43 dBm | | | noise |
| Phase margin, measurement gain | at least 55 deg | 63.8 deg | 65.6 deg | 59.1 deg | pm |
| Phase margin, calibration gain | at least 55 deg | 90.6 deg | 91.2 deg | 90.6 deg | pm |
| Amplifier GBW, measurement gain | at least 35 MHz | 61.0 MHz | 84.3 MHz | 38.4 MHz | pm |
| Calibration settling time constant | at most 150 ns | 119 ns | 132 ns | 137 ns | pm |
| Follower margin below vdd at the -8 dBm output | at least 0.1 V | 0.305 V* | 0.134 V* | 0.519 V | ppe |
| DC transfer gain error at the -8 dBm output | within 0.1 dB | 0.047 dB* | 0.008 dB* | 0.337 dB | ppe |
| StrongARM trip sigma, 20 samples, 0.30 V common mode | at most 1 mV | 0.57 mV | | | comp_offset |
| Residual after the code search, 20 samples | at most -40 dBm | -26.55 dBm, 7 outside | | | trim |
| Offset before trim, 20 samples | reported | -50.7 to -24.2 dBm | | | trim |
| Return loss at 81 GHz, extracted core alone | at least 10 dB | 9.12 dB | 9.13 dB | 8.89 dB | core_rl |

The misses are listed with their figures and reasons in signoff/pending,
which CI prints, and their attempts in doc/failures.rst. Bench wall times in
run 1 (8 cores, all benches sharing them): whole 38 to 40 minutes a corner,
ppe 21 to 22, trim 12 to 15 a sample, rl 6, noise 4, caledge 4, and under a
minute each for pm, dac, trimstart, comp and comp_offset. The whole run took
70 minutes.

![detcore layout](doc/detcore_layout.png)

The picture shows the drawn core (about 160 by 96 µm), rendered from
build/layout/detcore.gds by layout/picture.py.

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

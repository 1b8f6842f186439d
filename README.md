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

Every figure below comes from a transistor-level run, with the detector core
taken from its extracted layout (capacitance only), except in runs B and A
and where the model, the logic testbench or the flow is named. The runs are:

- M: the CI run of commit acb0dc9 (`bash .ci/run` on a fresh clone with an
  empty HOME, 2026-12-24 from 05:23, 65 minutes), from
  build/signoff/valdetect/spec. Both configurations ended SIGNOFF OPEN:
  every failure is in signoff/pending.
- B: `benches/breakdown.py --groups channel --samples 100 --first-seed 101`
  (schematic core, 2026-12-23);
- A: the pm bench on bbamp alone (no core, 2026-12-23).

The datasheet, doc/datasheet.rst, gives the same run's figures as min, typ
and max with its plots.

| Quantity | Limit | tt | slow_cold | fast_hot | Bench, run |
|---|---|---|---|---|---|
| Differential return loss, 76 GHz | at least 10 dB | 9.50 dB | 9.49 dB | 9.26 dB | rl, M |
| Differential return loss, 81 GHz | at least 10 dB | 9.16 dB | 9.16 dB | 8.93 dB | rl, M |
| Power-point error, -30 to -10 dBm | at most 1 dB | 0.461 dB | 0.164 dB | 0.785 dB | ppe, M |
| Power-point error, -32 to -8 dBm | at most 1 dB | 0.451 dB | 0.193 dB | 0.947 dB | ppe, M |
| Responsivity at the output, against the typical 1.643 V/mW | within 1.5 dB | 1.643 V/mW (+0.001 dB) | 1.887 V/mW (+0.60 dB) | 1.274 V/mW (-1.11 dB) | ppe, M |
| Trim step over V(-40) | at most 0.5 | 0.477 | 0.484 | 0.454 | ppe, M |
| Trim range, 63 steps, in V(-40) | | 30.1 | 30.5 | 28.6 | ppe, M |
| Follower margin below vdd at the -8 dBm output | at least 0.1 V | 0.327 V | 0.147 V | 0.547 V | ppe, M |
| DC transfer gain error at the -8 dBm output | within 0.1 dB | 0.046 dB | 0.007 dB | 0.259 dB | ppe, M |
| Calibration, cycles from start to done | at most 64 | 56 | 56 | 56 | whole, M |
| Code found | | 28 | 27 | 30 | whole, M |
| Residual after calibration | at most -40 dBm | -55.80 dBm | -51.63 dBm | -47.87 dBm | whole, M |
| Error at -30, -20, -10 dBm against the fit | at most 1 dB | 0.438 dB | 0.113 dB | 0.698 dB | whole, M |
| Readings at -30, -20, -10 dBm | | 1.56, 16.25, 185.1 mV | 1.84, 19.09, 192.0 mV | 1.20, 12.30, 154.5 mV | whole, M |
| Settling of the bursts, last two 10 ns windows | at most 0.05 dB | 0.019 dB | 0.040 dB | 0.011 dB | whole, M |
| Supply current | at most 2 mA | 1.85 mA | 1.79 mA | 1.87 mA | whole, M |
| Calibration with the true code at 47, found less true | within 1 code | 0 | 0 | 0 | caledge, M |
| Model against the transistors at -20 dBm (model output less transistors') | within 0.5 dB | -0.130 dB | -0.140 dB | -0.094 dB | model, M |
| Output noise, 1 kHz to 1 MHz (.noise estimate) | at most -45 dBm | -45.19 dBm | | | noise, M |
| Closed-loop peaking, measurement gain | at most 2 dB | 0.20 dB | 1.83 dB | 0.70 dB | pm, M |
| Phase margin, measurement gain | at least 55 deg | 68.5 deg | 84.7 deg | 58.1 deg | pm, M |
| Amplifier GBW, measurement gain | at least 35 MHz | 46.3 MHz | 46.0 MHz | 36.2 MHz | pm, M |
| Calibration settling time constant | at most 150 ns | 119 ns | 135 ns | 135 ns | pm, M |
| Comparator trip spread, 20 samples, 0.30 and 0.45 V | at most 1 mV | 0.57, 0.52 mV | | | comp_offset, M |
| Trim DAC largest step error | at most 0.1 | 0.0002 | 0.0006 | 0.0002 | dac, M |
| Trim reference start time | at most 10 us | 2.86 us | 3.07 us | 2.66 us | trimstart, M |
| Residual after the code search, 20 samples | at most -40 dBm | -27.46 dBm, 9 over the limit, 10 beyond the trim range | | | trim, M |
| Offset before trim, mean and sigma | reported | -5.1 and 18.8 V(-40) (20 samples); sigma 16.9 (100 samples) | | | trim, M; breakdown, B |
| Residual at -40 C with the code found at 27 C, samples 1 to 5 | reported | -40.46 to -34.71 dBm | | | trim, M |
| Logic testbench around the model: failed checks, unknown outputs after reset | 0 each | 0, 0 | | | logic, M |
| cal_sar flow: violations after detailed routing | 0 | 0 | | | flow, M |
| cal_sar flow: setup and hold slack, slow corner, 5 % derate | at least 0 ns | 38.80, 0.329 ns | | | flow, M |
| cal_sar flow: setup and hold slack, fast corner, 5 % derate | at least 0 ns | 39.39, 0.107 ns | | | flow, M |

Run M's detcore configuration ended SIGNOFF OPEN (DRC, LVS and PEX pass;
core_rl open as listed). signoff's spec/table.md and values.csv mark every
valdetect row "on the schematic", while the cells.spice of each run folder
holds the extracted detcore, as the plots' footnotes say.

The misses are listed with their figures and reasons in signoff/pending,
which CI prints, and their attempts in doc/failures.rst. Wall times in run
M, from the file times of signoff's run folders, with eight runs side by
side: whole 28.3, 29.7 and 27.5 minutes at tt, slow_cold and fast_hot, ppe
25.3 to 26.3, model 8.0 to 8.9, trim 7.1 to 10.3 minutes a sample (8.1 on
average; samples 1 to 5 also read -40 C), noise 5.4, caledge 4.2 to 4.9,
rl 2.9 to 3.1, flow 1.3, dac 0.2, logic, comp_offset, pm, trimstart and
comp 0.2 or less a run. The valdetect spec stage took 2989 s and the faults
stage 832 s after it; the planted model fault reruns the model bench
at the three corners on two jobs. The detcore configuration took under a
minute before them. Every bench ran about 30 % slower than in the CI run of
commit 1c5d2ff the same morning (whole 21.1 to 22.5 minutes there), on
decks that differ only in the model bench.

![detcore layout](doc/detcore_layout.png)

The picture shows the drawn core (about 160 by 96 µm), rendered from
build/layout/detcore.gds by layout/picture.py.

## 2. Use

The sign-off command `signoff` must be on PATH. The project needs it and does
not ship it. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failure is on the list in signoff/pending.

The Python packages of the post scripts, tests and plots (requirements.txt)
are installed by the Makefile into a virtual environment in build/venv,
because the system's python3 refuses pip installs. KLayout, Magic, Netgen,
ngspice, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts
($FLOW_HOME) are the machine's own. The flow's constraints source the port
budget procedures that signoff ships (/opt/signoff/sdc.tcl).

Run the whole channel at one corner (calibration, code, residual and
readings at -32, -30, -20 and -10 dBm) on the extracted core. It is one
ngspice run of about 25 minutes on one core (23.4 at tt beside four to six
other runs, 2026-12-23), and its results go to build/whole/CORNER:

    make whole CORNER=fast_hot

Run the logic testbench around the model in Icarus (seconds), or cal_sar
through the stock OpenROAD flow with its routing and slack figures (about a
minute on two threads, reports in build/flow/cal_sar):

    make logic
    make flow

The flow runs from synthesis to the finished, routed block. Its `make lvs`
step fails on the flow as installed here and is not run.

Draw the datasheet plots into doc/ and write the datasheet's tables from a
finished sign-off run in build/signoff/valdetect, naming that run:

    make plots RUN="CI run of commit acb0dc9, 2026-12-24"
    build/venv/bin/python doc/characteristics.py --run "CI run of commit acb0dc9, 2026-12-24"

Draw the detector core into build/layout/detcore.gds, and render its
picture into doc/detcore_layout.png:

    make layout
    make layout-picture

Break the pre-trim offset down by device group over 20 mismatch samples at
tt (about 15 minutes, results on the terminal, decks in build/breakdown):

    make breakdown

`benches/breakdown.py --groups hbt --samples 100 --first-seed 101` draws
other samples and runs the core's HBTs alone; `--groups amp` breaks bbamp
down.

Compare the whole bench's solver settings (KLU, trapezoidal, reltol 3e-5,
no pacing source in the bursts) with reltol 1e-5 and 1e-4, with the
earlier Gear settings and with Gear and trapezoidal references of reltol
1e-6, on the extracted core (nine ngspice runs, at most one a core; the
Gear reference took 10.6 minutes beside five other runs; results on the
terminal, decks in build/numerics; `build/venv/bin/python
benches/numerics.py NAME ...` runs some of them):

    make numerics

Run the tests (product tests and `signoff run` on every configuration in
signoff/, whose benches include the model, the logic testbench and the flow):

    make test

`.ci/run` installs what the tests use and calls `make test`.

## 3. Files

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: detcore, biasgen (with the trim reference), trimdac, bbamp, strongarm, cal_sar (d_cosim view), channel and the top valdetect |
| rtl/ | cal_sar in SystemVerilog and its d_cosim wrapper |
| model/ | valdetect.sv, the real-number model of the channel, which instantiates rtl/cal_sar.sv |
| flow/ | the stock OpenROAD flow of cal_sar on ihp-sg13g2: settings, constraints, hooks and flow.py, which runs it and reads routing and slack |
| layout/ | detcore.py, the KLayout script that draws the core on the kit's PCells, and picture.py, which renders doc/detcore_layout.png from the built GDS |
| benches/ | ngspice decks, command benches and post scripts: rl, core_rl, ppe, whole, caledge, trim, noise, pm, dac, trimstart, comp, comp_offset, model (block runs, the model in Icarus and the -20 dBm comparison), logic (the testbench around the model), the breakdown of the pre-trim offset (`make breakdown`) and the numerical floor (`make numerics`) |
| valdetect/ | power-point extraction, square-law fit, the -40 dBm equivalent, the expansion fit and the settling time constant |
| sizing/ | gm/ID and gm/IC table generators and their tables |
| signoff/ | sign-off configurations (valdetect, detcore), locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the datasheet's plots and layout picture, plots.py, which draws the plots from a sign-off run, and characteristics.py, which writes the datasheet's tables from it |
| tests/ | product tests, the logic testbench (cal_sar_tb.sv), test cases and planted faults |

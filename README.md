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

Every figure below comes from run T, the CI run of commit 6434d2d
(`bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25 from
22:54, 33 minutes of wall time, nothing else running), from
build/signoff/valdetect/spec and build/signoff/crossing/spec. The rows are
transistor-level ngspice runs with the detector core taken from its
extracted layout (capacitance only), except the logic and flow rows. The
detcore configuration (DRC, LVS, extraction, core_rl) and the valdetect
configuration both ended SIGNOFF OPEN, with every failure in
signoff/pending, the crossing configuration ended SIGNOFF PASS, and the
planted faults bbamp_feedback_length, trimdac_missing_finger, sar_polarity
and model_power_unit were caught. signoff's table.md and values.csv mark
every valdetect row "on the schematic", while the cells.spice of each run
folder holds the extracted detcore. The datasheet, doc/datasheet.rst, gives
the same run's figures as min, typ and max with its plots.

The table below lists every row of signoff/valdetect.toml with its figure
at each corner.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| return_loss_76 | at least 10 dB | 9.505 | 9.491 | 9.266 | rl |
| return_loss_81 | at least 10 dB | 9.155 | 9.156 | 8.931 | rl |
| power_point_error | at most 1 dB | 0.4676 | 0.1721 | 0.7888 | ppe |
| trim_lsb | at most 0.5 | 0.48 | 0.4875 | 0.4565 | ppe |
| error_band_wide | at most 1 dB (stretch) | 0.4563 | 0.195 | 0.96 | ppe |
| responsivity_spread | at least -1.5 and at most 1.5 dB (stretch) | -0.018 | 0.588 | -1.134 | ppe |
| calibration_cycles | at most 64 cycles | 56 | 56 | 56 | whole |
| residual_zero | at most -40 dBm | -55.74 | -51.58 | -47.82 | whole |
| residual_zero_mismatch | at most -40 dBm, out of reach | -59.41 to -27.04 dBm (20 samples, 7 over the limit) |  |  | trim |
| offset_before_trim | reported (stretch) | -35.23 to -24.52 dBm; 0.95 mean and 18.1 sigma V(-40) (20 samples) |  |  | trim |
| output_noise | at most -45 dBm | -45.17 |  |  | noise |
| phase_margin_measure | at least 55 deg | 67.5 | 82.88 | 57.15 | pm |
| phase_margin_calibrate | at least 55 deg | 90.02 | 90.48 | 90.38 | pm |
| supply_current | at most 2 mA | 1.857 |  |  | whole |
| channel_typical | at most 1 dB | 0.449 |  |  | whole |
| channel_corners | at most 1 dB | 0.449 | 0.1298 | 0.6985 | whole |
| model_agreement | at most 0.5 dB | 0.131 | 0.1385 | 0.0981 | model |
| logic_bench | at most 0 | 0 |  |  | logic |
| logic_reset | at most 0 | 0 |  |  | logic |
| flow_routing | at most 0 | 0 |  |  | flow |
| flow_setup_slow | at least 0 ns | 38.8 |  |  | flow |
| flow_hold_slow | at least 0 ns | 0.3287 |  |  | flow |
| flow_setup_fast | at least 0 ns | 39.39 |  |  | flow |
| flow_hold_fast | at least 0 ns | 0.1074 |  |  | flow |
| ppe_settled | at most 0.05 dB | 0.0143 | 0.0247 | 0.0161 | ppe |
| ppe_zero_floor | at most 0.1 | 0 | 0 | 0 | ppe |
| rl_zero_floor | at most 0.1 | 1.312e-08 | 1.407e-07 | 1.033e-06 | rl |
| return_loss_cm_76 | at least 10 dB | 13.67 | 14.25 | 12.49 | rl |
| return_loss_cm_81 | at least 10 dB | 13.37 | 13.94 | 12.25 | rl |
| noise_zero_floor | at most 0.1 | 0 |  |  | noise |
| trim_zero_floor | at most 0.1 | 0 (20 samples) |  |  | trim |
| whole_settled | at most 0.05 dB | 0.0203 | 0.0424 | 0.013 | whole |
| zero_ripple | at most 0.1 | 0 | 0 | 0 | whole |
| zero_cm_ripple | at most 1 mV | 0 | 0 | 0.0001 | whole |
| residual_after_powerup | at most -40 dBm |  | -51.6 |  | powerup |
| follower_headroom | at least 0.1 V | 0.3193 | 0.1424 | 0.5316 | ppe |
| follower_gain | at least -0.1 and at most 0.1 dB | 0.0435 | 0.0063 | 0.2503 | ppe |
| calibration_edge | at least -1 and at most 1 | 0 | 0 | 0 | caledge |
| residual_half_step | at least -0.5 and at most 0.5 | -0.0551 | -0.1437 | 0.3555 | ppe |
| calibration_gain | at least 29.5 and at most 30.5 dB | 30.17 | 30.2 | 29.84 | pm |
| phase_margin_max_load | at least 55 deg | 67.5 | 82.88 | 57.15 | pm |
| phase_margin_max_load_calibrate | at least 55 deg | 90.02 | 90.48 | 90.38 | pm |
| cmfb_phase_margin | at least 55 deg | 62.84 | 64.24 | 59.47 | pm |
| cmfb_phase_margin_calibrate | at least 55 deg | 68.12 | 71.39 | 61.78 | pm |
| amplifier_gbw | at least 35 MHz | 46.98 | 49.31 | 36.01 | pm |
| amplifier_peaking | at most 2 dB | 0 | 1.654 | 0.634 | pm |
| amplifier_peaking_calibrate | at most 2 dB | 0 | 0 | 0 | pm |
| calibration_settling | at most 150 ns | 122.2 | 137.5 | 138.8 | pm |
| trim_reference_startup | at least 0.99 and at most 1.01 | 1 | 1 | 1 | trimstart |
| trim_reference_start_time | at most 10 us | 0.35 | 1 | 0.16 | trimstart |
| trim_dac_dnl | at most 0.1 | 0.0001662 | 0.0006085 | 0.00021 | dac |
| trim_dac_half_step | at least 0.95 and at most 1.05 | 0.998 | 0.9993 | 0.9904 | dac |
| trim_dac_compliance | at least 0.95 | 0.977 | 0.9833 | 0.9905 | dac |
| comparator_decisions | at least 8 | 8 | 8 | 8 | comp |
| comparator_delay | at most 50 ns | 9.02 | 10.32 | 9.24 | comp |
| comparator_offset_sigma | at most 1 mV | 0.572 (20 samples) |  |  | comp_offset |
| comparator_offset_sigma_high | at most 1 mV | 0.519 (20 samples) |  |  | comp_offset |

The crossing configuration (signoff/crossing.toml) holds the amplifier's
loops and a calibration from power-up at slow_cold_fast_rc: slow MOS at
1.14 V and -40 C with best-case resistors and capacitors and worst-case
HBTs.

| Row | Limit | slow_cold_fast_rc | Bench |
|---|---|---|---|
| cmfb_phase_margin | at least 55 deg | 59.14 | pm |
| cmfb_phase_margin_calibrate | at least 55 deg | 64.47 | pm |
| phase_margin_measure | at least 55 deg | 58.75 | pm |
| phase_margin_calibrate | at least 55 deg | 89.71 | pm |
| calibration_gain | at least 29.5 and at most 30.5 dB | 30.03 | pm |
| amplifier_gbw | at least 35 MHz | 61.3 | pm |
| amplifier_peaking | at most 2 dB | 1.487 | pm |
| amplifier_peaking_calibrate | at most 2 dB | 0 | pm |
| calibration_settling | at most 150 ns | 91.35 | pm |
| residual_after_powerup | at most -40 dBm | -48.54 | powerup |
| powerup_calibration_cycles | at most 64 cycles | 57 | powerup |
| powerup_settled | at most 0.05 dB | 0.0049 | powerup |
| powerup_zero_ripple | at most 0.1 | 0 | powerup |
| powerup_zero_cm_ripple | at most 1 mV | 0 | powerup |

The core_return_loss_81 row of the detcore configuration read 9.12 dB at
tt, 9.13 dB at slow_cold and 8.89 dB at fast_hot (limit 10). The
common-mode return loss (both lines in phase from 25 ohm) is met with more
than 2 dB to spare, while the differential one is not. A port-terminated
input network met all three differential rows on a redrawn core (10.12 dB
at 81 GHz at worst, common mode 13.95 dB) but missed ppe_settled, the model
bench's settling check and two trim operating points at fast_hot and under
mismatch, so it was not kept (doc/failures.rst 1.14, 3.6).

The misses are listed with their figures and reasons in signoff/pending,
which CI prints, and their attempts in doc/failures.rst. .ci/run prints the
run's CPU time (user and system time of every process that it waits for)
at its end. Run T took 147.1 CPU-minutes (user 145m51.5s, system 1m13.7s),
within the 150 that fit into 120 minutes on two cores.

Every bench prints its own time into its log, and .ci/run sums them per
bench through benches/cputime.py. The command benches print the CPU time
of their simulations. The decks print ngspice's analysis time, which
follows the wall clock and so reads high on a loaded machine. The benches
of run T summed to 146.2 minutes:

| Configuration | Stage | Bench | Runs | Minutes |
|---|---|---|---|---|
| crossing | spec | pm | 1 | 0.1 |
| crossing | spec | powerup | 1 | 7.7 |
| detcore | spec | core_rl | 3 | 1.3 |
| valdetect | fault bbamp_feedback_length | pm | 3 | 0.3 |
| valdetect | fault detector_re_rppd | rl | 3 | 3.7 |
| valdetect | fault model_power_unit | logic | 1 | 0.1 |
| valdetect | fault sar_polarity | logic | 1 | 0.1 |
| valdetect | fault trimdac_missing_finger | dac | 3 | 0.5 |
| valdetect | spec | caledge | 3 | 4.3 |
| valdetect | spec | comp | 3 | 0.2 |
| valdetect | spec | comp_offset | 20 | 2.3 |
| valdetect | spec | dac | 3 | 0.6 |
| valdetect | spec | flow | 1 | 1.3 |
| valdetect | spec | logic | 1 | 0.1 |
| valdetect | spec | model | 3 | 12.9 |
| valdetect | spec | noise | 1 | 1.5 |
| valdetect | spec | pm | 3 | 0.3 |
| valdetect | spec | powerup | 1 | 8.1 |
| valdetect | spec | ppe | 3 | 21.6 |
| valdetect | spec | rl | 3 | 4.3 |
| valdetect | spec | trim | 20 | 32.2 |
| valdetect | spec | trimstart | 3 | 0.4 |
| valdetect | spec | whole | 3 | 42.3 |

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
ngspice run of about 15 minutes on one core (13.9 CPU minutes at tt,
2026-12-24, doc/failures.rst 2.20), and its results go to build/whole/CORNER:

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

Run the trim bench's operating points and code sweep on mismatch seeds
that CI does not run (seeds 101 to 200 by default, four at once, one
folder a seed and a summary in build/trimseeds/seeds.txt):

    make trimseeds

All 100 seeds passed on the circuit of commit a68f37d (2026-12-25, 135.6
CPU minutes, 19.2 minutes on eight jobs, doc/failures.rst 1.16).

`benches/breakdown.py --groups hbt --samples 100 --first-seed 101` draws
other samples and runs the core's HBTs alone; `--groups amp` breaks bbamp
down.

Compare the whole bench's solver settings (KLU, trapezoidal, reltol 3e-5,
bursts at trtol 50 paced near 12 steps a period) with reltol 1e-5 and 1e-4, with the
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
| benches/ | ngspice decks, command benches and post scripts: rl, core_rl, ppe, whole, powerup (with whole, on the shared bursts.sp), caledge, trim, noise, pm, dac, trimstart, comp, comp_offset, model (block runs, the model in Icarus and the -20 dBm comparison), logic (the testbench around the model), the breakdown of the pre-trim offset (`make breakdown`) and the numerical floor (`make numerics`) |
| valdetect/ | power-point extraction, square-law fit, the -40 dBm equivalent, the expansion fit and the settling time constant |
| sizing/ | gm/ID and gm/IC table generators and their tables |
| signoff/ | sign-off configurations (valdetect, detcore, crossing), locked limits and the pending list |
| doc/ | datasheet, design review, design failures, the datasheet's plots and layout picture, plots.py, which draws the plots from a sign-off run, and characteristics.py, which writes the datasheet's tables from it |
| tests/ | product tests, the logic testbench (cal_sar_tb.sv), test cases and planted faults |

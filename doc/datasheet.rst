.. ============================================================================
.. datasheet.rst   valdetect datasheet
.. ============================================================================

=========================================================
valdetect: self-calibrating mm-wave power detector channel
=========================================================

valdetect measures the differential-mode power on a 100 ohm line at 76 to
81 GHz for the built-in self-test of a radar transceiver in IHP SG13G2. A
common-emitter differential square-law detector taps the line through MIM
capacitors and carries the power in its summed collector current. Its output
is taken against a replica with no RF input, buffered at 0 dB into a
differential DC voltage for the radar's ADC, and nulled at start-up by a 6-bit
trim found by a successive-approximation search.

Every figure in this datasheet comes from run T, the CI run of commit
6434d2d (2026-12-25 from 22:54, `bash .ci/run` on a fresh clone with an
empty HOME, `signoff run` on the crossing, detcore and valdetect
configurations), unless its line names another run. All are
transistor-level ngspice runs with the detector core
taken from its extracted layout (capacitance only), except the model's own
figures in section 6 and the logic and flow figures in section 5.

1. Features
===========

- Square-law response from -32 to -8 dBm at 79 GHz, power-point error within
  1 dB of a one-parameter fit from -30 to -10 dBm at every corner.
- Common-mode return loss above 12 dB at 76 and 81 GHz at every corner.
- Start-up calibration in 57 clock cycles with the RF off: a 6-bit base-side
  trim that rounds to the nearest step, found at 30 dB of extra gain.
- Residual zero after calibration below the -40 dBm equivalent in
  whole-circuit runs at every corner without mismatch. Under mismatch the
  trim range does not cover every part (section 8).
- One 1.2 V supply, 1.86 mA at the typical corner.
- Detector and replica drawn as one matched core of about 160 by 96 µm.
- A real-number SystemVerilog model of the channel whose parameters come from
  block runs at each corner.

2. Block diagram and pins
=========================

The channel contains the detector core (detcore), its bias (biasgen), the trim
DAC (trimdac), the two-stage Miller amplifier (bbamp), the StrongARM
comparator (strongarm) and the search logic (cal_sar).

::

   rfp,rfn --Cc x4--> detcore --det,rep--> bbamp --outp,outn--> ADC
                        ^    ^                | ^cal
            trimd,trimr |    | ibc            v |
                     trimdac  biasgen <-ibias strongarm --comp--> cal_sar <-clk,start
                        ^                       ^strobe             |
                        +----------code[5:0]----+-------------------+ done, code

The top level is the subcircuit ``valdetect`` in spice/valdetect.sp, with the
pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - rfp, rfn
     - in
     - 100 ohm differential, AC coupled
     - RF tap
   * - vdd, vss
     - supply
     - 1.2 V
     - one supply for analog and logic
   * - ibias
     - in
     - 10 µA into the pin
     - bias current, temperature independent
   * - clk
     - in
     - 10 MHz, 1.2 V CMOS
     - calibration clock
   * - start
     - in
     - 1.2 V CMOS
     - low holds the logic idle; a rising edge starts one calibration
   * - outp, outn
     - out
     - differential DC, common mode 0.36 V
     - outp - outn rises with RF power
   * - done
     - out
     - 1.2 V CMOS
     - high once calibration has finished
   * - code0 to code5
     - out
     - 1.2 V CMOS
     - trim code, code0 the least significant bit

3. Operating conditions
=======================

The channel is specified over the conditions below. The corners combine them
as tt (typical process, 1.2 V, 27 C), slow_cold (slow MOS, worst-case
resistors, capacitors and HBTs, 1.14 V, -40 C) and fast_hot (fast MOS,
best-case passives and HBTs, 1.26 V, 125 C). A fourth corner,
slow_cold_fast_rc, crosses slow MOS at 1.14 V and -40 C with best-case
resistors and capacitors and worst-case HBTs, and holds the amplifier's
loops and a calibration from power-up (section 4).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Bias current into ibias
     -
     - 10
     -
     - µA
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - RF frequency
     - 76
     - 79
     - 81
     - GHz
   * - RF input power, specified band
     - -30
     -
     - -10
     - dBm
   * - Load on outp and outn, each to ground
     -
     -
     - 2
     - pF

start must be held low for at least 10 µs (100 clock cycles at 10 MHz) after
the supply and the bias current are present. After a 100 ns supply ramp the
trim DAC's current comes within 1 % of its final value 9.85 µs (tt),
10.49 µs (slow_cold) and 10.03 µs (fast_hot) after the supply is up
(trimstart bench), and the first decision that depends on its scale comes
about 2 µs after start. With start raised 10 µs after the supply is up, the
whole circuit calibrated in 57 cycles to the code of the DC search at each
corner, with a residual of -55.78 dBm at tt, -51.60 dBm at slow_cold and
-47.81 dBm at fast_hot (powerup bench, `signoff sim` runs of 2026-12-25 on
the extracted core). The outputs are valid once done is high.

4. Electrical characteristics
=============================

The response is read as outp - outn against input power. The typical
responsivity is 1.636 V/mW at the output (ppe bench at tt), and the
-40 dBm equivalent, V(-40), is 152.6 µV at tt, 180.0 µV at slow_cold and
118.9 µV at fast_hot, taken from the fit over the -32 and -30 dBm points.
Min and max are taken over the three corners, and typ is the tt figure. Rows
that the specification states at the typical corner only have no min or max.

.. begin generated characteristics

.. Generated by doc/characteristics.py from CI run of commit 6434d2d, 2026-12-25; do not edit by hand.

The table below gives the RF input and square-law figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Differential return loss, 76 GHz
     - 9.266
     - 9.505
     - 9.505
     - dB
     - at least 10
   * - Differential return loss, 81 GHz
     - 8.931
     - 9.155
     - 9.156
     - dB
     - at least 10
   * - Common-mode return loss, 76 GHz
     - 12.49
     - 13.67
     - 14.25
     - dB
     - at least 10
   * - Common-mode return loss, 81 GHz
     - 12.25
     - 13.37
     - 13.94
     - dB
     - at least 10
   * - Power-point error, -30 to -10 dBm
     - 0.1721
     - 0.4676
     - 0.7888
     - dB
     - at most 1
   * - Power-point error, -32 to -8 dBm
     - 0.195
     - 0.4563
     - 0.96
     - dB
     - at most 1 (stretch)
   * - Responsivity against the typical value
     - -1.134
     - -0.018
     - 0.588
     - dB
     - at least -1.5, at most 1.5 (stretch)
   * - Trim step over V(-40)
     - 0.4565
     - 0.48
     - 0.4875
     - 
     - at most 0.5
   * - Follower margin below vdd at the -8 dBm output
     - 0.1424
     - 0.3193
     - 0.5316
     - V
     - at least 0.1
   * - DC transfer gain error at the -8 dBm output
     - 0.0063
     - 0.0435
     - 0.2503
     - dB
     - at least -0.1, at most 0.1

The table below gives the calibration and whole-channel figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Clock cycles from start to done
     - 56
     - 56
     - 56
     - cycles
     - at most 64
   * - Residual after calibration, no RF
     - -55.74
     - -55.74
     - -47.82
     - dBm
     - at most -40
   * - Residual after the DC code search, in code steps
     - -0.1437
     - -0.0551
     - 0.3555
     - 
     - at least -0.5, at most 0.5
   * - Code error with the true code at 47 to 48
     - 0
     - 0
     - 0
     - 
     - at least -1, at most 1
   * - Error at -30, -20 and -10 dBm against the channel's fit
     - 0.1298
     - 0.449
     - 0.6985
     - dB
     - at most 1
   * - Supply current
     - 
     - 1.857
     - 
     - mA
     - at most 2
   * - Output noise, 1 kHz to 1 MHz (.noise estimate)
     - 
     - -45.17
     - 
     - dBm
     - at most -45

The table below gives the amplifier, comparator and trim figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Phase margin, measurement gain
     - 57.15
     - 67.5
     - 82.88
     - deg
     - at least 55
   * - Phase margin, calibration gain
     - 90.02
     - 90.02
     - 90.48
     - deg
     - at least 55
   * - Loop unity-gain frequency, measurement gain
     - 36.01
     - 46.98
     - 49.31
     - MHz
     - at least 35
   * - Calibration gain
     - 29.84
     - 30.17
     - 30.2
     - dB
     - at least 29.5, at most 30.5
   * - Settling time constant, calibration gain
     - 122.2
     - 122.2
     - 138.8
     - ns
     - at most 150
   * - CMFB phase margin, measurement gain
     - 59.47
     - 62.84
     - 64.24
     - deg
     - at least 55
   * - CMFB phase margin, calibration gain
     - 61.78
     - 68.12
     - 71.39
     - deg
     - at least 55
   * - Comparator clock-to-output delay
     - 9.02
     - 9.02
     - 10.32
     - ns
     - at most 50
   * - Trim DAC largest step error
     - 0.0001662
     - 0.0001662
     - 0.0006085
     - 
     - at most 0.1
   * - Calibration half-step over the code step
     - 0.9904
     - 0.998
     - 0.9993
     - 
     - at least 0.95, at most 1.05
   * - Trim reference start time after the supply is up
     - 0.16
     - 0.35
     - 1
     - us
     - at most 10

The table below gives the model figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Model against transistors at -20 dBm
     - 0.0981
     - 0.131
     - 0.1385
     - dB
     - at most 0.5

The table below gives the mismatch figures over 20 samples at the typical corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Median
     - Max
     - Unit
     - Limit
     - Samples over
   * - Offset before trim
     - -35.23
     - -28.18
     - -24.52
     - dBm
     - reported (stretch)
     - 
   * - Residual after the code search
     - -59.41
     - -46.69
     - -27.04
     - dBm
     - at most -40
     - 7

The table below gives the trim bench's own figures over the same samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Offset before trim, mean and sigma
     - 0.9 and 18.1 V(-40)
   * - Samples whose offset lies beyond the trim range
     - 8 of 20
   * - Residual at -40 C with the code found at 27 C, samples 1 to 5
     - -35.45 to -29.56 dBm

.. end generated characteristics

.. image:: plot_powerpoints.png
   :alt: output and power-point error against input power at three corners

The power-point error is largest at the top of the band. At fast_hot the
response expands above the square law from about -16 dBm, while at slow_cold
it compresses slightly above -14 dBm. The trim step is 0.456 to 0.488
V(-40), so the 63 steps span 28.8 to 30.7 V(-40).

The offset before trim is spread by the kit's HBT mismatch, one 10 % area
draw per npn13G2 instance, with one detector device per side. The trim range
does not cover that spread, so the residual after the code search exceeds the
-40 dBm equivalent in some samples (section 8). Sampled rows run at the
typical corner only. At fast_hot the same offset is about 1.76 times larger
in units of V(-40).

.. image:: plot_residual.png
   :alt: residual and pre-trim offset over 20 mismatch samples

Drift after calibration was read on the first five mismatch samples with the
code found at 27 C held while the temperature moves. At -40 C the residual
reads -35.45 to -29.56 dBm in that temperature's own V(-40). The 125 C
figure is not available (section 8).

The noise figure is an estimate from .noise at the typical corner on the
schematic, because ngspice has no periodic noise analysis. At calibration
gain the same estimate gives 0.41 V(-40) rms over the calibration bandwidth,
which can move the last decision by one code.

.. image:: plot_loopgain.png
   :alt: amplifier loop gain at both gains and three corners

The phase margins are those of the differential loop broken in series with
both follower gates, from a voltage and a current injection in antiphase
there, with a fixed 2 pF, the maximum load, on each output. The CMFB phase
margins are those of the common-mode loop broken between the
sensed output common mode and the CMFB gates alone, with the differential
loop closed, from a voltage and a current injection at that break. The
feedback pairs' own common-mode path through the followers stays inside
that loop, so its return ratio starts near -180 deg with 16 to 18 dB of DC
gain.

.. begin generated crossing

.. Generated by doc/characteristics.py from CI run of commit 6434d2d, 2026-12-25; do not edit by hand.

The table below gives every row at slow_cold_fast_rc.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Unit
     - Limit
   * - Common-mode loop phase margin at measurement gain, broken at cm alone, two injections
     - 59.14
     - deg
     - at least 55
   * - Common-mode loop phase margin at calibration gain, broken at cm alone, two injections
     - 64.47
     - deg
     - at least 55
   * - Differential loop phase margin at measurement gain, 2 pF fixed on each output, broken at the follower gates, two injections
     - 58.75
     - deg
     - at least 55
   * - Differential loop phase margin at calibration gain, 2 pF fixed on each output, broken at the follower gates, two injections
     - 89.71
     - deg
     - at least 55
   * - Closed-loop gain at calibration
     - 30.03
     - dB
     - at least 29.5, at most 30.5
   * - Loop unity-gain frequency at measurement gain
     - 61.3
     - MHz
     - at least 35
   * - Closed-loop peaking at measurement gain
     - 1.487
     - dB
     - at most 2
   * - Closed-loop peaking at calibration gain
     - 0
     - dB
     - at most 2
   * - Settling time constant of the loop at calibration gain
     - 91.35
     - ns
     - at most 150
   * - Zero-input output after the channel's own calibration, started after a supply ramp, as an equivalent input power
     - -48.54
     - dBm
     - at most -40
   * - Clock cycles from start to done, whole circuit from power-up
     - 57
     - cycles
     - at most 64
   * - Change of the -32 and -30 dBm readings between their last two 10 ns windows
     - 0.0049
     - dB
     - at most 0.05
   * - Peak-to-peak ripple of outp - outn in the zero window over the -40 dBm equivalent
     - 0
     - 
     - at most 0.1
   * - Peak-to-peak ripple of the output common mode in the zero window
     - 0
     - mV
     - at most 1

.. end generated crossing

5. Calibration sequence
=======================

cal_sar synchronises start with two flip-flops. It then raises cal, which
switches the amplifier to 30 dB more gain and adds half a trim step, and sets
the code to 100000. Each of the six bits gets a slot of eight settling cycles
and one decision cycle, in which strobe clocks the comparator. The bit is kept
while the output is negative (comp low), and the next bit is set. After bit 0
cal falls and done rises, and the code holds while start stays high.

The table below gives the sequence at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles
     - Time at 10 MHz
   * - start synchroniser
     - 2
     - 0.2 µs
   * - six bits, 8 settling and 1 decision cycle each
     - 54
     - 5.4 µs
   * - done
     - 1
     - 0.1 µs
   * - total, start to done (limit 64)
     - 57
     - 5.7 µs

The whole-circuit bench counts 56 cycles because its start rises on a clock
edge, and the logic testbench counts 57 rising edges from a start raised
between edges. While start is low the outputs are code = 100000, cal = 0,
done = 0 and strobe = 0, and any unused state returns to that idle state.
The loop settles with a time constant of 122 to 139 ns at calibration gain
(pm bench), so each decision sees its trial step settled to better than 1/128
of the last step.

.. image:: plot_codes.png
   :alt: output at calibration gain over the 64 codes, 20 mismatch samples

The logic testbench (tests/cal_sar_tb.sv, logic bench) runs the model with
the search against offsets across and beyond the trim range, start pulsed
during a calibration, start held high from power-up, and the clock stopped
and restarted. A calibrated channel is also read at -30 and -20 dBm, and
the ratio of its two responses must match the square law with the model's
expansion term within 1 %. It printed no failed check and no unknown output after reset
in run T. cal_sar goes through the kit's stock OpenROAD flow
(flow/flow.py) with the slow and fast Liberty corners and a 5 % derate. The
flow's own LVS step fails as installed on this machine and is not run.

.. list-table::
   :header-rows: 1

   * - Flow figure
     - Value in run T
   * - Violations after detailed routing
     - 0
   * - Setup slack, slow / fast
     - 38.80 / 39.39 ns
   * - Hold slack, slow / fast
     - 0.329 / 0.107 ns

6. Model
========

model/valdetect.sv is a real-number model of the whole channel. It takes the
RF input as a power in dBm and gives outp and outn as real voltages. The
detector and replica give

   det - rep = k P (1 + e P) + z + s (code - 32 + h cal)

with P in mW, k the responsivity, e the expansion at the top of the band, z
the detector-replica offset at mid-code, s the trim step and h the half-step
shift while cal is high. The amplifier multiplies det - rep plus its own
input offset by the gain in use and settles to it with that gain's first-order
time constant. The comparator reads the output against its offset at each
strobe, and the model instantiates rtl/cal_sar.sv itself.

The model bench (benches/model.py) takes every parameter from short runs of
the transistors at its corner: operating points at codes 32 and 33 at both
gains, core points at -30 and -10 dBm, a step of one code at calibration gain
and one of 16 mV at measurement gain, and the comparator's trip point. It then
runs the transistors' own search and reads their output at -20 dBm, and
compares it with the model's after the model's own calibration. Its RF points
take 12 steps a period, as the ppe bench's do.

.. begin generated model

.. Generated by doc/characteristics.py from CI run of commit 6434d2d, 2026-12-25; do not edit by hand.

The table below gives the model's parameters and its check at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Responsivity at det - rep
     - 1.487
     - 1.778
     - 1.139
     - V/mW
   * - Expansion
     - 1.842
     - 0.3931
     - 2.749
     - 1/mW
   * - det - rep at code 32, no RF
     - 281.9
     - 418.2
     - 125.9
     - µV
   * - Trim step at det - rep
     - 71.49
     - 86.08
     - 53.44
     - µV
   * - Shift while cal is high
     - -0.5194
     - -0.5209
     - -0.5143
     - steps
   * - Measurement gain
     - 1.028
     - 1.021
     - 1.016
     - 
   * - Calibration gain
     - 32.22
     - 32.38
     - 30.93
     - 
   * - Time constant, measurement gain
     - 4.213
     - 3.63
     - 5.614
     - ns
   * - Time constant, calibration gain
     - 120.4
     - 136.9
     - 130
     - ns
   * - Output common mode
     - 0.3647
     - 0.4143
     - 0.3423
     - V
   * - Comparator offset at the outputs
     - -14.65
     - 24.41
     - -24.41
     - µV
   * - Transistors' output at -20 dBm
     - 16.04
     - 18.81
     - 12.18
     - mV
   * - Model output at -20 dBm
     - 15.56
     - 18.21
     - 11.91
     - mV
   * - Model error at -20 dBm
     - -0.131
     - -0.1385
     - -0.0981
     - dB

.. end generated model

The model's form of the expansion fits fast_hot closely. At tt the response
expands more at mid-band than k P (1 + e P) through -30 and -10 dBm allows,
which leaves the model about 0.13 dB under the transistors at -20 dBm. Output
limits, noise and the supply and temperature dependence inside a corner are
not modelled.

7. Layout
=========

The detector, the replica and their resistors and capacitors are drawn as one
core by layout/detcore.py on the kit's PCells. The core passes the kit's DRC
with no error and matches its schematic in LVS (detcore configuration of run
T), and every channel bench simulates its capacitance-only extraction.

.. image:: detcore_layout.png
   :alt: detcore layout

8. Figures not met
==================

The figures below miss the specification's limits in run T. Each is listed in
signoff/pending, and the attempts made on it are recorded in
doc/failures.rst.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst in run T
   * - Differential return loss, 76 GHz, extracted
     - at least 10 dB
     - 9.26 dB at fast_hot
   * - Differential return loss, 81 GHz, extracted
     - at least 10 dB
     - 8.93 dB at fast_hot
   * - Residual after the code search, 20 mismatch samples
     - at most -40 dBm
     - -27.04 dBm, 7 samples over
   * - DC transfer gain error at the -8 dBm output
     - within 0.1 dB
     - 0.250 dB at fast_hot
   * - Trim step over V(-40) at slow_cold_fast_rc (ppe bench at that corner,
       2026-12-25, not part of CI)
     - at most 0.5
     - 0.666

The drift to 125 C after calibration is not reported, because the operating
point of some mismatch samples fails at 125 C in ngspice's HBT model with
self-heating. With the code found at 27 C, the first five mismatch samples
read between -35.45 and -29.56 dBm at -40 C, so a part calibrated at room
temperature does not hold the -40 dBm equivalent
at the cold end.

.. ============================================================================
.. design_review.rst   Findings against the plan and where each is covered
.. ============================================================================

=============
Design review
=============

1. Findings
===========

The plan was broken down by working concrete cases through it before any
circuit existed. Each finding below keeps its failing case, its severity, the
fix taken in this design or the reason for none, and the row or run that
covers it. V(-40) is the -40 dBm equivalent at rep - det, 0.224 mV at the
typical corner. The rows and benches named in the last column of every table
were run in the CI run of commit acb0dc9 (2026-12-24), unless an entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Typical, RF off. A 20 nA unit through 5 kohm moves rep - det by
       1.04 V(-40) per code step, twice the 0.5 allowed, and the six steered
       sinks give only odd levels.
     - serious
     - Unit cut so that one step is at most 0.5 V(-40) at the worst corner;
       one extra unit on trimd while cal is high shifts the search by half a
       step.
     - trim_lsb (ppe.lsb_ratio), residual_zero
   * - R2
     - Typical, 20 mismatch samples. One 10 % area draw per npn13G2 gives an
       offset of about 12.5 V(-40) with single devices, beyond the trim range
       of about +-14 V(-40) in a few samples.
     - serious
     - No fix inside 6 bits with one detector device per side. Replica of 8
       devices per side, large amplifier pairs, LSB near 0.5 at the worst
       corner. Pre-trim offsets of every sample are kept as the record.
     - residual_zero_mismatch, offset_before_trim (trim bench, 20 samples)
   * - R3
     - slow_cold, -10 dBm. rep - det reaches about 0.42 V; an undegenerated
       pair is steered fully and loop gain collapses.
     - serious
     - Two identical source-degenerated pairs, feedback taps lifted by PMOS
       followers, 0 dB measurement gain.
     - ppe DC transfer over the full swing, channel_corners
   * - R4
     - slow_cold, calibration. A transmission gate shunting R2 near vdd
       triples in resistance and the calibration gain falls to about 27 dB.
     - serious
     - Switches select taps at the follower gates, so no DC current flows in
       them and the gain is a resistor ratio.
     - calibration_gain (pm.gain_calibrate_db) at every corner, residual_zero
   * - R5
     - 81 GHz, typical. Two detector devices per side or 10 fF of layout per
       RF node take the return loss under 10 dB.
     - serious
     - One detector device per side, Cc about 1 pF, Re tuned for the match,
       at most 5 fF of layout per RF node.
     - return_loss_76, return_loss_81 (rl bench)
   * - R6
     - Typical, measurement gain. Large feedback-pair gates load the taps and
       put a pole near the 35 MHz crossover; phase margin about 13 deg.
     - serious
     - Both pairs cut to 21.6/7 µm (151 µm² each), which halves the gate
       load on the followers, and the Miller zero placed near the follower
       pole. The pm bench keeps the real tap loading.
     - phase_margin_measure, phase_margin_calibrate
   * - R7
     - Typical, last decisions. About 0.2 V(-40) rms of noise over the
       calibration bandwidth can flip bit 0; noiseless transients never show
       it.
     - minor
     - Budgeted as an estimate from .noise at calibration gain. A majority
       vote on bit 0 is not built.
     - noise.calibrate_noise_ratio, printed
   * - R8
     - Power-up with start already high, or no bias current. The search
       finishes on the comparator's own offset with an arbitrary code.
     - minor
     - Unused states decode to idle; start must be low for two cycles after
       power-up and the bias current must be present. No bias detector.
     - logic_bench and logic_reset (logic bench: start held high from
       power-up, unknown outputs after reset); whole bench starts with start
       low
   * - R9
     - Across corners. rsil's process corners add to the temperature
       factors, so responsivity spreads by about 3.7 dB against a 3 dB
       window.
     - minor
     - Stretch row only; a bias current proportional to T squared is left
       for later.
     - responsivity_spread (stretch)

2. Second review
================

A second reading of the plan gave four more cases. Each held for the plan as
written. S2 to S4 are fixed in the circuits, and S1 is fixed at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - slow_cold, -10 dBm. With the outputs at a 0.6 V common mode the
       follower on outp must reach 0.17 V above vdd, so feedback is lost on
       that side.
     - serious
     - Output common mode lowered and the StrongARM given PMOS inputs. With
       the small coupling plates of L1 the core's -8 dBm output at slow_cold
       is 0.31 V, not 0.42 V, and there the followers keep 0.135 V below vdd
       with a transfer gain error of 0.013 dB (ppe bench). Closed at
       slow_cold. At fast_hot the same transfer expands by 0.259 dB at the
       top point on the extracted core (ppe, 2026-12-23), which stays open
       as follower_gain.
     - follower_headroom (ppe.follower_margin_v), follower_gain
       (ppe.transfer_error_db), every corner
   * - S2
     - Any corner. With bit = 1 steering to trimd the half-step shift has the
       wrong sign, and the search stops 0.5 to 1.5 steps above zero.
     - serious
     - bit = 1 steers to trimr, a bit is kept while outp - outn is negative,
       and the extra unit sits on trimd.
     - residual_half_step (ppe.residual_steps), residual_zero
   * - S3
     - Typical. The replica's 16 bases draw 311 nA more through a 5 kohm Rs
       than the detector's two, about 8 V(-40) of systematic offset.
     - serious
     - Rs cut to 600 ohm and the unit raised to 65 nA, which keeps u Rs and
       the step; the base-current offset falls to about 1 V(-40).
     - offset_before_trim per sample, ppe code at typical
   * - S4
     - slow_cold, -10 dBm. Base bias settles with (Rb + 2 Rs) Cc of 15 to
       22 ns, longer than the 10 ns power-point transient.
     - serious
     - Rb cut to about 1 kohm and Rs to 600 ohm, so the time constant is
       about 2 ns.
     - ppe_settled (ppe.settle_db), power_point_error

3. Review of the built channel
==============================

The channel as first built was reviewed by reading its netlists, benches and
sign-off results. The findings and where each is covered are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Extracted core, every corner. Each 1 pF coupling plate adds about
       7.6 fF of bottom-plate load, which the schematic left out, and takes
       81 GHz to about 8.5 dB.
     - serious
     - Plate loads and a wiring allowance put into the schematic as
       cparasitic, base plates cut to 7 µm and emitter plates to 17 µm
       (failures 1.10). The schematic reads 10.84 dB at slow_cold, 0.16 dB
       short of the 11 dB asked before drawing. The drawn core is DRC and
       LVS clean, but its RF and emitter nodes carry 1.8 and 1 fF more than
       the allowance. Every channel bench now simulates the extracted core,
       which reads 9.26 dB at 76 GHz and 8.93 dB at 81 GHz at worst after
       three attempts (failures 3.4). Open.
     - return_loss_76, return_loss_81, core_return_loss_81 (extracted
       core)
   * - L2
     - Corners. The trim unit was temperature independent while the step
       goes as unit times Rs times T, so trim_lsb read 0.648 at slow_cold.
     - serious
     - Vbe/R reference through rhigh of Rs's width, with a pedestal that
       steepens its fall with temperature, and a start-up shown at every
       corner (failures 1.11).
     - trim_lsb with range_ratio beside it, trim_reference_startup
   * - L3
     - Calibration at every corner. The loop at calibration gain settled
       with a 290 to 413 ns time constant against an 800 ns bit slot.
     - serious
     - Amplifier widened (failures 1.12, 1.13). The time constant is 119
       to 135 ns. The caledge bench calibrates the whole circuit with its true
       code next to the carry from 47 to 48.
     - calibration_settling (pm), calibration_edge (caledge), every corner
   * - L4
     - Measurement. V(-40) was taken three ways, from different fits.
     - serious
     - One definition in valdetect/squarelaw.py (minus40_equivalent), the
       fit over the -32 and -30 dBm points, used by ppe, whole, trim and
       noise and tested in tests/test_squarelaw.py.
     - trim_lsb, residual rows, unit tests
   * - L5
     - Whole circuit, a calibration of 61 to 64 cycles. The zero window and
       bursts were fixed to a 56-cycle calibration.
     - serious
     - Zero window from 6.80 µs, after the latest legal done (6.75 µs), and
       the post script fails when done rises later.
     - whole bench, every corner
   * - L6
     - Calibrated at 27 C, used at -40 C or 125 C. Part of the pre-trim
       offset returns.
     - minor
     - Reported per mismatch sample as the residual at the code found at
       27 C, in that temperature's own V(-40).
     - trim.residual_cold_ratio, for the first five mismatch samples; the
       125 C figure is in signoff/pending (failures 2.10, 2.11)
   * - L7
     - slow_cold, measurement gain. The loop gain lies on a shelf near
       -2 dB above its first crossing, so the closed amplifier peaks by
       11.4 dB at 160 MHz while the phase margin reads 65 deg, and the
       bursts ring for longer than their 40 ns.
     - serious
     - Miller zero moved above the crossing (Rz 10.5 µm), fold sources
       shortened and followers raised to hold fast_hot (failures 1.13).
       Peaking 0.20 to 1.83 dB over the corners.
     - amplifier_peaking, amplifier_peaking_calibrate (pm), whole_settled

4. Review of the drawn channel
==============================

The channel with its drawn core, model, logic bench, flow and datasheet was
reviewed by reading its netlists, benches, layout script, sign-off results
and documents, with short runs of its own. D9 and D10 are closed in this
design, D3 is closed, and D1 was worked but stays open. D2 and D4 to D8
are the next step of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Return loss, extracted core, every corner: 9.15 dB at 81 GHz at tt
       and 8.93 dB at fast_hot. The emitter resistors terminated the line
       through 17 µm emitter plates whose bottom plates and fringe loaded
       every RF node.
     - serious
     - Built and drawn: each line terminated at the port by rsil to vss,
       Re for DC degeneration only, plates cut. On the extracted core it met
       the three rows and a common-mode return loss of 13.95 dB at worst,
       but missed ppe_settled at fast_hot through the detector pair's
       self-heating tail, the model bench's settling check at fast_hot and
       two trim operating points, so it was not kept (failures 1.14, 3.4,
       3.6). The rl bench prints the common-mode return loss beside the
       differential one, 12.25 dB at worst on the kept core (CI run of
       commit 0d7c980). Open.
     - return_loss_76, return_loss_81, return_loss_cm_76,
       return_loss_cm_81 (rl), core_return_loss_81 (core_rl), extracted
       core, every corner; signoff/pending
   * - D2
     - Residual under mismatch: 9 of 20 samples over -40 dBm. The detector
       pair alone gives 12 to 14 V(-40) of pre-trim sigma in every network
       within the specification, against a trim range of at most
       ±15.75 V(-40).
     - serious
     - Out of reach, with its three attempts in the locked limits. Shrinking
       the amplifier's and the replica's share and stating the in-range
       fraction in the datasheet is the next step.
     - residual_zero_mismatch (printed, out of reach), offset_before_trim,
       make breakdown
   * - D3
     - CI on two cores: 330 CPU-minutes of user and system time against the
       150 that fit in 120 minutes there.
     - serious
     - Trim sweep as one transient from a single operating point and trim
       points at 12 steps a period (failures 2.15), model bench at fixed
       steps with KLU (failures 2.14), whole bench's bursts at trtol 50
       paced near 12 steps a period, because ngspice holds trtol at 1 with
       XSPICE devices (failures 2.17), ppe points at 12 steps a period and
       rl's 79 GHz runs likewise (failures 2.18), faults aimed at short
       benches, the run's CPU time printed by .ci/run. Then the ppe points
       as one staircase transient and the noise bench's points on it
       (failures 2.19), the calibration of the whole and caledge benches at
       xtrtol 7 with the comparator pacing on strobe cycles only and a 35 ns
       -30 dBm burst (failures 2.20), shorter trim holds, edges and trip
       search (failures 2.21). 147.5 minutes in the CI run of commit
       0d7c980, 136.3 in that of 81de1c1, 102.3 in that of 391a8dc and
       131.6 in that of 08f7106,
       against 162.8 for commit
       0954954 and 264.3 for 882ab1a. The
       -32, -20 and -10 dBm bursts stay at 40 ns, because they settle with
       the amplifier's loop at slow_cold (failures 2.17, 2.20).
     - the CPU time that .ci/run prints, with each bench's time from its
       log (README, section 1)
   * - D4
     - Amplifier loop read by one voltage injection, which shows false
       crossings above about 200 MHz; the loop gain comes back to -2.2 dB
       between 0.3 and 0.5 GHz.
     - serious
     - Open: two-injection loop gain and a modulus-margin row are the next
       step.
     - phase_margin_measure, amplifier_peaking (pm) until then
   * - D5
     - caledge puts the crossing at 47.5 and accepts one code of error, so
       a wrong bit-4 decision that ends at 48 passes.
     - serious
     - Open: crossings below each major carry with an exact code are the
       next step.
     - calibration_edge (caledge) until then
   * - D6
     - Decision noise during calibration: 0.41 V(-40) rms at calibration
       gain against a step of 0.477, one strobe a bit, in noiseless
       transients.
     - serious
     - Open: a decision-noise row and voting or averaging in the spare
       cycles are the next step.
     - noise bench's calibration-gain estimate until then
   * - D7
     - Follower gain at fast_hot: the signal pair sits at the edge of
       triode and the transfer rises 0.26 dB at the -8 dBm output.
     - serious
     - Open: one of the two fixes of failures 3.5 is the next step.
     - follower_gain, follower_headroom (ppe); signoff/pending
   * - D8
     - Drift after calibration: four of five samples miss -40 dBm at
       -40 C with the code found at 27 C, and the 125 C point fails in the
       HBT self-heating limiter.
     - serious
     - Open. The datasheet's features no longer claim the residual at
       every temperature. Note that the channel benches read the extracted
       core, whose devices carry only their drawn parameters, so self-heating
       cannot be turned off on the core's HBTs in the schematic alone.
     - trim.residual_cold_ratio; signoff/pending
   * - D9
     - The only circuit fault edited spice/detcore.sp, which no channel
       bench reads once the core is drawn.
     - serious
     - Kept as a listed miss. Two faults added in blocks simulated from
       their schematics: bbamp's outer feedback resistors drawn 46.7 µm for
       64.7 µm (calibration gain 27.5 dB, and the model's calibration gain
       moves with it) and trimdac's bit 5 one finger short (DNL 1.0).
     - faults bbamp_feedback_length (calibration_gain, pm) and
       trimdac_missing_finger (trim_dac_dnl, dac); detector_re_rppd in
       signoff/pending; the model fault model_power_unit is caught by the
       logic bench's square-law check of a calibrated channel
   * - D10
     - On a seed that CI does not run, the trim bench's DC solution fails
       with NaN after "Irb current density is greater than jmax" warnings.
     - serious
     - Newton's first pass from the initial guess drove the core's resistors
       past jmax and fed NaN to the HBT self-heating limiter. Every trim
       deck sets noopiter, so gmin stepping starts from the initial guess,
       and the code sweep is one transient from a single operating point,
       because a falling bit left a DAC tail floating in Newton's first
       iteration (failures 2.15, 2.16).
     - make trimseeds over seeds 101 to 200: all 100 converged, and again
       with the shorter holds and edges of failures 2.21

5. Later findings
=================

The cases below were found on the finished channel, outside the reviews
above. Each row gives the failing case, the fix and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - Slow MOS, cold, fast passives. The catch sat half on and the
       common-mode loop oscillated, which the old reading hid.
     - serious
     - Catch threshold from vref, own sense resistors, shorter CMFB
       mirror (failures 1.15, 2.22).
     - signoff/crossing.toml; cmfb rows
   * - X2
     - Supply ramped in 100 ns, start after two clock cycles: the trim
       DAC's current settles about 10 us after power-up, and the search
       ends codes off.
     - serious
     - Datasheet wait of 10 µs (failures 2.23).
     - residual_after_powerup (powerup); trimstart
   * - X3
     - 4 pF on each output: 49.0 deg of differential margin at fast_hot
       (pm bench, 2026-12-25), 56.1 deg at 2 pF, both by a voltage
       injection alone (X4).
     - serious
     - Datasheet gives 2 pF as the maximum load.
     - every bench loads each output with 2 pF
   * - X4
     - 2 pF fixed on each output, loop read with two injections: 54.2 deg
       of differential margin at fast_hot, lost to the common-mode sense
       capacitors' load.
     - serious
     - Short sense gates, no capacitors, Rz and Cc set again (failures
       1.16).
     - phase_margin_max_load rows (pm)

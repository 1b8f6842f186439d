.. ============================================================================
.. failures.rst   Design failures, their causes and fixes
.. ============================================================================

========
Failures
========

Each entry gives what failed, the run that showed it, the cause and the fix.
Attempts at a limit that is still missed are numbered under the row's name.
All figures are from the schematic.

1. Blocks
=========

1.1 biasgen mirror ratio
------------------------

The first mirror copied the 10 µA bias as 11.9 µA (op at tt). A single
L = 2 µm NMOS has a gm/gds of only about 30 (lv_nmos_tt.csv), so the drain
voltage difference between the diode and the mirror device set the error. Both
branches were made self-cascoded, with a wide upper device holding the lower
drains near 0.14 V.

1.2 Detector bias current
-------------------------

With the core supply of 24 µA, the detector and replica devices ran at
18.5 µA instead of 20 µA (op at tt with the whole channel). The trim units came
out at 68 nA instead of 65 nA, and the 18 bases take their share as well. The
core supply was raised to 26 µA, which gives 20.2 µA per device. The trim step
referred to the −40 dBm equivalent does not depend on this current, because
the response and the step both scale with the device gm.

1.3 Detector response below the square law
------------------------------------------

The −30 dBm response at tt read 0.73 of V_ref·x²/4 (−1.4 dB, rl bench). Part
of it was the low bias current of 1.2. The rest comes from the emitter
resistor's degeneration and the input network's loss at 79 GHz. The fit has
one free parameter, so this moves the responsivity and no power-point error.

1.4 StrongARM output polarity
-----------------------------

The first comparator gave the inverted decision in every case of comp.sp. The
SR latch was wired to the wrong pair of latch nodes. Its set and reset inputs
were exchanged.

1.5 Trim DAC netlist size
-------------------------

Built from 80 separate unit stacks, the DAC was 320 MOS devices, and one 10 ns
power point of the ppe bench took 168 s at tt. Each weight is now one stack
of N fingers, which has the mismatch of N units. The same point takes 70 s, and
dac.sp gives the same unit (68.3 nA) and DNL.

1.6 bbamp phase margin and common-mode loop
-------------------------------------------

The first amplifier had 19 deg to 26 deg of phase margin at measurement gain
(pm bench at tt). The followers drove about 2.5 pF of feedback-pair gate
(two 30/10 µm pairs for matching), which put a pole near 60 MHz, and the
output pole sat near 140 MHz. The pairs were cut to 21.6/7 µm (151 µm² each,
still identical) and the Miller zero resistor was raised from 7.5 µm to 12 µm
of rppd, so that the zero sits near the follower pole. The margin became
61 deg at tt.

The pm bench first opened only the CMFB sense gate, which left a second
common-mode path closed through the followers and the feedback-pair tails,
and its reading was no margin at all. It now drives the follower gates in
phase with the sense gate. On that bench the first CMFB read −20 deg, because
its PMOS fold sources hung on a slow gate node (vtop) near the loop's 12.6 MHz
crossing. The CMFB was rebuilt as NMOS sinks on the fold nodes, driven
straight from the sense diode, and now reads 74 deg at tt.

Attempts on the way, all on the pm bench:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Figure
     - Cause
   * - Equal sink tails, sinks 8/1 µm
     - fast_hot outputs at 4.8 mV
     - sinks unable to outpull the lost feedback-pair current
   * - Unequal tails and a 0.6 MHz filtered slow sink path
     - CMFB 44 / 28 / 53 deg (tt, fast_hot, slow_cold)
     - lag zero too close to the 4.5 MHz crossing
   * - Pair tails 40/4 µm for lower gds
     - outputs at vdd
     - 71 µA a tail starved the fold
   * - Sinks at six times, all fast
     - CMFB 56 / 52 / 48 deg
     - crossing at 12 to 16 MHz
   * - vref lowered for a lower output common mode
     - fast_hot common mode 0.29 V, tau 384 ns
     - feedback-pair tails in triode; reverted
   * - Miller capacitor 22.4 µm to 19 µm square
     - tt margin 37 deg to 39 deg
     - crossing pushed into the output pole

1.7 bbamp latched low state
---------------------------

With the new CMFB the channel's operating point failed at slow_cold (gmin and
source stepping, then NaN in the HBT models) and needed source stepping at
tt. The amplifier has a second state with both outputs near vss. There the
feedback-pair gates sit only one follower VSG above vss, their tails leave
saturation, and the pair takes about 30 µA instead of 50 µA from the fold
nodes, which is positive common-mode feedback. The linear sense pair steers
only about vref/RCM into the sink diode, about 44 µA of sink against the
38 µA needed, so the margin is thin at slow_cold. With the sinks halved the op
settled straight into this state (outputs at 3.6 mV), which confirmed it.
The gmin continuation follows the state, so the ideal current source that
had stood in for biasgen had hidden it.

A catch was added. A small NMOS on the sensed common mode holds a node at
vss while the common mode is above about 0.1 V (fast_hot) to 0.3 V
(slow_cold). Below that a 2 µA pull-up lifts the node and two small sinks
empty the fold nodes until the outputs leave the low state. The same state
can be reached at power-up, so a chip needs the catch as well. The op now
converges by gmin stepping at every corner. A 0.2 µA pull-up was too weak
against the gmin shunts at tt, and a 4/1 µm detector cost 1.5 deg of CMFB
margin, so it is 2/1 µm.

1.8 Output noise
----------------

With the amplifier of 1.7 the output noise from 1 kHz to 1 MHz was 75.9 µV
at tt (noise bench, −43.5 dBm against a limit of −45 dBm). The density was
594 nV/√Hz at 1 kHz and 61 nV/√Hz at 1 MHz, so the white floor dominated.
The degenerated pairs had an effective gm of only about 0.2 mS, while the
fold sources carried 140 µA each at a high gm, and every current-noise source
in the fold was referred to the input several times over. The pairs were
given more current and less degeneration (86 µA a side, 2.7 kohm), which
doubles the effective gm at the same drop across the degeneration, and the
bias mirrors, tails and sinks were lengthened for less flicker noise. The
noise fell to 44.8 µV (−45.7 dBm). The amplifier's bandwidth at measurement
gain fell from 35 MHz to 17 MHz at tt, so the calibration loop settles with
about 290 ns and the whole bench's bursts were lengthened to 70 ns.
The same revision lifted the fast_hot margin at measurement gain from 48 deg
to 66 deg and the fast_hot calibration gain from 29.24 dB to 29.74 dB (pm
bench), and the feedback string was drawn 2 µm wide because the contact
share of the short R2 drifted the ratio over corners.

Attempts on the way, on the noise and pm benches:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Figure
     - Cause
   * - Pairs at 100 µA a side, 2 kohm, fold sources 600 µm wide
     - channel op fails at tt
     - not found; 86 µA a side converges
   * - Fold sources of 25 µm fingers from a 35 µm finger diode
     - fold current 353 µA, CMFB margin −45 deg
     - the model's current is not linear in finger count, so the diode's
       finger width must match
   * - Fold sources of 21 fingers at 35 µm
     - common mode 0.31 V, CMFB margin 14 deg
     - fold current too high for the sinks
   * - Pairs as built, at fast_hot
     - calibration gain 29.02 dB
     - fold node too low for the pair drains at 125 C, fixed with the
       cascode bias resistors and narrower output devices
   * - Miller capacitors 27.4 µm square
     - fast_hot margin 53.7 deg
     - crossing too close to the fold and output poles
   * - Output devices at L = 0.18 µm
     - fast_hot calibration gain 29.45 dB
     - lower threshold drops the stage node onto the cascode sinks

1.9 Comparator offset under mismatch
------------------------------------

This one is still open. Over the 20 mismatch samples of the trim bench at tt
the StrongARM's trip point spread with a sigma of about 4.6 mV (from −7.3 mV
to +8.2 mV), against the 1 mV that its 16/1 µm PMOS input pair was sized
for. Referred through the 30 dB calibration gain that is about 0.9 V(−40) of
sigma at the core, and it alone takes the residual of 10 samples beyond
1 V(−40), while 18 of the 20 pre-trim offsets are within the trim range.
Mismatch of the latch devices, which the weak input pair at a 0.38 V common
mode does not overcome, is the likely cause and has not been separated yet.
A larger input pair or a preamplifier is the fix to try.

2. Benches
==========

2.1 Measures printed as figures
-------------------------------

The sign-off command judges every line of the form name = number. The first
decks printed intermediate .meas results that way, and each became a figure
without a row. The decks now compute in let and echo only their figures.

2.2 Comparisons in let
----------------------

In an ngspice control block, > inside let is taken as output redirection, so
the expression is cut there and the vector is left empty. The whole bench read
the final code that way. Comparisons in let are written with gt.

2.3 Vectors lost between analyses
---------------------------------

A vector made by let belongs to the plot of the last analysis. The ppe deck
built the code step from two op results and printed nothing, because the
first result was out of reach after the second op. Results that must outlive
an analysis are now declared before the first one, in the constant plot, as
in the trim bench.

2.4 Calibration cycle count
---------------------------

The first count of calibration cycles divided the time from start to done by
the clock period and rounded, which can be one high or low depending on where
the edges fall. It now counts the rising clock edges between the two events.

2.5 Averaging window at the record's start
------------------------------------------

The power-point decks saved the transient from 6 ns, and the first of the two
2 ns windows was meant to start there. ngspice's first saved point lies a
fraction of a step after the start time, so the window began before the
record and the extraction refused it. The decks now save from 5.9 ns.

2.6 Noise bench input and plot names
------------------------------------

The first noise deck gave its input source no AC value, so ngspice aborted
both noise analyses, and it read the integrated noise from fixed plot names
that ngspice numbers across all analyses. The source now has ac 1, and the
integrated noise is read from the current plot right after each analysis.

2.7 Comparator decisions and the time step
------------------------------------------

The trim bench's first comparator trip point read −11.6 mV for a nominal
comparator. A StrongARM regenerates from an imbalance far below what the
step control watches, and with long steps the decision is lost. In trip.sp
at tt the trip read −8.7 mV with a 1 ns step limit, −11.3 mV with 200 ps and
−0.30 mV with both 25 ps and 10 ps. The trim bench now decides at a 25 ps
limit, and the whole bench paces the step at 25 ps for 3 ns after every
rising clock edge.

2.8 Operating points at slow_cold
---------------------------------

In the ppe deck at slow_cold the six operating points of the code search
converged, and the next one at measurement gain failed (gmin stepping,
source stepping and the transient start all failed, and ngspice reported
trouble in the detector's VBIC instance). The same state converged at once
in a deck that holds only the channel. ngspice starts an operating point
from the last solution, and the search's last point at calibration gain is a
poor start for measurement gain. A DC sweep of cal from that point failed at
0.56 V, where the kit buffer switches. The deck now calls reset, which clears
the solution together with the alterations, and sets the code again before
the operating point at measurement gain and before the power points. The
DC part and a -10 dBm point then ran at slow_cold without an error. The code
step is also taken at the core in calibration mode now, next to the search's
own points.

3. Limits still missed
======================

Each attempt names the change, the figure and the run. All runs are
`signoff run signoff/valdetect.toml` on the schematic.

3.1 residual_zero_mismatch
--------------------------

1. The design as built, with n_r = 8, amplifier pairs of 151 µm², a trim
   unit of 68 nA through 600 ohm and a 16/1 µm StrongARM input pair:
   −34.79 dBm at worst against −40 dBm, 11 of 20 samples outside (run of
   2026-12-22). Two samples have a pre-trim offset beyond the trim range, and
   the comparator's offset (1.9) moves most of the others.

3.2 whole_settled
-----------------

1. Bursts of 70 ns with the low-noise amplifier of 1.8, whose bandwidth at
   measurement gain is 11 MHz at fast_hot: 0.0504 dB at fast_hot against
   0.05 dB, and 0.0019 dB at tt (run of 2026-12-22).

3.3 trim_lsb
------------

1. A trim unit of 68 nA through 600 ohm of rhigh: 0.648 at slow_cold against
   0.5, 0.490 at tt and 0.351 at fast_hot (ppe deck at each corner with the
   kit's corner models, 2026-12-22). The unit was sized at tt, while the step
   over the −40 dBm equivalent grows with rhigh's wcs sheet and with 1/V_T at
   −40 C. A unit near 50 nA meets the limit at slow_cold but narrows a trim
   range that already misses two of the 20 mismatch samples.

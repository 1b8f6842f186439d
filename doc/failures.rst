.. ============================================================================
.. failures.rst   Design failures, their causes and fixes
.. ============================================================================

========
Failures
========

Each entry gives what failed, the run that showed it, the cause and the fix.
Attempts at a limit that is still missed are numbered under the row's name.
Figures are from the schematic unless an entry names the extracted core.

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

Over the 20 mismatch samples of the trim bench at tt the first StrongARM's
trip point spread with a sigma of about 4.6 mV (from -7.3 mV to +8.2 mV),
against the 1 mV that its 16/1 µm PMOS input pair was sized for. The latch
devices were not the main cause. The fast 8u/0.13u tail left the input pair
about 0.5 V over threshold at a 0.3 V common mode, so the pair's current
factor mismatch dominated. A current-limiting 2u/1u tail, a 64u/1u input pair
and latch devices of 8u/0.5u (PMOS) and 8u/1u (NMOS) brought the sigma to
0.57 mV at a 0.30 V common mode and 0.52 mV at 0.45 V (comp_offset bench, 20
samples at tt). The decision still completes in 10.3 ns at slow_cold.

The attempts, as trip sigma over 20 samples at tt at a 0.30 V and a 0.45 V
common mode, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - 0.30 V
     - 0.45 V
   * - First build (same bench)
     - 3.65 mV
     - 2.30 mV
   * - Larger pair and latch, tail 32u/0.13u
     - 3.46 mV
     - 2.14 mV
   * - Tail 4u/1u
     - 0.715 mV
     - 0.595 mV
   * - Tail 2u/1u, kept
     - 0.572 mV
     - 0.519 mV

1.10 Input network with plate loads
-----------------------------------

The first build coupled each line through 1 pF plates (25.8 µm). Its
schematic carried no bottom-plate load, which extraction adds at 7.136 aF/µm²
and 27.5 aF/µm of edge (the kit's Magic rules), 7.6 fF for each plate. With
those loads on the base and emitter nodes and a wiring allowance of 2 fF on
rfp and rfn and 1 fF on each base and emitter, an AC deck of the core at tt
read 8.74 dB at 76 GHz and 8.34 dB at 81 GHz. The port is capacitive
(57 - j47 ohm at 81 GHz), and about half of that capacitance is the devices'
own, because each Cbe sits across the port.

The search went as follows, all on AC decks of the core with ideal bias.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Network
     - 81 GHz, worst corner
     - Note
   * - Equal plates 8 to 20 µm, Re 2.4 to 3.6 µm
     - 9.86 dB (14 µm, Re 2.4 µm, tt)
     - plates still too large
   * - Base plates 5 µm, emitter plates 18 µm, Re 2.5 µm, allowance 1 fF
       and 0.5 fF
     - 11.16 dB (slow_cold)
     - base plate under the model's 7 µm minimum
   * - Base plates 7 µm, emitter plates 17 µm, Re 3.0 µm
     - 11.05 dB (slow_cold)
     - kept
   * - The same in the rl bench with the channel
     - 10.84 dB (slow_cold)
     - cparasitic scales with the cap corner

The small base plate costs little response, because it still has 80 fF
against about 5 fF of base. Around the kept network the rl deck at slow_cold
moved only down: Re 3.4 µm gave 10.83 dB, emitter plates of 20 or 14 µm
10.71 dB, base plates of 10 µm 10.50 dB, and Rb from 0.5 to 4 kohm 10.80 to
10.86 dB. The 11 dB that the plan asks of the schematic before drawing is
missed by 0.16 dB at slow_cold, and no resistive network of this topology
was found that reaches it. The replica's base and emitter capacitors were
removed at the same time, because the replica sees no RF and the calibration
waits 800 ns per bit.

1.11 Trim reference
-------------------

The trim unit was a copy of the temperature-independent bench current, while
the step over V(-40) goes as the unit times Rs times T. It is now a Vbe/R
current with R of rhigh at Rs's width, made by a self-biased loop in biasgen
with its own start-up, and a small pedestal from the bench current is taken
out of it to steepen its fall with temperature. The trimstart bench shows the
start-up at every corner. The attempts, as step over V(-40) at tt, slow_cold
and fast_hot from channel operating points against the -32 and -30 dBm
points, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pedestal, output device
     - tt
     - slow_cold
     - fast_hot
   * - 8u, 5u
     - 0.522
     - 0.520
     - 0.577
   * - 4u, 3.75u
     - 0.485
     - 0.505
     - 0.523
   * - 2u, 3.3u
     - 0.470
     - 0.497
     - 0.5003
   * - 2u, 3.25u, kept
     - 0.465
     - 0.491
     - 0.495

1.12 Amplifier bandwidth
------------------------

The low-noise amplifier of 1.8 crossed at 17 MHz at tt and 11 MHz at
fast_hot, so the calibration loop settled with a 293 to 413 ns time
constant, longer than the 150 ns that an 800 ns bit slot needs. At fast_hot
the fold sources sat at the edge of triode with more gds than the cascode's
gm, and their drain capacitance put a pole near 25 MHz. The cascode branch
was raised from 10 to 30 µA, the fold sources shortened from 3.5 to 2 µm,
the Miller capacitors cut to 26 µm, Rz set to rppd 16 µm, the degeneration
cut to 2.2 kohm and its capacitor to 15 µm, and the output stages raised to
200 µA to carry the StrongARM's larger input pair. The pm bench, which now
loads both amplifier copies with a StrongARM, reads a GBW of 61, 84 and
38 MHz and a calibration time constant of 119, 132 and 137 ns at tt,
slow_cold and fast_hot. The noise at tt is -45.43 dBm. Switching Miller
capacitance out in calibration was not needed.

The attempts, on a scratch pm deck, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Figure
   * - Miller capacitors 24 µm, otherwise as built
     - GBW 28.7 / 18.3 MHz, margin 53 / 44 deg (tt / fast_hot)
   * - Miller capacitors 18 µm
     - margin 27 / 22 deg, CMFB 20 / 43 deg
   * - Cascode branch 30 µA, Miller capacitors 33.6 µm
     - GBW 29.2 / 19.0 MHz, tau 215 / 244 ns
   * - The same with 24 µm
     - margin 48 / 35 deg
   * - Fold sources 1.75 µm long
     - fast_hot GBW 38.6 MHz, but tt margin 36 deg and 51 µV of noise
   * - Fold sources 2.5 µm long
     - 47.7 µV, tt margin 43 deg
   * - Fold sources 2 µm, Miller 26 µm, Rz 15 µm, Cd 22 µm
     - GBW 50 / 88 / 34 MHz, fast_hot margin 56.5 deg, noise 50 µV
   * - With the new StrongARM on the outputs
     - fast_hot GBW 33.5 MHz, margin 55.5 deg
   * - Outputs 150 µA, Cd 18 µm, Miller 24 µm
     - CMFB in calibration 50 deg at fast_hot
   * - Outputs 200 µA, degeneration 2.2 kohm, Cd 15 µm, Rz 16 µm
     - kept (figures above)

1.13 Amplifier closed-loop peaking
----------------------------------

At slow_cold the channel's output rang at about 160 MHz after every burst
step and lost only 40 % of its amplitude a cycle, so the bursts still rose
by 2 to 3 % in their last 10 ns (3.2). The pm bench read a 65 deg phase
margin at its 84 MHz crossing, but above that crossing the loop gain lay on
a shelf near -2 dB from 150 to 500 MHz while its phase passed -180 deg. The
closed amplifier peaked by 4.9, 11.4 and 1.6 dB at tt, slow_cold and
fast_hot. The Miller zero of Rz = 16 µm sat far below the output pole and
flattened the loop gain at about gm1 Rz, and the degeneration capacitor
lifted that shelf at cold, where gm is highest.

Rz was cut to 10.5 µm, which puts the zero above the crossing. To hold
fast_hot's GBW and margin with the smaller zero, the fold sources were
shortened from 2 to 1.5 µm and the followers raised from 66 to 100 µA, with
followers a third wider than their sources to keep the headroom. The
closed-loop peaking at measurement gain is now 0.20, 1.83 and 0.70 dB, the
phase margin 68.5, 84.7 and 58.1 deg and the GBW 46.3, 46.0 and 36.2 MHz at
tt, slow_cold and fast_hot (pm bench). A 0.2 V step of the closed amplifier
settles to 0.5 % in 26 ns at slow_cold and 22 ns at fast_hot, against 50
and 21 ns before (scratch transient). The pm bench prints the peaking at
both gains, which the amplifier_peaking rows hold under 2 dB. Note that the
loop gain read at the injection point is loaded above about 300 MHz by the
follower gates, so the closed amplifier is the figure to trust there.

1.14 Input network terminated at the port
-----------------------------------------

This network was not kept. In the CI run of commit a95a3a3 (fresh clone,
2026-12-24 from 14:19) it met return_loss_76 and return_loss_81 at every
corner (10.12 dB at 81 GHz at worst, extracted), the common-mode return
loss and core_return_loss_81, but three rows that the channel had met
before were missed with it: ppe_settled read 0.0502 dB at fast_hot (3.6),
the model bench's -30 dBm point failed its own settling check at fast_hot,
and the trim bench's operating point failed on samples 4 and 16 in the HBT
self-heating limiter. The core went back to the network of 3.4, and the
port-terminated one stands as the fourth attempt at the return-loss rows.
The common-mode rows went out with it and are back on the rl bench: the
kept network reads 12.25 dB at 81 GHz and 12.49 dB at 76 GHz at fast_hot
(CI run of commit 0d7c980).
The search that led to it follows.

Each line was terminated through its emitter resistor Re and a 17 µm
emitter plate, whose bottom plate and fringe loaded every RF node. On the
extracted core the rl bench read 9.15, 9.15 and 8.93 dB at 81 GHz at tt,
slow_cold and fast_hot (3.4). Each line is now terminated at the port by an
rsil resistor Rt to vss, Re is sized for degeneration only and the coupling
plates are cut to what the base and emitter drive needs. The core was
redrawn with Rt beside each port, mirrored about the centre line.

The search ran on AC decks of the core alone with ideal bias (differential
and common-mode impedance from 76 to 81 GHz, scratch decks under build/).
On the extracted core of 3.4 the AC deck read 9.476 and 9.129 dB at 76 and
81 GHz at tt, against 9.464 and 9.117 dB from the core_rl transient, so it
stands in for the transient within 0.02 dB. The response was tracked as
the square of the base-emitter voltage at 79 GHz over the degeneration
factor 1 + Ic Re / Vt, which agreed with a -30 dBm transient within 0.01
dB. The noise row reads the output noise over the response, and the output
noise is almost all the amplifier's (the core's changes moved it by under
0.01 dB), so each 0.1 dB of response is 0.1 dB of noise margin. The
trim_lsb ratio loses the port-voltage part of a response change but not
the degeneration part, because the trim step is degenerated alike.

The schematic with the kit's plate loads and no other wiring reached 12.6
dB at the worst corner, in line with the review's bound of 12.1 dB, but with
the wiring excess that the former extraction showed only 9.6 dB at an
unchanged response. At fast_hot each fF to vss cost about 0.3 dB on rfp, b1
or e1 alike, and each fF between the opposite-phase nodes b1 and e1 about
1.2 dB, so the plates' bottoms stay on the device side and the layout work
went to the wiring between opposite-phase nodes.

The steps, all on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Network and layout
     - 76 / 81 GHz, worst corner
     - Response at tt
   * - Rt 7 µm, Re 8 µm, base plates 8 µm, emitter plates 11 µm, Ro 108 µm
     - 10.11 / 9.75 dB (fast_hot, AC deck)
     - -0.085 dB; noise bench -45.08 dBm
   * - e1's crossing lead moved from Metal4 to Metal3 (e1 to e2 from 0.59
       to 0.45 fF)
     - 10.19 / 9.83 dB (fast_hot, AC deck)
     - -0.076 dB
   * - Rt 5 to 6 µm, Re 9 to 12 µm with Ro 117 µm (AC deck grid)
     - best 10.29 dB at 81 GHz (Rt 5 µm, Re 11 µm)
     - -0.39 dB before the longer Ro
   * - Rt 6 µm, Re 9 µm, Ro 117 µm
     - 10.45 / 10.07 dB (fast_hot, AC deck)
     - +0.126 dB (transient)
   * - Rt 5.5 µm, Re 10 µm, Ro 117 µm
     - 10.56 / 10.16 dB (fast_hot, AC deck)
     - +0.075 dB (transient); one ppe operating point at fast_hot failed
   * - Rt 5.5 µm, Re 9.5 µm, Ro 117 µm
     - 10.60 / 10.20 dB (slow_cold, rl bench)
     - noise bench -45.18 dBm; ppe code search failed at slow_cold
   * - Rt 5.5 µm, Re 10.5 µm, Ro 117 µm, kept
     - 10.51 / 10.12 dB (fast_hot, rl bench)
     - noise bench -45.25 dBm

Return loss and response trade against each other once the plates are
small. A shorter Rt lowers the port resistance towards the optimum for the
remaining capacitance, but it also lowers the port voltage, and with it the
response and the trim step's ratio to V(-40). The load Ro was lengthened by
8 % to win back the response, which raises the trim step and V(-40) alike,
so trim_lsb keeps the port-voltage part only. The channel's responsivity
at tt reads 1.584 V/mW against 1.643 V/mW before (ppe bench), so the swing
at det and the amplifier's operating points move little.

With Re at 10 µm the fast_hot operating point of one trial code in the ppe
code search stopped in the kit's HBT self-heating limiter (NaN, then
timestep too small), and with Re at 9.5 µm one at slow_cold (code 23
instead of 27). Both were reproduced in 12 s with the search alone, where
Re of 9.0 and 10.5 µm converged at both corners. The cause is the limiter,
not the network (D10 asks for a robust operating point), but the kept
network is one that converges in every ppe run.

The kept network reads as follows on the extracted core (signoff sim of
the rl bench at each corner, 1.8 minutes of CPU each, and core_rl in
`signoff run signoff/detcore.toml`, 2026-12-24). The core is DRC and LVS
clean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - rl_76_db, rl bench
     - 10.69 dB
     - 10.62 dB
     - 10.51 dB
   * - rl_81_db, rl bench
     - 10.27 dB
     - 10.21 dB
     - 10.12 dB
   * - rl_cm_76_db, rl bench
     - 15.66 dB
     - 16.48 dB
     - 14.25 dB
   * - rl_cm_81_db, rl bench
     - 15.27 dB
     - 16.03 dB
     - 13.95 dB
   * - rl_81_db, core_rl
     - 10.23 dB
     - 10.18 dB
     - 10.08 dB
   * - response_30_mv, rl bench
     - 1.491 mV
     - 1.816 mV
     - 1.103 mV

The rl bench now drives the differential mode at one frequency and the
common mode (each side from 50 ohm in phase) at the other, and reads both
from one 1 ns window after a 1.4 ns lead, a whole number of periods at 76
and 81 GHz. Its differential figures sit 0.01 to 0.03 dB above core_rl,
which keeps the former single-tone method, as they did before (9.15
against 9.12 dB at tt), and it takes 1.8 minutes of CPU at each corner.

The noise bench reads -45.25 dBm at tt against -45.19 dBm before. The ppe
bench at slow_cold reads a power-point error of 0.368 dB, trim_lsb 0.474 and
ppe_settled 0.014 dB (signoff sim, 18.6 minutes). The tt and fast_hot ppe
runs were made with Re of 9.5 µm: 0.156 and 0.459 dB, trim_lsb 0.486 and
0.470, and ppe_settled 0.0503 dB at fast_hot against 0.05 dB.

1.15 bbamp common-mode loop with slow MOS and fast passives
----------------------------------------------------------

At the crossing of slow MOS, -40 C and 1.14 V with best-case resistors and
capacitors (HBTs worst case, corner slow_cold_fast_rc of
signoff/crossing.toml) the amplifier's common-mode loop oscillated. Broken
at cm alone and read with two injections (2.22), it had 38.9 dB of DC gain
and a phase margin of -29.1 deg at measurement gain and -66.8 deg at
calibration gain, where the three corners read 16 to 18 dB (pm bench,
2026-12-25). The whole circuit, calibrated 30 us after a supply ramp, read
its -32 and -30 dBm bursts unsettled by 0.44 dB, with 0.52 mV peak to peak
of outp - outn in the zero window, 4.5 V(-40), while its residual of
-43.2 dBm still met the limit (powerup bench, same day).

The low-state catch caused it. Its detector, a 2/1 um NMOS on cm, held
catch at vss only above its own threshold, about 0.39 V with slow MOS at
-40 C, while the outputs sat at 0.385 V there (vref is 0.274 V with the low
resistors). catch rested at 0.36 V, its sinks drew from the fold nodes, and
the high-impedance catch node made a second common-mode path of high gain.
A PMOS pair now compares cm with vlow, the midpoint of the vref resistor,
and the current of its vlow side, mirrored, holds catch at vss against the
pull-up. The threshold then follows vref and lies 0.2 V or more below the
outputs at every corner, and catch reads 21 to 34 mV in normal operation.

With the catch mended, the same reading left the loop short of the
project's 55 deg at every corner. Each step below was read on the pm
bench's circuit at the four corners (2026-12-25), as phase margin at
measurement and at calibration gain in degrees.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - tt
     - slow_cold
     - fast_hot
     - crossing
   * - catch mended alone
     - 45.4 / 24.4
     - 46.1 / 26.9
     - 45.5 / 32.0
     - 42.9 / 25.3
   * - own sense resistors, 2 x 45 kohm from the outputs to cm
     - 47.9 / 54.6
     - 49.6 / 58.8
     - 47.2 / 50.3
     - 45.2 / 52.0
   * - sense diode and sinks at half length, 20 um capacitors across the
       sense resistors (kept until 1.16)
     - 61.2 / 66.4
     - 64.1 / 71.0
     - 55.9 / 58.3
     - 57.2 / 62.5

The string's midpoint had reached cm through the inner taps at calibration
gain, and the follower gates on those taps put a pole of 7 to 18 MHz into
the sensed common mode. The gate capacitance at cref and the degenerated
sense diode made a pole of about 30 MHz. The feedback pairs'
tails also feed the fold nodes with a common-mode current that rises with
the outputs through the followers, a positive path about an eighth as
strong as the sense path at low frequency, which ideal tails showed to cost
about 10 deg at measurement gain. The capacitors trade the common-mode
margin at fast_hot against the differential one: 16 um gave 55.0 and
57.0 deg, 20 um 55.9 and 56.1 deg, 24 um 56.7 and 55.1 deg. Sinks and
diode of a quarter of the area gave about 2 deg more and bias mirrors and
tails at L = 8 um about 2 deg more, at 0.07 dB of output noise and four
times the tail area, and were not kept.

Several catch and mirror sizes on the way broke the channel's operating
point at fast_hot in one or more codes of the ppe bench's search (gmin
stepping, source stepping and the transient start all failed, and ngspice
reported NaN in a temperature limiting function and singular internal nodes
of the r3_cmc resistors). Which sizes failed did not follow the size: with
the other changes in place, an NMOS detector 1 um long converged at 8 um
of width and failed at 6 and 10 um, and the
unchanged design's own noise deck fails the same way at fast_hot. The kept
sizes were checked in all nine search codes of the ppe deck at fast_hot and
in the first operating point of the ppe, whole, rl and noise decks at the
four corners, and then in the benches of a full sign-off run.

1.16 bbamp differential margin at the maximum load
--------------------------------------------------

Read with a voltage and a current injection in antiphase at the follower
gates (Middlebrook) and with a fixed 2 pF on each output, the datasheet's
maximum load, the differential loop had 54.18 deg of phase margin at
fast_hot and 54.98 deg at slow_cold_fast_rc at measurement gain (limit 55;
pm bench, 2026-12-25). The pm bench had read it by the voltage injection
alone, about 1 deg high there, with kit MIM capacitors as loads, which
shrink to 1.81 pF with best-case capacitors, and showed 56.1 deg.

The common-mode sense capacitors of 1.15 caused it. For a differential
signal cm is quiet, so each 20 um capacitor loaded its output by about
0.6 pF inside the differential loop. Sense gates of a quarter of the gate
area (the sense pair and the catch pair at 4/0.5 um in place of 8/1 um, the
reference side at 12/0.5 um) hold the common-mode loop without the
capacitors, which are gone. The capacitors' load had also damped the
loop-gain shelf near 150 MHz at slow_cold, so Rz and Cc were set again.
Each step below was read on the pm bench at the four corners
(2026-12-25): differential margin at fast_hot, common-mode margin at
fast_hot, both at measurement gain, in degrees, and the closed-loop peaking
at slow_cold in dB (limits 55, 55 and 2).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Change
     - DM fast_hot
     - CM fast_hot
     - peaking slow_cold
   * - none
     - 54.18
     - 55.69
     - 1.01
   * - capacitors removed
     - 56.61
     - 53.07
     - 2.17
   * - capacitors at 10 um
     - 55.98
     - 53.62
     - 1.89
   * - short sense gates, capacitors at 10 um
     - 56.00
     - 59.44
     - 1.87
   * - short sense gates, capacitors removed
     - 56.62
     - 59.30
     - 2.16
   * - short sense gates, capacitors removed, Rz 10.25 um, Cc 26.5 um
       (kept)
     - 57.15
     - 59.47
     - 1.65

With the kept circuit the gain-bandwidth at fast_hot is 36.01 MHz (limit
35), the peaking at slow_cold_fast_rc 1.49 dB, and every common-mode margin
59.1 deg or more. Smaller Cd (12 and 13.5 um) lowered the differential
margin at fast_hot and raised the peaking at slow_cold_fast_rc to 2.04 dB;
Rz at 11 um raised the peaking at slow_cold to 2.69 dB; Cc at 26.75 um cut
the gain-bandwidth at fast_hot to 35.5 MHz. The kept circuit's ppe bench at
fast_hot converged in all nine search codes and read a transfer error of
0.2503 dB (0.2498 before).

Every cap_cmim instance of the kit draws its own mismatch in netlist order,
so taking out the two capacitors drew the later devices of each trim sample
anew. In the CI run of commit f2b06ec the trim bench's worst residual read
-27.04 dBm (samples 4 and 14 at -27.04 and -28.11), where the tree before
read -30.15 and -32.89 dBm for those seeds (trim.py --seeds, 2026-12-25).
The kept circuit with two shorted 20 um capacitors in the capacitors' place,
a test copy that keeps the draws, read -30.15 and -32.89 dBm again, so the
change of the figure comes from the draw and not from the circuit. The
pre-trim offset over the 20 samples reads mean +0.95, sigma 18.08 V(-40)
(before: -5.1 and 18.9 in the CI run of commit 0d7c980). Over seeds 101 to
200 (`make trimseeds` on commit a68f37d, 2026-12-25) all 100 seeds passed,
with a pre-trim mean of +5.09 and a sigma of 18.22 V(-40), 50 beyond the
trim range, and a worst residual of -25.24 dBm with 41 over -40 dBm.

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

2.9 Numerical floor of the bursts
---------------------------------

The whole bench took about 40 minutes a corner against the 20 minutes
aimed for, and 90 % of its time steps fall in the 79 GHz bursts, so the
solver's tolerance was the first thing tried. `make numerics` (run of
2026-12-23 on the extracted core, tt, code 29, -30 dBm for 20 ns and then
-10 dBm for 20 ns, readings over the last 5 ns of each) compares the whole
bench's settings with a tenfold looser reltol and with a reference of
reltol 1e-6 and twice the paced steps. The readings were 1.589, 1.412 and
1.608 mV at -30 dBm and 182.49, 179.35 and 182.63 mV at -10 dBm, in 14.9,
8.3 and 30.6 minutes. The bench's settings read -1.18 % and -0.08 % against
the reference, and reltol 1e-4 reads -12.2 % and -1.8 %, which is 0.56 dB
at -30 dBm against a 1 dB limit. The bench keeps reltol 1e-5, and its time
stays an open item in signoff/pending.

With the extracted core and the amplifier of 1.13 the whole bench no longer
finished in 90 minutes (three corners side by side on 8 cores, 2026-12-23).
A copy of its tt deck, stopped every 20 ns, took 6.2 minutes for the
calibration up to 6.89 µs and then 6.4 to 8.1 minutes for each 20 ns of
bursts, the larger bursts being the slower. The trim bench's 10 ns points,
limited by a plain maximum step of the same 16 steps a period, take 1.5
minutes, which is about half the time per nanosecond. The whole bench paces
its steps with a triangle source whose corners are breakpoints, and after
every breakpoint ngspice cuts the next step to a tenth of the spacing and
restarts at first order, so each 0.79 ps interval takes several steps. A
pacing without breakpoints is the next step for the bench's time; it is not
built.

That reading of the breakpoints was wrong. Two more variants of the numerics
deck (run of 2026-12-23, extracted core, tt, side by side) put a triangle
corner every quarter period in place of every 16th, or no pacing source at
all: both read 1.5892 mV at -30 dBm and 182.498 mV at -10 dBm, the same as
the paced bench to 0.01 %, in 12.6 and 13.3 minutes against 14.9. So the
step control of reltol 1e-5 sets the steps at 79 GHz, not the pacing, and
the whole bench now has no pacing source in its bursts (the comparator's
pacing after each clock edge stays). The same deck with the KLU solver in
place of Sparse 1.3 (`option klu`, with the pacing) read 1.5893 and
182.498 mV in 9.3 minutes on its own. The whole, ppe and rl benches and
caledge's whole-circuit calibration now use KLU; the noise bench keeps
Sparse 1.3, because ngspice 45 runs no noise analysis with KLU, and trim
and caledge's code search keep it for the reason in 2.11.

In the CI run of commit 5401c35 (fresh clone, empty HOME, 2026-12-23, from
16:22, eight benches side by side) the whole bench, on KLU and without the
burst pacing, took 86, 91 and 83 minutes at tt, slow_cold and fast_hot
(from its folders' file times) for 533923 time points at tt, about 40
points a 79 GHz period over its bursts: the step control of reltol 1e-5
sets them, and neither solver nor pacing changes that count much. Its
readings matched the runs of the table in the README to the printed digits
(tt 1.5427 mV at -30 dBm and 185.03 mV at -10 dBm). The bench's time stays
in signoff/pending.

Gear's second-order formula damps a driven 79 GHz wave and reads its
capacitor currents with an error of a few parts in a thousand at 40 steps a
period; the trapezoidal formula does not damp it and has a smaller local
error, so its step control takes longer steps for the same reltol. Six more
variants of the numerics deck (run of 2026-12-23, extracted core, tt, side
by side, KLU) read, at -30 and -10 dBm, against the Gear reference of
reltol 1e-6 and 32 paced steps a period (1.60814 and 182.639 mV, 10.6
minutes):

=====================================  =========  =========  =========  =======
variant                                -30 dBm    -10 dBm    minutes    points
=====================================  =========  =========  =========  =======
trapezoidal, reltol 1e-6, 32 paced     +0.33 %    -0.01 %    7.8        110614
trapezoidal, reltol 1e-5               +1.10 %    +0.05 %    4.3        53649
trapezoidal, reltol 3e-5               +0.84 %    +0.29 %    3.6        38437
trapezoidal, reltol 1e-4               -5.26 %    -0.22 %    2.5        25287
Gear, reltol 3e-5                      -3.83 %    -0.51 %    4.6        52451
=====================================  =========  =========  =========  =======

against -1.18 % and -0.08 % for the bench's earlier Gear at reltol 1e-5.
The two references agree to 0.33 %. The whole bench now integrates by the
trapezoidal rule at reltol 3e-5. In `signoff sim` at tt (2026-12-23, beside
four to six other runs) it took 23.4 minutes for 294663 time points, and
30.7 minutes for 399295 at reltol 1e-5, against 533923 points with Gear at
1e-5; code 28, 56 cycles, residual -55.80 dBm (Gear, CI run of commit
5401c35: -55.75), readings 1.558, 16.25 and 185.1 mV at -30, -20 and
-10 dBm (1.543, 16.19 and 185.03), error 0.438 dB (0.456) and settling 0.019 dB (0.019). The ppe
points (0.4 ps step limit, reltol 1e-5) read ppe_db 0.461 dB against 0.470
and lsb_ratio 0.4773 against 0.480 with the trapezoidal rule, in 20.6
minutes; with a 0.79 ps limit they read 0.476 dB and 0.4788 in 15.3
minutes, and the bench keeps 0.4 ps. The trim points, held by their 0.79 ps
limit, took as long as with Gear; samples 1 and 2 read their residuals
0.11 dB lower (-46.87 and -47.32 dBm against -46.76 and -47.21), so V(-40)
2.6 % higher. The rl bench's fixed steps went from 64 a period with Gear to
32 with the trapezoidal rule: 9.5032 and 9.1553 dB at 76 and 81 GHz at tt
against 9.50 and 9.16 dB, in 1.9 minutes against 8.1.

In the CI run of commit 2ffb62a (fresh clone, empty HOME, 2026-12-23, from
23:57, eight runs side by side, 36 minutes in all) the whole bench took
21.2, 22.3 and 21.0 minutes at tt, slow_cold and fast_hot, still over the
20 minutes aimed for, and read the figures above at tt; its time stays in
signoff/pending. ppe took 18.8 to 19.8 minutes a corner and rl 1.8 to 1.9.

2.10 Operating points between the temperatures
----------------------------------------------

In a two-sample trim run (2026-12-23, extracted core) the 125 C operating
point of sample 2 failed after the -40 C points, with ngspice reporting
trouble in the trim reference's HBT, and the sample gave no figures. The
same sample's -40 C output offset read 0.778 mV when started from the
27 C transient and 0.674 mV from a fresh start or from the 27 C operating
point. Fresh operating points of that sample and of the nominal circuit at
60, 80 and 100 C failed as well, with ngspice reporting that the VBIC
self-heating temperature limiter received NaN, while 27, -40 and 125 C
converged. With selft=0 (self-heating off) in a copy of the kit's HBT
library, the nominal operating point at 80 C converged at once (0.333 mV
at the output), so the failure lies in the model's self-heating path and
not in a missing solution of the circuit. Turning it off on the
reference HBT alone (instance parameter selft=0 in biasgen; at 5.7 µA its
rise is a few mK) gave the same 0.333 mV, and the nominal operating points
at 60 and 100 C then converged too (0.318 and 0.344 mV). The kit's library
is not changed.

In the CI run of commit 4d92c1b, which carried that change and the reset,
the 125 C operating point of trim samples 1 and 3 still failed, and each
lost all its figures. For sample 1 it failed from a fresh start, from the
27 C and from the -40 C operating point, with rshunt of 1e10 or 1e12 ohm
and with gmin of 1e-10, and with the reference HBT's self-heating back on;
with self-heating off in every HBT (a copy of the kit's HBT library, a test
only) it converged at once (0.265 mV at the output). The trim bench now
reads the drift at -40 C only, so that a sample keeps its 27 C figures,
and the hot drift stays listed in signoff/pending with a reason that
starts with 'tool:'. A way to read it with the kit's models as they are is
not found yet. With that bench, samples 1 to 3 at tt all gave their figures
(signoff sim of trim with --samples 3, 2026-12-23, 14 minutes for the
three side by side): residuals -51.65 to -46.76 dBm, zero_ratio 0, cold
drift -40.36 to -34.61 dBm. The trim bench now resets the
circuit before each temperature and sets the measurement gain and the
found code again, which the mismatch values survive (the 27 C output at
the found code repeats to all printed digits).

2.11 Calibration edge at fast_hot
---------------------------------

The CI run of commit 33ccf50 read calibration_edge as -47 at fast_hot: the
whole circuit's operating point had failed, the transient never ran, and
the deck still wrote a code of 0 and 0 cycles, which caledge printed as a
figure. deck.run looked for ngspice's error lines on standard output only,
and ngspice writes them on standard error; it now reads both and also
fails on an aborted analysis, so a failed simulation stops the bench.

The operating point of the calibration deck (no RF, the whole circuit,
copies of the fast_hot deck run by hand, 2026-12-23) failed with and
without the offset current, and at 27 C with the fast_hot models as well:
ngspice reported a singular matrix at the internal base node of a dummy HBT
(base, emitter and collector all on vss), the VBIC self-heating limiter
received NaN, and gmin and source stepping failed. It converged after
dynamic gmin stepping with the three dummies taken out or their collectors
on vdd (layout not changed), with gmin of 1e-10, with a smaller pivot
tolerance, and with the KLU solver. The decks use KLU for its speed
(2.9) as well; with KLU, caledge at fast_hot found code 47 for a true code
of 47 in 56 cycles (signoff sim, extracted core, 5.8 minutes). The whole
bench at fast_hot had met the same singular matrix at another dummy and
recovered by chance.

KLU is not better everywhere. In the CI run of commit 5401c35, with KLU in
the trim deck, 1 to 5 of the 64 operating points of the DC code sweep
failed in 12 of the 20 trim samples (each such sample then stopped, as
deck.run now makes it), and one operating point of caledge's code search
failed at slow_cold; with Sparse 1.3, the three-sample trim run of 2.10
had no failed operating point. Both decks go on from the last solution
without a reset. trim
and caledge's code search are back on Sparse 1.3; caledge's calibration
deck keeps KLU, without which its fast_hot operating point fails.

The dummies are not the one cause. With KLU and the 125 C points put back,
trim sample 1 still lost its 125 C operating point (signoff sim of trim
with 20 samples, stopped after the first eight had run, 2026-12-23). A
bare 125 C operating point of that sample's trim deck, run by hand with
KLU, met singular matrices at a replica HBT's base and emitter nodes and
converged after dynamic gmin stepping; with the dummies' collectors on vdd
it met more of them and dynamic gmin stepping failed. Far from the
solution the kit's rhigh resistors (r3_cmc) warn of voltages above their
vmax, and a node between such a resistor and an HBT base then carries no
conductance. Whether an operating point at 125 C converges thus turns on
the path of the iterations, not on one device, and the trim bench keeps
its 27 C and -40 C points (2.10). The dummies stay as drawn.

2.12 Options lost at reset
--------------------------

The CI run of commit 5401c35 showed the ppe bench solving with Sparse 1.3
although its deck set KLU. ngspice's reset re-reads the circuit and drops
every option that the control section set, and the ppe deck resets before
each operating point and each power point: since those resets came in, its
analyses ran with the header's reltol of 1e-5 but with trapezoidal
integration, vntol 1e-6 and abstol 1e-12, not the gear, 1e-8 and 1e-14 that
its comments gave. A four-line deck confirmed it (option method=gear, reset,
then the option listing reads trapezoidal). The ppe and pm decks now set
their options on a .option line, which reset keeps; rl and core_rl already
did, and trim sets its options again after each reset. pm read the same
figures to all printed digits at the three corners after the change
(signoff sim, 2026-12-23). ppe at fast_hot, extracted core, moved from
0.785 to 0.789 dB (power_point_error), 0.947 to 0.965 dB (error_band_wide),
0.454 to 0.456 (trim_lsb) and 0.259 to 0.259 dB (transfer error), in 46
minutes beside a CI run (signoff sim of the changed deck, against the
stopped CI run of commit 4d92c1b). At tt and slow_cold (signoff sim,
extracted core, against the CI run of commit 5401c35) power_point_error
moved from 0.461 to 0.470 and 0.164 to 0.165 dB, error_band_wide from
0.451 to 0.458 and 0.193 to 0.190 dB, and trim_lsb from 0.477 to 0.480
and 0.484 to 0.487; no operating point failed with KLU.

2.13 Operating points of the trim sweep
---------------------------------------

In the CI run of commit fe5ab13 (fresh clone, empty HOME, 2026-12-23,
from 22:55) samples 11 and 14 of the trim bench gave no value: in the
64-code sweep at calibration gain, on Sparse 1.3, the operating point at
one code (9 in sample 11, 58 in sample 14) failed through Newton, gmin
stepping, source stepping and the transient start, with ngspice naming
the trim reference's HBT in biasgen. Sample 14 is the one whose residual,
-27.35 dBm, was the worst of the CI run of commit 33ccf50, whose deck did
not yet fail on an aborted op. Starting each op afresh (reset) did not help: sample
11 failed at code 9 again. A deck of sample 11's codes 0 to 11 (each
from a reset) failed at code 9 with abstol 1e-14, with or without vntol
1e-8, and passed with the kit's default abstol of 1e-12, with or without
vntol 1e-8; the codes that passed read the same to the 6 printed digits
(one code moved by 1 uV at calibration gain, 0.03 uV at the output at
measurement gain). The trim deck's sweep, comparator bisection and
operating points at measurement gain now run with abstol 1e-12 and vntol
1e-8, set on a .option line that reset keeps, and every op starts from a
reset as in the ppe deck; the power points keep abstol 1e-14. Run with
the CI run's netlists (2026-12-23), sample 11 found code 49 with a
residual of -52.29 dBm, sample 14 code 63 with -27.46 dBm (pre-trim
-32.6 V(-40), beyond the range, so its earlier figure was no artefact),
and sample 1 read every figure as in the CI run (-46.87 dBm, -38.98 dBm at
-40 C).

2.14 Model bench time
---------------------

The model bench's RF runs first took 32 steps a period, as the ppe points
do, and the bench took 11.6 minutes at tt beside three other workers
(signoff sim, 2026-12-24). With 16 steps a period, as the trim points take,
it took 8.1 minutes and read the model error 0.130 dB where 32 steps read
0.133 dB. In the CI run of commit 1c5d2ff (2026-12-24, from 03:01) it took
8.3 to 9.6 minutes a corner, but started only after the last trim sample,
so the spec stage took 2434 s against 2032 s before. The planted model fault
reruns the bench at the three corners on two jobs, which took 1097 s of the
faults stage. The RF runs at reltol 3e-5 in place of 1e-5 took 7.7 minutes
at tt and read 0.132 dB, so the steps and not the tolerance set the time,
and reltol stays at 1e-5. A time-out of 70 minutes, above the trim
samples' 60, did not move the bench forward in the CI run of commit
fac1d2d: in both runs the benches started in the order in which the
locked limits file's rows name them (rl, ppe, whole, trim, noise, pm,
model, logic, flow, then the project's own rows), so the time-out is back
at 30 minutes. That run was slower throughout (whole 24.6 to 25.7 minutes,
model 11.4 to 12.6), and its DC part, up to the settling runs, took 3.4
minutes at tt, most of it in the twelve comparator transients, each of which
simulated the whole channel. The comparator's bisection now runs in a deck
of its own, with no channel, at the calibration common mode that the block
operating points give. At tt it read +4.9 uV where the bisection inside the
channel deck read -4.9 uV, one bisection step apart, the found code and the
model error stayed 28 and 0.130 dB, and the DC part took 30 s of a 6.7
minute bench (signoff sim, 2026-12-24, 05:08, beside the faults stage of a
CI run).

The bench still took 396 CPU-seconds at tt (user and system time of
`signoff sim` of the model bench, 2026-12-24, 12:01, beside other runs), of
which the three RF runs took about 350 s (61 s for -30 dBm, 108 s for
-10 dBm and 183 s for the 30 ns reading, by the times of their files). A
profile of a 2 ns run with KLU put 88 % of the transient's time in the
device load, at 3.2 Newton iterations a step, and neither reltol 1e-4,
vntol 1e-7 nor abstol 1e-12 changed the count, so only the number of steps and the solver were left to cut. These
were tried, each at tt and two at a time:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - RF runs
     - CPU s
     - Error dB
     - Expansion
   * - 16 steps a period, Sparse 1.3 (before)
     - 396
     - 0.1296
     - 1.913
   * - KLU, nodes saved, code 32 from the block run
     - 293
     - 0.1296
     - 1.913
   * - KLU, nodes saved, code 32 from the block run, trtol=50
     - 261
     - 0.1320
     - 1.843
   * - KLU, nodes saved, code 32 from the block run, 12 steps a period
     - 315
     - 0.1816
     - 1.951
   * - KLU, nodes saved, code 32 from the block run, 12 steps a period,
       trtol=50 (kept)
     - 204
     - 0.1313
     - 1.842

With the default trtol the truncation error cuts the steps of the -10 dBm
point (7262 rows in its 4.1 ns record against 5183 at the fixed step), and
at 12 steps a period those of the reading as well (4800 against 3889), so
that run was slower than at 16 steps and read the transistors 0.9 % higher
than the fixed-step runs. With trtol=50 every point runs at the fixed
step. The -10 dBm core point then reads 0.6 % lower, which moves the
expansion, and the responsivity and the reading both fall by about 0.35 %
from 16 to 12 steps, so the error moves by 0.002 dB. A 30 ns reading
recorded from the start (a copy of the tt deck at code 28 run by hand,
16 steps a period) showed that the reading is within
0.004 dB of its end value only from 26 ns on, because the loop rings after
the core's step, so the reading keeps its 30 ns. The kept bench read
0.1313, 0.1395 and 0.0973 dB at tt, slow_cold and fast_hot in 204, 217 and
191 CPU-seconds (signoff sim, 2026-12-24, 12:46 and 12:58, two runs at a
time), against 0.130, 0.140 and 0.094 dB before.

2.15 Trim bench time
--------------------

The trim bench took 133 CPU minutes of a clean-clone CI run, 6.7 a sample.
Sample 1 at tt, with its -40 C points, took 486 s in signoff sim
(2026-12-24, three runs side by side): 110 s for the 64 fresh operating
points of the code sweep, about 90 s for the twelve comparator transients
of the whole channel and the three operating points at measurement gain,
and 52 to 60 s for each of the five 10 ns power points. The user time of
samples 1 and 2 together was 974 s.

Every fresh operating point of the channel goes through dynamic gmin
stepping, about 900 Newton iterations at 1 ms each. A dc sweep of one
source (Vselect), whose value sets the code through B-sources at the kit
buffers' inputs, was meant to carry each solution over to the next code.
It read every code of sample 1 as the fresh operating points did, to 0.1 uV
at calibration gain, but Newton from the neighbouring solution failed at
most codes and ngspice fell back to gmin stepping: 96 fallbacks in 128
points (both gains), 164 s. Codes in Gray order, with the changing bit
moved in steps of 1/8 or 1/2 code, still fell back at 72 and 84 points
(107 and 121 s), and 1000 Newton iterations a point in place of 50 did not
converge either. A transient that held each code for 1 s (so every point is
a DC solution, started from the one before) read codes 1 and 3 to 10 nV
but stopped with a time step too small at a replica HBT of the core on the
next code. The cause of the failed continuation is not found; the bench
keeps the dc sweep at calibration gain, 64 points in 78 s.

The rest of the bench was cut as follows:

* The comparator's bisection runs in a deck of its own with no channel, as
  in the model bench (2.14), in 5 s. That comparator now draws its own
  mismatch, so its trip point differs per sample: sample 1 reads
  -0.278 mV where the deck with the channel read +0.005 mV, and finds code
  32 in place of 33.
* The measurement gain is read at the three codes needed (mid-code, found
  code and neighbour) only.
* Each temperature takes one transient: 2 ns at zero input, then 8 ns at
  -32 dBm and 8 ns at -30 dBm, with the source amplitudes adding in series
  sources whose delays are whole periods. Each reading is still the mean
  of its last 2 ns, checked against the 2 ns before, and the zero reading
  is the mean of the first 2 ns against the operating point. This is 18 ns
  where the separate points took 30 ns and three more operating points.

Run by the bench's script with the netlists of that signoff sim run
(2026-12-24, two runs side by side), samples 1 and 2 took 231 and 226 CPU
seconds with their -40 C points, against about 490 s before. Sample 2
found code 57 as before and read residual_dbm -47.32 (-47.32 before),
residual_ratio 0.1855 (0.1852), offset_pretrim_ratio -12.110 (-12.093) and
residual_cold_dbm -34.71 (-34.71). Sample 1, with the new trip point, found
code 32 and read -45.58 dBm (code 33 and -46.87 dBm before),
offset_pretrim_ratio -0.277 (-0.276) and residual_cold_dbm -37.49 (-38.98).
zero_ratio stays 0.0000. A sample without -40 C points takes about 160 s,
so the 20 samples take about 60 CPU minutes, against 15 aimed for. The
sweep (78 s) and the 18 ns transient (about 70 s) are what remain.

The failed continuation was traced with the netlists of sample 1 from a
signoff sim run of the trim bench (extracted core, 2026-12-24, 16:50),
each deck run by hand at tt. A dc sweep over codes 0 to 15 went through
gmin stepping at all 16 points (23 s). Moving select within code 0, or
sweeping a current of 0 to 300 nA into trimr in 60 nA steps, needed no
fallback, so the analog part follows by continuation. With bit 0 alone
driven from a linear B-source, a rising bit converged from the previous
point with its buffer input moved in steps of 0.024 to 0.6 V and fell back
only with the whole 1.2 V step. A falling bit fell back at the point where
the buffer's output drops, with steps of 0.024 V as well as 0.3 V, and the
r3_cmc jmax warnings of two replica emitter resistors appear just before
that fallback. The DAC derives each switch's complement through an inverter
(xinv0 to xinv5). From the old state that inverter does not respond in
Newton's first iteration, so when a bit falls both switches of its pair
are off and their tail floats, and the following iterations drive the
replica past jmax and the HBTs' self-heating limiter to NaN. With xinv0
replaced by a B-source of vdd - v(b0) in a copy of the netlist, the falling
bit converged from the previous point. A kit buffer and inverter alone
converged at full steps in both directions. The cause lies in the DAC's
structure and not in the draw, so no order of the codes and no sub-step
avoids it: bits moved in quarter-code steps still fell back at 55 of 253
points (86 s).

The codes are now stepped in one transient from a single operating point.
select follows a PWL ramp with a 100 ps edge between codes, the bits move
linearly with select between two codes (deck.py), and each code is read at
the end of its hold, where the node capacitances keep the tail from
floating during the edge. A PWL whose edge times were rounded onto the hold
times made the codes jump, and that transient stopped with a time step too
small at the trim reference's HBT. Holds and step limits were compared over
codes 0 to 3 or 0 to 16 of sample 1 against the dc sweep:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Hold, step limit and trtol
     - Worst code (nV)
     - CPU s, 4 codes
   * - 5 us, 250 ns, default trtol
     - 15
     - 4.8
   * - 2 us, 100 ns, default trtol
     - 91
     - 3.3
   * - 2 us, 500 ns, trtol=50
     - 2732
     - 2.8
   * - 3 us, 500 ns, trtol=50
     - 1172
     - 3.3 (6 codes)
   * - 5 us, 1 us, trtol=50
     - 47
     - 3.4 (6 codes)
   * - 5 us, 250 ns, trtol=50 (kept)
     - 15
     - 2.6

A 20 ps edge saved about a sixth of the time on 17 codes, and KLU saved
nothing on the sweep. With 5 us holds, a 250 ns limit and trtol=50 the
sweep read all 64 codes of samples 1 and 2 within 15 and 19 nV of the dc
sweep at calibration gain, and the common mode at code 63 within 64 nV. It
made one fresh operating point, 4164 and 4208 time points, and took 26 s
(bench script, two runs side by side).

The power points then moved to 12 steps a period with trtol=50, as in the
model bench. Rerun alone with the points deck of sample 1 (two runs side by
side), the deck took 234 CPU-seconds at 16 steps and 174 s at 12 steps, and
130 s at 12 steps with KLU, whose core waveform is within 0.5 nV of Sparse's.
KLU was then dropped again, because its fresh operating points failed on
two seeds (2.16), so the power points run on Sparse at 12 steps. With that
bench, signoff sim of samples 1 and 2 on two jobs (2026-12-24, 18:48) took
382 CPU-seconds, against 601 for the same run of the bench before (16:50),
and read the figures of the after columns below. Samples 1 and 2 read these
figures with the bench before and after. Sample 2 before is from the signoff
sim run, the other columns are from the bench script with its netlists
(2026-12-24, 17:15 and 17:30, two runs side by side):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Sample 1 before
     - Sample 1 after
     - Sample 2 before
     - Sample 2 after
   * - code
     - 32
     - 32
     - 57
     - 57
   * - residual_dbm
     - -45.58
     - -45.57
     - -47.32
     - -47.30
   * - residual_ratio
     - -0.2765
     - -0.2775
     - 0.1855
     - 0.1861
   * - offset_pretrim_ratio
     - -0.277
     - -0.278
     - -12.110
     - -12.151
   * - residual_cold_dbm
     - -37.49
     - -37.48
     - -34.71
     - -34.70
   * - zero_ratio
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - CPU s (KLU)
     - 321
     - 156
     -
     - 156

Every ratio grows by 0.3 to 0.4 %, because V(-40) falls by that much from
16 to 12 steps a period, as the model bench's responsivity did (2.14). The
found code, the trip point and the zero reading do not move. A sample
without -40 C points took about 90 seconds with KLU by the file times of
sample 1: 27 s for the code sweep, 6 s for the trip point and 58 s for the
three operating points and the 27 C transient. The -40 C transient adds
63 s.

2.16 Operating points on other seeds
------------------------------------

A review run of the trim bench on a seed that CI does not run lost its DC
solution: NaN at every node after the kit resistors' warnings that Irb
exceeds jmax. Every fresh operating point of the channel was found to start
the same way. Newton's first pass from the kit's initial junction guess runs
the core's rhigh and rsil resistors beyond jmax and feeds NaN to the HBTs'
self-heating limiter, and dynamic gmin stepping then starts from that state.
This was seen at code 0 with calibration gain and at code 32 with
measurement gain on all 100 seeds 101 to 200 (operating points alone, trim
deck, extracted core, 2026-12-24), and on sample 11 at code 9 with abstol
1e-14 (the case of 2.13). Whether gmin stepping leaves that state is a
matter of the path, which is the failure seen. Source stepping alone
(noopiter, gminsteps=0) failed on seeds 101 and 11 at the trim reference's
HBT, also through the transient start. With noopiter, gmin stepping starts
from the initial guess, the jmax warnings are gone, and the operating point
reads the same as before to 1e-8 V (seeds 101 and 11). Every deck of the
trim bench now sets noopiter, and a sample makes six fresh operating points
(the sweep's first, three at measurement gain, one for each temperature's
transient) where it made about 80.

`make trimseeds` runs the bench's script on seeds 101 to 200 (one folder a
seed, four jobs, results in build/trimseeds/seeds.txt). The trip-point deck
has no channel and needs no change.

The first run of the changed bench over seeds 101 to 200 (2026-12-24, from
13:20, four jobs on the extracted core) was stopped after 23 seeds had
finished (101 to 113 and 151 to 160): all 23 converged, with no failed
operating point, in 111 to 223 s each (153 s on average). The remaining
77 seeds are still to be run.

The bench with the transient code sweep and 12-step power points on KLU was
run over all 100 seeds (`benches/trim.py --seeds 101-200 --jobs 3`,
extracted core, 2026-12-24, from 17:35). Every code sweep converged from its
single operating point with no fallback. 98 seeds passed, in 84 to 132 CPU
seconds each (104 on average), 172 CPU minutes and 58 minutes on three jobs
in all. Of those 98, 38 read a residual over -40 dBm (-24.29 dBm at worst)
and 42 found code 0 or 63. Two seeds failed in the power-point deck with
NaN. On seed 127 (code 0) the transient's fresh operating point at abstol
1e-14 went through dynamic and true gmin stepping and the transient start,
all of which failed at the trim reference's HBT. On seed 169 the
operating point at code 32 with measurement gain failed the same way. The
same decks on Sparse converged on both seeds (short copies of the seeds'
points decks run by hand, 18:40), so KLU's path through gmin stepping, and
not the seed, stopped them. The power points went back to Sparse, and
seeds 127 and 169 were rerun with that bench (bench script, 18:45, two
runs side by side):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Seed
     - Code
     - residual_dbm
     - zero_ratio
     - CPU s
   * - 127
     - 0
     - -35.31
     - 0.0000
     - 103
   * - 169
     - 52
     - -45.56
     - 0.0000
     - 97

The other 98 seeds were not rerun on Sparse. Their code sweeps are the
same, and their power points differ from KLU's by roundoff only, but
whether each fresh operating point converges depends on the path of gmin
stepping, so they are not yet shown to pass with the bench as it stands.

All 100 seeds were then rerun with the bench as it stands, Sparse in the
power points (benches/trim.py --seeds 101-200 --jobs 3, extracted core,
2026-12-24 from 19:01, beside a CI run): 100 of 100 passed, in 87.5 to
156.1 CPU seconds a seed (198.1 CPU minutes in all, 74.9 minutes on three
jobs). 39 seeds read a residual over -40 dBm (worst -24.29 dBm) and 43
found code 0 or 63, which is the out-of-reach offset spread of 3.1, not a
failed operating point.

2.17 Whole bench time
---------------------

The whole bench took 23.9 CPU minutes at tt (signoff sim, 2026-12-24, beside
two other runs, 294662 time points). The calibration up to done (56 cycles,
5.85 us) took 42450 points and the wait up to the zero window 7082; the
four 40 ns bursts took 41428, 44593, 63209 and 95188 points at -32, -30,
-20 and -10 dBm. The bursts settle slowly after their first 5 ns. Read
over 2.5 ns windows, the -10 dBm burst moves from 184.59 to 185.23 mV
between 27.5 and 40 ns, and the -20 dBm burst from 16.12 to 16.26 mV
between 17.5 and 40 ns. With 30 ns bursts the -20 dBm reading would change
by about 0.11 dB between its last two 10 ns windows, against the 0.05 dB of
whole_settled, and its reading would drop by about 0.01 dB. The -32 dBm
burst gives V(-40) with the -30 dBm one, and V(-40) gives the residual of
the residual_zero row, so it stays. The bursts were not cut, and the
bench's time stays over the 8 CPU minutes a corner aimed at.

The bench's bursts never ran at the default trtol of 7. ngspice sets trtol
to 1 in any circuit that holds XSPICE devices (its log reads "Reducing
trtol to 1 for xspice 'A' devices"), whatever the options say, and the
d_cosim logic and its bridges are such devices. That is why the bursts took
13 to 30 steps a 79 GHz period where a channel deck without XSPICE devices
takes 8 and 16 at the same reltol (table below). Only the control variable
xtrtol overrides it. An option given while a run is stopped reaches the resumed
run only if the run was started by run on a .tran card: a tran command's
run kept its first options (a diode deck, trtol=50 given at a stop, read
the same step count as without it).

A maximum step cannot change within a run, and a breakpoint pacing costs
several steps an interval, so the bursts are paced by truncation error.
Two 1 pF capacitors on sines of 1 V with 0.12 V of 158 GHz in quadrature
hold the step at 12.0 a period at trtol 50, at -30 and at -10 dBm alike.
The channel deck of the creep test below (code 28, -30 dBm from 2 ns and
-10 dBm from 22 ns, readings over the last 5 ns of each, tt, extracted
core, 2026-12-24, no XSPICE device, so trtol 7 where none is given) read:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Steps
     - -30 dBm mV
     - -10 dBm mV
     - Points
     - CPU s
   * - fixed, 24 a period (tmax, trtol=50)
     - 1.53141
     - 182.048
     - 79640
     - 300
   * - fixed, 12 a period
     - 1.52250
     - 180.905
     - 39824
     - 170
   * - paced, trtol=50
     - 1.52237
     - 181.068
     - 37304
     - 185
   * - paced, trtol=50 set at a stop at 2 ns
     - 1.52353
     - 181.068
     - 37935
     - 222
   * - truncation error alone, trtol 7
     - 1.54663
     - 183.019
     - 38355
     - 239

At 12 steps a period the readings lie 0.6 % under the 24-step ones, and the
truncation error alone at trtol 7 puts them 1.0 % and 0.5 % over. The
comparator pacing was costly as well: 32319 of the calibration's
43035 points (577 a 3 ns window) fell in the windows of the 25 ps triangle.
Two capacitors on 4.33 GHz sines of 0.045 V, gated to the same windows by a
pulse, hold the step under 15 ps there at trtol 1 (a test deck with one
XSPICE bridge: 202 steps in a 2.8 ns window, the longest 15.1 ps), below
the 25 ps that trip.sp found as good as 10 ps.

The whole bench now has a .tran card, runs the calibration and zero window
at trtol 1 with the gated pacing, stops at 6.9 µs, sets xtrtol=50 and
resumes with the burst pacing. A first run that gave the bursts
option trtol=50 in place of xtrtol stayed at trtol 1 with the burst
pacing, about 46 steps a period (632325 points, 45.8 CPU minutes at tt),
and serves as a finer reference. The unchanged bench, run the same day,
read the figures of the CI run of commit 882ab1a at tt to all printed
digits. The three runs compare as follows at tt (signoff sim, extracted
core, 2026-12-24, three runs side by side, CPU time as user and system
time of signoff sim):

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - Unchanged
     - Finer reference
     - Changed
   * - code, cycles
     - 28, 56
     - 28, 56
     - 28, 56
   * - residual_dbm
     - -55.80
     - -55.77
     - -55.74
   * - out -32, -30 dBm (mV)
     - 0.9810, 1.5580
     - 0.9720, 1.5469
     - 0.9657, 1.5369
   * - out -20, -10 dBm (mV)
     - 16.252, 185.10
     - 16.196, 184.91
     - 16.084, 183.75
   * - ppe_db
     - 0.4378
     - 0.4502
     - 0.4514
   * - settle_db
     - 0.0190
     - 0.0189
     - 0.0228
   * - idd_ma
     - 1.8486
     - 1.8484
     - 1.8468
   * - time points
     - 294662
     - 632325
     - 182392
   * - CPU minutes
     - 26.2
     - 45.8
     - 17.0

The changed bench reads every burst 0.63 % to 0.69 % under the finer
reference, about as far as the unchanged bench read over it (0.10 % to
0.93 %), and its error, residual and settling lie as close to the
reference or closer, except settle_db at -10 dBm (0.0228 against 0.0189
dB). The calibration took 26271 points in place of 43035, 14805 of them
in the comparator windows, and each burst about 37930 in place of 41427 to
95189. At the other corners the changed bench read, against the CI run of
commit 882ab1a:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_cold, CI
     - slow_cold
     - fast_hot, CI
     - fast_hot
   * - code, cycles
     - 27, 56
     - 27, 56
     - 30, 56
     - 30, 56
   * - residual_dbm
     - -51.63
     - -51.58
     - -47.87
     - -47.82
   * - out -32, -30 dBm (mV)
     - 1.1483, 1.8409
     - 1.1371, 1.8157
     - 0.7650, 1.1990
     - 0.7539, 1.1865
   * - out -20, -10 dBm (mV)
     - 19.085, 192.03
     - 18.893, 190.61
     - 12.300, 154.53
     - 12.205, 153.36
   * - ppe_db
     - 0.1134
     - 0.1279
     - 0.6976
     - 0.7022
   * - settle_db
     - 0.0397
     - 0.0429
     - 0.0107
     - 0.0144
   * - idd_ma
     - 1.7928
     - 1.7907
     - 1.8742
     - 1.8729
   * - CPU minutes
     - 26.9 (wall)
     - 18.4
     - 27.5 (wall)
     - 17.4

Every row that takes a figure from the bench holds at every corner. The
bench takes 17.0 to 18.4 CPU minutes a corner, against the 10 aimed at,
and the bursts, at 12 steps a period over 160 ns, hold 83 % of its points.

The slow creep of the bursts has two causes. A channel deck at code 28
took -10 dBm from zero at 2 ns for 40 ns (fixed 12 steps a period, tt,
extracted core, 2026-12-24). The core's output det - rep rose 0.43 %
between 20 and 40 ns, while the thermal node of each detector HBT rose from
1.03 K at 10 ns to 1.40 K at 20 ns and 1.62 K at 40 ns (a time constant near
12 ns), and the channel's output rose 1.23 %. With selft=0 on the two
detector HBTs (a copy of the extracted netlist, a test only) det - rep was
flat to 0.01 % from 12.5 ns on, yet the output still rose 0.63 % between 20
and 40 ns. The change between the last two 10 ns windows read 0.0208 dB
with self-heating and 0.0097 dB without. About half of the creep is thus
the detector's self-heating, and the other half is the amplifier's own slow
settling, which goes on with a flat input. Neither is a numerical effect,
and neither is changed here.

Shorter bursts would miss whole_settled. Read from the tt waveform of the
unchanged bench, bursts of 35 ns would move by 0.013 to 0.035 dB between
their last two 10 ns windows, and bursts of 30 ns by 0.045 to 0.124 dB.
From the slow_cold waveform of the changed bench, 35 ns bursts would move
by up to 0.096 dB and 30 ns bursts by up to 0.195 dB, against the 0.05 dB
of whole_settled. The bursts stay at 40 ns.

2.18 Power-point bench time
---------------------------

The ppe bench took 21.5 to 22.8 minutes a corner in the CI run of commit
882ab1a, 66 CPU minutes in all. Its fourteen 10 ns points ran at a 0.4 ps
step limit (32 steps a period), and the truncation error cut the steps of
the larger points further. With 12 steps a period and trtol=50, as in the
model bench (2.14), every step is the fixed one. Run by `signoff sim` on
the extracted core (2026-12-24, two runs side by side beside two other
benches), the bench took 10.1 CPU minutes at fast_hot, 10.5 at tt and 12.7
at slow_cold.

.. list-table:: ppe figures at 32 and at 12 steps a period
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - 32 steps
     - 12 steps
   * - ppe_db
     - tt
     - 0.4610
     - 0.4613
   * - lsb_ratio
     - tt
     - 0.4773
     - 0.4805
   * - m40_uv
     - tt
     - 153.59
     - 152.56
   * - ppe_db
     - slow_cold
     - 0.1637
     - 0.1633
   * - lsb_ratio
     - slow_cold
     - 0.4843
     - 0.4882
   * - ppe_db
     - fast_hot
     - 0.7847
     - 0.7791
   * - ppe_wide_db
     - fast_hot
     - 0.9467
     - 0.9537
   * - settle_db
     - fast_hot
     - 0.0419
     - 0.0420
   * - follower gain (transfer_error_db)
     - fast_hot
     - 0.2586
     - 0.2577

Every point reads about 0.7 % lower at the coarser step, so V(-40) falls by
that share and lsb_ratio rises by it, while the errors against the fit move
by less than 0.01 dB. The bench keeps 12 steps a period. The noise bench
keeps its 0.4 ps points, because its figure sits 0.19 dB inside its limit
and the bench runs at one corner only.

The rl bench's two 79 GHz runs (the -30 dBm response and the zero-input
floor, 6 ns each) took most of its 2.5 minutes a corner at 32 steps a
period. They now run at 12 steps a period with trtol=50, while the 76 and
81 GHz runs keep 32, because at 16 those read 0.05 dB lower (9.4494 and
9.1007 dB at tt against 9.5032 and 9.1553). At tt the bench read 9.5032 and
9.1553 dB as before, response_30_mv 1.4693 against 1.4792 and zero_ratio
1.1e-7, in 84 CPU seconds against about 150 (signoff sim, 2026-12-24).

The caledge bench's calibration now includes the same gated pacing as the
whole bench (benches/pacing.sp) in place of the breakpoint triangle. At tt
it found code 47 for a true code of 47 in 56 cycles as before, with 50841
time points in place of 56593 (signoff sim, 2026-12-24, 263 CPU seconds
beside three trim runs).

With the cuts of 2.15, 2.17 and this section, the CI run of commit 96abfea
(fresh clone, empty HOME, 2026-12-24 from 20:15, nothing else running)
took 173.2 CPU-minutes against 264.3 for commit 882ab1a, still over the 150
that fit on two cores. By the benches' own logs whole took 49.1, trim 43.1,
ppe 34.5, model 12.6 and caledge 10.8 minutes.

2.19 Power-point bench time, staircase
--------------------------------------

The ppe bench took 32.2 minutes for its three corners in the CI run of
commit 0954954 (ngspice analysis time, 10.6, 11.4 and 10.2 minutes at tt,
slow_cold and fast_hot), nearly all of it in fourteen 10 ns transients that
each started from the operating point with RF off, 132700 time points a
corner at the fixed step. In that run the core settled with a time constant
of 1.0 ns at -32 dBm to 2.2 ns at -10 dBm at tt, and 1.6 to 1.9 ns at
fast_hot, read from the last 4 ns of its points.

The bench now runs one transient, a staircase: zero input for one 2 ns
window, then each power in turn, each added by a pair of series sources
whose delays are whole periods. A power 2 dB above the one before starts at
63 % of its own level, so it is about one time constant nearer its end value
than a point started from zero. ppe_post.py reads each power's two windows at
the end of its own hold, and the deck saves only rep and det in the
transient. The noise bench runs the same staircase up to -30 dBm.
Both now take its start from benches/staircase.sp, and the ppe bench drives
its negative side as the positive one inverted (a voltage-controlled source)
in place of a second chain of sources; the ppe bench at fast_hot and the
noise bench at tt read the same figures to every printed digit as in the CI
run of commit 391a8dc (signoff sim, 2026-12-25).

A staircase with 10 ns holds (signoff sim, extracted core, 2026-12-24)
read ppe_settled 0.0163 dB at fast_hot and 0.0057 dB at slow_cold, against
0.0420 and 0.0135 dB for the separate points. Read from its fast_hot
waveform, holds of 8, 8.5 and 9 ns would give 0.047, 0.035 and 0.027 dB at
the band's worst point. The powers from -28 dBm up were then held 8.5 ns
(672 periods). A first run that held -30 dBm for 8.5 ns as well read V(-40)
0.28 % under the finer reference below, where the separate points read
0.21 % under it, so -32 and -30 dBm, which give V(-40), keep 10 ns.

The holds were shortened further with a kick. Every power from -28 dBm up
opens with 75 periods (0.95 ns) at 2P - P', where P' is the power below, and
is held 6.5 ns (514 periods) in all. For a first-order response the kick
lands the output on its end value after ln 2 time constants, 1.1 ns at
fast_hot. Where the time constant is shorter (small powers at tt and
slow_cold) the output overshoots, and the overshoot decays faster. The
kick's length and the hold were chosen by superposing the step responses of
the 20 ns staircases below, which predicted ppe_settled 0.016, 0.014 and
0.025 dB at fast_hot, tt and slow_cold, where the runs read 0.0163, 0.0142
and 0.0247 dB. The kick changes neither the windows nor the settling test,
and every figure but settle_db stays within 0.004 dB or 0.1 % of the plain
8.5 ns staircase's.

Every staircase point reads higher than the separate point, because it
starts nearer its end value and the detector pair is already warm from the
powers below it. At fast_hot the kept bench reads -30 dBm 0.1 % and -8 dBm
0.4 % over the separate points, which moves ppe_db by 0.011 dB, more than
its numerical noise. A staircase with 20 ns holds at each corner (ppe_settled
at most 0.0018 dB) serves as the finer reference. The runs compare as
follows (signoff sim, extracted core, 2026-12-24, two runs side by side
beside other helpers' runs; minutes of ngspice analysis time, which follow
the wall clock and read high on a loaded machine):

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Figure
     - Corner
     - Separate, CI
     - Staircase, 8.5 ns
     - Kicked (kept)
     - Reference, 20 ns
   * - ppe_db
     - tt
     - 0.4613
     - 0.4711
     - 0.4679
     - 0.4807
   * - ppe_db
     - slow_cold
     - 0.1633
     - 0.1687
     - 0.1725
     - 0.1727
   * - ppe_db
     - fast_hot
     - 0.7791
     - 0.7908
     - 0.7899
     - 0.8021
   * - ppe_wide_db
     - tt
     - 0.4495
     - 0.4592
     - 0.4565
     - 0.4684
   * - ppe_wide_db
     - slow_cold
     - 0.1909
     - 0.1954
     - 0.1951
     - 0.1996
   * - ppe_wide_db
     - fast_hot
     - 0.9537
     - 0.9669
     - 0.9637
     - 0.9807
   * - lsb_ratio
     - tt
     - 0.4805
     - 0.4801
     - 0.4801
     - 0.4788
   * - lsb_ratio
     - slow_cold
     - 0.4882
     - 0.4876
     - 0.4876
     - 0.4859
   * - lsb_ratio
     - fast_hot
     - 0.4567
     - 0.4565
     - 0.4565
     - 0.4558
   * - m40_uv
     - tt
     - 152.561
     - 152.700
     - 152.700
     - 153.095
   * - m40_uv
     - slow_cold
     - 179.809
     - 180.034
     - 180.034
     - 180.642
   * - m40_uv
     - fast_hot
     - 118.997
     - 119.053
     - 119.053
     - 119.245
   * - settle_db
     - tt
     - 0.0222
     - 0.0228
     - 0.0142
     - 0.0016
   * - settle_db
     - slow_cold
     - 0.0135
     - 0.0141
     - 0.0247
     - 0.0017
   * - settle_db
     - fast_hot
     - 0.0420
     - 0.0350
     - 0.0163
     - 0.0018
   * - responsivity_v_per_mw
     - tt
     - 1.6316
     - 1.6359
     - 1.6369
     - 1.6420
   * - responsivity_v_per_mw
     - slow_cold
     - 1.8725
     - 1.8795
     - 1.8812
     - 1.8866
   * - responsivity_v_per_mw
     - fast_hot
     - 1.2657
     - 1.2666
     - 1.2671
     - 1.2721
   * - transfer_error_db
     - tt
     - 0.0451
     - 0.0457
     - 0.0457
     - 0.0465
   * - transfer_error_db
     - slow_cold
     - 0.0065
     - 0.0067
     - 0.0067
     - 0.0068
   * - transfer_error_db
     - fast_hot
     - 0.2577
     - 0.2585
     - 0.2584
     - 0.2602
   * - time points, thousands
     - tt
     - 132.7
     - 110.5
     - 89.5
     - 250.5
   * - time points, thousands
     - slow_cold
     - 132.7
     - 110.6
     - 89.6
     - 250.8
   * - time points, thousands
     - fast_hot
     - 132.7
     - 110.2
     - 89.3
     - 249.8
   * - minutes
     - tt
     - 10.6
     - 8.1
     - 8.0
     - 18.7
   * - minutes
     - slow_cold
     - 11.4
     - 9.2
     - 8.9
     - 21.9
   * - minutes
     - fast_hot
     - 10.2
     - 7.9
     - 7.2
     - 18.8

Every figure of the kept bench but settle_db lies closer to the finer
reference than the separate points' figure. ppe_db and ppe_wide_db rise by
0.004 to 0.011 dB towards it, and V(-40) is the same as with 10 ns holds,
because -32 and -30 dBm run exactly as there. The points from -28 dBm up
still read 0.34 % to 0.80 % under the reference at fast_hot, the most at
the top powers, about as they did with plain 8.5 ns holds.

The kept bench runs 19 % fewer time points than the plain 8.5 ns staircase
and 33 % fewer than the separate points, at the same 3.6 Newton iterations a
point. Copies of the two decks that also print ngspice's iteration counts,
run side by side at fast_hot (2026-12-24), took 7.5 minutes for the kept
bench and 9.4 for the plain staircase, with 326275 and 406065 transient
iterations, and read the figures of the table. Over
the three corners the kept bench took 24.0 minutes against 32.2 in the CI
run, still over the 7 minutes a corner aimed at, because each power needs
its two 2 ns windows after the kick and the -32 and -30 dBm points keep
their 10 ns.

The noise bench's -32 and -30 dBm points and its zero-input run took 0.4 ps
steps with Gear, three transients of 10 ns. They now run the ppe bench's
staircase up to -30 dBm with the same holds, steps and options (KLU after a
reset, because the noise analyses before it must keep Sparse 1.3), so its
V(-40) is measured as the ppe bench's is. At tt it read noise_dbm -45.19,
noise_uv 46.59, calibrate_noise_ratio 0.4084 and zero_ratio 0.0000 in 1.3
minutes, against -45.19, 46.59, 0.4081 and 0.0000 in 4.6 minutes in the CI
run (signoff sim, 2026-12-24). A first run with -30 dBm held 8.5 ns read
-45.18 and 0.4085.

The model bench is unchanged. Its RF powers lie 10 dB apart (-30, -20 and
-10 dBm), so a point that starts from the one below is still 90 % of its
step away and a staircase saves about a tenth of a time constant, and its
-20 dBm reading needs 26 ns to settle with the loop at measurement gain
(2.14).

2.20 Calibration time in the whole and caledge benches
------------------------------------------------------

In the CI run of commit 0954954 (extracted core) the whole bench took
30378 to 30652 time points up to 6.9 µs, 17737 of them at slow_cold in the
3 ns comparator windows of benches/pacing.sp, and the calibration deck of
caledge took 49690 to 50841 points up to 6.8 µs, about 177 s of its 198 CPU
seconds at tt (file times). Every window after a rising clock edge was paced, but strobe,
which clocks the StrongARM, rises on only 6 of the 56 cycles of a
calibration, and the comparator is held in reset for the others. Outside the
windows the calibration ran at the trtol of 1 that ngspice sets for XSPICE
devices (2.17).

The pacing gate now also follows the channel's strobe (a tanh of
v(xdut.strobe) in the B-sources), and the calibration and the zero window
run at xtrtol=7, the default trtol of a circuit without XSPICE devices. The
pacing sines were raised from 0.045 V to 0.4 V to hold the window steps at
trtol 7. Copies of the CI run's decks, stopped at 6.9 µs with 0.315 V of
pacing, seven times the old amplitude (run by hand, extracted core,
2026-12-24, two side by side), compare with the CI run as follows:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt, CI
     - tt
     - slow_cold, CI
     - slow_cold
   * - code, cycles
     - 28, 56
     - 28, 56
     - 27, 56
     - 27, 56
   * - done (µs)
     - 5.850821
     - 5.850822
     - 5.850936
     - 5.850933
   * - zero window (µV)
     - -4.1072
     - -4.1072
     - -12.6933
     - -12.6933
   * - longest window step (ps)
     - 15.14
     - 15.77
     - 15.15
     - 15.91
   * - points up to 6.9 µs
     - 30652
     - 14277
     - 30378
     - 14194

The output at each of the six rising strobes, which the comparator
decides on, lies within 0.1 µV of the CI waveform at both corners. The
longest step in a window, 15.9 ps, was longer than before, so the bench
uses 0.4 V, with which it is at most 15.03 ps in the signoff runs below,
against 15.08 to 15.15 ps in the CI run. The same copies at xtrtol=50
(0.4 V of pacing at 8.34 GHz, for the same window steps) took 12167 and
12090 points in 71.4 and 73.1 s of analysis time, against 72.5 and 76.4 s
at 7, and read the same code and done, so the calibration stays at 7.

The -30 dBm burst starts from the settled -32 dBm one and now lasts 35 ns,
so the -20 and -10 dBm bursts begin 5 ns earlier. Read 35 ns into that
burst, the CI run's waveforms give a change of 0.0062, 0.0318 and
0.0081 dB between its last two windows at tt, slow_cold and fast_hot
(0.0044, 0.0131 and 0.0014 dB at 40 ns), against the 0.05 dB of
whole_settled, and a reading 0.08 % lower at slow_cold (1.8142 against
1.8157 mV). The -32, -20 and -10 dBm bursts keep 40 ns, because at 35 ns
the -32 and -10 dBm ones change by 0.092 and 0.096 dB at slow_cold.

The whole bench with both changes (signoff sim, extracted core,
2026-12-24, CPU time as user and system time of signoff sim, on the shared
machine at a load average of 4 to 6) read against the CI run of commit 0954954:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, CI
     - tt
     - slow_cold, CI
     - slow_cold
     - fast_hot, CI
     - fast_hot
   * - code, cycles
     - 28, 56
     - 28, 56
     - 27, 56
     - 27, 56
     - 30, 56
     - 30, 56
   * - residual_dbm
     - -55.74
     - -55.74
     - -51.58
     - -51.58
     - -47.82
     - -47.82
   * - out -32, -30 dBm (mV)
     - 0.9657, 1.5369
     - 0.9657, 1.5366
     - 1.1371, 1.8157
     - 1.1371, 1.8142
     - 0.7539, 1.1865
     - 0.7539, 1.1864
   * - out -20, -10 dBm (mV)
     - 16.084, 183.75
     - 16.089, 183.64
     - 18.893, 190.61
     - 18.895, 190.54
     - 12.205, 153.36
     - 12.212, 153.25
   * - ppe_db
     - 0.4514
     - 0.4495
     - 0.1279
     - 0.1299
     - 0.7022
     - 0.6992
   * - settle_db
     - 0.0228
     - 0.0201
     - 0.0429
     - 0.0412
     - 0.0144
     - 0.0113
   * - idd_ma
     - 1.8468
     - 1.8468
     - 1.7907
     - 1.7907
     - 1.8729
     - 1.8729
   * - time points
     - 182392
     - 161390
     - 182118
     - 161316
     - 182509
     - 161594
   * - CPU minutes
     - 15.2
     - 13.9
     - 16.1
     - 14.7
     - 14.7
     - 13.3

The CI column's minutes are ngspice's analysis time on an otherwise idle
machine. A copy of the CI run's slow_cold deck, run beside the changed
bench at slow_cold, read the CI figures to all printed digits in 16.3 CPU
minutes (182118 points) against 14.7, so the changes save about 10 % of
the bench's time. An earlier run of the changed bench at slow_cold, beside
four other runs, read the same figures in 17.2 CPU minutes. The
calibration took 12456 to 12697 points in place of about 26000, the wait
up to 6.9 µs 1865 to 1903 in place of about 4550, and the -30 dBm burst
33202 in place of 37942, while the other bursts keep about 37930 each.

The -20 and -10 dBm readings moved by at most 0.07 %, because their
windows now fall differently against the clock edges at 7.00 and
7.05 µs, each of which restarts the step. Against the finer reference of
2.17 at tt (1.5469, 16.196 and 184.91 mV, ppe_db 0.4502, settle_db 0.0189)
the changed bench reads -0.67 %, -0.66 % and -0.69 % at -30, -20 and
-10 dBm, ppe_db 0.0007 dB under it and settle_db 0.0012 dB over it. The CI
run read -0.65 %, -0.69 % and -0.63 %, 0.0012 dB and 0.0039 dB over it.

caledge's calibration deck now runs at xtrtol=7 with the gated pacing,
integrates by the trapezoidal rule at reltol 3e-5, as the whole bench does,
in place of Gear at 1e-5, and stops 20 ns after done rises, because the
last code bit changes on the same clock edge as done. A copy of its tt
deck (by hand, 2026-12-24) took 17812 points in 95.5 s of analysis time
with Gear at 1e-5 and 12621 points in 69.0 s with the trapezoidal rule,
and both found 47 in 56 cycles. Through signoff sim (extracted core,
2026-12-24) caledge read:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - true_code, found_code, code_error
     - 47, 47, 0
     - 47, 47, 0
     - 47, 47, 0
   * - cal_cycles
     - 56
     - 56
     - 56
   * - offset_ua
     - 1.9935
     - 1.5815
     - 2.5579
   * - CPU seconds (CI run)
     - 93.8 (197.7)
     - 94.9 (195.3)
     - 82.1 (203.6)

At tt the calibration deck took 63 s of caledge's 94 (file times), and
the code search the rest. Over the three corners the two benches save
about 10 CPU minutes against the CI run of commit 0954954 (whole about
10 %, caledge 5.4 minutes), short of what the CI run needs to stay under
150 minutes. 91 % of the whole bench's points now fall in its bursts.

2.21 Trim bench time, second pass
---------------------------------

In the CI run of commit 0954954 (clean clone, extracted core, 2026-12-24)
the trim bench took 40.6 CPU minutes, 99 to 113 CPU seconds for a sample at
27 C alone and 166 to 181 for a sample with its -40 C points. In sample 7 the
code sweep, the trip point and the power points took 22, 7 and 77 s by the
times of their files. The tolerances do not change the cost of a time point
(2.14), so the cuts below remove time points and analyses. Each was tried on
single samples with the CI run's netlists and headers (the bench's script or
copies of its decks run by hand, extracted core, 2026-12-24, two runs side by
side beside other work). CPU times beside other work vary by up to a third,
so the tables give time points and Newton iterations.

A code of the sweep takes 60 to 90 time points: about 6 in its edge, 15 to
30 steps of about 7 ps while the kit buffers and the DAC switch, about 20 while
the step grows to the 250 ns limit, and the rest at the limit. Only the last
part scales with the hold. The loop rings after each edge (150 µV at 0.6 µs
after a 2.9 mV step in sample 7), and a larger step limit slows the numerical
decay of that ringing (2.15), so the limit stays at 250 ns. Sample 1's sweep
compares as follows with fresh operating points at every code (same options):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Hold and edge
     - Time points
     - Iterations
     - Worst code (nV)
   * - 5 µs, 100 ps (before)
     - 4886
     - 16036
     - 12.5
   * - 5 µs, 20 ps
     - 4853
     - 15227
     - 13.0
   * - 4 µs, 20 ps
     - 4597
     - 14709
     - 22.8
   * - 3.5 µs, 20 ps
     - 4472
     - 14444
     - 32.0
   * - 3 µs, 20 ps
     - 4344
     - 14138
     - 35.5
   * - 3 µs, 100 ps
     - 4374
     - 14982
     - 36.0
   * - 4 µs, 20 ps, itl4=40
     - 4597
     - 14709
     - 22.8
   * - 4 µs, 20 ps, trtol=500
     - 3026
     - 9376
     - 24.3
   * - 4 µs, 20 ps, chgtol=1e-13
     - 3065
     - 9490
     - 24.6
   * - 4 µs, 20 ps, chgtol=1e-12 (kept)
     - 2540
     - 7657
     - 21.6

The time points are ngspice's own count, which exceeds the rows written (4164
before and 2521 kept). The steps of about 7 ps after each edge did not come
from Newton, since itl4=40 left them as they were, but from the truncation
error of the small node charges, which trtol=50 scales and the charge
tolerance (chgtol, 1e-14 C by default) bounds from below. With chgtol=1e-12
the step doubles from the first step after each edge, and a code takes about
40 time points. The kept sweep takes 52 % fewer iterations than before and
reads every code within 22 nV of the fresh operating points, against 12.5 nV
before. A code step at calibration gain is 2 to 3 mV, so 22 nV does not touch
the search. Sample 7 read every code within 17 nV of the CI run's sweep, in
2578 time points.

The comparator's bisection took 12 decisions over ±20 mV, each a 30 ns
transient with the clock rising at 5 ns. The trip points of the 20 CI samples
lie within ±1.08 mV, with a sigma of 0.45 mV. Ten decisions over ±5 mV test
the same 9.8 µV grid as the old search from its third decision on, so
they end at the same trip point whenever it lies inside ±5 mV, and the bench
stops with an error if the search ends in the outermost step. One grid step
either side of sample 1's trip point, the latch had resolved by 9 and by 14 ns
after the clock edge, so every decision keeps its 24 ns after the edge. The clock now
rises at 1 ns, since the comparator starts at its reset operating point. The
deck runs 10 transients of 26 ns in place of 12 of 30 ns. trip_deck keeps the
old search as its default, which the model bench still uses.

The -30 dBm point starts from the settled -32 dBm point, so cutting the CI
run's records short gives a shorter -30 dBm point exactly. Over the 20 samples
at 27 C and samples 1 to 5 at -40 C, V(-40) and the change between the last
two windows of the -30 dBm point read:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - -30 dBm point
     - V(-40), 27 C
     - Change, 27 C
     - V(-40), -40 C
     - Change, -40 C
   * - 8 ns (before)
     - 0
     - 0.55 to 0.60 %
     - 0
     - 0.21 to 0.26 %
   * - 7.5 ns
     - -0.037 to -0.042 %
     - 0.79 to 0.85 %
     - -0.010 to -0.016 %
     - 0.33 to 0.39 %
   * - 7 ns (kept)
     - -0.091 to -0.103 %
     - 1.15 to 1.22 %
     - -0.028 to -0.040 %
     - 0.54 to 0.60 %
   * - 6.5 ns
     - -0.166 to -0.184 %
     - 1.69 to 1.77 %
     - -0.056 to -0.074 %
     - 0.87 to 0.95 %
   * - 6 ns
     - -0.276 to -0.303 %
     - 2.55 to 2.65 %
     - -0.103 to -0.128 %
     - 1.46 to 1.55 %

At 6 ns the settling test's 2 % fails at 27 C, and at 6.5 ns V(-40) moves by
nearly 0.2 %. The records up to the end of the -32 dBm point are the same
for a shorter point, and over the 20 samples at 27 C its last two windows
differ by 1.36 to 1.49 % at 8 ns, 1.99 to 2.15 % at 7.5 ns and 2.98 to
3.17 % at 7 ns, so it keeps 8 ns. Both points read short of their end
values. A copy of sample 7's points deck at 27 C with 12 ns points, as a finer reference,
read the core's V(-40) as 168.921 µV, against 168.381 µV with 8 ns points and
168.213 µV with the kept 8 and 7 ns (transients alone, 129, 91 and 83 CPU
seconds). The 8 ns points thus read 0.32 % low and the kept ones 0.42 %.

At -40 C nothing reads the window at zero input, so that transient starts
with the -32 dBm point at 0. With both points at 8 ns, sample 1 read the
core's V(-40) at -40 C as 146.2540 µV, against 146.2538 µV in the CI run.
In sample 1, points of 7 and 7 ns there read 0.15 % lower, and points of 6
and 6 ns failed the settling test at -30 dBm (2.05 %), so -40 C takes 8 and
7 ns as 27 C does.

The operating point of the found code at measurement gain read the same as the
operating point that starts the 27 C transient (12.7449 µV in sample 7 of the
CI run), so the found code is read from the transient's start, and two fresh
operating points at measurement gain remain.

A sample thus runs the sweep in 7657 iterations in place of 16036 (sample 1),
the trip point in 10 transients of 26 ns, and the power points in 16125 time
points in place of 17073 at 27 C and 14229 in place of 17073 at -40 C.
`signoff sim` of the bench at tt on two jobs (extracted core, 2026-12-24 from
23:20, beside other runs) took 35.5 CPU minutes by the samples' logs, against
40.6 in the CI run, 78 to 98 CPU seconds for a sample at 27 C and 148 to 154
with the -40 C points. Sample 7's sweep, trip point and power points took 11,
5 and 62 s by the times of their files. The same run without the charge
tolerance (from 22:54) took 36.7 CPU minutes and printed the same figures.
Every sample found the code and the trip point of the CI run, with the same
in_range, monotonic and zero_ratio. V(-40) fell by 0.10 %, so residual_ratio
and offset_pretrim_ratio grew by that share, residual_dbm and
offset_pretrim_dbm moved by at most 0.01 dB (the worst sample, 14, reads
-27.43 dBm against -27.44 dBm), and residual_cold_dbm read as before in
samples 1 to 5.

The changed bench ran seeds 122 to 128 and 165 to 171 through its seeds entry
(two runs of one job side by side, extracted core, 2026-12-24), first without
the charge tolerance (from 22:42) and then as kept (from 23:39). All 14
converged and passed in both runs, with the same code and residual each, in
80 to 119 and 84 to 121 CPU seconds a seed. The sweeps of seeds 127 and 169
took 15 and 14 s by the times of their files, against 26 and 23 s in the first
run. Seed 127 found code 0 with -35.31 dBm and seed 169 code 52 with
-45.56 dBm, as in 2.16. All 100 seeds 101 to 200 were then rerun with the
bench as merged (benches/trim.py --seeds 101-200 --jobs 8, extracted core,
2026-12-25 from 00:43, nothing else running): 100 of 100 passed, in 151.5
CPU minutes and 20 minutes of wall time. As in 2.16, 39 seeds read a
residual over -40 dBm (worst -24.29 dBm) and 43 found code 0 or 63.

With 2.19 to 2.21 the CI run of commit 0d7c980 (fresh clone, empty HOME,
2026-12-25 from 00:04, nothing else running) took 147.5 CPU-minutes, against
162.8 for commit 0954954. By the benches' logs ppe took 23.0 minutes
against 32.2, caledge 4.6 against 9.9, noise 1.6 against 4.6 and trim 38.4
against 40.6, while whole read 46.2 against 46.0 with about 11 % fewer
time points and the unchanged model bench 14.1 against 11.7, so this run
took longer per time point than the one before it.
A second CI run, of commit 81de1c1 (documents changed only, 2026-12-25
from 01:08, nothing else running), gave the same values.csv in 136.3
CPU-minutes, with whole 43.3, trim 36.0, ppe 21.8 and model 12.0.
A third, of commit 391a8dc (post scripts' shared window code and documents
changed, 2026-12-25 from 01:58, nothing else running), gave every README
figure within 0.2 % of the run of 0d7c980 in 102.3 CPU-minutes, with whole
32.5, trim 24.6, ppe 15.8 and model 10.8; the benches are unchanged, so
the drop is the machine's speed on that run, not the design.

2.22 Common-mode loop reading
-----------------------------

The pm bench read the common-mode loop with the follower gates driven in
phase with the sense gate cmg (1.6). That opens the feedback pairs' own
common-mode path as well, from the outputs through the followers and the
pairs' tails back into the fold nodes, so the reading was the return ratio
of neither loop. At tt it gave 61.6 deg with 63 dB of DC gain, while the
loop broken at cm alone, with the differential loop closed, reads 44.7 deg
at measurement gain and 24.4 deg at calibration gain with 18.0 dB (pm
bench, 2026-12-25). The tails' path is positive and stronger than the
sense path at low frequency, so that return ratio starts near -180 deg.
The bench now breaks the loop at cm alone and takes a voltage and then a
current injection at the break, whose combination (Middlebrook) holds while
the gates on cmg load the sense node.

At the corner crossing of slow MOS with best-case resistors and
capacitors, which the benches had not run, the same reading found the loop
unstable (1.15). The crossing has a configuration of its own,
signoff/crossing.toml, with the amplifier's loop rows and a whole-circuit
calibration from power-up (powerup bench). Its zero window now also reads
the peak-to-peak ripple of outp - outn and of the output common mode,
because an oscillation there averages out of a 100 ns mean.

2.23 Calibration started soon after power-up
-------------------------------------------

The whole bench starts from the operating point with the supply at its DC
value, and the trimstart bench timed the trim reference from the bench's
start with the supply ramped from 1 to 3 us, so that its 2.66 to 3.07 us
ended before the ramp did. Neither showed that the trim DAC's gate, 80
units of 1/40 um charged by the 0.83 uA reference, settles slowly after
power-up: the DAC's current comes within 1 % only 9.85 us (tt), 10.49 us
(slow_cold) and 10.03 us (fast_hot) after a 100 ns ramp (trimstart bench,
2026-12-25). With start raised two clock cycles after the supply is up, as
the datasheet allowed, the powerup bench ended at code 7 against 27 from
the DC search at slow_cold (-30.66 dBm, 8.6 V(-40)) and at code 32 against
29 at slow_cold_fast_rc (-37.41 dBm). The datasheet now asks for 10 us
(100 cycles), and the powerup bench raises start at that wait: codes 28,
27 and 30 at tt, slow_cold and fast_hot, as the DC search, with
-55.78, -51.60 and -47.81 dBm (signoff sim, 2026-12-25). trimstart now
ramps the supply in 100 ns, times the trim reference from the supply being
up (0.35, 1.00 and 0.16 us) and prints the DAC's settling beside it.

2.24 Operating point of the rl deck at slow_cold
-----------------------------------------------

In the CI run of commit f2b06ec the rl deck's operating point at slow_cold
failed: gmin stepping reached NaN in the HBT self-heating limiter, and
source stepping and the transient start failed after it. The same state
converged with rshunt of 1e12 ohm, with the Sparse solver in place of KLU,
or with the default vntol and abstol, and not with 100 gmin steps. The
deck now sets rshunt=1e12; with it the three corners read 9.505 / 9.155,
9.491 / 9.156 and 9.266 / 8.931 dB at 76 / 81 GHz (ngspice on that run's
decks), the figures of the CI run of commit 0d7c980 to the printed digits.

The ppe deck's first operating point at slow_cold_fast_rc (code 32, cal
high) failed the same way on that commit's circuit and converged with
rshunt=1e12 or with Sparse; the ppe deck now sets it too. Its run at that
corner (signoff sim with the crossing's corner, 2026-12-25) read code 29,
V(-40) of 104.75 uV and a trim step of 0.666 V(-40), the figures of the
circuit before.

3. Limits still missed
======================

Each attempt names the change, the figure and the run. Runs are
`signoff sim signoff/valdetect.toml BENCH` at the named corner, on the
schematic unless the extracted core is named.

3.1 residual_zero_mismatch
--------------------------

1. The design as built, with n_r = 8, amplifier pairs of 151 µm², a trim
   unit of 68 nA through 600 ohm and a 16/1 µm StrongARM input pair:
   -34.79 dBm at worst against -40 dBm, 11 of 20 samples outside (run of
   2026-12-22). Two samples had a pre-trim offset beyond the trim range, and
   the comparator's offset (1.9) moved most of the others.
2. The Vbe/R trim reference (1.11), the StrongARM of 1.9 (trip sigma
   0.61 mV in this run), the widened amplifier of 1.12 and the input network
   of 1.10: -26.55 dBm at worst, 7 of 20 samples outside, all of them
   because their pre-trim offset lies beyond the trim range of about
   +-15.5 V(-40) (trim bench, 20 samples at tt, range from the ppe bench's
   range_ratio of 31.1 at tt). The residual of every
   sample inside the range is at most -44.0 dBm, so the comparator no
   longer limits it. The pre-trim offsets, in V(-40), were +20.7, +2.6,
   -28.5, +38.2, -16.1, +15.6, -0.1, +13.5, +15.0, -3.4, -33.0, -10.7, -3.3,
   -28.7, +18.0, +9.5, -11.2, +12.7, -18.3 and +9.6 for seeds 1 to 20
   (mean +0.1, sigma 18.9).

The breakdown (`make breakdown`, 20 samples at tt with one device group's
mismatch at a time, the others held by mm_ok=0) gave the sigma of each
group in V(-40) below. The groups add in quadrature to 21.7 against 21.2
with every device drawn, so the groups are independent and the list is
complete.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Sigma
     - Mean shift
   * - Detector HBTs (one per side)
     - 15.7
     - -6.8
   * - Amplifier (bbamp)
     - 13.3
     - +3.0
   * - Replica HBTs (eight per side)
     - 6.7
     - +1.2
   * - Trim resistors Rs
     - 0.6
     - +0.3
   * - Bias HBT, loads, emitter and base resistors, DAC, biasgen
     - under 0.6 each
     - under 0.3 each

The nominal channel sits at +2.1 V(-40) at mid-code, so the range is
centred within a tenth of a sigma, and the sample means above are what 20
samples give for these sigmas (the standard error of each mean is sigma
over 4.5). No systematic shift worth centring on was found. The amplifier
is the one contributor that the specification leaves free and that is
comparable to the detector. Its offset comes from the fold sources and
tails referred through the degenerated pairs, and it grew when the fold
sources were shortened to 2 µm for bandwidth (1.12). With the detector's
15.7 alone against +-15.5 V(-40) a sample lands in range with a
probability of 0.68, and all 20 with 4e-4. With the present 21.2, the
figures are 0.54 and 4e-6. These were the figures before the third attempt:

3. The amplifier's offset shrunk (1.13 and bbamp.sp): fold sources and
   their bias 1.5 µm long, cascode sinks 72/8 µm from a diode of their own,
   and 2.6 kohm of degeneration under the common-mode sinks. With every
   channel bench on the extracted core, the trim bench (20 samples at tt,
   the 27 C part of a signoff sim run of 2026-12-23, whose temperature
   points were cut by the bench's time-out) gave -27.45 dBm at worst and 8
   of 20 samples outside, each with a pre-trim offset beyond the trim range
   of about +-15.4 V(-40). The pre-trim offsets, in V(-40), were -0.3,
   -12.1, +3.9, -25.2, -16.4, -24.9, +7.2, -27.4, -14.2, +15.3, -8.8, +12.8,
   -31.5, -32.7, +13.3, +0.3, +26.9, +26.1, -20.8 and +6.3 for seeds 1 to 20
   (mean -5.1, sigma 18.8).

The 20 samples leave sigma uncertain by about 16 % and the mean by 4 V(-40),
so the breakdown was repeated over 100 other samples (seeds 101 to 200,
`benches/breakdown.py --samples 100 --first-seed 101`, schematic core,
2026-12-23). Against the nominal channel the offsets had a mean of
-0.0 +- 1.7 V(-40) and a sigma of 16.9. One group at a time, the detector
HBTs gave 11.7 (mean +0.6 +- 1.2), the amplifier 7.8, the replica HBTs 4.2
and every other group under 0.5. The groups add in quadrature to 14.7; the
difference from 16.9 is not explained yet. There is no systematic mean to
centre the range on: the nominal channel finds code 28 or 29, next to the
middle, and the mean of the 100 samples is zero within its error. The kit
draws each HBT's area with a sigma of 10 % per instance whatever its size
(agauss(1, 0.1) in the kit's HBT mismatch library), about 2.6 mV of Vbe,
so a larger detector device does not help, and return loss fixes one
device per side.

For sigma 16.9 and a range of +-15.4 V(-40), a sample lands in range with a
probability of 0.64, and all 20 with 1.2e-4. With the amplifier's share
removed altogether, the detector's 11.7 still gives 0.81 and 0.015. A
range that holds 20 of 20 samples with even odds, about +-2.1 sigma of the
detector alone, is +-25 V(-40), while the trim_lsb limit of 0.5 V(-40)
allows at most +-15.75 with 63 steps. With three attempts recorded, the
row stays pending with its best figure.

3.2 whole_settled
-----------------

1. Bursts of 70 ns with the low-noise amplifier of 1.8: 0.0504 dB at
   fast_hot against 0.05 dB (run of 2026-12-22).
2. Bursts of 40 ns at -32, -30, -20 and -10 dBm after the latest legal done,
   with the widened amplifier: 0.0363, 0.1287 and 0.0042 dB at tt,
   slow_cold and fast_hot (whole bench in the CI run of the same design).
   At slow_cold every burst still rises by 2 to 3 % over its last 10 ns
   (the -10 dBm burst reads 189.6, 193.9 and 198.8 mV in its last three
   10 ns windows), while the ppe bench at slow_cold moves by only 0.009 dB
   between its 2 ns windows at the core. The slow tail therefore lies
   between the core and the outputs, in the amplifier's settling at
   -40 C, which the pm bench's small-signal margins do not show. Its cause
   is not found yet. At tt the bench
   took 34 minutes, of which 477,000 of 533,000 time steps fall in the
   160 ns of bursts.
3. The amplifier's closed-loop peaking removed (1.13), on the extracted
   core: 0.0189, 0.0397 and 0.0106 dB at tt, slow_cold and fast_hot
   (signoff sim of the whole bench at slow_cold and fast_hot, 2026-12-23;
   at tt the same deck stopped every 20 ns, read by whole_post.py). Met at
   every corner. The slow tail at slow_cold was the ringing of the
   peaking closed loop.

3.3 trim_lsb
------------

1. A trim unit of 68 nA through 600 ohm of rhigh: 0.648 at slow_cold against
   0.5, 0.490 at tt and 0.351 at fast_hot (2026-12-22).
2. The Vbe/R reference of 1.11: 0.476 at slow_cold and 0.460 at fast_hot
   (ppe bench), met.

3.4 Return loss of the extracted core
-------------------------------------

The first drawn core terminated each line through the emitter resistors and
17 µm emitter plates. It was DRC and LVS clean, but on its extracted netlist
rfp and rfn carried 2.8 fF to vss against the 1 fF allowance, mostly the
fringe of the MIM top plates, and each emitter node 1 fF more than allowed,
because the emitter leads crossed between the two sides.

1. First floorplan, with TopMetal2 feed straps between the plates: 7.18 dB
   at 81 GHz at tt (core_rl, extracted).
2. Plates restacked above their devices, leads on Metal5 plate tabs:
   9.12, 9.13 and 8.89 dB at tt, slow_cold and fast_hot (core_rl,
   extracted). In the channel the rl bench read 9.50, 9.49 and 9.26 dB at
   76 GHz and 9.15, 9.15 and 8.93 dB at 81 GHz.
3. Re retuned to 2.6 µm against the extracted loads: 9.31, 9.13 and
   9.24 dB. Not kept, because it lowered the response by 0.33 dB and left
   the noise row 0.1 dB inside its limit.

The port network of 1.14 (termination Rt at the port, plates of 8 and 11
µm, Re for degeneration, Ro 8 % longer) was then drawn and tuned on its
extracted netlist:

4. Rt 7 µm, Re 8 µm, Ro 108 µm: 9.91, 9.90 and 9.75 dB at 81 GHz (AC deck
   of the extracted core, which reads within 0.02 dB of core_rl), with the
   response 0.11 dB lower (noise bench -45.08 dBm at tt).
5. e1's crossing lead on Metal3: 9.99, 9.97 and 9.83 dB (AC deck).
6. Rt 6 µm, Re 9 µm, Ro 117 µm: 10.20, 10.13 and 10.07 dB (AC deck).
7. Rt 5.5 µm, Re 9.5 µm, Ro 117 µm: 10.34, 10.20 and 10.25 dB at 81 GHz
   (rl bench, extracted). Not kept, because one ppe operating point at
   slow_cold failed (1.14).
8. Rt 5.5 µm, Re 10.5 µm, Ro 117 µm, kept: 10.27, 10.21 and 10.12 dB at
   81 GHz and 10.69, 10.62 and 10.51 dB at 76 GHz at tt, slow_cold and
   fast_hot (rl bench, extracted), and 10.23, 10.18 and 10.08 dB from
   core_rl.

With network 8, return_loss_76, return_loss_81 and core_return_loss_81
were met at every corner, with at least 0.08 dB of margin, short of the 11
dB aimed at. The remaining capacitance is the devices' own Cbe across the
port, the plate loads and about 1.5 fF of wiring on each emitter node, and
further return loss costs response (1.14). The common mode read at least
13.9 dB.

Network 8 was not kept: in the CI run of commit a95a3a3 it missed
ppe_settled at fast_hot (3.6), the model bench's settling check at fast_hot
and the trim operating points of samples 4 and 16, all of which the
network of attempt 2 meets (1.14). The core went back to attempt 2, and the
three rows stay in signoff/pending with its figures: 9.26 and 8.93 dB at 76
and 81 GHz at fast_hot (rl bench) and 8.89 dB at fast_hot from core_rl.
The common mode of that core reads 12.25 dB at worst (CI run of commit
0d7c980).

3.5 follower_gain
-----------------

At fast_hot the DC transfer at 0 dB expands by 0.34 dB at the core's
-8 dBm output against a limit of 0.1 dB (ppe bench), while tt and slow_cold
read 0.05 and 0.013 dB. The feedback pair is not the cause. The signal pair
sits at the edge of triode at fast_hot (vds 0.265 V against a vdsat of
0.271 V), because the fold nodes are held 0.176 V below vdd, and as det
falls with the signal its sources fall too and its gain rises. Driving the
input symmetrically turns the error to -0.22 dB, which confirms it.

1. Signal tails cascoded from the follower sources, which matched the tail
   currents: +0.42 dB at 0.30 V.
2. Fold nodes raised by a shorter fold bias resistor (rppd 28, 26 and
   24 µm): +0.22, +0.17 and +0.13 dB, but the GBW fell to 31 MHz, the
   calibration time constant rose to 165 ns and the slow_cold follower
   margin fell to 0.09 V.
3. Fold sources 1 µm long or 1.5 times wider: +0.24 to +0.15 dB, with the
   follower margin at 0.06 V or the GBW at 28 MHz.

A cascode branch with more current, so that the fold sources can sit deeper
in triode, or a fold bias referred to the signal pair's sources are the
next steps. Neither is built. After the amplifier of 1.13 (fold sources of
1.5 µm), the ppe bench on the extracted core reads 0.259 dB at fast_hot
(signoff sim of ppe at fast_hot, 2026-12-23), with the followers 0.547 V
below vdd.

3.6 ppe_settled at fast_hot
--------------------------

With the port-terminated network of 1.14 the ppe bench at fast_hot read
0.0502 dB between the last two 2 ns windows (Re of 10.5 µm, CI run of
commit a95a3a3 on a fresh clone, 2026-12-24 from 14:19) and 0.0503 dB with
Re of 9.5 µm (signoff sim, same day), against 0.05. Every point creeps by
the same share of its response, 1.4 % from 6 to 10 ns at -32 dBm and 1.1 %
at -8 dBm, and its successive 1 ns windows close in as a time constant of
about 1.9 ns, while the zero-input point does not move. That is the
signature of self-heating in the detector pair, since the dissipation
that the rectified current adds heats each device in proportion to the
response. The kit's thermal network for one npn13G2 (Nx = 1) has
rth = 11.2 kK/W and cth = 0.43 pJ/K, a time constant of 4.8 ns before the
electrothermal feedback. The creep scales every point alike, so it moves
the fit's responsivity and leaves the power-point error nearly unchanged
(0.418 dB at fast_hot in the same run). No change was tried after that
run, because a ppe run takes about 18 minutes a corner and no rerun of the
channel benches on a changed core fitted. The candidates are a lower Vce
on the detector pair, which cuts the dissipation step, or a shorter
thermal path in the device choice; the 10 ns record is the
specification's.

3.7 trim_lsb at slow_cold_fast_rc
---------------------------------

The ppe bench at the crossing corner of signoff/crossing.toml (signoff sim
with that corner, 2026-12-25, extracted core, the amplifier of 1.15) read a
trim step of 0.666 V(-40) per code, against the limit of 0.5 that holds at
the three corners (0.457 to 0.488). V(-40) was 104.75 uV there, against
181.3 uV at slow_cold and 153.6 uV at tt, while the code search found code
29 and the residual after it read -0.22 steps. The step is the Vbe/R unit
through Rs, both in rhigh, so the rhigh sheet cancels and the step grows
with Vbe, largest when cold. V(-40) falls with the best-case rsil of the
core's load and input network. The three corners pair cold with
worst-case rsil and best-case rsil with 125 C, so the two extremes never
met there. A unit that tracks rsil as well would need a second reference
resistor in the trim reference, a change of biasgen and of the trim range
at every corner, so the case is listed in signoff/pending with its figure
and not mended. The ppe bench is not part of the crossing configuration,
which holds the amplifier and the calibration there.

4. Planted faults
=================

Each planted fault is a patch in tests/faults, applied to a copy of the
project, and its [[fault]] entry in signoff/valdetect.toml names the row
that must fail. The circuit faults below were checked by `signoff sim` of
the target bench at each corner on a patched copy and on the clean tree
(schematic, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 12 12 12

   * - Fault and row
     - Where
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - bbamp_feedback_length, calibration_gain (dB)
     - clean
     - 29.5 to 30.5
     - 30.177
     - 30.210
     - 29.873
   * -
     - patched
     -
     - 27.477
     - 27.505
     - 27.201
   * - trimdac_missing_finger, trim_dac_dnl
     - clean
     - at most 0.1
     - 0.00017
     - 0.00061
     - 0.00021
   * -
     - patched
     -
     - 0.99954
     - 0.99788
     - 1.0004

bbamp_feedback_length draws the feedback resistors R1 46.7 µm long in place
of 64.7 µm, a transposition of two digits. It moves the model parameter
GAIN_CALIBRATE, which the model bench reads from the channel's operating
points at codes 32 and 33, from 32.264 to 23.643 (-2.70 dB), and
TAU_CALIBRATE_NS from 117.35 to 86.28 ns (model bench at tt, 2026-12-24,
13:25, clean and patched). The model takes its parameters from the same
patched circuit, so model_agreement still reads 0.131 dB there, and the
fault is caught by calibration_gain alone.

model_power_unit (the model's dBm converted as a voltage ratio) stays aimed
at model_agreement, which read 10.525 dB on the patched model bench at tt
against 0.131 dB on the clean one (same runs).

trimdac_missing_finger draws the weight of bit 5 one finger short, so codes
31 and 32 steer the same current. The model bench reads its trim step
between codes 32 and 33, which the fault leaves alone, so it was not run
on the model bench.

detector_re_rppd edits spice/detcore.sp, which no channel bench reads once
the core is drawn. It cannot move a simulated figure and stays listed as a
miss (signoff/pending).

* ==============================================================================
* pacing.sp   Time-step pacing of the comparator decisions
* ==============================================================================

* The StrongARM regenerates from an imbalance that the step control cannot
* see, so the step must stay under 25 ps for 3 ns after every rising clock
* edge that raises strobe (trip.sp, failures 2.7). The truncation error of
* Cpaces and Cpacec, on 4.33 GHz sines gated to that window, holds it near
* 15 ps at trtol 7. The comparator is held in reset while strobe is low, so
* the gate also follows the channel's strobe, and clock edges without a
* decision go unpaced. The including deck names the channel Xdut.
Vgate   gate  0 pulse(0 1 50.6n 10p 10p 3n 100n)
Rgate   gate  0 1k
Bpaces  paces 0 v = 1 + 0.4*v(gate)*(0.5 + 0.5*tanh(20*(v(xdut.strobe) - {vdd/2})))
+                   *sin(2*pi*4.33e9*time)
Bpacec  pacec 0 v = 1 + 0.4*v(gate)*(0.5 + 0.5*tanh(20*(v(xdut.strobe) - {vdd/2})))
+                   *cos(2*pi*4.33e9*time)
Cpaces  paces 0 1p
Cpacec  pacec 0 1p

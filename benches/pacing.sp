* ==============================================================================
* pacing.sp   Time-step pacing after every rising clock edge
* ==============================================================================

* The StrongARM regenerates from an imbalance that the step control cannot
* see, so the step must stay under 25 ps for 3 ns after every rising clock
* edge (trip.sp, failures 2.7). The truncation error of Cpaces and Cpacec,
* on 4.33 GHz sines gated to that window, holds it under 15 ps at trtol 1.
* A triangle with a corner every 25 ps took about 580 steps a window,
* because every breakpoint restarts the step at a tenth of its length.
Vgate   gate  0 pulse(0 1 50.6n 10p 10p 3n 100n)
Rgate   gate  0 1k
Bpaces  paces 0 v = 1 + 0.045*v(gate)*sin(2*pi*4.33e9*time)
Bpacec  pacec 0 v = 1 + 0.045*v(gate)*cos(2*pi*4.33e9*time)
Cpaces  paces 0 1p
Cpacec  pacec 0 1p

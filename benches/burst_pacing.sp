* ==============================================================================
* burst_pacing.sp   Time-step pacing of the 79 GHz bursts
* ==============================================================================

* The bursts run at trtol 50, so the channel's own truncation error no longer
* sets their steps. The truncation error of Cburst1 and Cburst2, on 158 GHz
* sines in quadrature from burst_start, holds the step near 12 a 79 GHz
* period instead. The including deck sets burst_start.
Vburst1 burst1 0 sin(1 0.12 158e9 {burst_start} 0 0)
Vburst2 burst2 0 sin(1 0.12 158e9 {burst_start} 0 90)
Cburst1 burst1 0 1p
Cburst2 burst2 0 1p

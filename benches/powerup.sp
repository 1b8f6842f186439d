powerup: calibration after the supply ramps up
* ==============================================================================
* powerup.sp   Whole circuit from power-up: wait, calibration, residual
* ==============================================================================

.include spice/valdetect.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------

* The supply ramps from 0 V in 100 ns with the bias current already flowing,
* and the operating point is that of the unpowered circuit. The clock rises
* at 150 ns and every 100 ns after, so that start, raised start_wait after
* the supply is up, falls midway between two rising edges. start_wait is the
* least wait that the datasheet allows. A calibration of 64 cycles, the most
* allowed, ends 6.45 us after start, and the zero window and the -32 and
* -30 dBm bursts follow from 6.55 us. The run stops after the -30 dBm burst.
.param start_wait  = 10u
.param start_time  = {100n + start_wait}
.param burst_start = {start_time + 6.65u}

* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------

Vdd     vdd 0 pwl(0 0 100n {vdd})
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Clock and start through kit drivers
* ------------------------------------------------------------------------------

Vclk    clks 0 pulse(0 {vdd} 150n 1n 1n 49n 100n)
Vstart  starts 0 pwl(0 0 {start_time} 0 {start_time + 1n} {vdd})
Xdclk   clk   clks   vdd 0 sg13g2_buf_2
Xdstart start starts vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* 100 ohm differential source, stepped bursts
* ------------------------------------------------------------------------------

.include benches/bursts.sp

* ------------------------------------------------------------------------------
* Step pacing
* ------------------------------------------------------------------------------

.include benches/pacing.sp
.include benches/burst_pacing.sp

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xdut    rfp rfn outp outn ibias clk start done code0 code1 code2 code3 code4 code5
+       vdd 0                                                         valdetect

.csparam start_time = {start_time}
.csparam supply = {vdd}
.tran 1n {end_30}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The whole bench's solver settings
option klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=trap
save v(outp) v(outn) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

set xtrtol=7
stop when time > $&burst_start
run
delete all
set xtrtol=50
resume

let half = supply/2
meas tran t_done when v(done)=half rise=1
let cycles = floor((t_done - 150n)/100n) - floor((start_time - 150n)/100n)
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5
  let code = code + weight*(v(code$index)[length(time)-1] gt half)
  let weight = 2*weight
end
let start_wait_us = 1e6*(start_time - 100n)
echo "cal_cycles = $&cycles"
echo "code = $&code"
echo "start_wait_us = $&start_wait_us"
echo "done $&t_done" > scalars.txt
echo "burst_start $&burst_start" >> scalars.txt
echo "end_32 $&end_32" >> scalars.txt
echo "end_30 $&end_30" >> scalars.txt

let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
wrdata out.txt out cm

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

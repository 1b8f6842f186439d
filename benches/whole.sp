whole: calibration and readings of the whole channel
* ==============================================================================
* whole.sp   Whole circuit: calibration, zero, bursts, supply current
* ==============================================================================

.include spice/valdetect.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------

* start rises at 250 ns, mid-cycle. A calibration of 64 cycles, the most
* allowed, raises done by 6.75 us, so the zero window (6.80 to 6.90 us) and
* the bursts of -32, -30, -20 and -10 dBm (from 6.90, 6.94, 6.975 and
* 7.015 us, each read over its last 10 ns) wait for the latest legal done.

* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Clock and start through kit drivers
* ------------------------------------------------------------------------------

Vclk    clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vstart  starts 0 pwl(0 0 250n 0 251n {vdd})
Xdclk   clk   clks   vdd 0 sg13g2_buf_2
Xdstart start starts vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* 100 ohm differential source, stepped bursts
* ------------------------------------------------------------------------------

.param burst_start=6.90u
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

.tran 1n {end_10}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU read as Sparse 1.3 to five digits in the numerics deck, in about two
* thirds of the time. Trapezoidal integration at reltol 3e-5 read -30 and
* -10 dBm 0.8 % and 0.3 % over a Gear reference of reltol 1e-6 there, where
* Gear at 1e-5 read 1.2 % and 0.1 % under it, with 0.55 times the time
* points at tt in the whole bench (failures 2.9).
option klu reltol=3e-5 vntol=1e-8 abstol=1e-14 method=trap
save v(outp) v(outn) v(start) v(done) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* ngspice sets trtol to 1 in any circuit with XSPICE devices, whatever the
* options say, unless the variable xtrtol is set. The calibration and the
* zero window run at 7, the default without such devices, and the run stops
* where the bursts begin to go on at 50.
set xtrtol=7
stop when time > $&burst_start
run
delete all
set xtrtol=50
resume

let half = @vdd[dc]/2
meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
let cycles = floor((t_done - 50n)/100n) - floor((t_start - 50n)/100n)
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5
  let code = code + weight*(v(code$index)[length(time)-1] gt half)
  let weight = 2*weight
end
echo "cal_cycles = $&cycles"
let t_done_us = 1e6*t_done
echo "code = $&code"
echo "done_us = $&t_done_us"
echo "done $&t_done" > scalars.txt
echo "burst_start $&burst_start" >> scalars.txt
echo "end_32 $&end_32" >> scalars.txt
echo "end_30 $&end_30" >> scalars.txt
echo "end_20 $&end_20" >> scalars.txt
echo "end_10 $&end_10" >> scalars.txt

meas tran idd_zero avg i(vdd) from=6.8u to=6.9u
meas tran idd_m10 avg i(vdd) from=7.035u to=7.055u
let idd = 1000*max(abs(idd_zero), abs(idd_m10))
echo "idd_ma = $&idd"

let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
wrdata out.txt out cm

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

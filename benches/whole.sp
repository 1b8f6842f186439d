whole: calibration and readings of the whole channel
* ==============================================================================
* whole.sp   Whole circuit: calibration, zero, bursts, supply current
* ==============================================================================

.include spice/valdetect.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------

* start rises at 250 ns, mid-cycle, and calibration ends near 5.9 us.
* Zero window 6.30 to 6.40 us; bursts of -30, -20 and -10 dBm from 6.40, 6.47
* and 6.54 us, each read over its last 10 ns. The amplifier settles with
* about 15 ns at fast_hot, so each burst lasts 70 ns.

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

* Steps add in series; each delay is a whole number of RF periods (79 GHz).
Vp30    srcp  p1 sin(0 14.1421m 79e9 6.4u)
Vp20    p1    p2 sin(0 30.5792m 79e9 6.47u)
Vp10    p2    0  sin(0 96.7000m 79e9 6.54u)
Vn30    srcn  n1 sin(0 -14.1421m 79e9 6.4u)
Vn20    n1    n2 sin(0 -30.5792m 79e9 6.47u)
Vn10    n2    0  sin(0 -96.7000m 79e9 6.54u)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50

* Triangle source that paces the time step during the bursts, 16 steps a
* period.
Vpace   pace 0 pulse(0 1 6.39u 0.7911p 0.7911p 0 1.5823p)
Rpace   pace 0 1k

* Triangle source that paces the time step for 3 ns after every rising clock
* edge, 25 ps a corner. The StrongARM regenerates from a small imbalance that
* the step control cannot see. In trip.sp at tt its trip point read -8.7 mV
* with a 1 ns step limit, -11.3 mV with 200 ps and -0.30 mV with both 25 ps
* and 10 ps.
Vdecide decide 0 pwl(
+       0 0  50.6n 0  50.625n 1  50.650n 0  50.675n 1  50.700n 0
+       50.725n 1  50.750n 0  50.775n 1  50.800n 0  50.825n 1  50.850n 0
+       50.875n 1  50.900n 0  50.925n 1  50.950n 0  50.975n 1  51.000n 0
+       51.025n 1  51.050n 0  51.075n 1  51.100n 0  51.125n 1  51.150n 0
+       51.175n 1  51.200n 0  51.225n 1  51.250n 0  51.275n 1  51.300n 0
+       51.325n 1  51.350n 0  51.375n 1  51.400n 0  51.425n 1  51.450n 0
+       51.475n 1  51.500n 0  51.525n 1  51.550n 0  51.575n 1  51.600n 0
+       51.625n 1  51.650n 0  51.675n 1  51.700n 0  51.725n 1  51.750n 0
+       51.775n 1  51.800n 0  51.825n 1  51.850n 0  51.875n 1  51.900n 0
+       51.925n 1  51.950n 0  51.975n 1  52.000n 0  52.025n 1  52.050n 0
+       52.075n 1  52.100n 0  52.125n 1  52.150n 0  52.175n 1  52.200n 0
+       52.225n 1  52.250n 0  52.275n 1  52.300n 0  52.325n 1  52.350n 0
+       52.375n 1  52.400n 0  52.425n 1  52.450n 0  52.475n 1  52.500n 0
+       52.525n 1  52.550n 0  52.575n 1  52.600n 0  52.625n 1  52.650n 0
+       52.675n 1  52.700n 0  52.725n 1  52.750n 0  52.775n 1  52.800n 0
+       52.825n 1  52.850n 0  52.875n 1  52.900n 0  52.925n 1  52.950n 0
+       52.975n 1  53.000n 0  53.025n 1  53.050n 0  53.075n 1  53.100n 0
+       53.125n 1  53.150n 0  53.175n 1  53.200n 0  53.225n 1  53.250n 0
+       53.275n 1  53.300n 0  53.325n 1  53.350n 0  53.375n 1  53.400n 0
+       53.425n 1  53.450n 0  53.475n 1  53.500n 0  53.525n 1  53.550n 0
+       53.575n 1  53.600n 0  100n 0
+       ) r=0
Rdecide decide 0 1k

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xdut    rfp rfn outp outn ibias clk start done code0 code1 code2 code3 code4 code5
+       vdd 0                                                         valdetect

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
save v(outp) v(outn) v(start) v(done) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 6.61u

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
echo "code = $&code"

meas tran idd_zero avg i(vdd) from=6.3u to=6.4u
meas tran idd_m10 avg i(vdd) from=6.59u to=6.61u
let idd = 1000*max(abs(idd_zero), abs(idd_m10))
echo "idd_ma = $&idd"

let out = v(outp) - v(outn)
wrdata out.txt out
.endc
.end

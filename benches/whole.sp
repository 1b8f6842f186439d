whole: calibration and readings of the whole channel
* ==============================================================================
* whole.sp   Whole circuit: calibration, zero, bursts, supply current
* ==============================================================================

.include spice/valdetect.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------

* start rises at 250 ns, mid-cycle; calibration ends near 6.0 us.
* Zero window 6.30 to 6.40 us; bursts of -30, -20 and -10 dBm from 6.40, 6.45
* and 6.50 us, each read over its last 10 ns.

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
Vp20    p1    p2 sin(0 30.5792m 79e9 6.45u)
Vp10    p2    0  sin(0 96.7000m 79e9 6.5u)
Vn30    srcn  n1 sin(0 -14.1421m 79e9 6.4u)
Vn20    n1    n2 sin(0 -30.5792m 79e9 6.45u)
Vn10    n2    0  sin(0 -96.7000m 79e9 6.5u)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50

* Triangle source that only paces the time step during the bursts.
Vpace   pace 0 pulse(0 1 6.39u 0.5274p 0.5274p 0 1.0548p)
Rpace   pace 0 1k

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
tran 1n 6.55u

let half = @vdd[dc]/2
meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
let cycles = floor((t_done - 50n)/100n) - floor((t_start - 50n)/100n)
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5
  let code = code + weight*(v(code$index)[length(time)-1] > half)
  let weight = 2*weight
end
echo "cal_cycles = $&cycles"
echo "code = $&code"

meas tran idd_zero avg i(vdd) from=6.3u to=6.4u
meas tran idd_m10 avg i(vdd) from=6.53u to=6.55u
let idd = 1000*max(abs(idd_zero), abs(idd_m10))
echo "idd_ma = $&idd"

let out = v(outp) - v(outn)
wrdata out.txt out
.endc
.end

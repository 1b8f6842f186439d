* ==============================================================================
* sar.sp   Trim search through d_cosim with the StrongARM
* ==============================================================================

.include spice/cal_sar.sp
.include spice/strongarm.sp

.param vcm    = 0.375
.param period = 100n
.param edge   = 1n
.param tstart = 320n

* ------------------------------------------------------------------------------
* Supply, clock and start
* ------------------------------------------------------------------------------

vsupply   vdd     0      {vdd}

vclk_src  clk_s   0      pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
xclk_drv  clk     clk_s  vdd 0 sg13g2_buf_2
vstart_s  start_s 0      pwl(0 0 {tstart} 0 {tstart + edge} {vdd})
xstart    start   start_s vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Amplifier stand-in
* ------------------------------------------------------------------------------

* The bench maps the code to (code - 37.5) mV, so keeping bits while the
* difference is negative must end at code 37.
bdiff     diff    0      v = 1m*(32*u(v(code5) - {vdd/2}) + 16*u(v(code4) - {vdd/2})
+                          + 8*u(v(code3) - {vdd/2}) + 4*u(v(code2) - {vdd/2})
+                          + 2*u(v(code1) - {vdd/2}) + u(v(code0) - {vdd/2}) - 37.5)
bsrc_p    outp_s  0      v = {vcm} + 0.5*v(diff)
bsrc_n    outn_s  0      v = {vcm} - 0.5*v(diff)
rout_p    outp_s  outp   2k
rout_n    outn_s  outn   2k
cload_p   outp    0      200f
cload_n   outn    0      200f

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

xsar      clk start comp code0 code1 code2 code3 code4 code5 cal done strobe
+         vdd 0 cal_sar
xcomp     outp outn strobe comp compb vdd 0 strongarm

.control
set num_threads=1
option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
save v(start) v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 6.8u 0 2n

* 1 ns grid, one clock cycle is 100 points
linearize v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
let startv = v(start)
let donev = v(done)
let last = length(donev) - 1
let i = 0
while (startv[i] < 0.6) and (i < last)
  let i = i + 1
end
let i_start = i
while (donev[i] < 0.6) and (i < last)
  let i = i + 1
end
* clock edges from start to done, the first sampling edge included
let cal_cycles = ceil((i - i_start)/100)
if donev[last] < 0.6
  let cal_cycles = 999
end

let final_code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6)
let final_code = final_code + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6)
let final_code = final_code + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)

print final_code
print cal_cycles
.endc

.end

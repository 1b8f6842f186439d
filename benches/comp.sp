comp: StrongARM decisions and clk-to-q delay
* ==============================================================================
* comp.sp   StrongARM decisions at 100 uV and 1 mV, clk-to-q delay
* ==============================================================================

.include spice/strongarm.sp

.param vcm    = 0.45
.param period = 100n
.param edge   = 1n

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsupply   vdd    0    {vdd}

* rising edges at 50 ns + k x 100 ns, driven through a kit buffer
vclk_src  clk_s  0    pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
xclk_drv  clk    clk_s vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Decision 0 clears q. Decisions 1 to 8 alternate in sign, so q toggles on
* every strobe: +1m -1m +100u -100u +1m -100u +100u -1m. Each value is set
* 10 ns after the previous strobe falls.
vdiff     diff   0    pwl(0 -1m
+                     110n -1m  111n  1m
+                     210n  1m  211n -1m
+                     310n -1m  311n  100u
+                     410n  100u 411n -100u
+                     510n -100u 511n  1m
+                     610n  1m  611n -100u
+                     710n -100u 711n  100u
+                     810n  100u 811n -1m)
bsrc_p    inp_s  0    v = {vcm} + 0.5*v(diff)
bsrc_n    inn_s  0    v = {vcm} - 0.5*v(diff)

* Amplifier output resistance and the ADC's 2 pF sampling capacitors. 2 kohm
* is above the amplifier's closed-loop output resistance, so the inputs settle
* slower here than in the channel.
rout_p    inp_s  inp  2k
rout_n    inn_s  inn  2k
xload_p   inp    0    cap_cmim w=36.5u l=36.5u
xload_n   inn    0    cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xcomp     inp inn clk q qb vdd 0 strongarm
cq        q      0    5f
cqb       qb     0    5f

.control
set num_threads=1
option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
save v(clk) v(q)
tran 20p 900n 0 100p

* 20 ps grid, so time t sits at index t/20p
linearize v(clk) v(q)
let clkv = v(clk)
let qv = v(q)
compose expect values 1 0 1 0 1 0 1 0
let ok_count = 0
let tcq_ns = 0
let k = 1
while k < 9
  let i = (50n + k*100n)/20p
  while clkv[i] < 0.6
    let i = i + 1
  end
  let i_clk = i
  let i_end = i + 2000
  let target = expect[k-1]*1.2
  while (abs(qv[i] - target) > 0.6) and (i < i_end)
    let i = i + 1
  end
  if qv[i_end] - 0.6 > 0
    let q_late = 1
  else
    let q_late = 0
  end
  if (q_late eq expect[k-1]) and (i < i_end)
    let ok_count = ok_count + 1
  end
  let delay_ns = (i - i_clk)*0.02
  if delay_ns > tcq_ns
    let tcq_ns = delay_ns
  end
  let k = k + 1
end

print ok_count
print tcq_ns

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

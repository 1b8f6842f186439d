comp_offset: StrongARM trip point at both ends of the input common mode
* ==============================================================================
* comp_offset.sp   Comparator trip point by bisection, two common modes
* ==============================================================================

.include spice/strongarm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply, clock and inputs
* ------------------------------------------------------------------------------

vsupply   vdd    0    {vdd}
vclk_src  clk_s  0    pulse(0 {vdd} 5n 1n 1n 49n 100n)
xclk_drv  clk    clk_s vdd 0 sg13g2_buf_2

* Differential voltage about a common mode, through the amplifier's output
* resistance into the ADC's 2 pF sampling capacitors. 2 kohm is above the
* amplifier's closed-loop output resistance, so the kickback settles slower
* here than in the channel.
vcm       cm     0    0.3
bsrc_p    inp_s  0    v = v(cm) + 0.5*v(diff)
bsrc_n    inn_s  0    v = v(cm) - 0.5*v(diff)
vdiff     diff   0    0
rout_p    inp_s  inp  2k
rout_n    inn_s  inn  2k
xload_p   inp    0    cap_cmim w=36.5u l=36.5u
xload_n   inn    0    cap_cmim w=36.5u l=36.5u

xcomp     inp inn clk q qb vdd 0 strongarm

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
let half = @vsupply[dc]/2

* search state lives in the constant plot
let low = 0
let high = 0
let middle = 0
let count = 0
let trip = 0

* ------------------------------------------------------------------------------
* Bisection, one decision per transient at a 25 ps step limit
* ------------------------------------------------------------------------------

foreach common 300 450
  let level = $common/1000
  alter vcm dc = $&level
  let low = -20m
  let high = 20m
  let count = 0
  while count < 11
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 25p 20n 0 25p
    if v(q)[length(time)-1] gt half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  let trip = 1000*(low + high)/2
  echo "trip_mv_cm$common = $&trip"
end

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

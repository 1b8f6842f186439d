trip: StrongARM trip point against the time step limit
* ==============================================================================
* trip.sp   Comparator trip point at three step limits
* ==============================================================================

.include spice/strongarm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply, inputs and clock
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vcm     cm    0     0.42
Voff    inp   cm    0
Rcm     cm    inn   1
Vclk    clks  0     pulse(0 {vdd} 5n 1n 1n 49n 100n)
Xdclk   clk   clks  vdd 0 sg13g2_buf_2
Xcmp    inp   inn   clk q qb vdd 0                                    strongarm

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
let half = @vdd[dc]/2

* Vectors made by let live in the plot of the last analysis, so the search
* state is declared here, in the constant plot.
let low = 0
let high = 0
let middle = 0
let count = 0
let trip = 0

* ------------------------------------------------------------------------------
* Bisection at each step limit
* ------------------------------------------------------------------------------

foreach limit 1n 200p 25p 10p
  let low = -20m
  let high = 20m
  let count = 0
  while count < 12
    let middle = (low + high)/2
    alter voff dc = $&middle
    tran 1n 30n 0 $limit
    if v(q)[length(time)-1] gt half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  let trip = 1000*(low + high)/2
  echo "trip_mv_$limit = $&trip"
end
.endc
.end

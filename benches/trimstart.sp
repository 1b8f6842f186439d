trimstart: start-up of the trim reference from a supply ramp
* ==============================================================================
* trimstart.sp   Trim reference start-up from a supply ramp
* ==============================================================================

.include spice/biasgen.sp
.include spice/detcore.sp
.include spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp = 2u

* ------------------------------------------------------------------------------
* Supply ramp and bias current
* ------------------------------------------------------------------------------

* The supply rises from 0 V while the bench current is already applied. The
* operating point reads the dc value, the full supply.
vsupply   vdd    0    dc {vdd} pwl(0 0 1u 0 {1u + ramp} {vdd})
ibias     0      ibias 10u

* ------------------------------------------------------------------------------
* Bias, core and DAC at mid-code
* ------------------------------------------------------------------------------

xbias     ibias  ibc  iamp itrim_pin vdd 0                            biasgen
vamp_ref  itrim_pin itrim 0
xcore     rfp    rfn  det  rep  trimd trimr ibc vdd 0                 detcore
xdac      0 0 0 0 0 vdd 0 trimd trimr itrim vdd 0                     trimdac
rsrc_p    rfp    0    50
rsrc_n    rfn    0    50
ramp_load iamp   0    20k

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

* settled reference from the operating point at full supply
let settled = 0
let start_us = 30
op
let settled = i(vamp_ref)

tran 10n 30u 0 10n
linearize i(vamp_ref)
let iref = i(vamp_ref)
let last = length(iref) - 1
let ref_ratio = iref[last] / settled

* Last entry into the 1 % band. A current that never enters it reads as the
* whole record, 30 us.
let index = last
while (index > 0) and (abs(iref[index] / settled - 1) < 0.01)
  let index = index - 1
end
if index < last
  let start_us = time[index + 1] * 1e6
end

print ref_ratio
print start_us

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

trimstart: trim reference and DAC settling after the supply ramps up
* ==============================================================================
* trimstart.sp   Trim reference and DAC settling from a supply ramp
* ==============================================================================

.include spice/biasgen.sp
.include spice/detcore.sp
.include spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp = 100n
.csparam ramp = {ramp}

* ------------------------------------------------------------------------------
* Supply ramp and bias current
* ------------------------------------------------------------------------------

* The supply rises from 0 V in 100 ns, as in the powerup bench, while the bench
* current is already applied. The operating point reads the dc value, the
* full supply.
vsupply   vdd    0    dc {vdd} pwl(0 0 {ramp} {vdd})
ibias     0      ibias 10u

* ------------------------------------------------------------------------------
* Bias, core and DAC at mid-code
* ------------------------------------------------------------------------------

xbias     ibias  ibc  iamp itrim_pin vdd 0                            biasgen
vamp_ref  itrim_pin itrim 0
xcore     rfp    rfn  det  rep  trimd_core trimr_core ibc vdd 0       detcore
vdac_d    trimd_core trimd 0
vdac_r    trimr_core trimr 0
xdac      0 0 0 0 0 vdd 0 trimd trimr itrim vdd 0                     trimdac
rsrc_p    rfp    0    50
rsrc_n    rfn    0    50
ramp_load iamp   0    20k

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

* settled reference and DAC current from the operating point at full supply,
* kept in the constants plot so that the transient can read them
let reference_settled = 0
let dac_settled = 0
op
let reference_settled = i(vamp_ref)
let dac_settled = i(vdac_d) + i(vdac_r)

tran 10n 30u 0 10n
linearize i(vamp_ref) i(vdac_d) i(vdac_r)
let reference = i(vamp_ref)
let dac = i(vdac_d) + i(vdac_r)
let last = length(reference) - 1
let ref_ratio = reference[last] / reference_settled
let dac_ratio = dac[last] / dac_settled

* Last entry into the 1 % band after the supply is up, of the reference and
* of the DAC's current. A current that never enters it reads as the whole
* record.
let band_us = vector(2)
let which = 0
foreach name reference dac
  let wave = {$name}
  let final = {$name}_settled
  let band_us[which] = (time[last] - ramp) * 1e6
  let index = last
  while (index > 0) and (abs(wave[index] / final - 1) < 0.01)
    let index = index - 1
  end
  if index < last
    let band_us[which] = (time[index + 1] - ramp) * 1e6
  end
  let which = which + 1
end
let start_us = band_us[0]
let dac_start_us = band_us[1]

print ref_ratio dac_ratio
print start_us dac_start_us

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

dac: trim DAC steps, half-step unit and compliance
* ==============================================================================
* dac.sp   Trim DAC steps, half-step unit and compliance
* ==============================================================================

.include spice/biasgen.sp
.include spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param hold     = 1u
.param settle   = 6u
.param edge     = 1n

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsupply   vdd   0   {vdd}

* The DAC's reference comes from the bias block, fed with the bench current.
ibias     0     ibias 10u
xbias     ibias 0 0 iref_pin vdd 0 biasgen
vamp_ref  iref_pin iref 0
cref_pin  iref  0   200f

* ------------------------------------------------------------------------------
* Code counter and cal
* ------------------------------------------------------------------------------

* The bits count up once per hold after the settling time, so code k is held
* from settle + k*hold. Each bit drives the DAC through 1 kohm, about a kit
* buffer's output resistance.
vbit0     b0s   0   pulse(0 {vdd} {settle + 1*hold}  {edge} {edge} {1*hold  - edge} {2*hold})
vbit1     b1s   0   pulse(0 {vdd} {settle + 2*hold}  {edge} {edge} {2*hold  - edge} {4*hold})
vbit2     b2s   0   pulse(0 {vdd} {settle + 4*hold}  {edge} {edge} {4*hold  - edge} {8*hold})
vbit3     b3s   0   pulse(0 {vdd} {settle + 8*hold}  {edge} {edge} {8*hold  - edge} {16*hold})
vbit4     b4s   0   pulse(0 {vdd} {settle + 16*hold} {edge} {edge} {16*hold - edge} {32*hold})
vbit5     b5s   0   pulse(0 {vdd} {settle + 32*hold} {edge} {edge} {32*hold - edge} {64*hold})
rbit0     b0s   b0  1k
rbit1     b1s   b1  1k
rbit2     b2s   b2  1k
rbit3     b3s   b3  1k
rbit4     b4s   b4  1k
rbit5     b5s   b5  1k

* cal is high for codes 0 and 1 of the second count
vcal      cals  0   pulse(0 {vdd} {settle + 64*hold} {edge} {edge} {2*hold - edge} 1)
rcal      cals  cal 1k

* ------------------------------------------------------------------------------
* Bias nodes
* ------------------------------------------------------------------------------

* trimd and trimr sit one Vbe above ground behind 600 ohm: 0.85 V at 27 C,
* falling by 1.5 mV/K (0.95 V at -40 C, 0.70 V at 125 C). For codes 3 and 4
* of the second count vlow moves both to 0.6 V.
vlow      low   0   pwl(0 0 {settle + 67*hold} 0 {settle + 67*hold + 20*edge} 1)
bbias     bias  0   v = (1 - v(low))*(0.85 - 1.5m*(temper - 27)) + v(low)*0.6
vamp_d    bias  biasd 0
vamp_r    bias  biasr 0
rs_d      biasd trimd 600
rs_r      biasr trimr 600

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdac b0 b1 b2 b3 b4 b5 cal trimd trimr iref vdd 0 trimdac

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
save i(vamp_r) i(vamp_d) i(vamp_ref) v(bias)
tran 10n 75u 0 20n

* sample every code late in its hold, on a 10 ns grid
linearize i(vamp_r) i(vamp_d) i(vamp_ref) v(bias)
let ir = i(vamp_r)
let id = i(vamp_d)
let ir0 = vector(64)
let id0 = vector(64)
let k = 0
while k < 64
  let index = 600 + 100*k + 90
  let ir0[k] = ir[index]
  let id0[k] = id[index]
  let k = k + 1
end
let id_cal0 = id[7090]
let id_cal1 = id[7190]
let ir_low3 = ir[7390]
let id_low3 = id[7390]
let ir_low4 = ir[7490]
let id_low4 = id[7490]

* steps, half-step unit and compliance
let unit_na = (ir0[63] - ir0[0]) / 63 * 1e9
let steps = ir0[1,63] - ir0[0,62]
let dnl = steps / (unit_na * 1e-9) - 1
let dnl_max = vecmax(abs(dnl))
let sum_na = (ir0 + id0) * 1e9
let cal_unit_na = (id_cal0 - id0[0] + id_cal1 - id0[1]) / 2 * 1e9
let compliance = (ir_low3 + id_low3 + ir_low4 + id_low4) / (sum_na[3] + sum_na[4]) * 1e9
let cal_ratio = cal_unit_na / unit_na

print dnl_max
print cal_ratio
print compliance

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

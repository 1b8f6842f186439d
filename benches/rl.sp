* rl   Differential return loss of the detector core
* ==============================================================================
* rl.sp   Return loss at 76 and 81 GHz, zero-input check
* ==============================================================================

.include spice/biasgen.sp
.include spice/detcore.sp

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------

* Each side of the 100 ohm differential source is half the open-circuit
* voltage, sqrt(200 P) for available power P.
.param frequency = 79g
.param power_dbm = -30
.param drive     = 1
.param amplitude = {drive * sqrt(200 * 1e-3 * pwr(10, power_dbm / 10))}

Vsp     sp   0    sin(0 {amplitude} {frequency} 0 0 0)
Vsn     sn   0    sin(0 {amplitude} {frequency} 0 0 180)
Rsp     sp   rfp  50
Rsn     sn   rfn  50

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
Vss     vss  0    0
Iibias  0    ibias 10u
Ribias  ibias 0   1meg
Cibias  ibias 0   1p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xbias   ibias ibc iamp itrim vdd vss                    biasgen
Xcore   rfp rfn det rep trimd trimr ibc vdd vss         detcore

* ------------------------------------------------------------------------------
* Stand-ins for the blocks around the core
* ------------------------------------------------------------------------------

* input gates of the amplifier
Cdet    det  0    200f
Crep    rep  0    200f

* trim DAC at mid-code in measurement, 31 units on trimd and 32 on trimr
Itrimd  trimd 0   2.015u
Itrimr  trimr 0   2.08u

* amplifier and trim DAC reference diodes, 0.6 V at their nominal current
Riamp   iamp  0   60k
Ritrim  itrim 0   600k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Numerical floor, schematic at tt: the -30 dBm response reads 1.5334 mV
* here and 1.5374 mV with reltol=1e-6 and a 0.02 ps step (run floor_tt in
* build/detcore/dev), a change of 0.011 dB.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.save v(sp) v(sn) v(rfp) v(rfn) v(det) v(rep)

.control
set num_threads=1

* operating point
op
let offset = v(rep) - v(det)
set offset_value = $&offset

* return loss from the fundamental phasors over 40 settled periods
foreach point 76 81
  alterparam frequency = {$point}g
  reset
  let period = 1 / ($point * 1e9)
  let step = period / 64
  let stop = 2e-9 + 40 * period
  tran $&step $&stop 2n $&step
  linearize v(sp) v(sn) v(rfp) v(rfn)
  let last = length(time) - 2
  let phase = 2 * pi * $point * 1e9 * time[0, last]
  let voltage = v(rfp)[0, last] - v(rfn)[0, last]
  let current = ((v(sp)[0, last] - v(rfp)[0, last])
+               - (v(sn)[0, last] - v(rfn)[0, last])) / 100
  let v_real = mean(voltage * cos(phase))
  let v_imag = mean(voltage * sin(phase))
  let i_real = mean(current * cos(phase))
  let i_imag = mean(current * sin(phase))
  let incident = (v_real + 100 * i_real)^2 + (v_imag + 100 * i_imag)^2
  let reflected = (v_real - 100 * i_real)^2 + (v_imag - 100 * i_imag)^2
  let rl = 10 * log10(incident / reflected)
  echo rl_{$point}_db = $&rl
end

* 79 GHz point and zero input, 158 whole periods after 8 ns
alterparam frequency = 79g
foreach level 1 0
  alterparam drive = $level
  reset
  let step = 1 / (79e9 * 64)
  let stop = 8e-9 + 158 / 79e9
  tran $&step $&stop 8n $&step
  linearize v(rep) v(det)
  let last = length(time) - 2
  let average = mean(v(rep)[0, last] - v(det)[0, last])
  let departure = average - op1.offset
  set average_{$level} = $&average
  set departure_{$level} = $&departure
end

* The zero-input run must read the operating point, so its departure is
* the numerical floor, given in units of the -40 dBm equivalent.
let offset_mv = 1e3 * $offset_value
let response_30_mv = 1e3 * ($average_1 - $average_0)
let zero_ratio = abs(1e3 * $departure_0) / (response_30_mv / 10)
echo offset_mv = $&offset_mv
echo response_30_mv = $&response_30_mv
echo zero_ratio = $&zero_ratio

.endc

.end

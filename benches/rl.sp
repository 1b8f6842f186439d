* rl   Differential and common-mode return loss of the detector core
* ==============================================================================
* rl.sp   Return loss at 76 and 81 GHz, zero-input check
* ==============================================================================

.include spice/channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------

* Each side of the 100 ohm differential source is half the open-circuit
* voltage, sqrt(200 P) for available power P. A second tone drives both
* sides in phase, each from its 50 ohm, for the common-mode return loss.
.param frequency = 79g
.param common    = 81g
.param power_dbm = -30
.param drive     = 1
.param cm_drive  = 0
.param amplitude = {drive * sqrt(200 * 1e-3 * pwr(10, power_dbm / 10))}
.param cm_amp    = {cm_drive * sqrt(200 * 1e-3 * pwr(10, power_dbm / 10))}

Vsp     sdp  0    sin(0 {amplitude} {frequency} 0 0 0)
Vsn     sdn  0    sin(0 {amplitude} {frequency} 0 0 180)
Vcp     sp   sdp  sin(0 {cm_amp} {common} 0 0 0)
Vcn     sn   sdn  sin(0 {cm_amp} {common} 0 0 0)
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
* Code, cal and strobe through kit buffers
* ------------------------------------------------------------------------------

* mid-code in measurement
Vb0     b0   0    0
Vb1     b1   0    0
Vb2     b2   0    0
Vb3     b3   0    0
Vb4     b4   0    0
Vb5     b5   0    {vdd}
Vcal    bc   0    0
Vstb    bs   0    0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd vss                                            drivers

* ------------------------------------------------------------------------------
* Channel with its ADC load
* ------------------------------------------------------------------------------

Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd vss                                       channel
Xloadp  outp 0    cap_cmim w=36.5u l=36.5u
Xloadn  outn 0    cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Numerical floor, schematic at tt, measured on an earlier form of this deck
* with the core alone: the -30 dBm response read 1.5334 mV with these settings
* and 1.5374 mV with reltol=1e-6 and a 0.02 ps step, a change of 0.011 dB.
* KLU: as Sparse 1.3 to five digits, faster (failures 2.9, 2.11).
* Trapezoidal at 32 steps a period in place of Gear at 64: 9.5032 and
* 9.1553 dB at tt against 9.50 and 9.16 dB, in 1.9 minutes against 8.1
* (failures 2.9).
* rshunt puts 1 Tohm from every node to ground. Without it the operating
* point at slow_cold stopped in the HBT self-heating limiter (NaN) during
* gmin stepping; with it the three corners read the same return losses to
* four digits (failures 2.24).
.option klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap rshunt=1e12
.save v(sp) v(sn) v(rfp) v(rfn) v(xch.det) v(xch.rep)

.control
set num_threads=1

* operating point
op
let offset = v(xch.rep) - v(xch.det)
set offset_value = $&offset

* Return loss in both modes from the fundamental phasors. Each run drives
* the differential mode at one frequency and the common mode at the other,
* so one window of 1 ns, a whole number of periods of both, separates them
* by mode and by frequency. The step is that of 81 GHz at 32 a period.
alterparam cm_drive = 1
foreach point 76 81
  if $point = 76
    alterparam frequency = 76g
    alterparam common = 81g
    set other = 81
  else
    alterparam frequency = 81g
    alterparam common = 76g
    set other = 76
  end
  rusage time
  reset
  let step = 1 / (81e9 * 32)
  tran $&step 2.4n 1.4n $&step
  linearize v(sp) v(sn) v(rfp) v(rfn)
  let last = length(time) - 2
  let current_p = (v(sp)[0, last] - v(rfp)[0, last]) / 50
  let current_n = (v(sn)[0, last] - v(rfn)[0, last]) / 50

  * differential at this point, 100 ohm
  let phase = 2 * pi * $point * 1e9 * time[0, last]
  let voltage = v(rfp)[0, last] - v(rfn)[0, last]
  let current = (current_p - current_n) / 2
  let v_real = mean(voltage * cos(phase))
  let v_imag = mean(voltage * sin(phase))
  let i_real = mean(current * cos(phase))
  let i_imag = mean(current * sin(phase))
  let incident = (v_real + 100 * i_real)^2 + (v_imag + 100 * i_imag)^2
  let reflected = (v_real - 100 * i_real)^2 + (v_imag - 100 * i_imag)^2
  let rl = 10 * log10(incident / reflected)
  echo rl_{$point}_db = $&rl

  * common mode at the other point, 25 ohm
  let phase = 2 * pi * $other * 1e9 * time[0, last]
  let voltage = (v(rfp)[0, last] + v(rfn)[0, last]) / 2
  let current = current_p + current_n
  let v_real = mean(voltage * cos(phase))
  let v_imag = mean(voltage * sin(phase))
  let i_real = mean(current * cos(phase))
  let i_imag = mean(current * sin(phase))
  let incident = (v_real + 25 * i_real)^2 + (v_imag + 25 * i_imag)^2
  let reflected = (v_real - 25 * i_real)^2 + (v_imag - 25 * i_imag)^2
  let rl = 10 * log10(incident / reflected)
  echo rl_cm_{$other}_db = $&rl
end
alterparam cm_drive = 0

* 79 GHz point and zero input, 158 whole periods after 4 ns. The -30 dBm
* point only scales the zero-input floor; in the CI run of commit 5401c35
* that floor read 2e-8 to 1.3e-6 (limit 0.1) with an 8 ns lead.
* These two run at 12 steps a period, as the ppe points (failures 2.18).
alterparam frequency = 79g
foreach level 1 0
  alterparam drive = $level
  rusage time
  reset
  let step = 1 / (79e9 * 12)
  let stop = 4e-9 + 158 / 79e9
  option trtol=50
  tran $&step $&stop 4n $&step
  linearize v(xch.rep) v(xch.det)
  let last = length(time) - 2
  let average = mean(v(xch.rep)[0, last] - v(xch.det)[0, last])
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


* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

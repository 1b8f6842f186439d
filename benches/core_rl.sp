* core_rl   Differential return loss of the detector core alone
* ==============================================================================
* core_rl.sp   Return loss of detcore at 76 and 81 GHz with ideal bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------

* Each side of the 100 ohm differential source is half the open-circuit
* voltage, sqrt(200 P) for available power P.
.param frequency = 79g
.param power_dbm = -30
.param amplitude = {sqrt(200 * 1e-3 * pwr(10, power_dbm / 10))}

Vsp     sp   0    sin(0 {amplitude} {frequency} 0 0 0)
Vsn     sn   0    sin(0 {amplitude} {frequency} 0 0 180)
Rsp     sp   rfp  50
Rsn     sn   rfn  50

* ------------------------------------------------------------------------------
* Supply, bias and trim currents
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
Vss     vss  0    0
Ibc     vdd  ibc  20.4u
Itrimd  trimd vss 1.1u
Itrimr  trimr vss 1.1u

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xdut    rfp rfn det rep trimd trimr ibc vdd vss                        detcore

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.save v(sp) v(sn) v(rfp) v(rfn)

.control
set num_threads=1

* return loss from the fundamental phasors over 40 settled periods
foreach point 76 81
  alterparam frequency = {$point}g
  rusage time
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


* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

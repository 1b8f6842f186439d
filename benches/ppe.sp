ppe: power points of the core at 79 GHz with the amplifier attached
* ==============================================================================
* ppe.sp   Power-point error, trim step and DC transfer at one corner
* ==============================================================================

.include spice/channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Code, cal and strobe through kit buffers
* ------------------------------------------------------------------------------

Vb0     b0  0 0
Vb1     b1  0 0
Vb2     b2  0 0
Vb3     b3  0 0
Vb4     b4  0 0
Vb5     b5  0 {vdd}
Vcal    bc  0 0
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers

* ------------------------------------------------------------------------------
* 100 ohm differential source
* ------------------------------------------------------------------------------

Vrfp    srcp 0 dc 0 sin(0 0 79e9)
Vrfn    srcn 0 dc 0 sin(0 0 79e9)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

* ------------------------------------------------------------------------------
* Second amplifier for the chain's DC transfer
* ------------------------------------------------------------------------------

* Its inputs copy the core's: rep held, det pulled down by vdiff.
Ibias2  0 ibias2 10u
Ribias2 ibias2 0 1meg
Xbias2  ibias2 ibc2 iamp2 itrim2 vdd 0                                biasgen
Rdum1   ibc2 0 30k
Rdum2   itrim2 0 500k
Vrep2   rep2 0 1.17
Vdiff   rep2 det2 0
Xamp2   rep2 det2 o2p o2n 0 iamp2 vdd 0                              bbamp
Xl2p    o2p 0 cap_cmim w=36.5u l=36.5u
Xl2n    o2n 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
let supply = @vdd[dc]
let frf = 79e9

* ------------------------------------------------------------------------------
* Code search at calibration gain, by DC
* ------------------------------------------------------------------------------

* Same rule as the logic: keep a bit while outp - outn is negative.
alter vcal dc = $&supply
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let rest = trial
  foreach index 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vb$index dc = $&level
  end
  op
  let out = v(outp) - v(outn)
  if out < 0
    let code = trial
  end
  let weight = weight/2
end

* ------------------------------------------------------------------------------
* Output step of one code at measurement gain
* ------------------------------------------------------------------------------

alter vcal dc = 0
let next = code + 1
if code = 63
  let next = code - 1
end
let rest = next
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end
op
let out_next = v(outp) - v(outn)
let rest = code
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end
op
let out_zero = v(outp) - v(outn)
let core_zero = v(xch.rep) - v(xch.det)
let rep_level = v(xch.rep)
let step = abs(out_next - out_zero)
echo "code $&code" > scalars.txt
echo "step $&step" >> scalars.txt
echo "out_zero $&out_zero" >> scalars.txt
echo "core_zero $&core_zero" >> scalars.txt

* ------------------------------------------------------------------------------
* Chain DC transfer over the full swing
* ------------------------------------------------------------------------------

alter vrep2 dc = $&rep_level
dc vdiff 0 0.6 0.01
let vin = v(rep2) - v(det2)
let vout = v(o2p) - v(o2n)
wrdata transfer.txt vin vout

* ------------------------------------------------------------------------------
* Power points, 10 ns each, last 4 ns kept
* ------------------------------------------------------------------------------

* Each point starts from the DC operating point with RF off; 99 stands for no RF.
foreach power 99 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8
  let amplitude = 0
  if $power < 50
    let amplitude = sqrt(200e-3*10^($power/10))
  end
  let negative = -amplitude
  alter @vrfp[sin] = [ 0 $&amplitude $&frf ]
  alter @vrfn[sin] = [ 0 $&negative $&frf ]
  tran 0.4p 10n 6n 0.4p
  let core = v(xch.rep) - v(xch.det)
  wrdata point_$power.txt core
  destroy all
end
.endc
.end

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
* Channel, as wired in spice/channel.sp
* ------------------------------------------------------------------------------

* The blocks are placed one by one so that a 0 V source can sit between det
* and the amplifier. It is a wire for the power points and steps the
* amplifier's input for the chain's DC transfer, so that one amplifier serves
* both.
Xbias   ibias ibc iamp itrim vdd 0                                    biasgen
Xcore   rfp rfn det rep trimd trimr ibc vdd 0                         detcore
Xdac    code0 code1 code2 code3 code4 code5 cal trimd trimr itrim
+       vdd 0                                                         trimdac
Vshift  det detamp 0
Xamp    rep detamp outp outn cal iamp vdd 0                           bbamp
Xcomp   outp outn strobe comp compb vdd 0                             strongarm

XWdet   det 0                     cparasitic c=10f
XWrep   rep 0                     cparasitic c=30f
XWtrimd trimd 0                   cparasitic c=5f
XWtrimr trimr 0                   cparasitic c=10f
XWibc   ibc 0                     cparasitic c=5f

* Options on a dot line, because reset drops those set in .control
* (failures 2.12). KLU: as Sparse 1.3 to five digits, faster. Trapezoidal:
* in the numerics deck as close to the reference as Gear, in fewer steps
* (failures 2.9).
.option klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let frf = 79e9

* Vectors made by let live in the plot of the last analysis, so results that
* must outlive the next op are declared here, in the constant plot.
let core_next = 0
let out_zero = 0
let core_zero = 0
let core_step = 0

* ------------------------------------------------------------------------------
* Code search at calibration gain, by DC
* ------------------------------------------------------------------------------

* Same rule as the logic: keep a bit while outp - outn is negative. Every
* operating point starts afresh (reset, then cal and the code again),
* because from the previous solution the op failed at tt in the trim
* reference's self-biased loop.
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  rusage time
  reset
  alter vcal dc = $&supply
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
* Core step of one code, then zero at measurement gain
* ------------------------------------------------------------------------------

* The step is taken at the core in calibration mode, next to the search's
* own operating points, and the post script carries it to the output through
* the chain's DC transfer.
let next = code + 1
if code = 63
  let next = code - 1
end
rusage time
reset
alter vcal dc = $&supply
let rest = next
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end
op
let core_next = v(rep) - v(det)
rusage time
reset
alter vcal dc = $&supply
let rest = code
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end
op
let core_step = abs(core_next - (v(rep) - v(det)))

* ngspice starts an operating point from the last solution, and from the
* search's last point at calibration gain the op at measurement gain failed
* at slow_cold. reset clears the solution, and with it the alterations, so
* the code is set again.
rusage time
reset
let rest = code
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end
op
let out_zero = v(outp) - v(outn)
let core_zero = v(rep) - v(det)
echo "code $&code" > scalars.txt
echo "core_step $&core_step" >> scalars.txt
echo "out_zero $&out_zero" >> scalars.txt
echo "core_zero $&core_zero" >> scalars.txt
echo "supply $&supply" >> scalars.txt

* ------------------------------------------------------------------------------
* Chain DC transfer over the full swing
* ------------------------------------------------------------------------------

* The follower sources are kept for their headroom below vdd.
dc vshift 0 0.7 0.01
let vin = v(rep) - v(detamp)
let vout = v(outp) - v(outn)
let follower = v(xamp.xcore.fbp)
let follower_n = v(xamp.xcore.fbn)
wrdata transfer.txt vin vout follower follower_n

* ------------------------------------------------------------------------------
* Power points, 10 ns each, last 4.1 ns kept
* ------------------------------------------------------------------------------

* Numerical floor, schematic at tt, with the first bbamp: the -30 dBm point
* read 1.6155 mV with these settings and 1.6228 mV with reltol=1e-6 and a
* 0.04 ps step, a change of 0.020 dB.
* Trapezoidal integration in place of Gear, extracted core at tt: ppe_db
* 0.461 against 0.470 dB and lsb_ratio 0.4773 against 0.480, in 21 minutes
* beside four other runs (failures 2.9).
* 12 steps a period with trtol=50, as in the model bench, so that every step
* is the fixed one: ppe_db 0.4613 against 0.4610 at tt and 0.7791 against
* 0.7847 at fast_hot, with V(-40) 0.7 % lower, in 10 CPU minutes a corner
* against 22 (failures 2.18).

* Each point starts from the DC operating point with RF off; 99 stands for no RF.
rusage time
reset
let rest = code
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end

foreach power 99 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8
  let amplitude = 0
  if $power < 50
    let amplitude = sqrt(200e-3*10^($power/10))
  end
  let negative = -amplitude
  alter @vrfp[sin] = [ 0 $&amplitude $&frf ]
  alter @vrfn[sin] = [ 0 $&negative $&frf ]
  tran 1.0548p 10n 5.9n 1.0548p
  let core = v(rep) - v(det)
  wrdata point_{$power}.txt core
  destroy all
end

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

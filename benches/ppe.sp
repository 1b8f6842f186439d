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
* 100 ohm differential source, power staircase
* ------------------------------------------------------------------------------

* One transient from the operating point with RF off: zero input for one
* window, then each power in turn. Each series source adds one amplitude
* step after a whole number of periods, so the steps add in phase.
* -32 and -30 dBm give V(-40) and keep the 10 ns that every point had when
* each started from zero (staircase.sp). Every later power starts from the
* level of the one below, 63 % of its own, and opens with a kick of 75
* periods (0.95 ns) at 2P - P', where P' is the power below, which brings
* the core near its end value, so that it is held 6.5 ns (514 periods) in
* all. Held 8.5 ns without the kick, they read ppe_settled 0.035 dB at
* fast_hot against 0.016 with it, and lay as far from a staircase of 20 ns
* holds (failures 2.19).
.include benches/staircase.sp
.func kick(power)      {sqrt(200e-3*(2*pow(10, power/10) - pow(10, (power - 2)/10)))}
.param hold   = 514
.param kicked = 75
.param t28    = {t30 + hold30/frf}
.param t26    = {t28 + hold/frf}
.param t24    = {t26 + hold/frf}
.param t22    = {t24 + hold/frf}
.param t20    = {t22 + hold/frf}
.param t18    = {t20 + hold/frf}
.param t16    = {t18 + hold/frf}
.param t14    = {t16 + hold/frf}
.param t12    = {t14 + hold/frf}
.param t10    = {t12 + hold/frf}
.param t8     = {t10 + hold/frf}
.csparam tstop = {t8 + hold/frf}

Vrf32p  srcp  sp1   dc 0 sin(0 {amplitude(-32)} {frf} {t32})
Vrf30p  sp1   sp2   dc 0 sin(0 {(amplitude(-30) - amplitude(-32))} {frf} {t30})
Vrf28p  sp2   sp3   dc 0 sin(0 {(amplitude(-28) - amplitude(-30))} {frf} {t28})
Vrf26p  sp3   sp4   dc 0 sin(0 {(amplitude(-26) - amplitude(-28))} {frf} {t26})
Vrf24p  sp4   sp5   dc 0 sin(0 {(amplitude(-24) - amplitude(-26))} {frf} {t24})
Vrf22p  sp5   sp6   dc 0 sin(0 {(amplitude(-22) - amplitude(-24))} {frf} {t22})
Vrf20p  sp6   sp7   dc 0 sin(0 {(amplitude(-20) - amplitude(-22))} {frf} {t20})
Vrf18p  sp7   sp8   dc 0 sin(0 {(amplitude(-18) - amplitude(-20))} {frf} {t18})
Vrf16p  sp8   sp9   dc 0 sin(0 {(amplitude(-16) - amplitude(-18))} {frf} {t16})
Vrf14p  sp9   sp10  dc 0 sin(0 {(amplitude(-14) - amplitude(-16))} {frf} {t14})
Vrf12p  sp10  sp11  dc 0 sin(0 {(amplitude(-12) - amplitude(-14))} {frf} {t12})
Vrf10p  sp11  sp12  dc 0 sin(0 {(amplitude(-10) - amplitude(-12))} {frf} {t10})
Vrf8p   sp12  sp13  dc 0 sin(0 {(amplitude(-8) - amplitude(-10))} {frf} {t8})
Von28p  sp13  sp14  dc 0 sin(0 {(kick(-28) - amplitude(-28))} {frf} {t28})
Voff28p sp14  sp15  dc 0 sin(0 {-(kick(-28) - amplitude(-28))} {frf} {t28 + kicked/frf})
Von26p  sp15  sp16  dc 0 sin(0 {(kick(-26) - amplitude(-26))} {frf} {t26})
Voff26p sp16  sp17  dc 0 sin(0 {-(kick(-26) - amplitude(-26))} {frf} {t26 + kicked/frf})
Von24p  sp17  sp18  dc 0 sin(0 {(kick(-24) - amplitude(-24))} {frf} {t24})
Voff24p sp18  sp19  dc 0 sin(0 {-(kick(-24) - amplitude(-24))} {frf} {t24 + kicked/frf})
Von22p  sp19  sp20  dc 0 sin(0 {(kick(-22) - amplitude(-22))} {frf} {t22})
Voff22p sp20  sp21  dc 0 sin(0 {-(kick(-22) - amplitude(-22))} {frf} {t22 + kicked/frf})
Von20p  sp21  sp22  dc 0 sin(0 {(kick(-20) - amplitude(-20))} {frf} {t20})
Voff20p sp22  sp23  dc 0 sin(0 {-(kick(-20) - amplitude(-20))} {frf} {t20 + kicked/frf})
Von18p  sp23  sp24  dc 0 sin(0 {(kick(-18) - amplitude(-18))} {frf} {t18})
Voff18p sp24  sp25  dc 0 sin(0 {-(kick(-18) - amplitude(-18))} {frf} {t18 + kicked/frf})
Von16p  sp25  sp26  dc 0 sin(0 {(kick(-16) - amplitude(-16))} {frf} {t16})
Voff16p sp26  sp27  dc 0 sin(0 {-(kick(-16) - amplitude(-16))} {frf} {t16 + kicked/frf})
Von14p  sp27  sp28  dc 0 sin(0 {(kick(-14) - amplitude(-14))} {frf} {t14})
Voff14p sp28  sp29  dc 0 sin(0 {-(kick(-14) - amplitude(-14))} {frf} {t14 + kicked/frf})
Von12p  sp29  sp30  dc 0 sin(0 {(kick(-12) - amplitude(-12))} {frf} {t12})
Voff12p sp30  sp31  dc 0 sin(0 {-(kick(-12) - amplitude(-12))} {frf} {t12 + kicked/frf})
Von10p  sp31  sp32  dc 0 sin(0 {(kick(-10) - amplitude(-10))} {frf} {t10})
Voff10p sp32  sp33  dc 0 sin(0 {-(kick(-10) - amplitude(-10))} {frf} {t10 + kicked/frf})
Von8p   sp33  sp34  dc 0 sin(0 {(kick(-8) - amplitude(-8))} {frf} {t8})
Voff8p  sp34  0     dc 0 sin(0 {-(kick(-8) - amplitude(-8))} {frf} {t8 + kicked/frf})
* The negative side is the positive one inverted.
Esrcn   srcn  0     srcp 0 -1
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
* (failures 2.9). rshunt puts 1 Tohm from every node to ground, for the
* operating point at slow_cold_fast_rc (failures 2.24).
.option klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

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
* Power staircase, one transient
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

rusage time
reset
let rest = code
foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end

* start of each power, for the post script
foreach level 32 30 28 26 24 22 20 18 16 14 12 10 8
  let source = @vrf{$level}p[sin]
  let start = source[3]
  echo "start_m$level $&start" >> scalars.txt
end
echo "stop $&tstop" >> scalars.txt

save v(rep) v(det)
let stop = tstop + 2e-12
tran 1.0548p $&stop 0 1.0548p
let core = v(rep) - v(det)
wrdata staircase.txt core

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

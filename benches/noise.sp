noise: output noise of the channel and its responsivity
* ==============================================================================
* noise.sp   Output noise from .noise, referred to input power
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

* Zero input for one window, then -32 and -30 dBm, the ppe bench's
* staircase up to its -28 dBm step.
.include benches/staircase.sp
.csparam tstop = {t30 + hold30/frf}

Vrf32p  srcp  sp30  dc 0 ac 1 sin(0 {amplitude(-32)} {frf} {t32})
Vrf30p  sp30  0     dc 0 sin(0 {(amplitude(-30) - amplitude(-32))} {frf} {t30})
Vrf32n  srcn  sn30  dc 0 sin(0 {-amplitude(-32)} {frf} {t32})
Vrf30n  sn30  0     dc 0 sin(0 {-(amplitude(-30) - amplitude(-32))} {frf} {t30})
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xch     rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+       cal strobe comp vdd 0                                         channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
let supply = @vdd[dc]

* Vectors made by let live in the plot of the last analysis, so results that
* must outlive the next analysis are declared here, in the constant plot.
let out_mid = 0
let core_mid = 0
let gain_measure = 0
let out_cal = 0
let core_cal = 0
let gain_calibrate = 0
let noise_measure = 0
let noise_calibrate = 0

* ------------------------------------------------------------------------------
* Chain gain from one code step, both gains
* ------------------------------------------------------------------------------

op
let out_mid = v(outp) - v(outn)
let core_mid = v(xch.rep) - v(xch.det)
alter vb0 dc = $&supply
op
let gain_measure = (v(outp) - v(outn) - out_mid)/(v(xch.rep) - v(xch.det) - core_mid)
alter vcal dc = $&supply
op
let out_cal = v(outp) - v(outn)
let core_cal = v(xch.rep) - v(xch.det)
alter vb0 dc = 0
op
let gain_calibrate = (v(outp) - v(outn) - out_cal)/(v(xch.rep) - v(xch.det) - core_cal)

* ------------------------------------------------------------------------------
* Noise at calibration gain, 1 kHz to 100 MHz
* ------------------------------------------------------------------------------

noise v(outp,outn) vrf32p dec 20 1k 100meg
let noise_calibrate = onoise_total

* ------------------------------------------------------------------------------
* Noise at measurement gain, 1 kHz to 1 MHz
* ------------------------------------------------------------------------------

* The poly resistors (rsil Ro, rhigh Rs and Rb) show their thermal noise in
* this deck's per-device noise summary at tt, so the solver in use does not
* drop it.

alter vcal dc = 0
noise v(outp,outn) vrf32p dec 20 1k 1meg
let noise_measure = onoise_total
echo "gain_measure $&gain_measure" > scalars.txt
echo "gain_calibrate $&gain_calibrate" >> scalars.txt
echo "noise_measure $&noise_measure" >> scalars.txt
echo "noise_calibrate $&noise_calibrate" >> scalars.txt
echo "core_zero $&core_mid" >> scalars.txt

* ------------------------------------------------------------------------------
* Responsivity from the -32 and -30 dBm points, and zero input
* ------------------------------------------------------------------------------

* Same staircase, options and step as the ppe bench. Options given in .control
* are lost at reset (failures 2.12), so they are given again after it. KLU
* only here, because ngspice 45 runs no noise analysis with it.
rusage time
reset
option klu reltol=1e-5 vntol=1e-8 abstol=1e-14 method=trap trtol=50
foreach level 32 30
  let source = @vrf{$level}p[sin]
  let start = source[3]
  echo "start_m$level $&start" >> scalars.txt
end
echo "stop $&tstop" >> scalars.txt
save v(xch.rep) v(xch.det)
let stop = tstop + 2e-12
tran 1.0548p $&stop 0 1.0548p
let core = v(xch.rep) - v(xch.det)
wrdata staircase.txt core

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc
.end

bbamp loop stability and closed-loop gain
* ==============================================================================
* pm.sp   bbamp loop gain, phase margin, gain and peaking
* ==============================================================================

.include spice/bbamp.sp
.include spice/strongarm.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param calv = 0

* ------------------------------------------------------------------------------
* Supply, bias and gain select
* ------------------------------------------------------------------------------

Vdd      vdd     0       {vdd}
Ib       0       ib      10u
Ibo      0       ibo     10u
Vcal     calin   0       {calv*vdd}
Xbuf     cal     calin   vdd     0       sg13g2_buf_1

* comparator clock held low, its idle state while the outputs are read
Vstb     stbin   0       0
Xstb     strobe  stbin   vdd     0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Detector outputs, 35 mV below vdd behind the detector's own resistances
* ------------------------------------------------------------------------------

Vmid     mid     0       {vdd-0.035}
Vrep     srep    mid     0
Vdet     sdet    mid     0
XRrep    srep    rep     0       rsil w=1u l=13.5u
XRdet    sdet    det     0       rsil w=1u l=108u
XRrepo   srep    repo    0       rsil w=1u l=13.5u
XRdeto   sdet    deto    0       rsil w=1u l=108u

* ------------------------------------------------------------------------------
* Amplifier with its loops closed, for the gains
* ------------------------------------------------------------------------------

Xamp     rep det outp outn cal ib vdd 0 bbamp

* the datasheet's maximum load, 2 pF each side, fixed: a load off the chip
* does not follow the kit's capacitor corner
CLP      outp    0       2p
CLN      outn    0       2p
Xcmp     outp    outn    strobe  q       qb      vdd     0       strongarm

* ------------------------------------------------------------------------------
* Amplifier with both loops opened at a gate
* ------------------------------------------------------------------------------

* differential break in series with the follower gates, with a voltage and a
* current injection in antiphase on the two sides (Middlebrook)
Vinjp    gfp     swp     dc 0 ac 0.5
Vinjn    gfn     swn     dc 0 ac 0.5 180
Iinjp    0       swp     dc 0 ac 0
Iinjn    0       swn     dc 0 ac 0 180
* common-mode break between the sensed output common mode and the CMFB gates,
* with a voltage and a current injection (Middlebrook)
Vinjc    cmg     cm      dc 0 ac 0
Iinjc    0       cm      dc 0 ac 0

* bbamp_core is the body of bbamp with the loops left open
Xdut     repo deto loutp loutn cal ibo vdd 0 swp swn gfp gfn cm cmg bbamp_core

COP      loutp   0       2p
CON      loutn   0       2p
Xcmpo    loutp   loutn   strobe  qo      qbo     vdd     0       strongarm

* Options on a dot line, because reset drops those set in .control
* (failures 2.12).
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(swp) v(swn) v(gfp) v(gfn) v(cm) v(cmg)

* Each gain is read the same way. reset restores every source to its value
* in the netlist: the differential voltage injection on, all others off.
foreach cal 0 1
  if $cal = 0
    set gain = measure
    let span = 10m
  else
    set gain = calibrate
    let span = 1m
  end
  alterparam calv = $cal
  rusage time
  reset

  * closed-loop gain from a DC step of rep
  let low = -span
  let step = 2*span
  dc vrep $&low $&span $&step
  let closed_gain = (v(outp)[1]-v(outp)[0]-v(outn)[1]+v(outn)[0])/step
  let gain_db = db(closed_gain)
  echo gain_{$gain}_db = $&gain_db

  * closed-loop peaking, on the closed amplifier
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @vrep[acmag] = 1
  ac dec 40 100 10g
  let closed_db = db(v(outp)-v(outn))
  let closed_rise = closed_db - closed_db[0]
  meas ac peak_{$gain} max closed_rise
  let peak_db = peak_{$gain}
  echo peaking_{$gain}_db = $&peak_db
  alter @vrep[acmag] = 0

  * differential loop gain, broken at the follower gates: the voltage ratio
  * with the voltage injection, the current ratio with the current injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  ac dec 40 100 10g
  let voltage_ratio = -(v(swp)-v(swn))/(v(gfp)-v(gfn))
  set voltage_plot = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 40 100 10g
  let current_ratio = (2 + i(vinjp) - i(vinjn))/(i(vinjn) - i(vinjp))
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  wrdata loopgain_{$gain}.txt loop_db loop_deg
  meas ac f_{$gain} when loop_db=0 fall=1
  meas ac ph_{$gain} find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + ph_{$gain}
  let f_cross = f_{$gain}
  echo pm_{$gain}_deg = $&pm_deg
  if $cal = 0
    let gbw_mhz = f_cross/1e6
    echo gbw_mhz = $&gbw_mhz
  else
    let settle_tau_ns = 1e9/(2*pi*f_cross)
    echo settle_tau_ns = $&settle_tau_ns
  end

  * common-mode loop
  * The loop is broken at cm alone and the differential loop stays closed, so
  * the feedback pairs' own common-mode path through the followers is part of
  * the return ratio. That path is positive and strong at low frequency, so the
  * return ratio starts near -180 deg.
  alter @vinjc[acmag] = 1
  ac dec 40 100 10g
  let voltage_ratio = -v(cm)/v(cmg)
  set voltage_plot = $curplot
  alter @vinjc[acmag] = 0
  alter @iinjc[acmag] = 1
  ac dec 40 100 10g
  let current_ratio = (1 + i(vinjc))/(-i(vinjc))
  let tv = {$voltage_plot}.voltage_ratio
  let cmloop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let cmloop_db = db(cmloop)
  let cmloop_deg = cph(cmloop)*180/pi
  alter @iinjc[acmag] = 0
  meas ac cmfb_dc_{$gain}_db find cmloop_db at=1e3
  meas ac f_cmfb_{$gain} when cmloop_db=0 fall=1
  meas ac ph_cmfb_{$gain} find cmloop_deg when cmloop_db=0 fall=1
  let cmfb_deg = 180 + ph_cmfb_{$gain}
  let cmfb_mhz = f_cmfb_{$gain}/1e6
  echo cmfb_{$gain}_deg = $&cmfb_deg
  echo cmfb_{$gain}_mhz = $&cmfb_mhz
end

* analysis time for the run's log, also before every reset, which clears it
rusage time
.endc

.end

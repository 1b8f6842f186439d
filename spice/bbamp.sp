* ==============================================================================
* bbamp.sp   Two-pair Miller amplifier with switched feedback taps
* ==============================================================================

.subckt bbamp inp inn outp outn cal ib vdd vss
Xcore    inp inn outp outn cal ib vdd vss swp swn swp swn cm cm  bbamp_core
.ends bbamp

* ------------------------------------------------------------------------------
* Core with its loops open
* ------------------------------------------------------------------------------

* The loops close only in bbamp above, so benches can break them in series
* with a gate: swp/swn and gfp/gfn in the differential loop, cm and cmg in the
* common-mode loop.
.subckt bbamp_core inp inn outp outn cal ib vdd vss swp swn gfp gfn cm cmg

* ------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------

* input diode, 1.25 uA/um at L = 4; every ib mirror uses the same L, long for
* low flicker noise in the tails and sinks
XMB      ib      ib      vss     vss     sg13_lv_nmos w=8u   l=4u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u

XMN1     vbp     ib      vss     vss     sg13_lv_nmos w=8u   l=4u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u
XMN2     vbf     ib      vss     vss     sg13_lv_nmos w=8u   l=4u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u
XMN3     vbpc    ib      vss     vss     sg13_lv_nmos w=8u   l=4u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u
XMN4     vbt     ib      vss     vss     sg13_lv_nmos w=8u   l=4u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u

* cascode sink bias, a 10 uA copy into an L = 8 diode
XMP6     vbn     vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XMBT     vbn     vbn     vss     vss     sg13_lv_nmos w=24u  l=8u   ng=3
+        as=5.760p  ad=5.760p  ps=33.44u  pd=33.44u

* PMOS source bias, 1.7 uA/um at L = 1 keeps the fold sources out of triode
XMPB     vbp     vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u

* fold source bias, one 26/1.5 finger per 10 uA. The fold sources must use
* the same finger width, because the model's current is not linear in ng.
XMPT0    vbt     vbt     vdd     vdd     sg13_lv_pmos w=26u   l=1.5u ng=1
+        as=8.840p  ad=8.840p  ps=52.68u  pd=52.68u

* follower source bias, 0.3 uA/um so the sources saturate at 0.1 V
XMPF     vbf     vbf     vdd     vdd     sg13_lv_pmos w=32u  l=0.5u ng=2
+        as=10.880p ad=6.080p  ps=65.36u  pd=32.76u

* fold cascode bias, 17 kohm x 10 uA sets the fold nodes 0.18 V below vdd,
* the most that keeps the signal pair drains out of deep triode at fast_hot
XRPC     vdd     pcs     vss     rppd w=0.5u l=32.8u
XMPC     vbpc    vbpc    pcs     vdd     sg13_lv_pmos w=13.2u l=1u   ng=1
+        as=4.488p  ad=4.488p  ps=27.08u  pd=27.08u

* sink cascode bias, 17 kohm x 10 uA gives the sinks 0.17 V
XMP4     vbnc    vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XMNC     vbnc    vbnc    ncs     vss     sg13_lv_nmos w=6.6u l=0.5u ng=1
+        as=2.244p  ad=2.244p  ps=13.88u  pd=13.88u
XRNC     ncs     vss     vss     rppd w=0.5u l=32.8u

* output common-mode reference, 10 uA x 29.5 kohm = 0.3 V, which puts the
* outputs at 0.32 to 0.41 V over the corners. Its midpoint vlow is the
* low-state catch's threshold.
XMP5     vref    vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XRREF    vref    vlow    vss     rppd w=0.5u l=28.5u
XRREFL   vlow    vss     vss     rppd w=0.5u l=28.5u

* ------------------------------------------------------------------------------
* Signal pair
* ------------------------------------------------------------------------------

* 151 um^2 per device, the least for matching, keeps the feedback pair gate
* capacitance off the follower pole. W/L = 12 brings 1/gm down to about Rd/2,
* so the fold and sink current noise is referred to the input at twice the
* effective gm of a 21.6/7 pair. Wider still would push the drains into
* triode with the gates 35 mV below vdd.
XMSP     foldp   inp     ssp     vss     sg13_lv_nmos w=43.2u l=3.5u ng=2
+        as=14.688p ad=8.208p  ps=87.76u  pd=43.96u
XMSN     foldn   inn     ssn     vss     sg13_lv_nmos w=43.2u l=3.5u ng=2
+        as=14.688p ad=8.208p  ps=87.76u  pd=43.96u

* 2.2 kohm with 86 uA tails keeps both pairs short of full steering at the
* 0.31 V that the inputs reach at slow_cold. Less degeneration raises the
* effective gm, which lowers the fold noise referred to the input.
XRDS     ssp     ssn     vss     rhigh w=1u l=1.47u

* Cd cancels the pole that Cgs makes with the degeneration. A larger Cd lifts
* the loop gain into a shelf near 0 dB from 30 to 150 MHz at slow_cold, where
* the crossing then jumps past 100 MHz.
XCDS     ssp     ssn     cap_cmim w=15u   l=15u

* 86 uA a side, long for low flicker noise
XMTSP    ssp     ib      vss     vss     sg13_lv_nmos w=60u  l=4u   ng=6
+        as=14.400p ad=11.400p ps=82.88u  pd=62.28u
XMTSN    ssn     ib      vss     vss     sg13_lv_nmos w=60u  l=4u   ng=6
+        as=14.400p ad=11.400p ps=82.88u  pd=62.28u

* ------------------------------------------------------------------------------
* Feedback pair
* ------------------------------------------------------------------------------

* identical to the signal pair, drains crossed for negative feedback
XMFP     foldn   fbp     sfp     vss     sg13_lv_nmos w=43.2u l=3.5u ng=2
+        as=14.688p ad=8.208p  ps=87.76u  pd=43.96u
XMFN     foldp   fbn     sfn     vss     sg13_lv_nmos w=43.2u l=3.5u ng=2
+        as=14.688p ad=8.208p  ps=87.76u  pd=43.96u

XRDF     sfp     sfn     vss     rhigh w=1u l=1.47u
XCDF     sfp     sfn     cap_cmim w=15u   l=15u

XMTFP    sfp     ib      vss     vss     sg13_lv_nmos w=60u  l=4u   ng=6
+        as=14.400p ad=11.400p ps=82.88u  pd=62.28u
XMTFN    sfn     ib      vss     vss     sg13_lv_nmos w=60u  l=4u   ng=6
+        as=14.400p ad=11.400p ps=82.88u  pd=62.28u

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* fold sources, 210 uA = both pairs, the 30 uA cascode branch and about
* 20 uA for the common-mode sinks. They sit at the edge of triode, where
* their drain capacitance sets the fold pole. At L = 2 that pole held
* fast_hot's GBW under 35 MHz, and L = 1 raised their offset by half, so
* L = 1.5 is the compromise, with flicker noise still inside its budget.
XMTFXP   foldp   vbt     vdd     vdd     sg13_lv_pmos w=546u  l=1.5u ng=21
+        as=107.640p ad=107.640p ps=580.28u pd=580.28u
XMTFXN   foldn   vbt     vdd     vdd     sg13_lv_pmos w=546u  l=1.5u ng=21
+        as=107.640p ad=107.640p ps=580.28u pd=580.28u

* cascodes at 30 uA, three fingers of the bias diodes' size. The cascode gm
* must outweigh the fold sources' gds, or half the signal current is lost in
* the fold and the fold pole falls to about 25 MHz.
XMPCP    stagep  vbpc    foldp   vdd     sg13_lv_pmos w=39.6u l=1u   ng=3
+        as=9.504p  ad=9.504p  ps=54.24u  pd=54.24u
XMPCN    stagen  vbpc    foldn   vdd     sg13_lv_pmos w=39.6u l=1u   ng=3
+        as=9.504p  ad=9.504p  ps=54.24u  pd=54.24u

XMNCP    stagep  vbnc    lowp    vss     sg13_lv_nmos w=39.6u l=0.5u ng=3
+        as=9.504p  ad=9.504p  ps=54.24u  pd=54.24u
XMNCN    stagen  vbnc    lown    vss     sg13_lv_nmos w=39.6u l=0.5u ng=3
+        as=9.504p  ad=9.504p  ps=54.24u  pd=54.24u

* cascode branch sinks, 30 uA. Their mismatch lands on the fold nodes, so
* they are long and large (576 um^2 each), with W/L = 9 to stay out of
* triode at fast_hot.
XMBOTP   lowp    vbn     vss     vss     sg13_lv_nmos w=72u  l=8u   ng=9
+        as=14.880p ad=14.880p ps=83.72u  pd=83.72u
XMBOTN   lown    vbn     vss     vss     sg13_lv_nmos w=72u  l=8u   ng=9
+        as=14.880p ad=14.880p ps=83.72u  pd=83.72u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------

* short channel for gm at 200 uA; its higher threshold, and the narrow W,
* lift stagep/n above the two sink devices even at fast_hot
XMOP     outp    stagep  vss     vss     sg13_lv_nmos w=16u  l=0.13u ng=4
+        as=4.240p  ad=3.040p  ps=26.12u  pd=17.52u
XMON     outn    stagen  vss     vss     sg13_lv_nmos w=16u  l=0.13u ng=4
+        as=4.240p  ad=3.040p  ps=26.12u  pd=17.52u

* 200 uA, for an output pole well above the crossing with the comparator's
* 0.5 pF of gate beside the 2 pF ADC load
XMLP     outp    vbp     vdd     vdd     sg13_lv_pmos w=120u l=1u   ng=20
+        as=24.600p ad=22.800p ps=140.20u pd=127.60u
XMLN     outn    vbp     vdd     vdd     sg13_lv_pmos w=120u l=1u   ng=20
+        as=24.600p ad=22.800p ps=140.20u pd=127.60u

* Miller compensation. Above the zero the loop gain flattens at about
* gm1 x Rz, and the output, follower and fold poles at 100 to 200 MHz turn
* its phase past -180 deg. At 16 um that shelf sat near -2 dB at slow_cold
* and the closed loop peaked by 11 dB, while the phase margin read 65 deg.
* 10.25 um holds the peaking under 2 dB at every corner with 2 pF on each
* output. Cc trades fast_hot's GBW against its phase margin.
XRZP     stagep  czp     vss     rppd w=1u l=10.25u
XRZN     stagen  czn     vss     rppd w=1u l=10.25u
XCCP     czp     outp    cap_cmim w=26.5u l=26.5u
XCCN     czn     outn    cap_cmim w=26.5u l=26.5u

* ------------------------------------------------------------------------------
* Feedback string
* ------------------------------------------------------------------------------

* R2/(2 R1 + R2) = 1/31.6, R2 drawn as two halves. The resistors are 2 um
* wide so that the contact resistance, which has its own temperature
* coefficient, is a small share of R2.
XR1P     outp    tapp    vss     rhigh w=2u l=64.7u
XR2P     tapp    mid     vss     rhigh w=2u l=2u
XR2N     mid     tapn    vss     rhigh w=2u l=2u
XR1N     tapn    outn    vss     rhigh w=2u l=64.7u

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------

XINV     calb    cal     vdd     vss     sg13g2_inv_1

* wide for low on-resistance noise at the follower gates
XSWOP    outp    calb    swp     vss     sg13_lv_nmos w=6u   l=0.13u ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XSWIP    tapp    cal     swp     vss     sg13_lv_nmos w=6u   l=0.13u ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XSWON    outn    calb    swn     vss     sg13_lv_nmos w=6u   l=0.13u ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XSWIN    tapn    cal     swn     vss     sg13_lv_nmos w=6u   l=0.13u ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u

* ------------------------------------------------------------------------------
* Tap followers
* ------------------------------------------------------------------------------

* weak inversion keeps VSG near 0.45 V at slow_cold, so fbp/fbn stay
* 0.1 V below vdd with 0.42 V across the outputs. 100 uA each, because the
* follower pole against the feedback pair's gates sets fast_hot's margin.
* The followers are a third wider than their sources, which takes back the
* VSG that the higher current adds.
XMFOLP   vss     gfp     fbp     fbp     sg13_lv_pmos w=384u l=0.5u ng=24
+        as=77.760p ad=72.960p ps=425.72u pd=393.12u
XMFOLN   vss     gfn     fbn     fbn     sg13_lv_pmos w=384u l=0.5u ng=24
+        as=77.760p ad=72.960p ps=425.72u pd=393.12u

XMFSP    fbp     vbf     vdd     vdd     sg13_lv_pmos w=288u l=0.5u ng=18
+        as=59.520p ad=54.720p ps=327.44u pd=294.84u
XMFSN    fbn     vbf     vdd     vdd     sg13_lv_pmos w=288u l=0.5u ng=18
+        as=59.520p ad=54.720p ps=327.44u pd=294.84u

* ------------------------------------------------------------------------------
* Common-mode sense
* ------------------------------------------------------------------------------

* A divider of its own from the outputs. Sensed at the string's midpoint, the
* common mode reached cm through the inner taps, whose follower gates put a
* pole at 7 to 18 MHz into the common-mode loop at calibration gain. The
* sense gates on cm are short, a quarter of the gate area of 8/1 devices, so
* the loop holds its margin with no capacitor across the resistors. Such a
* capacitor loads each output inside the differential loop.
XRSP     outp    cm      vss     rhigh w=1u l=33u
XRSN     outn    cm      vss     rhigh w=1u l=33u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* The sinks must be able to take more than the feedback pair current from
* the fold nodes. Otherwise the loop cannot pull the outputs up from the low
* state in which the feedback pair tails drop out of saturation. The sense
* side gets a quarter of the tail current, so it can rise fourfold.
* A low RCM keeps the common-mode gain high, because the fold and tail
* mirrors drift apart by several uA over the corners.
XMCTS    csrcs   vbp     vdd     vdd     sg13_lv_pmos w=3u   l=1u   ng=1
+        as=1.020p  ad=1.020p  ps=6.68u   pd=6.68u
XMCTR    csrcr   vbp     vdd     vdd     sg13_lv_pmos w=9u   l=1u   ng=1
+        as=3.060p  ad=3.060p  ps=18.68u  pd=18.68u

* same current density on both sides. L = 0.5 keeps the gate capacitance on
* cm at a quarter of an 8/1 device; their offset moves only the common mode.
XMCS     cref    cmg     csrcs   vdd     sg13_lv_pmos w=4u   l=0.5u ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMCR     vss     vref    csrcr   vdd     sg13_lv_pmos w=12u  l=0.5u ng=3
+        as=2.880p  ad=2.880p  ps=17.44u  pd=17.44u

XRCM     csrcs   csrcr   vss     rhigh w=0.5u l=1.2u

* sinks straight off the sense diode. The sinks feed the fold nodes, and
* 2.6 kohm under each (10.4 kohm under the diode) halves their offset without
* adding gate capacitance at cref. Twice that resistance stopped the
* channel's operating point from converging. The gate capacitance at cref
* and the degenerated diode make the loop's second pole, so the devices are
* half as long as the rest of the loop: at L = 1 um that pole cost the loop
* 6 to 8 deg at its 8 to 11 MHz crossing.
XMCDR    cref    cref    crd     vss     sg13_lv_nmos w=4u   l=0.5u ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMCKP    foldp   cref    ckp     vss     sg13_lv_nmos w=16u  l=0.5u ng=4
+        as=4.240p  ad=3.040p  ps=26.12u  pd=17.52u
XMCKN    foldn   cref    ckn     vss     sg13_lv_nmos w=16u  l=0.5u ng=4
+        as=4.240p  ad=3.040p  ps=26.12u  pd=17.52u

XRCDR    crd     vss     vss     rppd w=0.5u l=20u
XRCKP    ckp     vss     vss     rppd w=1u   l=10u
XRCKN    ckn     vss     vss     rppd w=1u   l=10u

* ------------------------------------------------------------------------------
* Low-state catch
* ------------------------------------------------------------------------------

* With both outputs near vss the feedback pair tails leave saturation, and the
* linear sense can steer only about vref/RCM into cref. At slow_cold that is
* too little, so a second, latched state exists and the op falls into it.
* A PMOS pair compares cm with vlow. While cm is above vlow, the 10 uA that
* the vlow side takes, mirrored, holds catch at vss against the 1.7 uA
* pull-up, and the catch sinks are off. Below vlow the pull-up lifts catch and
* the sinks empty the fold nodes until the outputs leave the low state. A
* single NMOS on cm trips at its own threshold, which with slow MOS when cold
* lies at the outputs' common mode, and left catch half on.
XMSU     catch   vbp     vdd     vdd     sg13_lv_pmos w=1u   l=1u   ng=1
+        as=0.340p  ad=0.340p  ps=2.68u   pd=2.68u
XMCT     ctail   vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
* short like the sense pair, for little gate capacitance on cm
XMCA     vss     cmg     ctail   vdd     sg13_lv_pmos w=4u   l=0.5u ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMCB     cdet    vlow    ctail   vdd     sg13_lv_pmos w=4u   l=0.5u ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMCD     cdet    cdet    vss     vss     sg13_lv_nmos w=1u   l=1u   ng=1
+        as=0.340p  ad=0.340p  ps=2.68u   pd=2.68u
XMCM     catch   cdet    vss     vss     sg13_lv_nmos w=1u   l=1u   ng=1
+        as=0.340p  ad=0.340p  ps=2.68u   pd=2.68u

* small, for little load on the fold nodes, but sized for 86 uA pairs
XMSKP    foldp   catch   vss     vss     sg13_lv_nmos w=3u   l=1u   ng=1
+        as=1.020p  ad=1.020p  ps=6.68u   pd=6.68u
XMSKN    foldn   catch   vss     vss     sg13_lv_nmos w=3u   l=1u   ng=1
+        as=1.020p  ad=1.020p  ps=6.68u   pd=6.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XCWFP    foldp   vss     cparasitic c=20f
XCWFN    foldn   vss     cparasitic c=20f
XCWSP    stagep  vss     cparasitic c=10f
XCWSN    stagen  vss     cparasitic c=10f
XCWBP    fbp     vss     cparasitic c=20f
XCWBN    fbn     vss     cparasitic c=20f
XCWGP    gfp     vss     cparasitic c=5f
XCWGN    gfn     vss     cparasitic c=5f
XCWOP    outp    vss     cparasitic c=20f
XCWON    outn    vss     cparasitic c=20f
XCWTP    tapp    vss     cparasitic c=5f
XCWTN    tapn    vss     cparasitic c=5f
XCWCM    cm      vss     cparasitic c=5f

.ends bbamp_core

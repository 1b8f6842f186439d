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

* input diode, 2.5 uA/um at L = 2 (lv_nmos tables, moderate inversion)
XMB      ib      ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u

XMN1     vbp     ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMN2     vbf     ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMN3     vbpc    ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMN4     vbt     ib      vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u

* PMOS source bias, 1.7 uA/um at L = 1 keeps the fold sources out of triode
XMPB     vbp     vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u

* fold source bias, one 25/2.5 finger per 10 uA; long for low flicker noise
XMPT0    vbt     vbt     vdd     vdd     sg13_lv_pmos w=25u  l=2.5u ng=1
+        as=8.500p  ad=8.500p  ps=50.68u  pd=50.68u

* follower source bias, 0.3 uA/um so the sources saturate at 0.1 V
XMPF     vbf     vbf     vdd     vdd     sg13_lv_pmos w=32u  l=0.5u ng=2
+        as=10.880p ad=6.080p  ps=65.36u  pd=32.76u

* fold cascode bias, 20 kohm x 10 uA sets the fold nodes 0.2 V below vdd
XRPC     vdd     pcs     vss     rppd w=0.5u l=38.6u
XMPC     vbpc    vbpc    pcs     vdd     sg13_lv_pmos w=6.6u l=0.5u ng=1
+        as=2.244p  ad=2.244p  ps=13.88u  pd=13.88u

* sink cascode bias, 15 kohm x 10 uA gives the sinks 0.15 V
XMP4     vbnc    vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XMNC     vbnc    vbnc    ncs     vss     sg13_lv_nmos w=6.6u l=0.5u ng=1
+        as=2.244p  ad=2.244p  ps=13.88u  pd=13.88u
XRNC     ncs     vss     vss     rppd w=0.5u l=28.9u

* output common-mode reference, 10 uA x 35 kohm = 0.35 V
XMP5     vref    vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XRREF    vref    vss     vss     rppd w=0.5u l=67.8u

* ------------------------------------------------------------------------------
* Signal pair
* ------------------------------------------------------------------------------

* 300 um^2 per device for matching; L = 10 raises VGS so the drains stay
* in saturation with the gates 35 mV below vdd
XMSP     foldp   inp     ssp     vss     sg13_lv_nmos w=30u  l=10u  ng=1
+        as=10.200p ad=10.200p ps=60.68u  pd=60.68u
XMSN     foldn   inn     ssn     vss     sg13_lv_nmos w=30u  l=10u  ng=1
+        as=10.200p ad=10.200p ps=60.68u  pd=60.68u

* 4 kohm keeps gm at 0.5 V above 0.6 of its small-signal value; the
* square-law device does the rest of the linearization
XRDS     ssp     ssn     vss     rhigh w=1u l=2.7u

* Cd = Cgs/(gm Rd) cancels the pole that Cgs makes with the degeneration
XCDS     ssp     ssn     cap_cmim w=30.5u l=30.5u

XMTSP    ssp     ib      vss     vss     sg13_lv_nmos w=20u  l=2u   ng=5
+        as=4.400p  ad=4.400p  ps=26.20u  pd=26.20u
XMTSN    ssn     ib      vss     vss     sg13_lv_nmos w=20u  l=2u   ng=5
+        as=4.400p  ad=4.400p  ps=26.20u  pd=26.20u

* ------------------------------------------------------------------------------
* Feedback pair
* ------------------------------------------------------------------------------

* identical to the signal pair, drains crossed for negative feedback
XMFP     foldn   fbp     sfp     vss     sg13_lv_nmos w=30u  l=10u  ng=1
+        as=10.200p ad=10.200p ps=60.68u  pd=60.68u
XMFN     foldp   fbn     sfn     vss     sg13_lv_nmos w=30u  l=10u  ng=1
+        as=10.200p ad=10.200p ps=60.68u  pd=60.68u

XRDF     sfp     sfn     vss     rhigh w=1u l=2.7u
XCDF     sfp     sfn     cap_cmim w=30.5u l=30.5u

XMTFP    sfp     ib      vss     vss     sg13_lv_nmos w=20u  l=2u   ng=5
+        as=4.400p  ad=4.400p  ps=26.20u  pd=26.20u
XMTFN    sfn     ib      vss     vss     sg13_lv_nmos w=20u  l=2u   ng=5
+        as=4.400p  ad=4.400p  ps=26.20u  pd=26.20u

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* fold sources, 120 uA = both pairs plus 20 uA for the cascode branch; the
* common-mode loop sets 80 uA of it
XMTFXP   foldp   vbt     vdd     vdd     sg13_lv_pmos w=100u l=2.5u ng=4
+        as=26.500p ad=19.000p ps=152.12u pd=101.52u
XMTFXN   foldn   vbt     vdd     vdd     sg13_lv_pmos w=100u l=2.5u ng=4
+        as=26.500p ad=19.000p ps=152.12u pd=101.52u
XMTCMP   foldp   vtop    vdd     vdd     sg13_lv_pmos w=200u l=2.5u ng=8
+        as=45.500p ad=38.000p ps=253.64u pd=203.04u
XMTCMN   foldn   vtop    vdd     vdd     sg13_lv_pmos w=200u l=2.5u ng=8
+        as=45.500p ad=38.000p ps=253.64u pd=203.04u

XMPCP    stagep  vbpc    foldp   vdd     sg13_lv_pmos w=13.2u l=0.5u ng=1
+        as=4.488p  ad=4.488p  ps=27.08u  pd=27.08u
XMPCN    stagen  vbpc    foldn   vdd     sg13_lv_pmos w=13.2u l=0.5u ng=1
+        as=4.488p  ad=4.488p  ps=27.08u  pd=27.08u

XMNCP    stagep  vbnc    lowp    vss     sg13_lv_nmos w=13.2u l=0.5u ng=1
+        as=4.488p  ad=4.488p  ps=27.08u  pd=27.08u
XMNCN    stagen  vbnc    lown    vss     sg13_lv_nmos w=13.2u l=0.5u ng=1
+        as=4.488p  ad=4.488p  ps=27.08u  pd=27.08u

XMBOTP   lowp    ib      vss     vss     sg13_lv_nmos w=8u   l=2u   ng=2
+        as=2.720p  ad=1.520p  ps=17.36u  pd=8.76u
XMBOTN   lown    ib      vss     vss     sg13_lv_nmos w=8u   l=2u   ng=2
+        as=2.720p  ad=1.520p  ps=17.36u  pd=8.76u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------

* short channel for gm at 100 uA; its higher threshold lifts stagep/n
* above the two sink devices
XMOP     outp    stagep  vss     vss     sg13_lv_nmos w=24u  l=0.13u ng=4
+        as=6.360p  ad=4.560p  ps=38.12u  pd=25.52u
XMON     outn    stagen  vss     vss     sg13_lv_nmos w=24u  l=0.13u ng=4
+        as=6.360p  ad=4.560p  ps=38.12u  pd=25.52u

XMLP     outp    vbp     vdd     vdd     sg13_lv_pmos w=60u  l=1u   ng=10
+        as=13.200p ad=11.400p ps=76.40u  pd=63.80u
XMLN     outn    vbp     vdd     vdd     sg13_lv_pmos w=60u  l=1u   ng=10
+        as=13.200p ad=11.400p ps=76.40u  pd=63.80u

* Miller compensation
XRZP     stagep  czp     vss     rppd w=1u l=7.5u
XRZN     stagen  czn     vss     rppd w=1u l=7.5u
XCCP     czp     outp    cap_cmim w=22.4u l=22.4u
XCCN     czn     outn    cap_cmim w=22.4u l=22.4u

* ------------------------------------------------------------------------------
* Feedback string
* ------------------------------------------------------------------------------

* R2/(2 R1 + R2) = 1/31.6; R2 is split to give the common mode at cm
XR1P     outp    tapp    vss     rhigh w=1u l=34u
XR2P     tapp    cm      vss     rhigh w=1u l=1u
XR2N     cm      tapn    vss     rhigh w=1u l=1u
XR1N     tapn    outn    vss     rhigh w=1u l=34u

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------

XINV     calb    cal     vdd     vss     sg13g2_inv_1

XSWOP    outp    calb    swp     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.680p  ad=0.680p  ps=4.68u   pd=4.68u
XSWIP    tapp    cal     swp     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.680p  ad=0.680p  ps=4.68u   pd=4.68u
XSWON    outn    calb    swn     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.680p  ad=0.680p  ps=4.68u   pd=4.68u
XSWIN    tapn    cal     swn     vss     sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.680p  ad=0.680p  ps=4.68u   pd=4.68u

* ------------------------------------------------------------------------------
* Tap followers
* ------------------------------------------------------------------------------

* weak inversion keeps VSG near 0.45 V at slow_cold, so fbp/fbn stay
* 0.1 V below vdd with 0.42 V across the outputs
XMFOLP   vss     gfp     fbp     fbp     sg13_lv_pmos w=192u l=0.5u ng=12
+        as=41.280p ad=36.480p ps=229.16u pd=196.56u
XMFOLN   vss     gfn     fbn     fbn     sg13_lv_pmos w=192u l=0.5u ng=12
+        as=41.280p ad=36.480p ps=229.16u pd=196.56u

XMFSP    fbp     vbf     vdd     vdd     sg13_lv_pmos w=192u l=0.5u ng=12
+        as=41.280p ad=36.480p ps=229.16u pd=196.56u
XMFSN    fbn     vbf     vdd     vdd     sg13_lv_pmos w=192u l=0.5u ng=12
+        as=41.280p ad=36.480p ps=229.16u pd=196.56u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* The loop must be able to remove more than the feedback pair current from
* the fold nodes. Otherwise it cannot pull the outputs up from the low
* state in which the feedback pair tails drop out of saturation.
XMCTS    csrcs   vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XMCTR    csrcr   vbp     vdd     vdd     sg13_lv_pmos w=6u   l=1u   ng=1
+        as=2.040p  ad=2.040p  ps=12.68u  pd=12.68u
XMCS     vss     cmg     csrcs   vdd     sg13_lv_pmos w=8u   l=1u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u
XMCR     cref    vref    csrcr   vdd     sg13_lv_pmos w=8u   l=1u   ng=1
+        as=2.720p  ad=2.720p  ps=16.68u  pd=16.68u

* degeneration sets the loop crossover below the vtop pole
XRCM     csrcs   csrcr   vss     rhigh w=0.5u l=10u

XMCDR    cref    cref    vss     vss     sg13_lv_nmos w=4u   l=2u   ng=1
+        as=1.360p  ad=1.360p  ps=8.68u   pd=8.68u
XMCM     vtop    cref    vss     vss     sg13_lv_nmos w=8u   l=2u   ng=2
+        as=2.720p  ad=1.520p  ps=17.36u  pd=8.76u
XMPT     vtop    vtop    vdd     vdd     sg13_lv_pmos w=50u  l=2.5u ng=2
+        as=17.000p ad=9.500p  ps=101.36u pd=50.76u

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

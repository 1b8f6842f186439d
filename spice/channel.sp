* ==============================================================================
* channel.sp   Analog chain of the detector channel
* ==============================================================================

.include biasgen.sp
.include detcore.sp
.include trimdac.sp
.include bbamp.sp
.include strongarm.sp

.subckt channel rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+ cal strobe comp vdd vss

* bias
Xbias   ibias ibc iamp itrim vdd vss                                  biasgen

* detector and replica
Xcore   rfp rfn det rep trimd trimr ibc vdd vss                       detcore

* offset trim
Xdac    code0 code1 code2 code3 code4 code5 cal trimd trimr itrim
+       vdd vss                                                       trimdac

* amplifier, replica on the positive input so RF raises outp - outn
Xamp    rep det outp outn cal iamp vdd vss                            bbamp

* sign of the output during calibration
Xcomp   outp outn strobe comp compb vdd vss                           strongarm

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------

XWdet   det vss                   cparasitic c=10f
XWrep   rep vss                   cparasitic c=30f
XWtrimd trimd vss                 cparasitic c=5f
XWtrimr trimr vss                 cparasitic c=10f
XWibc   ibc vss                   cparasitic c=5f

.ends channel

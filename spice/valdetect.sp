* ==============================================================================
* valdetect.sp   Self-calibrating differential-mode power detector channel
* ==============================================================================

.include channel.sp
.include cal_sar.sp

.subckt valdetect rfp rfn outp outn ibias clk start done
+ code0 code1 code2 code3 code4 code5 vdd vss

Xchannel rfp rfn outp outn ibias code0 code1 code2 code3 code4 code5
+        cal strobe comp vdd vss                                      channel

Xsar     clk start comp code0 code1 code2 code3 code4 code5
+        cal done strobe vdd vss                                      cal_sar

.ends valdetect

* ==============================================================================
* cal_sar.sp   Trim search logic through d_cosim and kit buffers
* ==============================================================================

.subckt cal_sar clk start comp code0 code1 code2 code3 code4 code5 cal done strobe vdd vss

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

acapture [clk start comp] [clk_d start_d comp_d] cal_sar_in

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------

* Vector order is most significant bit first, as in rtl/cal_sar_cosim.sv.
alogic [comp_d start_d clk_d]
+      [strobe_d cal_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      cal_sar_logic

* ------------------------------------------------------------------------------
* Output bridges and buffers
* ------------------------------------------------------------------------------

adrive [strobe_d cal_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+      [strobe_i cal_i done_i code5_i code4_i code3_i code2_i code1_i code0_i]
+      cal_sar_out

xbuf_strobe strobe strobe_i vdd vss sg13g2_buf_2
xbuf_cal    cal    cal_i    vdd vss sg13g2_buf_2
xbuf_done   done   done_i   vdd vss sg13g2_buf_1
xbuf_code5  code5  code5_i  vdd vss sg13g2_buf_1
xbuf_code4  code4  code4_i  vdd vss sg13g2_buf_1
xbuf_code3  code3  code3_i  vdd vss sg13g2_buf_1
xbuf_code2  code2  code2_i  vdd vss sg13g2_buf_1
xbuf_code1  code1  code1_i  vdd vss sg13g2_buf_1
xbuf_code0  code0  code0_i  vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

* Bridge and logic delays are those of a kit flip-flop and buffer (tens of ps),
* not the 1 ns defaults of XSPICE.
.model cal_sar_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+                    rise_delay=20p fall_delay=20p
.model cal_sar_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                    t_rise=40p t_fall=40p input_load=1e-15
.model cal_sar_logic d_cosim simulation="ivlng" delay=50p
+                    sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"]

.ends cal_sar

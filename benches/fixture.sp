* ==============================================================================
* fixture.sp   Kit buffers that drive code, cal and strobe
* ==============================================================================

.subckt drivers b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+ cal strobe vdd vss
Xd0     code0  b0 vdd vss sg13g2_buf_1
Xd1     code1  b1 vdd vss sg13g2_buf_1
Xd2     code2  b2 vdd vss sg13g2_buf_1
Xd3     code3  b3 vdd vss sg13g2_buf_1
Xd4     code4  b4 vdd vss sg13g2_buf_1
Xd5     code5  b5 vdd vss sg13g2_buf_1
Xdc     cal    bc vdd vss sg13g2_buf_2
Xds     strobe bs vdd vss sg13g2_buf_2
.ends drivers

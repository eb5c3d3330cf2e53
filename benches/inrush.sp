* MIYO inrush: the header turned on over the core from VDDP = 0, in {steps} steps
* Typed out by benches/gen_benches.py: do not edit.
* steps = 2 is the sequencer's order: HW_N low at the edge, HM_N low and CLAMP
* released one period later, EN half a period after that. steps = 1 moves HM_N,
* CLAMP and EN one period earlier, so both legs turn on at once.
.include spice/rowdec.sp
.include spice/array.sp
.include spice/core.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VLO lo_s 0 0
XBLO lo lo_s vbuf 0 sg13g2_buf_1
VHW_N hw_n_s 0 PWL(0 {vdd} {(15.0)*1e-9} {vdd} {(15.0+0.1)*1e-9} 0)
XBHW_N hw_n hw_n_s vdd 0 sg13g2_buf_1
VHM_N hm_n_s 0 PWL(0 {vdd} {(15.0+(steps-1)*10.0)*1e-9} {vdd} {(15.0+(steps-1)*10.0+0.1)*1e-9} 0)
XBHM_N hm_n hm_n_s vdd 0 sg13g2_buf_1
VCLAMP clamp_s 0 PWL(0 {vdd} {(15.0+(steps-1)*10.0)*1e-9} {vdd} {(15.0+(steps-1)*10.0+0.1)*1e-9} 0)
XBCLAMP clamp clamp_s vdd 0 sg13g2_buf_1
VEN en_s 0 PWL(0 0 {(15.0+(steps-1)*10.0+5.0)*1e-9} 0 {(15.0+(steps-1)*10.0+5.0+0.1)*1e-9} {vdd})
XBEN en en_s vdd 0 sg13g2_buf_1
XHDR hw_n hm_n vdd vddp header
XDUT clk lo lo lo lo lo lo lo lo lo lo lo lo q3 q2 q1 q0 lo clamp en vddp vdd 0 core
CDQ3 q3 0 1.55f
CWQ3 q3 0 10f
CDQ2 q2 0 1.55f
CWQ2 q2 0 10f
CDQ1 q1 0 1.55f
CWQ1 q1 0 10f
CDQ0 q0 0 1.55f
CWQ0 q0 0 10f
.ic v(xdut.xarr.xc0_0.q)=0 v(xdut.xarr.xc0_0.qb)={vdd} v(xdut.xarr.xc0_1.q)={vdd} v(xdut.xarr.xc0_1.qb)=0 v(xdut.xarr.xc0_2.q)=0 v(xdut.xarr.xc0_2.qb)={vdd} v(xdut.xarr.xc0_3.q)={vdd} v(xdut.xarr.xc0_3.qb)=0 v(xdut.xarr.xc0_4.q)={vdd} v(xdut.xarr.xc0_4.qb)=0 v(xdut.xarr.xc0_5.q)=0 v(xdut.xarr.xc0_5.qb)={vdd} v(xdut.xarr.xc0_6.q)={vdd} v(xdut.xarr.xc0_6.qb)=0 v(xdut.xarr.xc0_7.q)=0 v(xdut.xarr.xc0_7.qb)={vdd} v(xdut.xarr.xc0_8.q)=0 v(xdut.xarr.xc0_8.qb)={vdd} v(xdut.xarr.xc0_9.q)={vdd} v(xdut.xarr.xc0_9.qb)=0 v(xdut.xarr.xc0_10.q)=0 v(xdut.xarr.xc0_10.qb)={vdd} v(xdut.xarr.xc0_11.q)={vdd} v(xdut.xarr.xc0_11.qb)=0 v(xdut.xarr.xc0_12.q)={vdd} v(xdut.xarr.xc0_12.qb)=0 v(xdut.xarr.xc0_13.q)=0 v(xdut.xarr.xc0_13.qb)={vdd} v(xdut.xarr.xc0_14.q)={vdd} v(xdut.xarr.xc0_14.qb)=0 v(xdut.xarr.xc0_15.q)=0 v(xdut.xarr.xc0_15.qb)={vdd}
.ic v(xdut.xarr.xc1_0.q)={vdd} v(xdut.xarr.xc1_0.qb)=0 v(xdut.xarr.xc1_1.q)=0 v(xdut.xarr.xc1_1.qb)={vdd} v(xdut.xarr.xc1_2.q)={vdd} v(xdut.xarr.xc1_2.qb)=0 v(xdut.xarr.xc1_3.q)=0 v(xdut.xarr.xc1_3.qb)={vdd} v(xdut.xarr.xc1_4.q)=0 v(xdut.xarr.xc1_4.qb)={vdd} v(xdut.xarr.xc1_5.q)={vdd} v(xdut.xarr.xc1_5.qb)=0 v(xdut.xarr.xc1_6.q)=0 v(xdut.xarr.xc1_6.qb)={vdd} v(xdut.xarr.xc1_7.q)={vdd} v(xdut.xarr.xc1_7.qb)=0 v(xdut.xarr.xc1_8.q)={vdd} v(xdut.xarr.xc1_8.qb)=0 v(xdut.xarr.xc1_9.q)=0 v(xdut.xarr.xc1_9.qb)={vdd} v(xdut.xarr.xc1_10.q)={vdd} v(xdut.xarr.xc1_10.qb)=0 v(xdut.xarr.xc1_11.q)=0 v(xdut.xarr.xc1_11.qb)={vdd} v(xdut.xarr.xc1_12.q)=0 v(xdut.xarr.xc1_12.qb)={vdd} v(xdut.xarr.xc1_13.q)={vdd} v(xdut.xarr.xc1_13.qb)=0 v(xdut.xarr.xc1_14.q)=0 v(xdut.xarr.xc1_14.qb)={vdd} v(xdut.xarr.xc1_15.q)={vdd} v(xdut.xarr.xc1_15.qb)=0
.ic v(xdut.xarr.xc2_0.q)=0 v(xdut.xarr.xc2_0.qb)={vdd} v(xdut.xarr.xc2_1.q)={vdd} v(xdut.xarr.xc2_1.qb)=0 v(xdut.xarr.xc2_2.q)=0 v(xdut.xarr.xc2_2.qb)={vdd} v(xdut.xarr.xc2_3.q)={vdd} v(xdut.xarr.xc2_3.qb)=0 v(xdut.xarr.xc2_4.q)={vdd} v(xdut.xarr.xc2_4.qb)=0 v(xdut.xarr.xc2_5.q)=0 v(xdut.xarr.xc2_5.qb)={vdd} v(xdut.xarr.xc2_6.q)={vdd} v(xdut.xarr.xc2_6.qb)=0 v(xdut.xarr.xc2_7.q)=0 v(xdut.xarr.xc2_7.qb)={vdd} v(xdut.xarr.xc2_8.q)=0 v(xdut.xarr.xc2_8.qb)={vdd} v(xdut.xarr.xc2_9.q)={vdd} v(xdut.xarr.xc2_9.qb)=0 v(xdut.xarr.xc2_10.q)=0 v(xdut.xarr.xc2_10.qb)={vdd} v(xdut.xarr.xc2_11.q)={vdd} v(xdut.xarr.xc2_11.qb)=0 v(xdut.xarr.xc2_12.q)={vdd} v(xdut.xarr.xc2_12.qb)=0 v(xdut.xarr.xc2_13.q)=0 v(xdut.xarr.xc2_13.qb)={vdd} v(xdut.xarr.xc2_14.q)={vdd} v(xdut.xarr.xc2_14.qb)=0 v(xdut.xarr.xc2_15.q)=0 v(xdut.xarr.xc2_15.qb)={vdd}
.ic v(xdut.xarr.xc3_0.q)={vdd} v(xdut.xarr.xc3_0.qb)=0 v(xdut.xarr.xc3_1.q)=0 v(xdut.xarr.xc3_1.qb)={vdd} v(xdut.xarr.xc3_2.q)={vdd} v(xdut.xarr.xc3_2.qb)=0 v(xdut.xarr.xc3_3.q)=0 v(xdut.xarr.xc3_3.qb)={vdd} v(xdut.xarr.xc3_4.q)=0 v(xdut.xarr.xc3_4.qb)={vdd} v(xdut.xarr.xc3_5.q)={vdd} v(xdut.xarr.xc3_5.qb)=0 v(xdut.xarr.xc3_6.q)=0 v(xdut.xarr.xc3_6.qb)={vdd} v(xdut.xarr.xc3_7.q)={vdd} v(xdut.xarr.xc3_7.qb)=0 v(xdut.xarr.xc3_8.q)={vdd} v(xdut.xarr.xc3_8.qb)=0 v(xdut.xarr.xc3_9.q)=0 v(xdut.xarr.xc3_9.qb)={vdd} v(xdut.xarr.xc3_10.q)={vdd} v(xdut.xarr.xc3_10.qb)=0 v(xdut.xarr.xc3_11.q)=0 v(xdut.xarr.xc3_11.qb)={vdd} v(xdut.xarr.xc3_12.q)=0 v(xdut.xarr.xc3_12.qb)={vdd} v(xdut.xarr.xc3_13.q)={vdd} v(xdut.xarr.xc3_13.qb)=0 v(xdut.xarr.xc3_14.q)=0 v(xdut.xarr.xc3_14.qb)={vdd} v(xdut.xarr.xc3_15.q)={vdd} v(xdut.xarr.xc3_15.qb)=0
.ic v(xdut.xarr.xc4_0.q)=0 v(xdut.xarr.xc4_0.qb)={vdd} v(xdut.xarr.xc4_1.q)={vdd} v(xdut.xarr.xc4_1.qb)=0 v(xdut.xarr.xc4_2.q)=0 v(xdut.xarr.xc4_2.qb)={vdd} v(xdut.xarr.xc4_3.q)={vdd} v(xdut.xarr.xc4_3.qb)=0 v(xdut.xarr.xc4_4.q)={vdd} v(xdut.xarr.xc4_4.qb)=0 v(xdut.xarr.xc4_5.q)=0 v(xdut.xarr.xc4_5.qb)={vdd} v(xdut.xarr.xc4_6.q)={vdd} v(xdut.xarr.xc4_6.qb)=0 v(xdut.xarr.xc4_7.q)=0 v(xdut.xarr.xc4_7.qb)={vdd} v(xdut.xarr.xc4_8.q)=0 v(xdut.xarr.xc4_8.qb)={vdd} v(xdut.xarr.xc4_9.q)={vdd} v(xdut.xarr.xc4_9.qb)=0 v(xdut.xarr.xc4_10.q)=0 v(xdut.xarr.xc4_10.qb)={vdd} v(xdut.xarr.xc4_11.q)={vdd} v(xdut.xarr.xc4_11.qb)=0 v(xdut.xarr.xc4_12.q)={vdd} v(xdut.xarr.xc4_12.qb)=0 v(xdut.xarr.xc4_13.q)=0 v(xdut.xarr.xc4_13.qb)={vdd} v(xdut.xarr.xc4_14.q)={vdd} v(xdut.xarr.xc4_14.qb)=0 v(xdut.xarr.xc4_15.q)=0 v(xdut.xarr.xc4_15.qb)={vdd}
.ic v(xdut.xarr.xc5_0.q)={vdd} v(xdut.xarr.xc5_0.qb)=0 v(xdut.xarr.xc5_1.q)=0 v(xdut.xarr.xc5_1.qb)={vdd} v(xdut.xarr.xc5_2.q)={vdd} v(xdut.xarr.xc5_2.qb)=0 v(xdut.xarr.xc5_3.q)=0 v(xdut.xarr.xc5_3.qb)={vdd} v(xdut.xarr.xc5_4.q)=0 v(xdut.xarr.xc5_4.qb)={vdd} v(xdut.xarr.xc5_5.q)={vdd} v(xdut.xarr.xc5_5.qb)=0 v(xdut.xarr.xc5_6.q)=0 v(xdut.xarr.xc5_6.qb)={vdd} v(xdut.xarr.xc5_7.q)={vdd} v(xdut.xarr.xc5_7.qb)=0 v(xdut.xarr.xc5_8.q)={vdd} v(xdut.xarr.xc5_8.qb)=0 v(xdut.xarr.xc5_9.q)=0 v(xdut.xarr.xc5_9.qb)={vdd} v(xdut.xarr.xc5_10.q)={vdd} v(xdut.xarr.xc5_10.qb)=0 v(xdut.xarr.xc5_11.q)=0 v(xdut.xarr.xc5_11.qb)={vdd} v(xdut.xarr.xc5_12.q)=0 v(xdut.xarr.xc5_12.qb)={vdd} v(xdut.xarr.xc5_13.q)={vdd} v(xdut.xarr.xc5_13.qb)=0 v(xdut.xarr.xc5_14.q)=0 v(xdut.xarr.xc5_14.qb)={vdd} v(xdut.xarr.xc5_15.q)={vdd} v(xdut.xarr.xc5_15.qb)=0
.ic v(xdut.xarr.xc6_0.q)=0 v(xdut.xarr.xc6_0.qb)={vdd} v(xdut.xarr.xc6_1.q)={vdd} v(xdut.xarr.xc6_1.qb)=0 v(xdut.xarr.xc6_2.q)=0 v(xdut.xarr.xc6_2.qb)={vdd} v(xdut.xarr.xc6_3.q)={vdd} v(xdut.xarr.xc6_3.qb)=0 v(xdut.xarr.xc6_4.q)={vdd} v(xdut.xarr.xc6_4.qb)=0 v(xdut.xarr.xc6_5.q)=0 v(xdut.xarr.xc6_5.qb)={vdd} v(xdut.xarr.xc6_6.q)={vdd} v(xdut.xarr.xc6_6.qb)=0 v(xdut.xarr.xc6_7.q)=0 v(xdut.xarr.xc6_7.qb)={vdd} v(xdut.xarr.xc6_8.q)=0 v(xdut.xarr.xc6_8.qb)={vdd} v(xdut.xarr.xc6_9.q)={vdd} v(xdut.xarr.xc6_9.qb)=0 v(xdut.xarr.xc6_10.q)=0 v(xdut.xarr.xc6_10.qb)={vdd} v(xdut.xarr.xc6_11.q)={vdd} v(xdut.xarr.xc6_11.qb)=0 v(xdut.xarr.xc6_12.q)={vdd} v(xdut.xarr.xc6_12.qb)=0 v(xdut.xarr.xc6_13.q)=0 v(xdut.xarr.xc6_13.qb)={vdd} v(xdut.xarr.xc6_14.q)={vdd} v(xdut.xarr.xc6_14.qb)=0 v(xdut.xarr.xc6_15.q)=0 v(xdut.xarr.xc6_15.qb)={vdd}
.ic v(xdut.xarr.xc7_0.q)={vdd} v(xdut.xarr.xc7_0.qb)=0 v(xdut.xarr.xc7_1.q)=0 v(xdut.xarr.xc7_1.qb)={vdd} v(xdut.xarr.xc7_2.q)={vdd} v(xdut.xarr.xc7_2.qb)=0 v(xdut.xarr.xc7_3.q)=0 v(xdut.xarr.xc7_3.qb)={vdd} v(xdut.xarr.xc7_4.q)=0 v(xdut.xarr.xc7_4.qb)={vdd} v(xdut.xarr.xc7_5.q)={vdd} v(xdut.xarr.xc7_5.qb)=0 v(xdut.xarr.xc7_6.q)=0 v(xdut.xarr.xc7_6.qb)={vdd} v(xdut.xarr.xc7_7.q)={vdd} v(xdut.xarr.xc7_7.qb)=0 v(xdut.xarr.xc7_8.q)={vdd} v(xdut.xarr.xc7_8.qb)=0 v(xdut.xarr.xc7_9.q)=0 v(xdut.xarr.xc7_9.qb)={vdd} v(xdut.xarr.xc7_10.q)={vdd} v(xdut.xarr.xc7_10.qb)=0 v(xdut.xarr.xc7_11.q)=0 v(xdut.xarr.xc7_11.qb)={vdd} v(xdut.xarr.xc7_12.q)=0 v(xdut.xarr.xc7_12.qb)={vdd} v(xdut.xarr.xc7_13.q)={vdd} v(xdut.xarr.xc7_13.qb)=0 v(xdut.xarr.xc7_14.q)=0 v(xdut.xarr.xc7_14.qb)={vdd} v(xdut.xarr.xc7_15.q)={vdd} v(xdut.xarr.xc7_15.qb)=0
.ic v(xdut.xarr.xc8_0.q)=0 v(xdut.xarr.xc8_0.qb)={vdd} v(xdut.xarr.xc8_1.q)={vdd} v(xdut.xarr.xc8_1.qb)=0 v(xdut.xarr.xc8_2.q)=0 v(xdut.xarr.xc8_2.qb)={vdd} v(xdut.xarr.xc8_3.q)={vdd} v(xdut.xarr.xc8_3.qb)=0 v(xdut.xarr.xc8_4.q)={vdd} v(xdut.xarr.xc8_4.qb)=0 v(xdut.xarr.xc8_5.q)=0 v(xdut.xarr.xc8_5.qb)={vdd} v(xdut.xarr.xc8_6.q)={vdd} v(xdut.xarr.xc8_6.qb)=0 v(xdut.xarr.xc8_7.q)=0 v(xdut.xarr.xc8_7.qb)={vdd} v(xdut.xarr.xc8_8.q)=0 v(xdut.xarr.xc8_8.qb)={vdd} v(xdut.xarr.xc8_9.q)={vdd} v(xdut.xarr.xc8_9.qb)=0 v(xdut.xarr.xc8_10.q)=0 v(xdut.xarr.xc8_10.qb)={vdd} v(xdut.xarr.xc8_11.q)={vdd} v(xdut.xarr.xc8_11.qb)=0 v(xdut.xarr.xc8_12.q)={vdd} v(xdut.xarr.xc8_12.qb)=0 v(xdut.xarr.xc8_13.q)=0 v(xdut.xarr.xc8_13.qb)={vdd} v(xdut.xarr.xc8_14.q)={vdd} v(xdut.xarr.xc8_14.qb)=0 v(xdut.xarr.xc8_15.q)=0 v(xdut.xarr.xc8_15.qb)={vdd}
.ic v(xdut.xarr.xc9_0.q)={vdd} v(xdut.xarr.xc9_0.qb)=0 v(xdut.xarr.xc9_1.q)=0 v(xdut.xarr.xc9_1.qb)={vdd} v(xdut.xarr.xc9_2.q)={vdd} v(xdut.xarr.xc9_2.qb)=0 v(xdut.xarr.xc9_3.q)=0 v(xdut.xarr.xc9_3.qb)={vdd} v(xdut.xarr.xc9_4.q)=0 v(xdut.xarr.xc9_4.qb)={vdd} v(xdut.xarr.xc9_5.q)={vdd} v(xdut.xarr.xc9_5.qb)=0 v(xdut.xarr.xc9_6.q)=0 v(xdut.xarr.xc9_6.qb)={vdd} v(xdut.xarr.xc9_7.q)={vdd} v(xdut.xarr.xc9_7.qb)=0 v(xdut.xarr.xc9_8.q)={vdd} v(xdut.xarr.xc9_8.qb)=0 v(xdut.xarr.xc9_9.q)=0 v(xdut.xarr.xc9_9.qb)={vdd} v(xdut.xarr.xc9_10.q)={vdd} v(xdut.xarr.xc9_10.qb)=0 v(xdut.xarr.xc9_11.q)=0 v(xdut.xarr.xc9_11.qb)={vdd} v(xdut.xarr.xc9_12.q)=0 v(xdut.xarr.xc9_12.qb)={vdd} v(xdut.xarr.xc9_13.q)={vdd} v(xdut.xarr.xc9_13.qb)=0 v(xdut.xarr.xc9_14.q)=0 v(xdut.xarr.xc9_14.qb)={vdd} v(xdut.xarr.xc9_15.q)={vdd} v(xdut.xarr.xc9_15.qb)=0
.ic v(xdut.xarr.xc10_0.q)=0 v(xdut.xarr.xc10_0.qb)={vdd} v(xdut.xarr.xc10_1.q)={vdd} v(xdut.xarr.xc10_1.qb)=0 v(xdut.xarr.xc10_2.q)=0 v(xdut.xarr.xc10_2.qb)={vdd} v(xdut.xarr.xc10_3.q)={vdd} v(xdut.xarr.xc10_3.qb)=0 v(xdut.xarr.xc10_4.q)={vdd} v(xdut.xarr.xc10_4.qb)=0 v(xdut.xarr.xc10_5.q)=0 v(xdut.xarr.xc10_5.qb)={vdd} v(xdut.xarr.xc10_6.q)={vdd} v(xdut.xarr.xc10_6.qb)=0 v(xdut.xarr.xc10_7.q)=0 v(xdut.xarr.xc10_7.qb)={vdd} v(xdut.xarr.xc10_8.q)=0 v(xdut.xarr.xc10_8.qb)={vdd} v(xdut.xarr.xc10_9.q)={vdd} v(xdut.xarr.xc10_9.qb)=0 v(xdut.xarr.xc10_10.q)=0 v(xdut.xarr.xc10_10.qb)={vdd} v(xdut.xarr.xc10_11.q)={vdd} v(xdut.xarr.xc10_11.qb)=0 v(xdut.xarr.xc10_12.q)={vdd} v(xdut.xarr.xc10_12.qb)=0 v(xdut.xarr.xc10_13.q)=0 v(xdut.xarr.xc10_13.qb)={vdd} v(xdut.xarr.xc10_14.q)={vdd} v(xdut.xarr.xc10_14.qb)=0 v(xdut.xarr.xc10_15.q)=0 v(xdut.xarr.xc10_15.qb)={vdd}
.ic v(xdut.xarr.xc11_0.q)={vdd} v(xdut.xarr.xc11_0.qb)=0 v(xdut.xarr.xc11_1.q)=0 v(xdut.xarr.xc11_1.qb)={vdd} v(xdut.xarr.xc11_2.q)={vdd} v(xdut.xarr.xc11_2.qb)=0 v(xdut.xarr.xc11_3.q)=0 v(xdut.xarr.xc11_3.qb)={vdd} v(xdut.xarr.xc11_4.q)=0 v(xdut.xarr.xc11_4.qb)={vdd} v(xdut.xarr.xc11_5.q)={vdd} v(xdut.xarr.xc11_5.qb)=0 v(xdut.xarr.xc11_6.q)=0 v(xdut.xarr.xc11_6.qb)={vdd} v(xdut.xarr.xc11_7.q)={vdd} v(xdut.xarr.xc11_7.qb)=0 v(xdut.xarr.xc11_8.q)={vdd} v(xdut.xarr.xc11_8.qb)=0 v(xdut.xarr.xc11_9.q)=0 v(xdut.xarr.xc11_9.qb)={vdd} v(xdut.xarr.xc11_10.q)={vdd} v(xdut.xarr.xc11_10.qb)=0 v(xdut.xarr.xc11_11.q)=0 v(xdut.xarr.xc11_11.qb)={vdd} v(xdut.xarr.xc11_12.q)=0 v(xdut.xarr.xc11_12.qb)={vdd} v(xdut.xarr.xc11_13.q)={vdd} v(xdut.xarr.xc11_13.qb)=0 v(xdut.xarr.xc11_14.q)=0 v(xdut.xarr.xc11_14.qb)={vdd} v(xdut.xarr.xc11_15.q)={vdd} v(xdut.xarr.xc11_15.qb)=0
.ic v(xdut.xarr.xc12_0.q)=0 v(xdut.xarr.xc12_0.qb)={vdd} v(xdut.xarr.xc12_1.q)={vdd} v(xdut.xarr.xc12_1.qb)=0 v(xdut.xarr.xc12_2.q)=0 v(xdut.xarr.xc12_2.qb)={vdd} v(xdut.xarr.xc12_3.q)={vdd} v(xdut.xarr.xc12_3.qb)=0 v(xdut.xarr.xc12_4.q)={vdd} v(xdut.xarr.xc12_4.qb)=0 v(xdut.xarr.xc12_5.q)=0 v(xdut.xarr.xc12_5.qb)={vdd} v(xdut.xarr.xc12_6.q)={vdd} v(xdut.xarr.xc12_6.qb)=0 v(xdut.xarr.xc12_7.q)=0 v(xdut.xarr.xc12_7.qb)={vdd} v(xdut.xarr.xc12_8.q)=0 v(xdut.xarr.xc12_8.qb)={vdd} v(xdut.xarr.xc12_9.q)={vdd} v(xdut.xarr.xc12_9.qb)=0 v(xdut.xarr.xc12_10.q)=0 v(xdut.xarr.xc12_10.qb)={vdd} v(xdut.xarr.xc12_11.q)={vdd} v(xdut.xarr.xc12_11.qb)=0 v(xdut.xarr.xc12_12.q)={vdd} v(xdut.xarr.xc12_12.qb)=0 v(xdut.xarr.xc12_13.q)=0 v(xdut.xarr.xc12_13.qb)={vdd} v(xdut.xarr.xc12_14.q)={vdd} v(xdut.xarr.xc12_14.qb)=0 v(xdut.xarr.xc12_15.q)=0 v(xdut.xarr.xc12_15.qb)={vdd}
.ic v(xdut.xarr.xc13_0.q)={vdd} v(xdut.xarr.xc13_0.qb)=0 v(xdut.xarr.xc13_1.q)=0 v(xdut.xarr.xc13_1.qb)={vdd} v(xdut.xarr.xc13_2.q)={vdd} v(xdut.xarr.xc13_2.qb)=0 v(xdut.xarr.xc13_3.q)=0 v(xdut.xarr.xc13_3.qb)={vdd} v(xdut.xarr.xc13_4.q)=0 v(xdut.xarr.xc13_4.qb)={vdd} v(xdut.xarr.xc13_5.q)={vdd} v(xdut.xarr.xc13_5.qb)=0 v(xdut.xarr.xc13_6.q)=0 v(xdut.xarr.xc13_6.qb)={vdd} v(xdut.xarr.xc13_7.q)={vdd} v(xdut.xarr.xc13_7.qb)=0 v(xdut.xarr.xc13_8.q)={vdd} v(xdut.xarr.xc13_8.qb)=0 v(xdut.xarr.xc13_9.q)=0 v(xdut.xarr.xc13_9.qb)={vdd} v(xdut.xarr.xc13_10.q)={vdd} v(xdut.xarr.xc13_10.qb)=0 v(xdut.xarr.xc13_11.q)=0 v(xdut.xarr.xc13_11.qb)={vdd} v(xdut.xarr.xc13_12.q)=0 v(xdut.xarr.xc13_12.qb)={vdd} v(xdut.xarr.xc13_13.q)={vdd} v(xdut.xarr.xc13_13.qb)=0 v(xdut.xarr.xc13_14.q)=0 v(xdut.xarr.xc13_14.qb)={vdd} v(xdut.xarr.xc13_15.q)={vdd} v(xdut.xarr.xc13_15.qb)=0
.ic v(xdut.xarr.xc14_0.q)=0 v(xdut.xarr.xc14_0.qb)={vdd} v(xdut.xarr.xc14_1.q)={vdd} v(xdut.xarr.xc14_1.qb)=0 v(xdut.xarr.xc14_2.q)=0 v(xdut.xarr.xc14_2.qb)={vdd} v(xdut.xarr.xc14_3.q)={vdd} v(xdut.xarr.xc14_3.qb)=0 v(xdut.xarr.xc14_4.q)={vdd} v(xdut.xarr.xc14_4.qb)=0 v(xdut.xarr.xc14_5.q)=0 v(xdut.xarr.xc14_5.qb)={vdd} v(xdut.xarr.xc14_6.q)={vdd} v(xdut.xarr.xc14_6.qb)=0 v(xdut.xarr.xc14_7.q)=0 v(xdut.xarr.xc14_7.qb)={vdd} v(xdut.xarr.xc14_8.q)=0 v(xdut.xarr.xc14_8.qb)={vdd} v(xdut.xarr.xc14_9.q)={vdd} v(xdut.xarr.xc14_9.qb)=0 v(xdut.xarr.xc14_10.q)=0 v(xdut.xarr.xc14_10.qb)={vdd} v(xdut.xarr.xc14_11.q)={vdd} v(xdut.xarr.xc14_11.qb)=0 v(xdut.xarr.xc14_12.q)={vdd} v(xdut.xarr.xc14_12.qb)=0 v(xdut.xarr.xc14_13.q)=0 v(xdut.xarr.xc14_13.qb)={vdd} v(xdut.xarr.xc14_14.q)={vdd} v(xdut.xarr.xc14_14.qb)=0 v(xdut.xarr.xc14_15.q)=0 v(xdut.xarr.xc14_15.qb)={vdd}
.ic v(xdut.xarr.xc15_0.q)={vdd} v(xdut.xarr.xc15_0.qb)=0 v(xdut.xarr.xc15_1.q)=0 v(xdut.xarr.xc15_1.qb)={vdd} v(xdut.xarr.xc15_2.q)={vdd} v(xdut.xarr.xc15_2.qb)=0 v(xdut.xarr.xc15_3.q)=0 v(xdut.xarr.xc15_3.qb)={vdd} v(xdut.xarr.xc15_4.q)=0 v(xdut.xarr.xc15_4.qb)={vdd} v(xdut.xarr.xc15_5.q)={vdd} v(xdut.xarr.xc15_5.qb)=0 v(xdut.xarr.xc15_6.q)=0 v(xdut.xarr.xc15_6.qb)={vdd} v(xdut.xarr.xc15_7.q)={vdd} v(xdut.xarr.xc15_7.qb)=0 v(xdut.xarr.xc15_8.q)={vdd} v(xdut.xarr.xc15_8.qb)=0 v(xdut.xarr.xc15_9.q)=0 v(xdut.xarr.xc15_9.qb)={vdd} v(xdut.xarr.xc15_10.q)={vdd} v(xdut.xarr.xc15_10.qb)=0 v(xdut.xarr.xc15_11.q)=0 v(xdut.xarr.xc15_11.qb)={vdd} v(xdut.xarr.xc15_12.q)=0 v(xdut.xarr.xc15_12.qb)={vdd} v(xdut.xarr.xc15_13.q)={vdd} v(xdut.xarr.xc15_13.qb)=0 v(xdut.xarr.xc15_14.q)=0 v(xdut.xarr.xc15_14.qb)={vdd} v(xdut.xarr.xc15_15.q)={vdd} v(xdut.xarr.xc15_15.qb)=0
.ic v(vddp)=0 v(xdut.bl0)=0 v(xdut.bl1)=0 v(xdut.bl2)=0 v(xdut.bl3)=0 v(xdut.bl4)=0 v(xdut.bl5)=0 v(xdut.bl6)=0 v(xdut.bl7)=0 v(xdut.bl8)=0 v(xdut.bl9)=0 v(xdut.bl10)=0 v(xdut.bl11)=0 v(xdut.bl12)=0 v(xdut.bl13)=0 v(xdut.bl14)=0 v(xdut.bl15)=0 v(xdut.blb0)=0 v(xdut.blb1)=0 v(xdut.blb2)=0 v(xdut.blb3)=0 v(xdut.blb4)=0 v(xdut.blb5)=0 v(xdut.blb6)=0 v(xdut.blb7)=0 v(xdut.blb8)=0 v(xdut.blb9)=0 v(xdut.blb10)=0 v(xdut.blb11)=0 v(xdut.blb12)=0 v(xdut.blb13)=0 v(xdut.blb14)=0 v(xdut.blb15)=0 v(xdut.dl0)=0 v(xdut.dlb0)=0 v(xdut.dl1)=0 v(xdut.dlb1)=0 v(xdut.dl2)=0 v(xdut.dlb2)=0 v(xdut.dl3)=0 v(xdut.dlb3)=0
.ic v(xdut.xq0.m)=0 v(xdut.xq1.m)=0 v(xdut.xq2.m)=0 v(xdut.xq3.m)=0
.tran 20p 55.0n 0 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata inrush.dat v(vdd) v(vddp) v(hw_n) v(hm_n) v(clamp) v(en) v(clk) i(vdd)
.endc
.end

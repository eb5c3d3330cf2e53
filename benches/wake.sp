* MIYO wake: first correct read after sleep release, from power-up and after 2 us asleep
* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* each Q drives a kit flip-flop's D pin and 10 fF of wire.
.include spice/miyo_top.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 2074.9500n 0 2075.0500n {vdd} 2079.9500n {vdd} 2080.0500n 0 2084.9500n 0 2085.0500n {vdd} 2089.9500n {vdd} 2090.0500n 0 2094.9500n 0 2095.0500n {vdd} 2099.9500n {vdd} 2100.0500n 0 2104.9500n 0 2105.0500n {vdd} 2109.9500n {vdd} 2110.0500n 0 2114.9500n 0 2115.0500n {vdd} 2119.9500n {vdd} 2120.0500n 0 2124.9500n 0 2125.0500n {vdd} 2129.9500n {vdd} 2130.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VCE ce_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBCE ce ce_s vbuf 0 sg13g2_buf_1
VWE we_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 41.0000n {vdd} 41.1000n 0 61.0000n 0 61.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2101.0000n {vdd} 2101.1000n 0)
XBWE we we_s vbuf 0 sg13g2_buf_1
VA5 a5_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA5 a5 a5_s vbuf 0 sg13g2_buf_1
VA4 a4_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA4 a4 a4_s vbuf 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA3 a3 a3_s vbuf 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA2 a2 a2_s vbuf 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA1 a1 a1_s vbuf 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 71.0000n {vdd} 71.1000n 0 2081.0000n 0 2081.1000n {vdd} 2121.0000n {vdd} 2121.1000n 0)
XBA0 a0 a0_s vbuf 0 sg13g2_buf_1
VD3 d3_s 0 PWL(0.0000n 0 2081.0000n 0 2081.1000n {vdd})
XBD3 d3 d3_s vbuf 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 2081.0000n {vdd} 2081.1000n 0)
XBD2 d2 d2_s vbuf 0 sg13g2_buf_1
VD1 d1_s 0 PWL(0.0000n 0 2081.0000n 0 2081.1000n {vdd})
XBD1 d1 d1_s vbuf 0 sg13g2_buf_1
VD0 d0_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 2081.0000n {vdd} 2081.1000n 0)
XBD0 d0 d0_s vbuf 0 sg13g2_buf_1
VSLEEP sleep_s 0 PWL(0.0000n {vdd} 15.5000n {vdd} 15.6000n 0 61.0000n 0 61.1000n {vdd} 2075.5000n {vdd} 2075.6000n 0)
XBSLEEP sleep sleep_s vbuf 0 sg13g2_buf_1
VRST_N rst_n_s 0 PWL(0.0000n 0 2.0000n 0 2.1000n {vdd})
XBRST_N rst_n rst_n_s vbuf 0 sg13g2_buf_1
VFAST fast_s 0 {fast*vdd}
XBFAST fast fast_s vbuf 0 sg13g2_buf_1
XDUT clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 fast sleep rst_n ready vdd 0 miyo
CDQ3 q3 0 1.55f
CWQ3 q3 0 10f
CDQ2 q2 0 1.55f
CWQ2 q2 0 10f
CDQ1 q1 0 1.55f
CWQ1 q1 0 10f
CDQ0 q0 0 1.55f
CWQ0 q0 0 10f
.ic v(xdut.vddp)=0
* the state after a long sleep: the array holds its pattern on VSSA at its
* ceiling, VDDP and the bitlines and data lines have discharged
.ic v(xdut.xcore.xarr.xc0_0.q)=350m v(xdut.xcore.xarr.xc0_0.qb)={vdd} v(xdut.xcore.xarr.xc0_1.q)={vdd} v(xdut.xcore.xarr.xc0_1.qb)=350m v(xdut.xcore.xarr.xc0_2.q)=350m v(xdut.xcore.xarr.xc0_2.qb)={vdd} v(xdut.xcore.xarr.xc0_3.q)={vdd} v(xdut.xcore.xarr.xc0_3.qb)=350m v(xdut.xcore.xarr.xc0_4.q)={vdd} v(xdut.xcore.xarr.xc0_4.qb)=350m v(xdut.xcore.xarr.xc0_5.q)=350m v(xdut.xcore.xarr.xc0_5.qb)={vdd} v(xdut.xcore.xarr.xc0_6.q)={vdd} v(xdut.xcore.xarr.xc0_6.qb)=350m v(xdut.xcore.xarr.xc0_7.q)=350m v(xdut.xcore.xarr.xc0_7.qb)={vdd} v(xdut.xcore.xarr.xc0_8.q)=350m v(xdut.xcore.xarr.xc0_8.qb)={vdd} v(xdut.xcore.xarr.xc0_9.q)={vdd} v(xdut.xcore.xarr.xc0_9.qb)=350m v(xdut.xcore.xarr.xc0_10.q)=350m v(xdut.xcore.xarr.xc0_10.qb)={vdd} v(xdut.xcore.xarr.xc0_11.q)={vdd} v(xdut.xcore.xarr.xc0_11.qb)=350m v(xdut.xcore.xarr.xc0_12.q)={vdd} v(xdut.xcore.xarr.xc0_12.qb)=350m v(xdut.xcore.xarr.xc0_13.q)=350m v(xdut.xcore.xarr.xc0_13.qb)={vdd} v(xdut.xcore.xarr.xc0_14.q)={vdd} v(xdut.xcore.xarr.xc0_14.qb)=350m v(xdut.xcore.xarr.xc0_15.q)=350m v(xdut.xcore.xarr.xc0_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc1_0.q)={vdd} v(xdut.xcore.xarr.xc1_0.qb)=350m v(xdut.xcore.xarr.xc1_1.q)=350m v(xdut.xcore.xarr.xc1_1.qb)={vdd} v(xdut.xcore.xarr.xc1_2.q)={vdd} v(xdut.xcore.xarr.xc1_2.qb)=350m v(xdut.xcore.xarr.xc1_3.q)=350m v(xdut.xcore.xarr.xc1_3.qb)={vdd} v(xdut.xcore.xarr.xc1_4.q)=350m v(xdut.xcore.xarr.xc1_4.qb)={vdd} v(xdut.xcore.xarr.xc1_5.q)={vdd} v(xdut.xcore.xarr.xc1_5.qb)=350m v(xdut.xcore.xarr.xc1_6.q)=350m v(xdut.xcore.xarr.xc1_6.qb)={vdd} v(xdut.xcore.xarr.xc1_7.q)={vdd} v(xdut.xcore.xarr.xc1_7.qb)=350m v(xdut.xcore.xarr.xc1_8.q)={vdd} v(xdut.xcore.xarr.xc1_8.qb)=350m v(xdut.xcore.xarr.xc1_9.q)=350m v(xdut.xcore.xarr.xc1_9.qb)={vdd} v(xdut.xcore.xarr.xc1_10.q)={vdd} v(xdut.xcore.xarr.xc1_10.qb)=350m v(xdut.xcore.xarr.xc1_11.q)=350m v(xdut.xcore.xarr.xc1_11.qb)={vdd} v(xdut.xcore.xarr.xc1_12.q)=350m v(xdut.xcore.xarr.xc1_12.qb)={vdd} v(xdut.xcore.xarr.xc1_13.q)={vdd} v(xdut.xcore.xarr.xc1_13.qb)=350m v(xdut.xcore.xarr.xc1_14.q)=350m v(xdut.xcore.xarr.xc1_14.qb)={vdd} v(xdut.xcore.xarr.xc1_15.q)={vdd} v(xdut.xcore.xarr.xc1_15.qb)=350m
.ic v(xdut.xcore.xarr.xc2_0.q)=350m v(xdut.xcore.xarr.xc2_0.qb)={vdd} v(xdut.xcore.xarr.xc2_1.q)={vdd} v(xdut.xcore.xarr.xc2_1.qb)=350m v(xdut.xcore.xarr.xc2_2.q)=350m v(xdut.xcore.xarr.xc2_2.qb)={vdd} v(xdut.xcore.xarr.xc2_3.q)={vdd} v(xdut.xcore.xarr.xc2_3.qb)=350m v(xdut.xcore.xarr.xc2_4.q)={vdd} v(xdut.xcore.xarr.xc2_4.qb)=350m v(xdut.xcore.xarr.xc2_5.q)=350m v(xdut.xcore.xarr.xc2_5.qb)={vdd} v(xdut.xcore.xarr.xc2_6.q)={vdd} v(xdut.xcore.xarr.xc2_6.qb)=350m v(xdut.xcore.xarr.xc2_7.q)=350m v(xdut.xcore.xarr.xc2_7.qb)={vdd} v(xdut.xcore.xarr.xc2_8.q)=350m v(xdut.xcore.xarr.xc2_8.qb)={vdd} v(xdut.xcore.xarr.xc2_9.q)={vdd} v(xdut.xcore.xarr.xc2_9.qb)=350m v(xdut.xcore.xarr.xc2_10.q)=350m v(xdut.xcore.xarr.xc2_10.qb)={vdd} v(xdut.xcore.xarr.xc2_11.q)={vdd} v(xdut.xcore.xarr.xc2_11.qb)=350m v(xdut.xcore.xarr.xc2_12.q)={vdd} v(xdut.xcore.xarr.xc2_12.qb)=350m v(xdut.xcore.xarr.xc2_13.q)=350m v(xdut.xcore.xarr.xc2_13.qb)={vdd} v(xdut.xcore.xarr.xc2_14.q)={vdd} v(xdut.xcore.xarr.xc2_14.qb)=350m v(xdut.xcore.xarr.xc2_15.q)=350m v(xdut.xcore.xarr.xc2_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc3_0.q)={vdd} v(xdut.xcore.xarr.xc3_0.qb)=350m v(xdut.xcore.xarr.xc3_1.q)=350m v(xdut.xcore.xarr.xc3_1.qb)={vdd} v(xdut.xcore.xarr.xc3_2.q)={vdd} v(xdut.xcore.xarr.xc3_2.qb)=350m v(xdut.xcore.xarr.xc3_3.q)=350m v(xdut.xcore.xarr.xc3_3.qb)={vdd} v(xdut.xcore.xarr.xc3_4.q)=350m v(xdut.xcore.xarr.xc3_4.qb)={vdd} v(xdut.xcore.xarr.xc3_5.q)={vdd} v(xdut.xcore.xarr.xc3_5.qb)=350m v(xdut.xcore.xarr.xc3_6.q)=350m v(xdut.xcore.xarr.xc3_6.qb)={vdd} v(xdut.xcore.xarr.xc3_7.q)={vdd} v(xdut.xcore.xarr.xc3_7.qb)=350m v(xdut.xcore.xarr.xc3_8.q)={vdd} v(xdut.xcore.xarr.xc3_8.qb)=350m v(xdut.xcore.xarr.xc3_9.q)=350m v(xdut.xcore.xarr.xc3_9.qb)={vdd} v(xdut.xcore.xarr.xc3_10.q)={vdd} v(xdut.xcore.xarr.xc3_10.qb)=350m v(xdut.xcore.xarr.xc3_11.q)=350m v(xdut.xcore.xarr.xc3_11.qb)={vdd} v(xdut.xcore.xarr.xc3_12.q)=350m v(xdut.xcore.xarr.xc3_12.qb)={vdd} v(xdut.xcore.xarr.xc3_13.q)={vdd} v(xdut.xcore.xarr.xc3_13.qb)=350m v(xdut.xcore.xarr.xc3_14.q)=350m v(xdut.xcore.xarr.xc3_14.qb)={vdd} v(xdut.xcore.xarr.xc3_15.q)={vdd} v(xdut.xcore.xarr.xc3_15.qb)=350m
.ic v(xdut.xcore.xarr.xc4_0.q)=350m v(xdut.xcore.xarr.xc4_0.qb)={vdd} v(xdut.xcore.xarr.xc4_1.q)={vdd} v(xdut.xcore.xarr.xc4_1.qb)=350m v(xdut.xcore.xarr.xc4_2.q)=350m v(xdut.xcore.xarr.xc4_2.qb)={vdd} v(xdut.xcore.xarr.xc4_3.q)={vdd} v(xdut.xcore.xarr.xc4_3.qb)=350m v(xdut.xcore.xarr.xc4_4.q)={vdd} v(xdut.xcore.xarr.xc4_4.qb)=350m v(xdut.xcore.xarr.xc4_5.q)=350m v(xdut.xcore.xarr.xc4_5.qb)={vdd} v(xdut.xcore.xarr.xc4_6.q)={vdd} v(xdut.xcore.xarr.xc4_6.qb)=350m v(xdut.xcore.xarr.xc4_7.q)=350m v(xdut.xcore.xarr.xc4_7.qb)={vdd} v(xdut.xcore.xarr.xc4_8.q)=350m v(xdut.xcore.xarr.xc4_8.qb)={vdd} v(xdut.xcore.xarr.xc4_9.q)={vdd} v(xdut.xcore.xarr.xc4_9.qb)=350m v(xdut.xcore.xarr.xc4_10.q)=350m v(xdut.xcore.xarr.xc4_10.qb)={vdd} v(xdut.xcore.xarr.xc4_11.q)={vdd} v(xdut.xcore.xarr.xc4_11.qb)=350m v(xdut.xcore.xarr.xc4_12.q)={vdd} v(xdut.xcore.xarr.xc4_12.qb)=350m v(xdut.xcore.xarr.xc4_13.q)=350m v(xdut.xcore.xarr.xc4_13.qb)={vdd} v(xdut.xcore.xarr.xc4_14.q)={vdd} v(xdut.xcore.xarr.xc4_14.qb)=350m v(xdut.xcore.xarr.xc4_15.q)=350m v(xdut.xcore.xarr.xc4_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc5_0.q)={vdd} v(xdut.xcore.xarr.xc5_0.qb)=350m v(xdut.xcore.xarr.xc5_1.q)=350m v(xdut.xcore.xarr.xc5_1.qb)={vdd} v(xdut.xcore.xarr.xc5_2.q)={vdd} v(xdut.xcore.xarr.xc5_2.qb)=350m v(xdut.xcore.xarr.xc5_3.q)=350m v(xdut.xcore.xarr.xc5_3.qb)={vdd} v(xdut.xcore.xarr.xc5_4.q)=350m v(xdut.xcore.xarr.xc5_4.qb)={vdd} v(xdut.xcore.xarr.xc5_5.q)={vdd} v(xdut.xcore.xarr.xc5_5.qb)=350m v(xdut.xcore.xarr.xc5_6.q)=350m v(xdut.xcore.xarr.xc5_6.qb)={vdd} v(xdut.xcore.xarr.xc5_7.q)={vdd} v(xdut.xcore.xarr.xc5_7.qb)=350m v(xdut.xcore.xarr.xc5_8.q)={vdd} v(xdut.xcore.xarr.xc5_8.qb)=350m v(xdut.xcore.xarr.xc5_9.q)=350m v(xdut.xcore.xarr.xc5_9.qb)={vdd} v(xdut.xcore.xarr.xc5_10.q)={vdd} v(xdut.xcore.xarr.xc5_10.qb)=350m v(xdut.xcore.xarr.xc5_11.q)=350m v(xdut.xcore.xarr.xc5_11.qb)={vdd} v(xdut.xcore.xarr.xc5_12.q)=350m v(xdut.xcore.xarr.xc5_12.qb)={vdd} v(xdut.xcore.xarr.xc5_13.q)={vdd} v(xdut.xcore.xarr.xc5_13.qb)=350m v(xdut.xcore.xarr.xc5_14.q)=350m v(xdut.xcore.xarr.xc5_14.qb)={vdd} v(xdut.xcore.xarr.xc5_15.q)={vdd} v(xdut.xcore.xarr.xc5_15.qb)=350m
.ic v(xdut.xcore.xarr.xc6_0.q)=350m v(xdut.xcore.xarr.xc6_0.qb)={vdd} v(xdut.xcore.xarr.xc6_1.q)={vdd} v(xdut.xcore.xarr.xc6_1.qb)=350m v(xdut.xcore.xarr.xc6_2.q)=350m v(xdut.xcore.xarr.xc6_2.qb)={vdd} v(xdut.xcore.xarr.xc6_3.q)={vdd} v(xdut.xcore.xarr.xc6_3.qb)=350m v(xdut.xcore.xarr.xc6_4.q)={vdd} v(xdut.xcore.xarr.xc6_4.qb)=350m v(xdut.xcore.xarr.xc6_5.q)=350m v(xdut.xcore.xarr.xc6_5.qb)={vdd} v(xdut.xcore.xarr.xc6_6.q)={vdd} v(xdut.xcore.xarr.xc6_6.qb)=350m v(xdut.xcore.xarr.xc6_7.q)=350m v(xdut.xcore.xarr.xc6_7.qb)={vdd} v(xdut.xcore.xarr.xc6_8.q)=350m v(xdut.xcore.xarr.xc6_8.qb)={vdd} v(xdut.xcore.xarr.xc6_9.q)={vdd} v(xdut.xcore.xarr.xc6_9.qb)=350m v(xdut.xcore.xarr.xc6_10.q)=350m v(xdut.xcore.xarr.xc6_10.qb)={vdd} v(xdut.xcore.xarr.xc6_11.q)={vdd} v(xdut.xcore.xarr.xc6_11.qb)=350m v(xdut.xcore.xarr.xc6_12.q)={vdd} v(xdut.xcore.xarr.xc6_12.qb)=350m v(xdut.xcore.xarr.xc6_13.q)=350m v(xdut.xcore.xarr.xc6_13.qb)={vdd} v(xdut.xcore.xarr.xc6_14.q)={vdd} v(xdut.xcore.xarr.xc6_14.qb)=350m v(xdut.xcore.xarr.xc6_15.q)=350m v(xdut.xcore.xarr.xc6_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc7_0.q)={vdd} v(xdut.xcore.xarr.xc7_0.qb)=350m v(xdut.xcore.xarr.xc7_1.q)=350m v(xdut.xcore.xarr.xc7_1.qb)={vdd} v(xdut.xcore.xarr.xc7_2.q)={vdd} v(xdut.xcore.xarr.xc7_2.qb)=350m v(xdut.xcore.xarr.xc7_3.q)=350m v(xdut.xcore.xarr.xc7_3.qb)={vdd} v(xdut.xcore.xarr.xc7_4.q)=350m v(xdut.xcore.xarr.xc7_4.qb)={vdd} v(xdut.xcore.xarr.xc7_5.q)={vdd} v(xdut.xcore.xarr.xc7_5.qb)=350m v(xdut.xcore.xarr.xc7_6.q)=350m v(xdut.xcore.xarr.xc7_6.qb)={vdd} v(xdut.xcore.xarr.xc7_7.q)={vdd} v(xdut.xcore.xarr.xc7_7.qb)=350m v(xdut.xcore.xarr.xc7_8.q)={vdd} v(xdut.xcore.xarr.xc7_8.qb)=350m v(xdut.xcore.xarr.xc7_9.q)=350m v(xdut.xcore.xarr.xc7_9.qb)={vdd} v(xdut.xcore.xarr.xc7_10.q)={vdd} v(xdut.xcore.xarr.xc7_10.qb)=350m v(xdut.xcore.xarr.xc7_11.q)=350m v(xdut.xcore.xarr.xc7_11.qb)={vdd} v(xdut.xcore.xarr.xc7_12.q)=350m v(xdut.xcore.xarr.xc7_12.qb)={vdd} v(xdut.xcore.xarr.xc7_13.q)={vdd} v(xdut.xcore.xarr.xc7_13.qb)=350m v(xdut.xcore.xarr.xc7_14.q)=350m v(xdut.xcore.xarr.xc7_14.qb)={vdd} v(xdut.xcore.xarr.xc7_15.q)={vdd} v(xdut.xcore.xarr.xc7_15.qb)=350m
.ic v(xdut.xcore.xarr.xc8_0.q)=350m v(xdut.xcore.xarr.xc8_0.qb)={vdd} v(xdut.xcore.xarr.xc8_1.q)={vdd} v(xdut.xcore.xarr.xc8_1.qb)=350m v(xdut.xcore.xarr.xc8_2.q)=350m v(xdut.xcore.xarr.xc8_2.qb)={vdd} v(xdut.xcore.xarr.xc8_3.q)={vdd} v(xdut.xcore.xarr.xc8_3.qb)=350m v(xdut.xcore.xarr.xc8_4.q)={vdd} v(xdut.xcore.xarr.xc8_4.qb)=350m v(xdut.xcore.xarr.xc8_5.q)=350m v(xdut.xcore.xarr.xc8_5.qb)={vdd} v(xdut.xcore.xarr.xc8_6.q)={vdd} v(xdut.xcore.xarr.xc8_6.qb)=350m v(xdut.xcore.xarr.xc8_7.q)=350m v(xdut.xcore.xarr.xc8_7.qb)={vdd} v(xdut.xcore.xarr.xc8_8.q)=350m v(xdut.xcore.xarr.xc8_8.qb)={vdd} v(xdut.xcore.xarr.xc8_9.q)={vdd} v(xdut.xcore.xarr.xc8_9.qb)=350m v(xdut.xcore.xarr.xc8_10.q)=350m v(xdut.xcore.xarr.xc8_10.qb)={vdd} v(xdut.xcore.xarr.xc8_11.q)={vdd} v(xdut.xcore.xarr.xc8_11.qb)=350m v(xdut.xcore.xarr.xc8_12.q)={vdd} v(xdut.xcore.xarr.xc8_12.qb)=350m v(xdut.xcore.xarr.xc8_13.q)=350m v(xdut.xcore.xarr.xc8_13.qb)={vdd} v(xdut.xcore.xarr.xc8_14.q)={vdd} v(xdut.xcore.xarr.xc8_14.qb)=350m v(xdut.xcore.xarr.xc8_15.q)=350m v(xdut.xcore.xarr.xc8_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc9_0.q)={vdd} v(xdut.xcore.xarr.xc9_0.qb)=350m v(xdut.xcore.xarr.xc9_1.q)=350m v(xdut.xcore.xarr.xc9_1.qb)={vdd} v(xdut.xcore.xarr.xc9_2.q)={vdd} v(xdut.xcore.xarr.xc9_2.qb)=350m v(xdut.xcore.xarr.xc9_3.q)=350m v(xdut.xcore.xarr.xc9_3.qb)={vdd} v(xdut.xcore.xarr.xc9_4.q)=350m v(xdut.xcore.xarr.xc9_4.qb)={vdd} v(xdut.xcore.xarr.xc9_5.q)={vdd} v(xdut.xcore.xarr.xc9_5.qb)=350m v(xdut.xcore.xarr.xc9_6.q)=350m v(xdut.xcore.xarr.xc9_6.qb)={vdd} v(xdut.xcore.xarr.xc9_7.q)={vdd} v(xdut.xcore.xarr.xc9_7.qb)=350m v(xdut.xcore.xarr.xc9_8.q)={vdd} v(xdut.xcore.xarr.xc9_8.qb)=350m v(xdut.xcore.xarr.xc9_9.q)=350m v(xdut.xcore.xarr.xc9_9.qb)={vdd} v(xdut.xcore.xarr.xc9_10.q)={vdd} v(xdut.xcore.xarr.xc9_10.qb)=350m v(xdut.xcore.xarr.xc9_11.q)=350m v(xdut.xcore.xarr.xc9_11.qb)={vdd} v(xdut.xcore.xarr.xc9_12.q)=350m v(xdut.xcore.xarr.xc9_12.qb)={vdd} v(xdut.xcore.xarr.xc9_13.q)={vdd} v(xdut.xcore.xarr.xc9_13.qb)=350m v(xdut.xcore.xarr.xc9_14.q)=350m v(xdut.xcore.xarr.xc9_14.qb)={vdd} v(xdut.xcore.xarr.xc9_15.q)={vdd} v(xdut.xcore.xarr.xc9_15.qb)=350m
.ic v(xdut.xcore.xarr.xc10_0.q)=350m v(xdut.xcore.xarr.xc10_0.qb)={vdd} v(xdut.xcore.xarr.xc10_1.q)={vdd} v(xdut.xcore.xarr.xc10_1.qb)=350m v(xdut.xcore.xarr.xc10_2.q)=350m v(xdut.xcore.xarr.xc10_2.qb)={vdd} v(xdut.xcore.xarr.xc10_3.q)={vdd} v(xdut.xcore.xarr.xc10_3.qb)=350m v(xdut.xcore.xarr.xc10_4.q)={vdd} v(xdut.xcore.xarr.xc10_4.qb)=350m v(xdut.xcore.xarr.xc10_5.q)=350m v(xdut.xcore.xarr.xc10_5.qb)={vdd} v(xdut.xcore.xarr.xc10_6.q)={vdd} v(xdut.xcore.xarr.xc10_6.qb)=350m v(xdut.xcore.xarr.xc10_7.q)=350m v(xdut.xcore.xarr.xc10_7.qb)={vdd} v(xdut.xcore.xarr.xc10_8.q)=350m v(xdut.xcore.xarr.xc10_8.qb)={vdd} v(xdut.xcore.xarr.xc10_9.q)={vdd} v(xdut.xcore.xarr.xc10_9.qb)=350m v(xdut.xcore.xarr.xc10_10.q)=350m v(xdut.xcore.xarr.xc10_10.qb)={vdd} v(xdut.xcore.xarr.xc10_11.q)={vdd} v(xdut.xcore.xarr.xc10_11.qb)=350m v(xdut.xcore.xarr.xc10_12.q)={vdd} v(xdut.xcore.xarr.xc10_12.qb)=350m v(xdut.xcore.xarr.xc10_13.q)=350m v(xdut.xcore.xarr.xc10_13.qb)={vdd} v(xdut.xcore.xarr.xc10_14.q)={vdd} v(xdut.xcore.xarr.xc10_14.qb)=350m v(xdut.xcore.xarr.xc10_15.q)=350m v(xdut.xcore.xarr.xc10_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc11_0.q)={vdd} v(xdut.xcore.xarr.xc11_0.qb)=350m v(xdut.xcore.xarr.xc11_1.q)=350m v(xdut.xcore.xarr.xc11_1.qb)={vdd} v(xdut.xcore.xarr.xc11_2.q)={vdd} v(xdut.xcore.xarr.xc11_2.qb)=350m v(xdut.xcore.xarr.xc11_3.q)=350m v(xdut.xcore.xarr.xc11_3.qb)={vdd} v(xdut.xcore.xarr.xc11_4.q)=350m v(xdut.xcore.xarr.xc11_4.qb)={vdd} v(xdut.xcore.xarr.xc11_5.q)={vdd} v(xdut.xcore.xarr.xc11_5.qb)=350m v(xdut.xcore.xarr.xc11_6.q)=350m v(xdut.xcore.xarr.xc11_6.qb)={vdd} v(xdut.xcore.xarr.xc11_7.q)={vdd} v(xdut.xcore.xarr.xc11_7.qb)=350m v(xdut.xcore.xarr.xc11_8.q)={vdd} v(xdut.xcore.xarr.xc11_8.qb)=350m v(xdut.xcore.xarr.xc11_9.q)=350m v(xdut.xcore.xarr.xc11_9.qb)={vdd} v(xdut.xcore.xarr.xc11_10.q)={vdd} v(xdut.xcore.xarr.xc11_10.qb)=350m v(xdut.xcore.xarr.xc11_11.q)=350m v(xdut.xcore.xarr.xc11_11.qb)={vdd} v(xdut.xcore.xarr.xc11_12.q)=350m v(xdut.xcore.xarr.xc11_12.qb)={vdd} v(xdut.xcore.xarr.xc11_13.q)={vdd} v(xdut.xcore.xarr.xc11_13.qb)=350m v(xdut.xcore.xarr.xc11_14.q)=350m v(xdut.xcore.xarr.xc11_14.qb)={vdd} v(xdut.xcore.xarr.xc11_15.q)={vdd} v(xdut.xcore.xarr.xc11_15.qb)=350m
.ic v(xdut.xcore.xarr.xc12_0.q)=350m v(xdut.xcore.xarr.xc12_0.qb)={vdd} v(xdut.xcore.xarr.xc12_1.q)={vdd} v(xdut.xcore.xarr.xc12_1.qb)=350m v(xdut.xcore.xarr.xc12_2.q)=350m v(xdut.xcore.xarr.xc12_2.qb)={vdd} v(xdut.xcore.xarr.xc12_3.q)={vdd} v(xdut.xcore.xarr.xc12_3.qb)=350m v(xdut.xcore.xarr.xc12_4.q)={vdd} v(xdut.xcore.xarr.xc12_4.qb)=350m v(xdut.xcore.xarr.xc12_5.q)=350m v(xdut.xcore.xarr.xc12_5.qb)={vdd} v(xdut.xcore.xarr.xc12_6.q)={vdd} v(xdut.xcore.xarr.xc12_6.qb)=350m v(xdut.xcore.xarr.xc12_7.q)=350m v(xdut.xcore.xarr.xc12_7.qb)={vdd} v(xdut.xcore.xarr.xc12_8.q)=350m v(xdut.xcore.xarr.xc12_8.qb)={vdd} v(xdut.xcore.xarr.xc12_9.q)={vdd} v(xdut.xcore.xarr.xc12_9.qb)=350m v(xdut.xcore.xarr.xc12_10.q)=350m v(xdut.xcore.xarr.xc12_10.qb)={vdd} v(xdut.xcore.xarr.xc12_11.q)={vdd} v(xdut.xcore.xarr.xc12_11.qb)=350m v(xdut.xcore.xarr.xc12_12.q)={vdd} v(xdut.xcore.xarr.xc12_12.qb)=350m v(xdut.xcore.xarr.xc12_13.q)=350m v(xdut.xcore.xarr.xc12_13.qb)={vdd} v(xdut.xcore.xarr.xc12_14.q)={vdd} v(xdut.xcore.xarr.xc12_14.qb)=350m v(xdut.xcore.xarr.xc12_15.q)=350m v(xdut.xcore.xarr.xc12_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc13_0.q)={vdd} v(xdut.xcore.xarr.xc13_0.qb)=350m v(xdut.xcore.xarr.xc13_1.q)=350m v(xdut.xcore.xarr.xc13_1.qb)={vdd} v(xdut.xcore.xarr.xc13_2.q)={vdd} v(xdut.xcore.xarr.xc13_2.qb)=350m v(xdut.xcore.xarr.xc13_3.q)=350m v(xdut.xcore.xarr.xc13_3.qb)={vdd} v(xdut.xcore.xarr.xc13_4.q)=350m v(xdut.xcore.xarr.xc13_4.qb)={vdd} v(xdut.xcore.xarr.xc13_5.q)={vdd} v(xdut.xcore.xarr.xc13_5.qb)=350m v(xdut.xcore.xarr.xc13_6.q)=350m v(xdut.xcore.xarr.xc13_6.qb)={vdd} v(xdut.xcore.xarr.xc13_7.q)={vdd} v(xdut.xcore.xarr.xc13_7.qb)=350m v(xdut.xcore.xarr.xc13_8.q)={vdd} v(xdut.xcore.xarr.xc13_8.qb)=350m v(xdut.xcore.xarr.xc13_9.q)=350m v(xdut.xcore.xarr.xc13_9.qb)={vdd} v(xdut.xcore.xarr.xc13_10.q)={vdd} v(xdut.xcore.xarr.xc13_10.qb)=350m v(xdut.xcore.xarr.xc13_11.q)=350m v(xdut.xcore.xarr.xc13_11.qb)={vdd} v(xdut.xcore.xarr.xc13_12.q)=350m v(xdut.xcore.xarr.xc13_12.qb)={vdd} v(xdut.xcore.xarr.xc13_13.q)={vdd} v(xdut.xcore.xarr.xc13_13.qb)=350m v(xdut.xcore.xarr.xc13_14.q)=350m v(xdut.xcore.xarr.xc13_14.qb)={vdd} v(xdut.xcore.xarr.xc13_15.q)={vdd} v(xdut.xcore.xarr.xc13_15.qb)=350m
.ic v(xdut.xcore.xarr.xc14_0.q)=350m v(xdut.xcore.xarr.xc14_0.qb)={vdd} v(xdut.xcore.xarr.xc14_1.q)={vdd} v(xdut.xcore.xarr.xc14_1.qb)=350m v(xdut.xcore.xarr.xc14_2.q)=350m v(xdut.xcore.xarr.xc14_2.qb)={vdd} v(xdut.xcore.xarr.xc14_3.q)={vdd} v(xdut.xcore.xarr.xc14_3.qb)=350m v(xdut.xcore.xarr.xc14_4.q)={vdd} v(xdut.xcore.xarr.xc14_4.qb)=350m v(xdut.xcore.xarr.xc14_5.q)=350m v(xdut.xcore.xarr.xc14_5.qb)={vdd} v(xdut.xcore.xarr.xc14_6.q)={vdd} v(xdut.xcore.xarr.xc14_6.qb)=350m v(xdut.xcore.xarr.xc14_7.q)=350m v(xdut.xcore.xarr.xc14_7.qb)={vdd} v(xdut.xcore.xarr.xc14_8.q)=350m v(xdut.xcore.xarr.xc14_8.qb)={vdd} v(xdut.xcore.xarr.xc14_9.q)={vdd} v(xdut.xcore.xarr.xc14_9.qb)=350m v(xdut.xcore.xarr.xc14_10.q)=350m v(xdut.xcore.xarr.xc14_10.qb)={vdd} v(xdut.xcore.xarr.xc14_11.q)={vdd} v(xdut.xcore.xarr.xc14_11.qb)=350m v(xdut.xcore.xarr.xc14_12.q)={vdd} v(xdut.xcore.xarr.xc14_12.qb)=350m v(xdut.xcore.xarr.xc14_13.q)=350m v(xdut.xcore.xarr.xc14_13.qb)={vdd} v(xdut.xcore.xarr.xc14_14.q)={vdd} v(xdut.xcore.xarr.xc14_14.qb)=350m v(xdut.xcore.xarr.xc14_15.q)=350m v(xdut.xcore.xarr.xc14_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc15_0.q)={vdd} v(xdut.xcore.xarr.xc15_0.qb)=350m v(xdut.xcore.xarr.xc15_1.q)=350m v(xdut.xcore.xarr.xc15_1.qb)={vdd} v(xdut.xcore.xarr.xc15_2.q)={vdd} v(xdut.xcore.xarr.xc15_2.qb)=350m v(xdut.xcore.xarr.xc15_3.q)=350m v(xdut.xcore.xarr.xc15_3.qb)={vdd} v(xdut.xcore.xarr.xc15_4.q)=350m v(xdut.xcore.xarr.xc15_4.qb)={vdd} v(xdut.xcore.xarr.xc15_5.q)={vdd} v(xdut.xcore.xarr.xc15_5.qb)=350m v(xdut.xcore.xarr.xc15_6.q)=350m v(xdut.xcore.xarr.xc15_6.qb)={vdd} v(xdut.xcore.xarr.xc15_7.q)={vdd} v(xdut.xcore.xarr.xc15_7.qb)=350m v(xdut.xcore.xarr.xc15_8.q)={vdd} v(xdut.xcore.xarr.xc15_8.qb)=350m v(xdut.xcore.xarr.xc15_9.q)=350m v(xdut.xcore.xarr.xc15_9.qb)={vdd} v(xdut.xcore.xarr.xc15_10.q)={vdd} v(xdut.xcore.xarr.xc15_10.qb)=350m v(xdut.xcore.xarr.xc15_11.q)=350m v(xdut.xcore.xarr.xc15_11.qb)={vdd} v(xdut.xcore.xarr.xc15_12.q)=350m v(xdut.xcore.xarr.xc15_12.qb)={vdd} v(xdut.xcore.xarr.xc15_13.q)={vdd} v(xdut.xcore.xarr.xc15_13.qb)=350m v(xdut.xcore.xarr.xc15_14.q)=350m v(xdut.xcore.xarr.xc15_14.qb)={vdd} v(xdut.xcore.xarr.xc15_15.q)={vdd} v(xdut.xcore.xarr.xc15_15.qb)=350m
.ic v(xdut.xcore.vssa)=350m v(xdut.xcore.xft.fon)=0
.ic v(xdut.xcore.bl0)=0 v(xdut.xcore.bl1)=0 v(xdut.xcore.bl2)=0 v(xdut.xcore.bl3)=0 v(xdut.xcore.bl4)=0 v(xdut.xcore.bl5)=0 v(xdut.xcore.bl6)=0 v(xdut.xcore.bl7)=0 v(xdut.xcore.bl8)=0 v(xdut.xcore.bl9)=0 v(xdut.xcore.bl10)=0 v(xdut.xcore.bl11)=0 v(xdut.xcore.bl12)=0 v(xdut.xcore.bl13)=0 v(xdut.xcore.bl14)=0 v(xdut.xcore.bl15)=0 v(xdut.xcore.blb0)=0 v(xdut.xcore.blb1)=0 v(xdut.xcore.blb2)=0 v(xdut.xcore.blb3)=0 v(xdut.xcore.blb4)=0 v(xdut.xcore.blb5)=0 v(xdut.xcore.blb6)=0 v(xdut.xcore.blb7)=0 v(xdut.xcore.blb8)=0 v(xdut.xcore.blb9)=0 v(xdut.xcore.blb10)=0 v(xdut.xcore.blb11)=0 v(xdut.xcore.blb12)=0 v(xdut.xcore.blb13)=0 v(xdut.xcore.blb14)=0 v(xdut.xcore.blb15)=0 v(xdut.xcore.dl0)=0 v(xdut.xcore.dlb0)=0 v(xdut.xcore.dl1)=0 v(xdut.xcore.dlb1)=0 v(xdut.xcore.dl2)=0 v(xdut.xcore.dlb2)=0 v(xdut.xcore.dl3)=0 v(xdut.xcore.dlb3)=0
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xcore.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xcore.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(sleep) v(xdut.vddp) v(xdut.hm_n) i(vdd) v(xdut.xcore.enl) v(xdut.xcore.cel) v(xdut.xcore.pre_n) v(xdut.xcore.dl0) v(xdut.xcore.dlb0) v(xdut.xcore.dl1) v(xdut.xcore.dlb1) v(xdut.xcore.dl2) v(xdut.xcore.dlb2) v(xdut.xcore.dl3) v(xdut.xcore.dlb3) v(xdut.xcore.xq0.m) v(xdut.xcore.xq0.mb) v(xdut.xcore.xq1.m) v(xdut.xcore.xq1.mb) v(xdut.xcore.xq2.m) v(xdut.xcore.xq2.mb) v(xdut.xcore.xq3.m) v(xdut.xcore.xq3.mb)
.tran 50p 2124.8n 0 20.0n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(sleep) v(xdut.vddp) v(xdut.hm_n) i(vdd) v(xdut.xcore.enl) v(xdut.xcore.cel) v(xdut.xcore.pre_n) v(xdut.xcore.dl0) v(xdut.xcore.dlb0) v(xdut.xcore.dl1) v(xdut.xcore.dlb1) v(xdut.xcore.dl2) v(xdut.xcore.dlb2) v(xdut.xcore.dl3) v(xdut.xcore.dlb3) v(xdut.xcore.xq0.m) v(xdut.xcore.xq0.mb) v(xdut.xcore.xq1.m) v(xdut.xcore.xq1.mb) v(xdut.xcore.xq2.m) v(xdut.xcore.xq2.mb) v(xdut.xcore.xq3.m) v(xdut.xcore.xq3.mb)
.endc
.end

* MIYO disturb: read stability of row 15's half-selected cells, on the reduced circuit.
* Row 15, column 3 is written 0, read, written 1, read, twice over, then
* columns 0, 1 and 2 of row 15 are read and column 3 again.  Each write
* holds the wordline for the whole CLK-high phase over the other 15 cells
* of the row, whose storage nodes are saved for the measurement.
* Typed out by benches/gen_reduced.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* the latched levels (CEL, WEL, ENL, FASTL, A[1:0], D) and EN are driven
* here, since the input latches are not on this path.
.include spice/slice.sp
* the lone precharges of columns 4..15 (the drawn slice holds bit 0's)
.include spice/precharge.sp
.include spice/reduced.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd} 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_1
VCEL cel_s 0 PWL(0.0000n {vdd})
XBCEL cel cel_s vbuf 0 sg13g2_buf_1
VWEL wel_s 0 PWL(0.0000n {vdd} 11.0000n {vdd} 11.1000n 0 21.0000n 0 21.1000n {vdd} 31.0000n {vdd} 31.1000n 0 41.0000n 0 41.1000n {vdd} 51.0000n {vdd} 51.1000n 0 61.0000n 0 61.1000n {vdd} 71.0000n {vdd} 71.1000n 0)
XBWEL wel wel_s vbuf 0 sg13g2_buf_1
VENL enl_s 0 PWL(0.0000n {vdd})
XBENL enl enl_s vbuf 0 sg13g2_buf_1
VEN en_s 0 PWL(0.0000n {vdd})
XBEN en en_s vbuf 0 sg13g2_buf_1
VAL0 al0_s 0 PWL(0.0000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd})
XBAL0 al0 al0_s vbuf 0 sg13g2_buf_1
VAL1 al1_s 0 PWL(0.0000n {vdd} 81.0000n {vdd} 81.1000n 0 101.0000n 0 101.1000n {vdd})
XBAL1 al1 al1_s vbuf 0 sg13g2_buf_1
VD d_s 0 PWL(0.0000n 0 21.0000n 0 21.1000n {vdd} 41.0000n {vdd} 41.1000n 0 61.0000n 0 61.1000n {vdd})
XBD d d_s vbuf 0 sg13g2_buf_1
VFASTL fastl_s 0 {fast*vdd}
XBFASTL fastl fastl_s vbuf 0 sg13g2_buf_1
XDUT clk cel wel enl en fastl al0 al1 d sae dl dlb so sob vdd 0 reduced
* every cell of the reduced circuit from a defined state
.ic v(xdut.xc0_0.q)={vdd} v(xdut.xc0_0.qb)=0 v(xdut.xc0_1.q)=0 v(xdut.xc0_1.qb)={vdd} v(xdut.xc0_2.q)={vdd} v(xdut.xc0_2.qb)=0 v(xdut.xc0_3.q)=0 v(xdut.xc0_3.qb)={vdd}
.ic v(xdut.xc1_0.q)={vdd} v(xdut.xc1_0.qb)=0 v(xdut.xc1_1.q)=0 v(xdut.xc1_1.qb)={vdd} v(xdut.xc1_2.q)={vdd} v(xdut.xc1_2.qb)=0 v(xdut.xc1_3.q)=0 v(xdut.xc1_3.qb)={vdd}
.ic v(xdut.xc2_0.q)={vdd} v(xdut.xc2_0.qb)=0 v(xdut.xc2_1.q)=0 v(xdut.xc2_1.qb)={vdd} v(xdut.xc2_2.q)={vdd} v(xdut.xc2_2.qb)=0 v(xdut.xc2_3.q)=0 v(xdut.xc2_3.qb)={vdd}
.ic v(xdut.xc3_0.q)={vdd} v(xdut.xc3_0.qb)=0 v(xdut.xc3_1.q)=0 v(xdut.xc3_1.qb)={vdd} v(xdut.xc3_2.q)={vdd} v(xdut.xc3_2.qb)=0 v(xdut.xc3_3.q)=0 v(xdut.xc3_3.qb)={vdd}
.ic v(xdut.xc4_0.q)={vdd} v(xdut.xc4_0.qb)=0 v(xdut.xc4_1.q)=0 v(xdut.xc4_1.qb)={vdd} v(xdut.xc4_2.q)={vdd} v(xdut.xc4_2.qb)=0 v(xdut.xc4_3.q)=0 v(xdut.xc4_3.qb)={vdd}
.ic v(xdut.xc5_0.q)={vdd} v(xdut.xc5_0.qb)=0 v(xdut.xc5_1.q)=0 v(xdut.xc5_1.qb)={vdd} v(xdut.xc5_2.q)={vdd} v(xdut.xc5_2.qb)=0 v(xdut.xc5_3.q)=0 v(xdut.xc5_3.qb)={vdd}
.ic v(xdut.xc6_0.q)={vdd} v(xdut.xc6_0.qb)=0 v(xdut.xc6_1.q)=0 v(xdut.xc6_1.qb)={vdd} v(xdut.xc6_2.q)={vdd} v(xdut.xc6_2.qb)=0 v(xdut.xc6_3.q)=0 v(xdut.xc6_3.qb)={vdd}
.ic v(xdut.xc7_0.q)={vdd} v(xdut.xc7_0.qb)=0 v(xdut.xc7_1.q)=0 v(xdut.xc7_1.qb)={vdd} v(xdut.xc7_2.q)={vdd} v(xdut.xc7_2.qb)=0 v(xdut.xc7_3.q)=0 v(xdut.xc7_3.qb)={vdd}
.ic v(xdut.xc8_0.q)={vdd} v(xdut.xc8_0.qb)=0 v(xdut.xc8_1.q)=0 v(xdut.xc8_1.qb)={vdd} v(xdut.xc8_2.q)={vdd} v(xdut.xc8_2.qb)=0 v(xdut.xc8_3.q)=0 v(xdut.xc8_3.qb)={vdd}
.ic v(xdut.xc9_0.q)={vdd} v(xdut.xc9_0.qb)=0 v(xdut.xc9_1.q)=0 v(xdut.xc9_1.qb)={vdd} v(xdut.xc9_2.q)={vdd} v(xdut.xc9_2.qb)=0 v(xdut.xc9_3.q)=0 v(xdut.xc9_3.qb)={vdd}
.ic v(xdut.xc10_0.q)={vdd} v(xdut.xc10_0.qb)=0 v(xdut.xc10_1.q)=0 v(xdut.xc10_1.qb)={vdd} v(xdut.xc10_2.q)={vdd} v(xdut.xc10_2.qb)=0 v(xdut.xc10_3.q)=0 v(xdut.xc10_3.qb)={vdd}
.ic v(xdut.xc11_0.q)={vdd} v(xdut.xc11_0.qb)=0 v(xdut.xc11_1.q)=0 v(xdut.xc11_1.qb)={vdd} v(xdut.xc11_2.q)={vdd} v(xdut.xc11_2.qb)=0 v(xdut.xc11_3.q)=0 v(xdut.xc11_3.qb)={vdd}
.ic v(xdut.xc12_0.q)={vdd} v(xdut.xc12_0.qb)=0 v(xdut.xc12_1.q)=0 v(xdut.xc12_1.qb)={vdd} v(xdut.xc12_2.q)={vdd} v(xdut.xc12_2.qb)=0 v(xdut.xc12_3.q)=0 v(xdut.xc12_3.qb)={vdd}
.ic v(xdut.xc13_0.q)={vdd} v(xdut.xc13_0.qb)=0 v(xdut.xc13_1.q)=0 v(xdut.xc13_1.qb)={vdd} v(xdut.xc13_2.q)={vdd} v(xdut.xc13_2.qb)=0 v(xdut.xc13_3.q)=0 v(xdut.xc13_3.qb)={vdd}
.ic v(xdut.xc14_0.q)={vdd} v(xdut.xc14_0.qb)=0 v(xdut.xc14_1.q)=0 v(xdut.xc14_1.qb)={vdd} v(xdut.xc14_2.q)={vdd} v(xdut.xc14_2.qb)=0 v(xdut.xc14_3.q)=0 v(xdut.xc14_3.qb)={vdd}
.ic v(xdut.xc15_0.q)=0 v(xdut.xc15_0.qb)={vdd} v(xdut.xc15_1.q)={vdd} v(xdut.xc15_1.qb)=0 v(xdut.xc15_2.q)=0 v(xdut.xc15_2.qb)={vdd} v(xdut.xc15_3.q)={vdd} v(xdut.xc15_3.qb)=0
.ic v(xdut.xc15_4.q)=0 v(xdut.xc15_4.qb)={vdd} v(xdut.xc15_5.q)={vdd} v(xdut.xc15_5.qb)=0 v(xdut.xc15_6.q)=0 v(xdut.xc15_6.qb)={vdd} v(xdut.xc15_7.q)={vdd} v(xdut.xc15_7.qb)=0
.ic v(xdut.xc15_8.q)=0 v(xdut.xc15_8.qb)={vdd} v(xdut.xc15_9.q)={vdd} v(xdut.xc15_9.qb)=0 v(xdut.xc15_10.q)=0 v(xdut.xc15_10.qb)={vdd} v(xdut.xc15_11.q)={vdd} v(xdut.xc15_11.qb)=0
.ic v(xdut.xc15_12.q)=0 v(xdut.xc15_12.qb)={vdd} v(xdut.xc15_13.q)={vdd} v(xdut.xc15_13.qb)=0 v(xdut.xc15_14.q)=0 v(xdut.xc15_14.qb)={vdd} v(xdut.xc15_15.q)={vdd} v(xdut.xc15_15.qb)=0
.option method=gear reltol=1e-4 klu
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.tran 50p 125.0n 0 0.2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata disturb.dat v(vdd) v(clk) v(sae) v(so) v(sob) v(xdut.wl15) v(xdut.xc15_0.q) v(xdut.xc15_0.qb) v(xdut.xc15_1.q) v(xdut.xc15_1.qb) v(xdut.xc15_2.q) v(xdut.xc15_2.qb) v(xdut.xc15_3.q) v(xdut.xc15_3.qb) v(xdut.xc15_4.q) v(xdut.xc15_4.qb) v(xdut.xc15_5.q) v(xdut.xc15_5.qb) v(xdut.xc15_6.q) v(xdut.xc15_6.qb) v(xdut.xc15_7.q) v(xdut.xc15_7.qb) v(xdut.xc15_8.q) v(xdut.xc15_8.qb) v(xdut.xc15_9.q) v(xdut.xc15_9.qb) v(xdut.xc15_10.q) v(xdut.xc15_10.qb) v(xdut.xc15_11.q) v(xdut.xc15_11.qb) v(xdut.xc15_12.q) v(xdut.xc15_12.qb) v(xdut.xc15_13.q) v(xdut.xc15_13.qb) v(xdut.xc15_14.q) v(xdut.xc15_14.qb) v(xdut.xc15_15.q) v(xdut.xc15_15.qb)
.endc
.end

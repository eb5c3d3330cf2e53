* MIYO order: the order of the control edges, on the reduced circuit.
* A write of 1 to row 15, column 0, then a read of row 15, column 3.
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
VCLK clk_s 0 PWL(0.0000n 0 0.9500n 0 1.0500n {vdd} 5.9500n {vdd} 6.0500n 0 10.9500n 0 11.0500n {vdd} 15.9500n {vdd} 16.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_1
VCEL cel_s 0 PWL(0.0000n {vdd})
XBCEL cel cel_s vbuf 0 sg13g2_buf_1
VWEL wel_s 0 PWL(0.0000n {vdd} 7.0000n {vdd} 7.1000n 0)
XBWEL wel wel_s vbuf 0 sg13g2_buf_1
VENL enl_s 0 PWL(0.0000n {vdd})
XBENL enl enl_s vbuf 0 sg13g2_buf_1
VEN en_s 0 PWL(0.0000n {vdd})
XBEN en en_s vbuf 0 sg13g2_buf_1
VAL0 al0_s 0 PWL(0.0000n 0 7.0000n 0 7.1000n {vdd})
XBAL0 al0 al0_s vbuf 0 sg13g2_buf_1
VAL1 al1_s 0 PWL(0.0000n 0 7.0000n 0 7.1000n {vdd})
XBAL1 al1 al1_s vbuf 0 sg13g2_buf_1
VD d_s 0 PWL(0.0000n {vdd})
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
* the operating point's starting guess, the idle state
.nodeset v(clk_s)=0 v(clk)=0 v(xbclk.net1)={vdd} v(cel_s)={vdd} v(cel)={vdd} v(xbcel.net1)=0
.nodeset v(wel_s)={vdd} v(wel)={vdd} v(xbwel.net1)=0 v(enl_s)={vdd} v(enl)={vdd} v(xbenl.net1)=0
.nodeset v(en_s)={vdd} v(en)={vdd} v(xben.net1)=0 v(al0_s)=0 v(al0)=0 v(xbal0.net1)={vdd}
.nodeset v(al1_s)=0 v(al1)=0 v(xbal1.net1)={vdd} v(d_s)={vdd} v(d)={vdd} v(xbd.net1)=0
.nodeset v(fastl_s)={fast*vdd} v(fastl)={fast*vdd} v(xbfastl.net1)={(1-fast)*vdd} v(sae)=0 v(so)=0 v(sob)=0
.nodeset v(dl)={vdd} v(dlb)={vdd} v(xdut.wlen)=0 v(xdut.colen)=0 v(xdut.wden)=0 v(xdut.pre_n)=0
.nodeset v(xdut.lck)=0 v(xdut.vssa)=0 v(xdut.xft.fon)={vdd} v(xdut.wl0)=0 v(xdut.wl1)=0 v(xdut.wl2)=0
.nodeset v(xdut.wl3)=0 v(xdut.wl4)=0 v(xdut.wl5)=0 v(xdut.wl6)=0 v(xdut.wl7)=0 v(xdut.wl8)=0
.nodeset v(xdut.wl9)=0 v(xdut.wl10)=0 v(xdut.wl11)=0 v(xdut.wl12)=0 v(xdut.wl13)=0 v(xdut.wl14)=0
.nodeset v(xdut.wl15)=0 v(xdut.y0)=0 v(xdut.y1)=0 v(xdut.y2)=0 v(xdut.y3)=0 v(xdut.yb0)={vdd}
.nodeset v(xdut.yb1)={vdd} v(xdut.yb2)={vdd} v(xdut.yb3)={vdd} v(xdut.bl0)={vdd} v(xdut.bl1)={vdd} v(xdut.bl2)={vdd}
.nodeset v(xdut.bl3)={vdd} v(xdut.bl4)={vdd} v(xdut.bl5)={vdd} v(xdut.bl6)={vdd} v(xdut.bl7)={vdd} v(xdut.bl8)={vdd}
.nodeset v(xdut.bl9)={vdd} v(xdut.bl10)={vdd} v(xdut.bl11)={vdd} v(xdut.bl12)={vdd} v(xdut.bl13)={vdd} v(xdut.bl14)={vdd}
.nodeset v(xdut.bl15)={vdd} v(xdut.blb0)={vdd} v(xdut.blb1)={vdd} v(xdut.blb2)={vdd} v(xdut.blb3)={vdd} v(xdut.blb4)={vdd}
.nodeset v(xdut.blb5)={vdd} v(xdut.blb6)={vdd} v(xdut.blb7)={vdd} v(xdut.blb8)={vdd} v(xdut.blb9)={vdd} v(xdut.blb10)={vdd}
.nodeset v(xdut.blb11)={vdd} v(xdut.blb12)={vdd} v(xdut.blb13)={vdd} v(xdut.blb14)={vdd} v(xdut.blb15)={vdd} v(xdut.xctl.ckn)={vdd}
.nodeset v(xdut.xctl.ck)=0 v(xdut.xctl.ckwn)={vdd} v(xdut.xctl.ckw)=0 v(xdut.xctl.clampb)={vdd} v(xdut.xctl.acclb)=0 v(xdut.xctl.a1)=0
.nodeset v(xdut.xctl.accl)={vdd} v(xdut.xctl.accb)=0 v(xdut.xctl.a3)=0 v(xdut.xctl.acc)={vdd} v(xdut.xctl.welb)=0 v(xdut.xctl.xd1.m)={vdd}
.nodeset v(xdut.xctl.taps)=0 v(xdut.xctl.xd2.m)={vdd} v(xdut.xctl.d2)=0 v(xdut.xctl.xd3.m)={vdd} v(xdut.xctl.tapl)=0 v(xdut.xctl.fastlb)={(1-fast)*vdd}
.nodeset v(xdut.xctl.x)={vdd} v(xdut.xctl.xp)={vdd} v(xdut.xctl.y)={vdd} v(xdut.xctl.saer)=0 v(xdut.xctl.s1)={vdd} v(xdut.xctl.saeb)={vdd}
.nodeset v(xdut.xctl.wb)={vdd} v(xdut.xctl.w1)=0 v(xdut.xctl.w2)=0 v(xdut.xctl.wdb)={vdd} v(xdut.xctl.rb)={vdd} v(xdut.xctl.r1)=0
.nodeset v(xdut.xctl.r2)=0 v(xdut.xctl.rwl)=0 v(xdut.xctl.rd1)={vdd} v(xdut.xctl.rd2)=0 v(xdut.xctl.xrd3.m)={vdd} v(xdut.xctl.repl)=0
.nodeset v(xdut.xctl.ckdbr)={vdd} v(xdut.xctl.k2)=0 v(xdut.xctl.k1)={vdd} v(xdut.xctl.p1)={vdd} v(xdut.xctl.lk1)=0
.option method=gear reltol=1e-4 klu
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(clk) v(sae) v(xdut.wden) v(xdut.wlen) v(xdut.wl15) v(xdut.lck) v(xdut.pre_n)
.tran 50p 21.0n 0 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata order.dat v(vdd) v(clk) v(sae) v(xdut.wden) v(xdut.wlen) v(xdut.wl15) v(xdut.lck) v(xdut.pre_n)
.endc
.end

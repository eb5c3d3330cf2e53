* MIYO power: write word k, read it, 9 words, 100 MHz
* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* each Q drives a kit flip-flop's D pin and 10 fF of wire.
.include spice/miyo_top.sp
.include spice/array_ic.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd} 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd} 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 189.9500n {vdd} 190.0500n 0 194.9500n 0 195.0500n {vdd} 199.9500n {vdd} 200.0500n 0 204.9500n 0 205.0500n {vdd} 209.9500n {vdd} 210.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VCE ce_s 0 PWL(0.0000n 0 11.0000n 0 11.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBCE ce ce_s vbuf 0 sg13g2_buf_1
VWE we_s 0 PWL(0.0000n 0 11.0000n 0 11.1000n {vdd} 21.0000n {vdd} 21.1000n 0 31.0000n 0 31.1000n {vdd} 41.0000n {vdd} 41.1000n 0 51.0000n 0 51.1000n {vdd} 61.0000n {vdd} 61.1000n 0 71.0000n 0 71.1000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd} 121.0000n {vdd} 121.1000n 0 131.0000n 0 131.1000n {vdd} 141.0000n {vdd} 141.1000n 0 151.0000n 0 151.1000n {vdd} 161.0000n {vdd} 161.1000n 0 171.0000n 0 171.1000n {vdd} 181.0000n {vdd} 181.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBWE we we_s vbuf 0 sg13g2_buf_1
VA5 a5_s 0 PWL(0.0000n 0 171.0000n 0 171.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBA5 a5 a5_s vbuf 0 sg13g2_buf_1
VA4 a4_s 0 PWL(0.0000n 0 91.0000n 0 91.1000n {vdd} 171.0000n {vdd} 171.1000n 0)
XBA4 a4 a4_s vbuf 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0.0000n 0 51.0000n 0 51.1000n {vdd} 91.0000n {vdd} 91.1000n 0 131.0000n 0 131.1000n {vdd} 171.0000n {vdd} 171.1000n 0)
XBA3 a3 a3_s vbuf 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0.0000n 0 31.0000n 0 31.1000n {vdd} 51.0000n {vdd} 51.1000n 0 71.0000n 0 71.1000n {vdd} 91.0000n {vdd} 91.1000n 0 111.0000n 0 111.1000n {vdd} 131.0000n {vdd} 131.1000n 0 151.0000n 0 151.1000n {vdd} 171.0000n {vdd} 171.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBA2 a2 a2_s vbuf 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0.0000n 0 51.0000n 0 51.1000n {vdd} 91.0000n {vdd} 91.1000n 0 111.0000n 0 111.1000n {vdd} 151.0000n {vdd} 151.1000n 0 171.0000n 0 171.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBA1 a1 a1_s vbuf 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0.0000n 0 31.0000n 0 31.1000n {vdd} 51.0000n {vdd} 51.1000n 0 71.0000n 0 71.1000n {vdd} 111.0000n {vdd} 111.1000n 0 131.0000n 0 131.1000n {vdd} 151.0000n {vdd} 151.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0)
XBA0 a0 a0_s vbuf 0 sg13g2_buf_1
VD3 d3_s 0 PWL(0.0000n 0 31.0000n 0 31.1000n {vdd} 51.0000n {vdd} 51.1000n 0 71.0000n 0 71.1000n {vdd} 91.0000n {vdd} 91.1000n 0 111.0000n 0 111.1000n {vdd} 131.0000n {vdd} 131.1000n 0 151.0000n 0 151.1000n {vdd} 171.0000n {vdd} 171.1000n 0 191.0000n 0 191.1000n {vdd})
XBD3 d3 d3_s vbuf 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0.0000n 0 11.0000n 0 11.1000n {vdd} 31.0000n {vdd} 31.1000n 0 51.0000n 0 51.1000n {vdd} 71.0000n {vdd} 71.1000n 0 91.0000n 0 91.1000n {vdd} 111.0000n {vdd} 111.1000n 0 131.0000n 0 131.1000n {vdd} 151.0000n {vdd} 151.1000n 0 171.0000n 0 171.1000n {vdd} 191.0000n {vdd} 191.1000n 0)
XBD2 d2 d2_s vbuf 0 sg13g2_buf_1
VD1 d1_s 0 PWL(0.0000n 0 31.0000n 0 31.1000n {vdd} 51.0000n {vdd} 51.1000n 0 71.0000n 0 71.1000n {vdd} 91.0000n {vdd} 91.1000n 0 111.0000n 0 111.1000n {vdd} 131.0000n {vdd} 131.1000n 0 151.0000n 0 151.1000n {vdd} 171.0000n {vdd} 171.1000n 0 191.0000n 0 191.1000n {vdd})
XBD1 d1 d1_s vbuf 0 sg13g2_buf_1
VD0 d0_s 0 PWL(0.0000n 0 11.0000n 0 11.1000n {vdd} 31.0000n {vdd} 31.1000n 0 51.0000n 0 51.1000n {vdd} 71.0000n {vdd} 71.1000n 0 91.0000n 0 91.1000n {vdd} 111.0000n {vdd} 111.1000n 0 131.0000n 0 131.1000n {vdd} 151.0000n {vdd} 151.1000n 0 171.0000n 0 171.1000n {vdd} 191.0000n {vdd} 191.1000n 0)
XBD0 d0 d0_s vbuf 0 sg13g2_buf_1
VSLEEP sleep_s 0 PWL(0.0000n 0)
XBSLEEP sleep sleep_s vbuf 0 sg13g2_buf_1
VRST_N rst_n_s 0 PWL(0.0000n {vdd})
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
* awake from the start: the sequencer in ON, VDDP up, the lines precharged, Q at 0000
.ic v(xdut.xseq.x10.net5)={vdd} v(xdut.xseq.x10.net2)=0
.ic v(xdut.xseq.x11.net5)={vdd} v(xdut.xseq.x11.net2)=0
.ic v(xdut.xseq.x12.net5)={vdd} v(xdut.xseq.x12.net2)=0
.ic v(xdut.xseq.x13.net5)={vdd} v(xdut.xseq.x13.net2)=0
.ic v(xdut.xseq.x14.net5)={vdd} v(xdut.xseq.x14.net2)=0
.ic v(xdut.xseq.x15.net5)={vdd} v(xdut.xseq.x15.net2)=0
.ic v(xdut.vddp)={vdd} v(xdut.xcore.bl0)={vdd} v(xdut.xcore.bl1)={vdd} v(xdut.xcore.bl2)={vdd} v(xdut.xcore.bl3)={vdd} v(xdut.xcore.bl4)={vdd} v(xdut.xcore.bl5)={vdd} v(xdut.xcore.bl6)={vdd} v(xdut.xcore.bl7)={vdd} v(xdut.xcore.bl8)={vdd} v(xdut.xcore.bl9)={vdd} v(xdut.xcore.bl10)={vdd} v(xdut.xcore.bl11)={vdd} v(xdut.xcore.bl12)={vdd} v(xdut.xcore.bl13)={vdd} v(xdut.xcore.bl14)={vdd} v(xdut.xcore.bl15)={vdd} v(xdut.xcore.blb0)={vdd} v(xdut.xcore.blb1)={vdd} v(xdut.xcore.blb2)={vdd} v(xdut.xcore.blb3)={vdd} v(xdut.xcore.blb4)={vdd} v(xdut.xcore.blb5)={vdd} v(xdut.xcore.blb6)={vdd} v(xdut.xcore.blb7)={vdd} v(xdut.xcore.blb8)={vdd} v(xdut.xcore.blb9)={vdd} v(xdut.xcore.blb10)={vdd} v(xdut.xcore.blb11)={vdd} v(xdut.xcore.blb12)={vdd} v(xdut.xcore.blb13)={vdd} v(xdut.xcore.blb14)={vdd} v(xdut.xcore.blb15)={vdd} v(xdut.xcore.dl0)={vdd} v(xdut.xcore.dlb0)={vdd} v(xdut.xcore.dl1)={vdd} v(xdut.xcore.dlb1)={vdd} v(xdut.xcore.dl2)={vdd} v(xdut.xcore.dlb2)={vdd} v(xdut.xcore.dl3)={vdd} v(xdut.xcore.dlb3)={vdd}
.ic v(xdut.xcore.vssa)=0 v(xdut.xcore.xft.fon)={vdd}
.ic v(xdut.xcore.xq0.m)=0 v(xdut.xcore.xq0.mb)={vdd} v(xdut.xcore.xq0.sn)={vdd} v(xdut.xcore.xq0.rn)={vdd} v(xdut.xcore.xq0.isob)={vdd}
.ic v(xdut.xcore.xq1.m)=0 v(xdut.xcore.xq1.mb)={vdd} v(xdut.xcore.xq1.sn)={vdd} v(xdut.xcore.xq1.rn)={vdd} v(xdut.xcore.xq1.isob)={vdd}
.ic v(xdut.xcore.xq2.m)=0 v(xdut.xcore.xq2.mb)={vdd} v(xdut.xcore.xq2.sn)={vdd} v(xdut.xcore.xq2.rn)={vdd} v(xdut.xcore.xq2.isob)={vdd}
.ic v(xdut.xcore.xq3.m)=0 v(xdut.xcore.xq3.mb)={vdd} v(xdut.xcore.xq3.sn)={vdd} v(xdut.xcore.xq3.rn)={vdd} v(xdut.xcore.xq3.isob)={vdd}
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xcore.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xcore.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) i(vdd)
.tran 50p 195.5n 0 2.0n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata power.dat v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) i(vdd)
.endc
.end

* MIYO random: seeded background, addresses, data and modes; inputs change just after the hold
* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* each Q drives a kit flip-flop's D pin and 10 fF of wire.
.include spice/miyo_top.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd} 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd} 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 189.9500n {vdd} 190.0500n 0 194.9500n 0 195.0500n {vdd} 199.9500n {vdd} 200.0500n 0 204.9500n 0 205.0500n {vdd} 209.9500n {vdd} 210.0500n 0 214.9500n 0 215.0500n {vdd} 219.9500n {vdd} 220.0500n 0 224.9500n 0 225.0500n {vdd} 229.9500n {vdd} 230.0500n 0 234.9500n 0 235.0500n {vdd} 239.9500n {vdd} 240.0500n 0 244.9500n 0 245.0500n {vdd} 249.9500n {vdd} 250.0500n 0 254.9500n 0 255.0500n {vdd} 259.9500n {vdd} 260.0500n 0 264.9500n 0 265.0500n {vdd} 269.9500n {vdd} 270.0500n 0 274.9500n 0 275.0500n {vdd} 279.9500n {vdd} 280.0500n 0 284.9500n 0 285.0500n {vdd} 289.9500n {vdd} 290.0500n 0 294.9500n 0 295.0500n {vdd} 299.9500n {vdd} 300.0500n 0 304.9500n 0 305.0500n {vdd} 309.9500n {vdd} 310.0500n 0 314.9500n 0 315.0500n {vdd} 319.9500n {vdd} 320.0500n 0 324.9500n 0 325.0500n {vdd} 329.9500n {vdd} 330.0500n 0 334.9500n 0 335.0500n {vdd} 339.9500n {vdd} 340.0500n 0 344.9500n 0 345.0500n {vdd} 349.9500n {vdd} 350.0500n 0 354.9500n 0 355.0500n {vdd} 359.9500n {vdd} 360.0500n 0 364.9500n 0 365.0500n {vdd} 369.9500n {vdd} 370.0500n 0 374.9500n 0 375.0500n {vdd} 379.9500n {vdd} 380.0500n 0 384.9500n 0 385.0500n {vdd} 389.9500n {vdd} 390.0500n 0 394.9500n 0 395.0500n {vdd} 399.9500n {vdd} 400.0500n 0 404.9500n 0 405.0500n {vdd} 409.9500n {vdd} 410.0500n 0 414.9500n 0 415.0500n {vdd} 419.9500n {vdd} 420.0500n 0 424.9500n 0 425.0500n {vdd} 429.9500n {vdd} 430.0500n 0 434.9500n 0 435.0500n {vdd} 439.9500n {vdd} 440.0500n 0 444.9500n 0 445.0500n {vdd} 449.9500n {vdd} 450.0500n 0 454.9500n 0 455.0500n {vdd} 459.9500n {vdd} 460.0500n 0 464.9500n 0 465.0500n {vdd} 469.9500n {vdd} 470.0500n 0 474.9500n 0 475.0500n {vdd} 479.9500n {vdd} 480.0500n 0 484.9500n 0 485.0500n {vdd} 489.9500n {vdd} 490.0500n 0 494.9500n 0 495.0500n {vdd} 499.9500n {vdd} 500.0500n 0 504.9500n 0 505.0500n {vdd} 509.9500n {vdd} 510.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VCE ce_s 0 PWL(0.0000n 0 55.2520n 0 55.3520n {vdd} 495.2520n {vdd} 495.3520n 0)
XBCE ce ce_s vbuf 0 sg13g2_buf_1
VWE we_s 0 PWL(0.0000n 0 65.2520n 0 65.3520n {vdd} 85.2520n {vdd} 85.3520n 0 95.2520n 0 95.3520n {vdd} 105.2520n {vdd} 105.3520n 0 115.2520n 0 115.3520n {vdd} 125.2520n {vdd} 125.3520n 0 135.2520n 0 135.3520n {vdd} 145.2520n {vdd} 145.3520n 0 175.2520n 0 175.3520n {vdd} 185.2520n {vdd} 185.3520n 0 215.2520n 0 215.3520n {vdd} 225.2520n {vdd} 225.3520n 0 245.2520n 0 245.3520n {vdd} 265.2520n {vdd} 265.3520n 0 275.2520n 0 275.3520n {vdd} 285.2520n {vdd} 285.3520n 0 305.2520n 0 305.3520n {vdd} 315.2520n {vdd} 315.3520n 0 325.2520n 0 325.3520n {vdd} 335.2520n {vdd} 335.3520n 0 355.2520n 0 355.3520n {vdd} 365.2520n {vdd} 365.3520n 0 375.2520n 0 375.3520n {vdd} 385.2520n {vdd} 385.3520n 0 415.2520n 0 415.3520n {vdd} 435.2520n {vdd} 435.3520n 0 465.2520n 0 465.3520n {vdd} 475.2520n {vdd} 475.3520n 0)
XBWE we we_s vbuf 0 sg13g2_buf_1
VA5 a5_s 0 PWL(0.0000n 0 55.2520n 0 55.3520n {vdd} 65.2520n {vdd} 65.3520n 0 75.2520n 0 75.3520n {vdd} 85.2520n {vdd} 85.3520n 0 95.2520n 0 95.3520n {vdd} 115.2520n {vdd} 115.3520n 0 135.2520n 0 135.3520n {vdd} 155.2520n {vdd} 155.3520n 0 195.2520n 0 195.3520n {vdd} 205.2520n {vdd} 205.3520n 0 215.2520n 0 215.3520n {vdd} 245.2520n {vdd} 245.3520n 0 275.2520n 0 275.3520n {vdd} 295.2520n {vdd} 295.3520n 0 375.2520n 0 375.3520n {vdd} 395.2520n {vdd} 395.3520n 0 415.2520n 0 415.3520n {vdd} 445.2520n {vdd} 445.3520n 0 465.2520n 0 465.3520n {vdd} 475.2520n {vdd} 475.3520n 0 485.2520n 0 485.3520n {vdd} 495.2520n {vdd} 495.3520n 0)
XBA5 a5 a5_s vbuf 0 sg13g2_buf_1
VA4 a4_s 0 PWL(0.0000n 0 55.2520n 0 55.3520n {vdd} 75.2520n {vdd} 75.3520n 0 85.2520n 0 85.3520n {vdd} 95.2520n {vdd} 95.3520n 0 115.2520n 0 115.3520n {vdd} 165.2520n {vdd} 165.3520n 0 175.2520n 0 175.3520n {vdd} 185.2520n {vdd} 185.3520n 0 215.2520n 0 215.3520n {vdd} 235.2520n {vdd} 235.3520n 0 255.2520n 0 255.3520n {vdd} 275.2520n {vdd} 275.3520n 0 295.2520n 0 295.3520n {vdd} 305.2520n {vdd} 305.3520n 0 325.2520n 0 325.3520n {vdd} 375.2520n {vdd} 375.3520n 0 395.2520n 0 395.3520n {vdd} 425.2520n {vdd} 425.3520n 0 465.2520n 0 465.3520n {vdd} 485.2520n {vdd} 485.3520n 0)
XBA4 a4 a4_s vbuf 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0.0000n 0 65.2520n 0 65.3520n {vdd} 85.2520n {vdd} 85.3520n 0 95.2520n 0 95.3520n {vdd} 165.2520n {vdd} 165.3520n 0 185.2520n 0 185.3520n {vdd} 195.2520n {vdd} 195.3520n 0 205.2520n 0 205.3520n {vdd} 235.2520n {vdd} 235.3520n 0 255.2520n 0 255.3520n {vdd} 275.2520n {vdd} 275.3520n 0 315.2520n 0 315.3520n {vdd} 325.2520n {vdd} 325.3520n 0 345.2520n 0 345.3520n {vdd} 355.2520n {vdd} 355.3520n 0 375.2520n 0 375.3520n {vdd} 395.2520n {vdd} 395.3520n 0 405.2520n 0 405.3520n {vdd} 415.2520n {vdd} 415.3520n 0 425.2520n 0 425.3520n {vdd} 475.2520n {vdd} 475.3520n 0)
XBA3 a3 a3_s vbuf 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0.0000n 0 85.2520n 0 85.3520n {vdd} 95.2520n {vdd} 95.3520n 0 135.2520n 0 135.3520n {vdd} 175.2520n {vdd} 175.3520n 0 195.2520n 0 195.3520n {vdd} 205.2520n {vdd} 205.3520n 0 235.2520n 0 235.3520n {vdd} 255.2520n {vdd} 255.3520n 0 315.2520n 0 315.3520n {vdd} 325.2520n {vdd} 325.3520n 0 355.2520n 0 355.3520n {vdd} 405.2520n {vdd} 405.3520n 0 415.2520n 0 415.3520n {vdd} 425.2520n {vdd} 425.3520n 0 445.2520n 0 445.3520n {vdd} 455.2520n {vdd} 455.3520n 0 465.2520n 0 465.3520n {vdd} 485.2520n {vdd} 485.3520n 0)
XBA2 a2 a2_s vbuf 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0.0000n 0 75.2520n 0 75.3520n {vdd} 115.2520n {vdd} 115.3520n 0 155.2520n 0 155.3520n {vdd} 195.2520n {vdd} 195.3520n 0 215.2520n 0 215.3520n {vdd} 235.2520n {vdd} 235.3520n 0 245.2520n 0 245.3520n {vdd} 255.2520n {vdd} 255.3520n 0 275.2520n 0 275.3520n {vdd} 315.2520n {vdd} 315.3520n 0 325.2520n 0 325.3520n {vdd} 345.2520n {vdd} 345.3520n 0 355.2520n 0 355.3520n {vdd} 375.2520n {vdd} 375.3520n 0 405.2520n 0 405.3520n {vdd} 415.2520n {vdd} 415.3520n 0 425.2520n 0 425.3520n {vdd} 495.2520n {vdd} 495.3520n 0)
XBA1 a1 a1_s vbuf 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0.0000n 0 55.2520n 0 55.3520n {vdd} 65.2520n {vdd} 65.3520n 0 85.2520n 0 85.3520n {vdd} 95.2520n {vdd} 95.3520n 0 155.2520n 0 155.3520n {vdd} 175.2520n {vdd} 175.3520n 0 185.2520n 0 185.3520n {vdd} 205.2520n {vdd} 205.3520n 0 215.2520n 0 215.3520n {vdd} 245.2520n {vdd} 245.3520n 0 325.2520n 0 325.3520n {vdd} 375.2520n {vdd} 375.3520n 0 395.2520n 0 395.3520n {vdd} 405.2520n {vdd} 405.3520n 0 425.2520n 0 425.3520n {vdd} 455.2520n {vdd} 455.3520n 0 475.2520n 0 475.3520n {vdd} 485.2520n {vdd} 485.3520n 0)
XBA0 a0 a0_s vbuf 0 sg13g2_buf_1
VD3 d3_s 0 PWL(0.0000n 0 95.2520n 0 95.3520n {vdd} 135.2520n {vdd} 135.3520n 0 245.2520n 0 245.3520n {vdd} 255.2520n {vdd} 255.3520n 0 275.2520n 0 275.3520n {vdd} 305.2520n {vdd} 305.3520n 0 325.2520n 0 325.3520n {vdd} 425.2520n {vdd} 425.3520n 0)
XBD3 d3 d3_s vbuf 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0.0000n 0 65.2520n 0 65.3520n {vdd} 95.2520n {vdd} 95.3520n 0 135.2520n 0 135.3520n {vdd} 255.2520n {vdd} 255.3520n 0 275.2520n 0 275.3520n {vdd} 415.2520n {vdd} 415.3520n 0)
XBD2 d2 d2_s vbuf 0 sg13g2_buf_1
VD1 d1_s 0 PWL(0.0000n 0 115.2520n 0 115.3520n {vdd} 135.2520n {vdd} 135.3520n 0 175.2520n 0 175.3520n {vdd} 215.2520n {vdd} 215.3520n 0 275.2520n 0 275.3520n {vdd} 305.2520n {vdd} 305.3520n 0 325.2520n 0 325.3520n {vdd} 415.2520n {vdd} 415.3520n 0 425.2520n 0 425.3520n {vdd} 465.2520n {vdd} 465.3520n 0)
XBD1 d1 d1_s vbuf 0 sg13g2_buf_1
VD0 d0_s 0 PWL(0.0000n 0 65.2520n 0 65.3520n {vdd} 75.2520n {vdd} 75.3520n 0 95.2520n 0 95.3520n {vdd} 115.2520n {vdd} 115.3520n 0 215.2520n 0 215.3520n {vdd} 245.2520n {vdd} 245.3520n 0 255.2520n 0 255.3520n {vdd} 355.2520n {vdd} 355.3520n 0)
XBD0 d0 d0_s vbuf 0 sg13g2_buf_1
VSLEEP sleep_s 0 PWL(0.0000n 0)
XBSLEEP sleep sleep_s vbuf 0 sg13g2_buf_1
VRST_N rst_n_s 0 PWL(0.0000n 0 12.0000n 0 12.1000n {vdd})
XBRST_N rst_n rst_n_s vbuf 0 sg13g2_buf_1
VFAST fast_s 0 PWL(0.0000n {fast*vdd} 65.2520n {fast*vdd} 65.3520n {(1-fast)*vdd} 75.2520n {(1-fast)*vdd} 75.3520n {fast*vdd} 85.2520n {fast*vdd} 85.3520n {(1-fast)*vdd} 115.2520n {(1-fast)*vdd} 115.3520n {fast*vdd} 125.2520n {fast*vdd} 125.3520n {(1-fast)*vdd} 135.2520n {(1-fast)*vdd} 135.3520n {fast*vdd} 145.2520n {fast*vdd} 145.3520n {(1-fast)*vdd} 155.2520n {(1-fast)*vdd} 155.3520n {fast*vdd} 175.2520n {fast*vdd} 175.3520n {(1-fast)*vdd} 195.2520n {(1-fast)*vdd} 195.3520n {fast*vdd} 205.2520n {fast*vdd} 205.3520n {(1-fast)*vdd} 215.2520n {(1-fast)*vdd} 215.3520n {fast*vdd} 235.2520n {fast*vdd} 235.3520n {(1-fast)*vdd} 245.2520n {(1-fast)*vdd} 245.3520n {fast*vdd} 255.2520n {fast*vdd} 255.3520n {(1-fast)*vdd} 265.2520n {(1-fast)*vdd} 265.3520n {fast*vdd} 275.2520n {fast*vdd} 275.3520n {(1-fast)*vdd} 295.2520n {(1-fast)*vdd} 295.3520n {fast*vdd} 305.2520n {fast*vdd} 305.3520n {(1-fast)*vdd} 315.2520n {(1-fast)*vdd} 315.3520n {fast*vdd} 325.2520n {fast*vdd} 325.3520n {(1-fast)*vdd} 335.2520n {(1-fast)*vdd} 335.3520n {fast*vdd} 345.2520n {fast*vdd} 345.3520n {(1-fast)*vdd} 355.2520n {(1-fast)*vdd} 355.3520n {fast*vdd} 365.2520n {fast*vdd} 365.3520n {(1-fast)*vdd} 385.2520n {(1-fast)*vdd} 385.3520n {fast*vdd} 395.2520n {fast*vdd} 395.3520n {(1-fast)*vdd} 405.2520n {(1-fast)*vdd} 405.3520n {fast*vdd} 415.2520n {fast*vdd} 415.3520n {(1-fast)*vdd} 425.2520n {(1-fast)*vdd} 425.3520n {fast*vdd} 445.2520n {fast*vdd} 445.3520n {(1-fast)*vdd} 455.2520n {(1-fast)*vdd} 455.3520n {fast*vdd} 475.2520n {fast*vdd} 475.3520n {(1-fast)*vdd} 495.2520n {(1-fast)*vdd} 495.3520n {fast*vdd})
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
* seeded random background (seed 2027)
.ic v(xdut.xcore.xarr.xc0_0.q)=0 v(xdut.xcore.xarr.xc0_0.qb)={vdd} v(xdut.xcore.xarr.xc0_1.q)={vdd} v(xdut.xcore.xarr.xc0_1.qb)=0 v(xdut.xcore.xarr.xc0_2.q)=0 v(xdut.xcore.xarr.xc0_2.qb)={vdd} v(xdut.xcore.xarr.xc0_3.q)=0 v(xdut.xcore.xarr.xc0_3.qb)={vdd} v(xdut.xcore.xarr.xc0_4.q)=0 v(xdut.xcore.xarr.xc0_4.qb)={vdd} v(xdut.xcore.xarr.xc0_5.q)={vdd} v(xdut.xcore.xarr.xc0_5.qb)=0 v(xdut.xcore.xarr.xc0_6.q)=0 v(xdut.xcore.xarr.xc0_6.qb)={vdd} v(xdut.xcore.xarr.xc0_7.q)={vdd} v(xdut.xcore.xarr.xc0_7.qb)=0 v(xdut.xcore.xarr.xc0_8.q)=0 v(xdut.xcore.xarr.xc0_8.qb)={vdd} v(xdut.xcore.xarr.xc0_9.q)={vdd} v(xdut.xcore.xarr.xc0_9.qb)=0 v(xdut.xcore.xarr.xc0_10.q)={vdd} v(xdut.xcore.xarr.xc0_10.qb)=0 v(xdut.xcore.xarr.xc0_11.q)={vdd} v(xdut.xcore.xarr.xc0_11.qb)=0 v(xdut.xcore.xarr.xc0_12.q)=0 v(xdut.xcore.xarr.xc0_12.qb)={vdd} v(xdut.xcore.xarr.xc0_13.q)=0 v(xdut.xcore.xarr.xc0_13.qb)={vdd} v(xdut.xcore.xarr.xc0_14.q)=0 v(xdut.xcore.xarr.xc0_14.qb)={vdd} v(xdut.xcore.xarr.xc0_15.q)=0 v(xdut.xcore.xarr.xc0_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc1_0.q)={vdd} v(xdut.xcore.xarr.xc1_0.qb)=0 v(xdut.xcore.xarr.xc1_1.q)=0 v(xdut.xcore.xarr.xc1_1.qb)={vdd} v(xdut.xcore.xarr.xc1_2.q)=0 v(xdut.xcore.xarr.xc1_2.qb)={vdd} v(xdut.xcore.xarr.xc1_3.q)=0 v(xdut.xcore.xarr.xc1_3.qb)={vdd} v(xdut.xcore.xarr.xc1_4.q)={vdd} v(xdut.xcore.xarr.xc1_4.qb)=0 v(xdut.xcore.xarr.xc1_5.q)={vdd} v(xdut.xcore.xarr.xc1_5.qb)=0 v(xdut.xcore.xarr.xc1_6.q)=0 v(xdut.xcore.xarr.xc1_6.qb)={vdd} v(xdut.xcore.xarr.xc1_7.q)={vdd} v(xdut.xcore.xarr.xc1_7.qb)=0 v(xdut.xcore.xarr.xc1_8.q)={vdd} v(xdut.xcore.xarr.xc1_8.qb)=0 v(xdut.xcore.xarr.xc1_9.q)=0 v(xdut.xcore.xarr.xc1_9.qb)={vdd} v(xdut.xcore.xarr.xc1_10.q)=0 v(xdut.xcore.xarr.xc1_10.qb)={vdd} v(xdut.xcore.xarr.xc1_11.q)=0 v(xdut.xcore.xarr.xc1_11.qb)={vdd} v(xdut.xcore.xarr.xc1_12.q)=0 v(xdut.xcore.xarr.xc1_12.qb)={vdd} v(xdut.xcore.xarr.xc1_13.q)={vdd} v(xdut.xcore.xarr.xc1_13.qb)=0 v(xdut.xcore.xarr.xc1_14.q)={vdd} v(xdut.xcore.xarr.xc1_14.qb)=0 v(xdut.xcore.xarr.xc1_15.q)={vdd} v(xdut.xcore.xarr.xc1_15.qb)=0
.ic v(xdut.xcore.xarr.xc2_0.q)={vdd} v(xdut.xcore.xarr.xc2_0.qb)=0 v(xdut.xcore.xarr.xc2_1.q)={vdd} v(xdut.xcore.xarr.xc2_1.qb)=0 v(xdut.xcore.xarr.xc2_2.q)={vdd} v(xdut.xcore.xarr.xc2_2.qb)=0 v(xdut.xcore.xarr.xc2_3.q)=0 v(xdut.xcore.xarr.xc2_3.qb)={vdd} v(xdut.xcore.xarr.xc2_4.q)=0 v(xdut.xcore.xarr.xc2_4.qb)={vdd} v(xdut.xcore.xarr.xc2_5.q)={vdd} v(xdut.xcore.xarr.xc2_5.qb)=0 v(xdut.xcore.xarr.xc2_6.q)=0 v(xdut.xcore.xarr.xc2_6.qb)={vdd} v(xdut.xcore.xarr.xc2_7.q)=0 v(xdut.xcore.xarr.xc2_7.qb)={vdd} v(xdut.xcore.xarr.xc2_8.q)={vdd} v(xdut.xcore.xarr.xc2_8.qb)=0 v(xdut.xcore.xarr.xc2_9.q)={vdd} v(xdut.xcore.xarr.xc2_9.qb)=0 v(xdut.xcore.xarr.xc2_10.q)=0 v(xdut.xcore.xarr.xc2_10.qb)={vdd} v(xdut.xcore.xarr.xc2_11.q)={vdd} v(xdut.xcore.xarr.xc2_11.qb)=0 v(xdut.xcore.xarr.xc2_12.q)=0 v(xdut.xcore.xarr.xc2_12.qb)={vdd} v(xdut.xcore.xarr.xc2_13.q)={vdd} v(xdut.xcore.xarr.xc2_13.qb)=0 v(xdut.xcore.xarr.xc2_14.q)=0 v(xdut.xcore.xarr.xc2_14.qb)={vdd} v(xdut.xcore.xarr.xc2_15.q)=0 v(xdut.xcore.xarr.xc2_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc3_0.q)=0 v(xdut.xcore.xarr.xc3_0.qb)={vdd} v(xdut.xcore.xarr.xc3_1.q)=0 v(xdut.xcore.xarr.xc3_1.qb)={vdd} v(xdut.xcore.xarr.xc3_2.q)=0 v(xdut.xcore.xarr.xc3_2.qb)={vdd} v(xdut.xcore.xarr.xc3_3.q)={vdd} v(xdut.xcore.xarr.xc3_3.qb)=0 v(xdut.xcore.xarr.xc3_4.q)={vdd} v(xdut.xcore.xarr.xc3_4.qb)=0 v(xdut.xcore.xarr.xc3_5.q)=0 v(xdut.xcore.xarr.xc3_5.qb)={vdd} v(xdut.xcore.xarr.xc3_6.q)=0 v(xdut.xcore.xarr.xc3_6.qb)={vdd} v(xdut.xcore.xarr.xc3_7.q)={vdd} v(xdut.xcore.xarr.xc3_7.qb)=0 v(xdut.xcore.xarr.xc3_8.q)={vdd} v(xdut.xcore.xarr.xc3_8.qb)=0 v(xdut.xcore.xarr.xc3_9.q)={vdd} v(xdut.xcore.xarr.xc3_9.qb)=0 v(xdut.xcore.xarr.xc3_10.q)=0 v(xdut.xcore.xarr.xc3_10.qb)={vdd} v(xdut.xcore.xarr.xc3_11.q)={vdd} v(xdut.xcore.xarr.xc3_11.qb)=0 v(xdut.xcore.xarr.xc3_12.q)={vdd} v(xdut.xcore.xarr.xc3_12.qb)=0 v(xdut.xcore.xarr.xc3_13.q)=0 v(xdut.xcore.xarr.xc3_13.qb)={vdd} v(xdut.xcore.xarr.xc3_14.q)={vdd} v(xdut.xcore.xarr.xc3_14.qb)=0 v(xdut.xcore.xarr.xc3_15.q)={vdd} v(xdut.xcore.xarr.xc3_15.qb)=0
.ic v(xdut.xcore.xarr.xc4_0.q)={vdd} v(xdut.xcore.xarr.xc4_0.qb)=0 v(xdut.xcore.xarr.xc4_1.q)=0 v(xdut.xcore.xarr.xc4_1.qb)={vdd} v(xdut.xcore.xarr.xc4_2.q)={vdd} v(xdut.xcore.xarr.xc4_2.qb)=0 v(xdut.xcore.xarr.xc4_3.q)={vdd} v(xdut.xcore.xarr.xc4_3.qb)=0 v(xdut.xcore.xarr.xc4_4.q)=0 v(xdut.xcore.xarr.xc4_4.qb)={vdd} v(xdut.xcore.xarr.xc4_5.q)=0 v(xdut.xcore.xarr.xc4_5.qb)={vdd} v(xdut.xcore.xarr.xc4_6.q)=0 v(xdut.xcore.xarr.xc4_6.qb)={vdd} v(xdut.xcore.xarr.xc4_7.q)=0 v(xdut.xcore.xarr.xc4_7.qb)={vdd} v(xdut.xcore.xarr.xc4_8.q)={vdd} v(xdut.xcore.xarr.xc4_8.qb)=0 v(xdut.xcore.xarr.xc4_9.q)=0 v(xdut.xcore.xarr.xc4_9.qb)={vdd} v(xdut.xcore.xarr.xc4_10.q)=0 v(xdut.xcore.xarr.xc4_10.qb)={vdd} v(xdut.xcore.xarr.xc4_11.q)={vdd} v(xdut.xcore.xarr.xc4_11.qb)=0 v(xdut.xcore.xarr.xc4_12.q)={vdd} v(xdut.xcore.xarr.xc4_12.qb)=0 v(xdut.xcore.xarr.xc4_13.q)={vdd} v(xdut.xcore.xarr.xc4_13.qb)=0 v(xdut.xcore.xarr.xc4_14.q)=0 v(xdut.xcore.xarr.xc4_14.qb)={vdd} v(xdut.xcore.xarr.xc4_15.q)=0 v(xdut.xcore.xarr.xc4_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc5_0.q)={vdd} v(xdut.xcore.xarr.xc5_0.qb)=0 v(xdut.xcore.xarr.xc5_1.q)=0 v(xdut.xcore.xarr.xc5_1.qb)={vdd} v(xdut.xcore.xarr.xc5_2.q)={vdd} v(xdut.xcore.xarr.xc5_2.qb)=0 v(xdut.xcore.xarr.xc5_3.q)=0 v(xdut.xcore.xarr.xc5_3.qb)={vdd} v(xdut.xcore.xarr.xc5_4.q)=0 v(xdut.xcore.xarr.xc5_4.qb)={vdd} v(xdut.xcore.xarr.xc5_5.q)={vdd} v(xdut.xcore.xarr.xc5_5.qb)=0 v(xdut.xcore.xarr.xc5_6.q)=0 v(xdut.xcore.xarr.xc5_6.qb)={vdd} v(xdut.xcore.xarr.xc5_7.q)=0 v(xdut.xcore.xarr.xc5_7.qb)={vdd} v(xdut.xcore.xarr.xc5_8.q)={vdd} v(xdut.xcore.xarr.xc5_8.qb)=0 v(xdut.xcore.xarr.xc5_9.q)={vdd} v(xdut.xcore.xarr.xc5_9.qb)=0 v(xdut.xcore.xarr.xc5_10.q)={vdd} v(xdut.xcore.xarr.xc5_10.qb)=0 v(xdut.xcore.xarr.xc5_11.q)={vdd} v(xdut.xcore.xarr.xc5_11.qb)=0 v(xdut.xcore.xarr.xc5_12.q)={vdd} v(xdut.xcore.xarr.xc5_12.qb)=0 v(xdut.xcore.xarr.xc5_13.q)={vdd} v(xdut.xcore.xarr.xc5_13.qb)=0 v(xdut.xcore.xarr.xc5_14.q)={vdd} v(xdut.xcore.xarr.xc5_14.qb)=0 v(xdut.xcore.xarr.xc5_15.q)=0 v(xdut.xcore.xarr.xc5_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc6_0.q)=0 v(xdut.xcore.xarr.xc6_0.qb)={vdd} v(xdut.xcore.xarr.xc6_1.q)=0 v(xdut.xcore.xarr.xc6_1.qb)={vdd} v(xdut.xcore.xarr.xc6_2.q)=0 v(xdut.xcore.xarr.xc6_2.qb)={vdd} v(xdut.xcore.xarr.xc6_3.q)=0 v(xdut.xcore.xarr.xc6_3.qb)={vdd} v(xdut.xcore.xarr.xc6_4.q)=0 v(xdut.xcore.xarr.xc6_4.qb)={vdd} v(xdut.xcore.xarr.xc6_5.q)=0 v(xdut.xcore.xarr.xc6_5.qb)={vdd} v(xdut.xcore.xarr.xc6_6.q)=0 v(xdut.xcore.xarr.xc6_6.qb)={vdd} v(xdut.xcore.xarr.xc6_7.q)={vdd} v(xdut.xcore.xarr.xc6_7.qb)=0 v(xdut.xcore.xarr.xc6_8.q)={vdd} v(xdut.xcore.xarr.xc6_8.qb)=0 v(xdut.xcore.xarr.xc6_9.q)={vdd} v(xdut.xcore.xarr.xc6_9.qb)=0 v(xdut.xcore.xarr.xc6_10.q)={vdd} v(xdut.xcore.xarr.xc6_10.qb)=0 v(xdut.xcore.xarr.xc6_11.q)={vdd} v(xdut.xcore.xarr.xc6_11.qb)=0 v(xdut.xcore.xarr.xc6_12.q)=0 v(xdut.xcore.xarr.xc6_12.qb)={vdd} v(xdut.xcore.xarr.xc6_13.q)={vdd} v(xdut.xcore.xarr.xc6_13.qb)=0 v(xdut.xcore.xarr.xc6_14.q)=0 v(xdut.xcore.xarr.xc6_14.qb)={vdd} v(xdut.xcore.xarr.xc6_15.q)={vdd} v(xdut.xcore.xarr.xc6_15.qb)=0
.ic v(xdut.xcore.xarr.xc7_0.q)={vdd} v(xdut.xcore.xarr.xc7_0.qb)=0 v(xdut.xcore.xarr.xc7_1.q)=0 v(xdut.xcore.xarr.xc7_1.qb)={vdd} v(xdut.xcore.xarr.xc7_2.q)={vdd} v(xdut.xcore.xarr.xc7_2.qb)=0 v(xdut.xcore.xarr.xc7_3.q)=0 v(xdut.xcore.xarr.xc7_3.qb)={vdd} v(xdut.xcore.xarr.xc7_4.q)=0 v(xdut.xcore.xarr.xc7_4.qb)={vdd} v(xdut.xcore.xarr.xc7_5.q)=0 v(xdut.xcore.xarr.xc7_5.qb)={vdd} v(xdut.xcore.xarr.xc7_6.q)=0 v(xdut.xcore.xarr.xc7_6.qb)={vdd} v(xdut.xcore.xarr.xc7_7.q)=0 v(xdut.xcore.xarr.xc7_7.qb)={vdd} v(xdut.xcore.xarr.xc7_8.q)=0 v(xdut.xcore.xarr.xc7_8.qb)={vdd} v(xdut.xcore.xarr.xc7_9.q)=0 v(xdut.xcore.xarr.xc7_9.qb)={vdd} v(xdut.xcore.xarr.xc7_10.q)={vdd} v(xdut.xcore.xarr.xc7_10.qb)=0 v(xdut.xcore.xarr.xc7_11.q)=0 v(xdut.xcore.xarr.xc7_11.qb)={vdd} v(xdut.xcore.xarr.xc7_12.q)={vdd} v(xdut.xcore.xarr.xc7_12.qb)=0 v(xdut.xcore.xarr.xc7_13.q)=0 v(xdut.xcore.xarr.xc7_13.qb)={vdd} v(xdut.xcore.xarr.xc7_14.q)={vdd} v(xdut.xcore.xarr.xc7_14.qb)=0 v(xdut.xcore.xarr.xc7_15.q)=0 v(xdut.xcore.xarr.xc7_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc8_0.q)={vdd} v(xdut.xcore.xarr.xc8_0.qb)=0 v(xdut.xcore.xarr.xc8_1.q)=0 v(xdut.xcore.xarr.xc8_1.qb)={vdd} v(xdut.xcore.xarr.xc8_2.q)={vdd} v(xdut.xcore.xarr.xc8_2.qb)=0 v(xdut.xcore.xarr.xc8_3.q)=0 v(xdut.xcore.xarr.xc8_3.qb)={vdd} v(xdut.xcore.xarr.xc8_4.q)=0 v(xdut.xcore.xarr.xc8_4.qb)={vdd} v(xdut.xcore.xarr.xc8_5.q)=0 v(xdut.xcore.xarr.xc8_5.qb)={vdd} v(xdut.xcore.xarr.xc8_6.q)={vdd} v(xdut.xcore.xarr.xc8_6.qb)=0 v(xdut.xcore.xarr.xc8_7.q)={vdd} v(xdut.xcore.xarr.xc8_7.qb)=0 v(xdut.xcore.xarr.xc8_8.q)=0 v(xdut.xcore.xarr.xc8_8.qb)={vdd} v(xdut.xcore.xarr.xc8_9.q)=0 v(xdut.xcore.xarr.xc8_9.qb)={vdd} v(xdut.xcore.xarr.xc8_10.q)=0 v(xdut.xcore.xarr.xc8_10.qb)={vdd} v(xdut.xcore.xarr.xc8_11.q)={vdd} v(xdut.xcore.xarr.xc8_11.qb)=0 v(xdut.xcore.xarr.xc8_12.q)=0 v(xdut.xcore.xarr.xc8_12.qb)={vdd} v(xdut.xcore.xarr.xc8_13.q)=0 v(xdut.xcore.xarr.xc8_13.qb)={vdd} v(xdut.xcore.xarr.xc8_14.q)=0 v(xdut.xcore.xarr.xc8_14.qb)={vdd} v(xdut.xcore.xarr.xc8_15.q)={vdd} v(xdut.xcore.xarr.xc8_15.qb)=0
.ic v(xdut.xcore.xarr.xc9_0.q)=0 v(xdut.xcore.xarr.xc9_0.qb)={vdd} v(xdut.xcore.xarr.xc9_1.q)=0 v(xdut.xcore.xarr.xc9_1.qb)={vdd} v(xdut.xcore.xarr.xc9_2.q)={vdd} v(xdut.xcore.xarr.xc9_2.qb)=0 v(xdut.xcore.xarr.xc9_3.q)={vdd} v(xdut.xcore.xarr.xc9_3.qb)=0 v(xdut.xcore.xarr.xc9_4.q)=0 v(xdut.xcore.xarr.xc9_4.qb)={vdd} v(xdut.xcore.xarr.xc9_5.q)={vdd} v(xdut.xcore.xarr.xc9_5.qb)=0 v(xdut.xcore.xarr.xc9_6.q)={vdd} v(xdut.xcore.xarr.xc9_6.qb)=0 v(xdut.xcore.xarr.xc9_7.q)={vdd} v(xdut.xcore.xarr.xc9_7.qb)=0 v(xdut.xcore.xarr.xc9_8.q)={vdd} v(xdut.xcore.xarr.xc9_8.qb)=0 v(xdut.xcore.xarr.xc9_9.q)={vdd} v(xdut.xcore.xarr.xc9_9.qb)=0 v(xdut.xcore.xarr.xc9_10.q)=0 v(xdut.xcore.xarr.xc9_10.qb)={vdd} v(xdut.xcore.xarr.xc9_11.q)=0 v(xdut.xcore.xarr.xc9_11.qb)={vdd} v(xdut.xcore.xarr.xc9_12.q)=0 v(xdut.xcore.xarr.xc9_12.qb)={vdd} v(xdut.xcore.xarr.xc9_13.q)={vdd} v(xdut.xcore.xarr.xc9_13.qb)=0 v(xdut.xcore.xarr.xc9_14.q)={vdd} v(xdut.xcore.xarr.xc9_14.qb)=0 v(xdut.xcore.xarr.xc9_15.q)={vdd} v(xdut.xcore.xarr.xc9_15.qb)=0
.ic v(xdut.xcore.xarr.xc10_0.q)=0 v(xdut.xcore.xarr.xc10_0.qb)={vdd} v(xdut.xcore.xarr.xc10_1.q)=0 v(xdut.xcore.xarr.xc10_1.qb)={vdd} v(xdut.xcore.xarr.xc10_2.q)={vdd} v(xdut.xcore.xarr.xc10_2.qb)=0 v(xdut.xcore.xarr.xc10_3.q)=0 v(xdut.xcore.xarr.xc10_3.qb)={vdd} v(xdut.xcore.xarr.xc10_4.q)=0 v(xdut.xcore.xarr.xc10_4.qb)={vdd} v(xdut.xcore.xarr.xc10_5.q)=0 v(xdut.xcore.xarr.xc10_5.qb)={vdd} v(xdut.xcore.xarr.xc10_6.q)=0 v(xdut.xcore.xarr.xc10_6.qb)={vdd} v(xdut.xcore.xarr.xc10_7.q)=0 v(xdut.xcore.xarr.xc10_7.qb)={vdd} v(xdut.xcore.xarr.xc10_8.q)={vdd} v(xdut.xcore.xarr.xc10_8.qb)=0 v(xdut.xcore.xarr.xc10_9.q)=0 v(xdut.xcore.xarr.xc10_9.qb)={vdd} v(xdut.xcore.xarr.xc10_10.q)=0 v(xdut.xcore.xarr.xc10_10.qb)={vdd} v(xdut.xcore.xarr.xc10_11.q)={vdd} v(xdut.xcore.xarr.xc10_11.qb)=0 v(xdut.xcore.xarr.xc10_12.q)={vdd} v(xdut.xcore.xarr.xc10_12.qb)=0 v(xdut.xcore.xarr.xc10_13.q)=0 v(xdut.xcore.xarr.xc10_13.qb)={vdd} v(xdut.xcore.xarr.xc10_14.q)={vdd} v(xdut.xcore.xarr.xc10_14.qb)=0 v(xdut.xcore.xarr.xc10_15.q)=0 v(xdut.xcore.xarr.xc10_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc11_0.q)={vdd} v(xdut.xcore.xarr.xc11_0.qb)=0 v(xdut.xcore.xarr.xc11_1.q)={vdd} v(xdut.xcore.xarr.xc11_1.qb)=0 v(xdut.xcore.xarr.xc11_2.q)=0 v(xdut.xcore.xarr.xc11_2.qb)={vdd} v(xdut.xcore.xarr.xc11_3.q)=0 v(xdut.xcore.xarr.xc11_3.qb)={vdd} v(xdut.xcore.xarr.xc11_4.q)={vdd} v(xdut.xcore.xarr.xc11_4.qb)=0 v(xdut.xcore.xarr.xc11_5.q)=0 v(xdut.xcore.xarr.xc11_5.qb)={vdd} v(xdut.xcore.xarr.xc11_6.q)=0 v(xdut.xcore.xarr.xc11_6.qb)={vdd} v(xdut.xcore.xarr.xc11_7.q)={vdd} v(xdut.xcore.xarr.xc11_7.qb)=0 v(xdut.xcore.xarr.xc11_8.q)={vdd} v(xdut.xcore.xarr.xc11_8.qb)=0 v(xdut.xcore.xarr.xc11_9.q)={vdd} v(xdut.xcore.xarr.xc11_9.qb)=0 v(xdut.xcore.xarr.xc11_10.q)=0 v(xdut.xcore.xarr.xc11_10.qb)={vdd} v(xdut.xcore.xarr.xc11_11.q)={vdd} v(xdut.xcore.xarr.xc11_11.qb)=0 v(xdut.xcore.xarr.xc11_12.q)={vdd} v(xdut.xcore.xarr.xc11_12.qb)=0 v(xdut.xcore.xarr.xc11_13.q)={vdd} v(xdut.xcore.xarr.xc11_13.qb)=0 v(xdut.xcore.xarr.xc11_14.q)={vdd} v(xdut.xcore.xarr.xc11_14.qb)=0 v(xdut.xcore.xarr.xc11_15.q)=0 v(xdut.xcore.xarr.xc11_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc12_0.q)={vdd} v(xdut.xcore.xarr.xc12_0.qb)=0 v(xdut.xcore.xarr.xc12_1.q)=0 v(xdut.xcore.xarr.xc12_1.qb)={vdd} v(xdut.xcore.xarr.xc12_2.q)=0 v(xdut.xcore.xarr.xc12_2.qb)={vdd} v(xdut.xcore.xarr.xc12_3.q)=0 v(xdut.xcore.xarr.xc12_3.qb)={vdd} v(xdut.xcore.xarr.xc12_4.q)={vdd} v(xdut.xcore.xarr.xc12_4.qb)=0 v(xdut.xcore.xarr.xc12_5.q)={vdd} v(xdut.xcore.xarr.xc12_5.qb)=0 v(xdut.xcore.xarr.xc12_6.q)={vdd} v(xdut.xcore.xarr.xc12_6.qb)=0 v(xdut.xcore.xarr.xc12_7.q)=0 v(xdut.xcore.xarr.xc12_7.qb)={vdd} v(xdut.xcore.xarr.xc12_8.q)={vdd} v(xdut.xcore.xarr.xc12_8.qb)=0 v(xdut.xcore.xarr.xc12_9.q)=0 v(xdut.xcore.xarr.xc12_9.qb)={vdd} v(xdut.xcore.xarr.xc12_10.q)=0 v(xdut.xcore.xarr.xc12_10.qb)={vdd} v(xdut.xcore.xarr.xc12_11.q)=0 v(xdut.xcore.xarr.xc12_11.qb)={vdd} v(xdut.xcore.xarr.xc12_12.q)={vdd} v(xdut.xcore.xarr.xc12_12.qb)=0 v(xdut.xcore.xarr.xc12_13.q)=0 v(xdut.xcore.xarr.xc12_13.qb)={vdd} v(xdut.xcore.xarr.xc12_14.q)=0 v(xdut.xcore.xarr.xc12_14.qb)={vdd} v(xdut.xcore.xarr.xc12_15.q)=0 v(xdut.xcore.xarr.xc12_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc13_0.q)=0 v(xdut.xcore.xarr.xc13_0.qb)={vdd} v(xdut.xcore.xarr.xc13_1.q)={vdd} v(xdut.xcore.xarr.xc13_1.qb)=0 v(xdut.xcore.xarr.xc13_2.q)={vdd} v(xdut.xcore.xarr.xc13_2.qb)=0 v(xdut.xcore.xarr.xc13_3.q)=0 v(xdut.xcore.xarr.xc13_3.qb)={vdd} v(xdut.xcore.xarr.xc13_4.q)={vdd} v(xdut.xcore.xarr.xc13_4.qb)=0 v(xdut.xcore.xarr.xc13_5.q)=0 v(xdut.xcore.xarr.xc13_5.qb)={vdd} v(xdut.xcore.xarr.xc13_6.q)=0 v(xdut.xcore.xarr.xc13_6.qb)={vdd} v(xdut.xcore.xarr.xc13_7.q)={vdd} v(xdut.xcore.xarr.xc13_7.qb)=0 v(xdut.xcore.xarr.xc13_8.q)=0 v(xdut.xcore.xarr.xc13_8.qb)={vdd} v(xdut.xcore.xarr.xc13_9.q)={vdd} v(xdut.xcore.xarr.xc13_9.qb)=0 v(xdut.xcore.xarr.xc13_10.q)=0 v(xdut.xcore.xarr.xc13_10.qb)={vdd} v(xdut.xcore.xarr.xc13_11.q)=0 v(xdut.xcore.xarr.xc13_11.qb)={vdd} v(xdut.xcore.xarr.xc13_12.q)={vdd} v(xdut.xcore.xarr.xc13_12.qb)=0 v(xdut.xcore.xarr.xc13_13.q)=0 v(xdut.xcore.xarr.xc13_13.qb)={vdd} v(xdut.xcore.xarr.xc13_14.q)=0 v(xdut.xcore.xarr.xc13_14.qb)={vdd} v(xdut.xcore.xarr.xc13_15.q)=0 v(xdut.xcore.xarr.xc13_15.qb)={vdd}
.ic v(xdut.xcore.xarr.xc14_0.q)=0 v(xdut.xcore.xarr.xc14_0.qb)={vdd} v(xdut.xcore.xarr.xc14_1.q)=0 v(xdut.xcore.xarr.xc14_1.qb)={vdd} v(xdut.xcore.xarr.xc14_2.q)=0 v(xdut.xcore.xarr.xc14_2.qb)={vdd} v(xdut.xcore.xarr.xc14_3.q)=0 v(xdut.xcore.xarr.xc14_3.qb)={vdd} v(xdut.xcore.xarr.xc14_4.q)=0 v(xdut.xcore.xarr.xc14_4.qb)={vdd} v(xdut.xcore.xarr.xc14_5.q)=0 v(xdut.xcore.xarr.xc14_5.qb)={vdd} v(xdut.xcore.xarr.xc14_6.q)={vdd} v(xdut.xcore.xarr.xc14_6.qb)=0 v(xdut.xcore.xarr.xc14_7.q)={vdd} v(xdut.xcore.xarr.xc14_7.qb)=0 v(xdut.xcore.xarr.xc14_8.q)=0 v(xdut.xcore.xarr.xc14_8.qb)={vdd} v(xdut.xcore.xarr.xc14_9.q)=0 v(xdut.xcore.xarr.xc14_9.qb)={vdd} v(xdut.xcore.xarr.xc14_10.q)=0 v(xdut.xcore.xarr.xc14_10.qb)={vdd} v(xdut.xcore.xarr.xc14_11.q)={vdd} v(xdut.xcore.xarr.xc14_11.qb)=0 v(xdut.xcore.xarr.xc14_12.q)={vdd} v(xdut.xcore.xarr.xc14_12.qb)=0 v(xdut.xcore.xarr.xc14_13.q)=0 v(xdut.xcore.xarr.xc14_13.qb)={vdd} v(xdut.xcore.xarr.xc14_14.q)=0 v(xdut.xcore.xarr.xc14_14.qb)={vdd} v(xdut.xcore.xarr.xc14_15.q)={vdd} v(xdut.xcore.xarr.xc14_15.qb)=0
.ic v(xdut.xcore.xarr.xc15_0.q)={vdd} v(xdut.xcore.xarr.xc15_0.qb)=0 v(xdut.xcore.xarr.xc15_1.q)=0 v(xdut.xcore.xarr.xc15_1.qb)={vdd} v(xdut.xcore.xarr.xc15_2.q)={vdd} v(xdut.xcore.xarr.xc15_2.qb)=0 v(xdut.xcore.xarr.xc15_3.q)=0 v(xdut.xcore.xarr.xc15_3.qb)={vdd} v(xdut.xcore.xarr.xc15_4.q)=0 v(xdut.xcore.xarr.xc15_4.qb)={vdd} v(xdut.xcore.xarr.xc15_5.q)={vdd} v(xdut.xcore.xarr.xc15_5.qb)=0 v(xdut.xcore.xarr.xc15_6.q)=0 v(xdut.xcore.xarr.xc15_6.qb)={vdd} v(xdut.xcore.xarr.xc15_7.q)={vdd} v(xdut.xcore.xarr.xc15_7.qb)=0 v(xdut.xcore.xarr.xc15_8.q)={vdd} v(xdut.xcore.xarr.xc15_8.qb)=0 v(xdut.xcore.xarr.xc15_9.q)=0 v(xdut.xcore.xarr.xc15_9.qb)={vdd} v(xdut.xcore.xarr.xc15_10.q)=0 v(xdut.xcore.xarr.xc15_10.qb)={vdd} v(xdut.xcore.xarr.xc15_11.q)={vdd} v(xdut.xcore.xarr.xc15_11.qb)=0 v(xdut.xcore.xarr.xc15_12.q)=0 v(xdut.xcore.xarr.xc15_12.qb)={vdd} v(xdut.xcore.xarr.xc15_13.q)={vdd} v(xdut.xcore.xarr.xc15_13.qb)=0 v(xdut.xcore.xarr.xc15_14.q)=0 v(xdut.xcore.xarr.xc15_14.qb)={vdd} v(xdut.xcore.xarr.xc15_15.q)={vdd} v(xdut.xcore.xarr.xc15_15.qb)=0
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xcore.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xcore.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(ce) v(we) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(d3) v(d2) v(d1) v(d0) v(fast)
.tran 50p 506.0n 0 2.0n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata random.dat v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(ce) v(we) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(d3) v(d2) v(d1) v(d0) v(fast)
.endc
.end

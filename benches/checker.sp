* MIYO checker: checkerboard and inverse on 16 words, every cell read out at the end
* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* each Q drives a kit flip-flop's D pin and 10 fF of wire.
.include spice/miyo_top.sp
.include spice/array_ic.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd} 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd} 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 189.9500n {vdd} 190.0500n 0 194.9500n 0 195.0500n {vdd} 199.9500n {vdd} 200.0500n 0 204.9500n 0 205.0500n {vdd} 209.9500n {vdd} 210.0500n 0 214.9500n 0 215.0500n {vdd} 219.9500n {vdd} 220.0500n 0 224.9500n 0 225.0500n {vdd} 229.9500n {vdd} 230.0500n 0 234.9500n 0 235.0500n {vdd} 239.9500n {vdd} 240.0500n 0 244.9500n 0 245.0500n {vdd} 249.9500n {vdd} 250.0500n 0 254.9500n 0 255.0500n {vdd} 259.9500n {vdd} 260.0500n 0 264.9500n 0 265.0500n {vdd} 269.9500n {vdd} 270.0500n 0 274.9500n 0 275.0500n {vdd} 279.9500n {vdd} 280.0500n 0 284.9500n 0 285.0500n {vdd} 289.9500n {vdd} 290.0500n 0 294.9500n 0 295.0500n {vdd} 299.9500n {vdd} 300.0500n 0 304.9500n 0 305.0500n {vdd} 309.9500n {vdd} 310.0500n 0 314.9500n 0 315.0500n {vdd} 319.9500n {vdd} 320.0500n 0 324.9500n 0 325.0500n {vdd} 329.9500n {vdd} 330.0500n 0 334.9500n 0 335.0500n {vdd} 339.9500n {vdd} 340.0500n 0 344.9500n 0 345.0500n {vdd} 349.9500n {vdd} 350.0500n 0 354.9500n 0 355.0500n {vdd} 359.9500n {vdd} 360.0500n 0 364.9500n 0 365.0500n {vdd} 369.9500n {vdd} 370.0500n 0 374.9500n 0 375.0500n {vdd} 379.9500n {vdd} 380.0500n 0 384.9500n 0 385.0500n {vdd} 389.9500n {vdd} 390.0500n 0 394.9500n 0 395.0500n {vdd} 399.9500n {vdd} 400.0500n 0 404.9500n 0 405.0500n {vdd} 409.9500n {vdd} 410.0500n 0 414.9500n 0 415.0500n {vdd} 419.9500n {vdd} 420.0500n 0 424.9500n 0 425.0500n {vdd} 429.9500n {vdd} 430.0500n 0 434.9500n 0 435.0500n {vdd} 439.9500n {vdd} 440.0500n 0 444.9500n 0 445.0500n {vdd} 449.9500n {vdd} 450.0500n 0 454.9500n 0 455.0500n {vdd} 459.9500n {vdd} 460.0500n 0 464.9500n 0 465.0500n {vdd} 469.9500n {vdd} 470.0500n 0 474.9500n 0 475.0500n {vdd} 479.9500n {vdd} 480.0500n 0 484.9500n 0 485.0500n {vdd} 489.9500n {vdd} 490.0500n 0 494.9500n 0 495.0500n {vdd} 499.9500n {vdd} 500.0500n 0 504.9500n 0 505.0500n {vdd} 509.9500n {vdd} 510.0500n 0 514.9500n 0 515.0500n {vdd} 519.9500n {vdd} 520.0500n 0 524.9500n 0 525.0500n {vdd} 529.9500n {vdd} 530.0500n 0 534.9500n 0 535.0500n {vdd} 539.9500n {vdd} 540.0500n 0 544.9500n 0 545.0500n {vdd} 549.9500n {vdd} 550.0500n 0 554.9500n 0 555.0500n {vdd} 559.9500n {vdd} 560.0500n 0 564.9500n 0 565.0500n {vdd} 569.9500n {vdd} 570.0500n 0 574.9500n 0 575.0500n {vdd} 579.9500n {vdd} 580.0500n 0 584.9500n 0 585.0500n {vdd} 589.9500n {vdd} 590.0500n 0 594.9500n 0 595.0500n {vdd} 599.9500n {vdd} 600.0500n 0 604.9500n 0 605.0500n {vdd} 609.9500n {vdd} 610.0500n 0 614.9500n 0 615.0500n {vdd} 619.9500n {vdd} 620.0500n 0 624.9500n 0 625.0500n {vdd} 629.9500n {vdd} 630.0500n 0 634.9500n 0 635.0500n {vdd} 639.9500n {vdd} 640.0500n 0 644.9500n 0 645.0500n {vdd} 649.9500n {vdd} 650.0500n 0 654.9500n 0 655.0500n {vdd} 659.9500n {vdd} 660.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VCE ce_s 0 PWL(0.0000n 0 9.9500n 0 10.0500n {vdd} 649.9500n {vdd} 650.0500n 0)
XBCE ce ce_s vbuf 0 sg13g2_buf_1
VWE we_s 0 PWL(0.0000n 0 9.9500n 0 10.0500n {vdd} 169.9500n {vdd} 170.0500n 0 329.9500n 0 330.0500n {vdd} 489.9500n {vdd} 490.0500n 0)
XBWE we we_s vbuf 0 sg13g2_buf_1
VA5 a5_s 0 PWL(0.0000n 0 89.9500n 0 90.0500n {vdd} 169.9500n {vdd} 170.0500n 0 249.9500n 0 250.0500n {vdd} 329.9500n {vdd} 330.0500n 0 409.9500n 0 410.0500n {vdd} 569.9500n {vdd} 570.0500n 0)
XBA5 a5 a5_s vbuf 0 sg13g2_buf_1
VA4 a4_s 0 PWL(0.0000n 0 49.9500n 0 50.0500n {vdd} 89.9500n {vdd} 90.0500n 0 129.9500n 0 130.0500n {vdd} 169.9500n {vdd} 170.0500n 0 209.9500n 0 210.0500n {vdd} 249.9500n {vdd} 250.0500n 0 289.9500n 0 290.0500n {vdd} 329.9500n {vdd} 330.0500n 0 369.9500n 0 370.0500n {vdd} 409.9500n {vdd} 410.0500n 0 449.9500n 0 450.0500n {vdd} 529.9500n {vdd} 530.0500n 0 569.9500n 0 570.0500n {vdd} 609.9500n {vdd} 610.0500n 0)
XBA4 a4 a4_s vbuf 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0.0000n 0 29.9500n 0 30.0500n {vdd} 49.9500n {vdd} 50.0500n 0 69.9500n 0 70.0500n {vdd} 89.9500n {vdd} 90.0500n 0 109.9500n 0 110.0500n {vdd} 129.9500n {vdd} 130.0500n 0 149.9500n 0 150.0500n {vdd} 169.9500n {vdd} 170.0500n 0 189.9500n 0 190.0500n {vdd} 209.9500n {vdd} 210.0500n 0 229.9500n 0 230.0500n {vdd} 249.9500n {vdd} 250.0500n 0 269.9500n 0 270.0500n {vdd} 289.9500n {vdd} 290.0500n 0 309.9500n 0 310.0500n {vdd} 329.9500n {vdd} 330.0500n 0 349.9500n 0 350.0500n {vdd} 369.9500n {vdd} 370.0500n 0 389.9500n 0 390.0500n {vdd} 409.9500n {vdd} 410.0500n 0 429.9500n 0 430.0500n {vdd} 449.9500n {vdd} 450.0500n 0 469.9500n 0 470.0500n {vdd} 509.9500n {vdd} 510.0500n 0 529.9500n 0 530.0500n {vdd} 549.9500n {vdd} 550.0500n 0 569.9500n 0 570.0500n {vdd} 589.9500n {vdd} 590.0500n 0 609.9500n 0 610.0500n {vdd} 629.9500n {vdd} 630.0500n 0)
XBA3 a3 a3_s vbuf 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0.0000n 0 19.9500n 0 20.0500n {vdd} 29.9500n {vdd} 30.0500n 0 39.9500n 0 40.0500n {vdd} 49.9500n {vdd} 50.0500n 0 59.9500n 0 60.0500n {vdd} 69.9500n {vdd} 70.0500n 0 79.9500n 0 80.0500n {vdd} 89.9500n {vdd} 90.0500n 0 99.9500n 0 100.0500n {vdd} 109.9500n {vdd} 110.0500n 0 119.9500n 0 120.0500n {vdd} 129.9500n {vdd} 130.0500n 0 139.9500n 0 140.0500n {vdd} 149.9500n {vdd} 150.0500n 0 159.9500n 0 160.0500n {vdd} 169.9500n {vdd} 170.0500n 0 179.9500n 0 180.0500n {vdd} 189.9500n {vdd} 190.0500n 0 199.9500n 0 200.0500n {vdd} 209.9500n {vdd} 210.0500n 0 219.9500n 0 220.0500n {vdd} 229.9500n {vdd} 230.0500n 0 239.9500n 0 240.0500n {vdd} 249.9500n {vdd} 250.0500n 0 259.9500n 0 260.0500n {vdd} 269.9500n {vdd} 270.0500n 0 279.9500n 0 280.0500n {vdd} 289.9500n {vdd} 290.0500n 0 299.9500n 0 300.0500n {vdd} 309.9500n {vdd} 310.0500n 0 319.9500n 0 320.0500n {vdd} 329.9500n {vdd} 330.0500n 0 339.9500n 0 340.0500n {vdd} 349.9500n {vdd} 350.0500n 0 359.9500n 0 360.0500n {vdd} 369.9500n {vdd} 370.0500n 0 379.9500n 0 380.0500n {vdd} 389.9500n {vdd} 390.0500n 0 399.9500n 0 400.0500n {vdd} 409.9500n {vdd} 410.0500n 0 419.9500n 0 420.0500n {vdd} 429.9500n {vdd} 430.0500n 0 439.9500n 0 440.0500n {vdd} 449.9500n {vdd} 450.0500n 0 459.9500n 0 460.0500n {vdd} 469.9500n {vdd} 470.0500n 0 479.9500n 0 480.0500n {vdd} 499.9500n {vdd} 500.0500n 0 509.9500n 0 510.0500n {vdd} 519.9500n {vdd} 520.0500n 0 529.9500n 0 530.0500n {vdd} 539.9500n {vdd} 540.0500n 0 549.9500n 0 550.0500n {vdd} 559.9500n {vdd} 560.0500n 0 569.9500n 0 570.0500n {vdd} 579.9500n {vdd} 580.0500n 0 589.9500n 0 590.0500n {vdd} 599.9500n {vdd} 600.0500n 0 609.9500n 0 610.0500n {vdd} 619.9500n {vdd} 620.0500n 0 629.9500n 0 630.0500n {vdd} 639.9500n {vdd} 640.0500n 0)
XBA2 a2 a2_s vbuf 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0.0000n 0 29.9500n 0 30.0500n {vdd} 49.9500n {vdd} 50.0500n 0 59.9500n 0 60.0500n {vdd} 79.9500n {vdd} 80.0500n 0 89.9500n 0 90.0500n {vdd} 109.9500n {vdd} 110.0500n 0 129.9500n 0 130.0500n {vdd} 139.9500n {vdd} 140.0500n 0 159.9500n 0 160.0500n {vdd} 169.9500n {vdd} 170.0500n 0 189.9500n 0 190.0500n {vdd} 209.9500n {vdd} 210.0500n 0 219.9500n 0 220.0500n {vdd} 239.9500n {vdd} 240.0500n 0 249.9500n 0 250.0500n {vdd} 269.9500n {vdd} 270.0500n 0 289.9500n 0 290.0500n {vdd} 299.9500n {vdd} 300.0500n 0 319.9500n 0 320.0500n {vdd} 329.9500n {vdd} 330.0500n 0 349.9500n 0 350.0500n {vdd} 369.9500n {vdd} 370.0500n 0 379.9500n 0 380.0500n {vdd} 399.9500n {vdd} 400.0500n 0 409.9500n 0 410.0500n {vdd} 429.9500n {vdd} 430.0500n 0 449.9500n 0 450.0500n {vdd} 459.9500n {vdd} 460.0500n 0 479.9500n 0 480.0500n {vdd} 499.9500n {vdd} 500.0500n 0 519.9500n 0 520.0500n {vdd} 529.9500n {vdd} 530.0500n 0 549.9500n 0 550.0500n {vdd} 569.9500n {vdd} 570.0500n 0 579.9500n 0 580.0500n {vdd} 599.9500n {vdd} 600.0500n 0 609.9500n 0 610.0500n {vdd} 629.9500n {vdd} 630.0500n 0)
XBA1 a1 a1_s vbuf 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0.0000n 0 19.9500n 0 20.0500n {vdd} 29.9500n {vdd} 30.0500n 0 39.9500n 0 40.0500n {vdd} 59.9500n {vdd} 60.0500n 0 69.9500n 0 70.0500n {vdd} 79.9500n {vdd} 80.0500n 0 99.9500n 0 100.0500n {vdd} 109.9500n {vdd} 110.0500n 0 119.9500n 0 120.0500n {vdd} 139.9500n {vdd} 140.0500n 0 149.9500n 0 150.0500n {vdd} 159.9500n {vdd} 160.0500n 0 179.9500n 0 180.0500n {vdd} 189.9500n {vdd} 190.0500n 0 199.9500n 0 200.0500n {vdd} 219.9500n {vdd} 220.0500n 0 229.9500n 0 230.0500n {vdd} 239.9500n {vdd} 240.0500n 0 259.9500n 0 260.0500n {vdd} 269.9500n {vdd} 270.0500n 0 279.9500n 0 280.0500n {vdd} 299.9500n {vdd} 300.0500n 0 309.9500n 0 310.0500n {vdd} 319.9500n {vdd} 320.0500n 0 339.9500n 0 340.0500n {vdd} 349.9500n {vdd} 350.0500n 0 359.9500n 0 360.0500n {vdd} 379.9500n {vdd} 380.0500n 0 389.9500n 0 390.0500n {vdd} 399.9500n {vdd} 400.0500n 0 419.9500n 0 420.0500n {vdd} 429.9500n {vdd} 430.0500n 0 439.9500n 0 440.0500n {vdd} 459.9500n {vdd} 460.0500n 0 469.9500n 0 470.0500n {vdd} 479.9500n {vdd} 480.0500n 0 499.9500n 0 500.0500n {vdd} 509.9500n {vdd} 510.0500n 0 519.9500n 0 520.0500n {vdd} 539.9500n {vdd} 540.0500n 0 549.9500n 0 550.0500n {vdd} 559.9500n {vdd} 560.0500n 0 579.9500n 0 580.0500n {vdd} 589.9500n {vdd} 590.0500n 0 599.9500n 0 600.0500n {vdd} 619.9500n {vdd} 620.0500n 0 629.9500n 0 630.0500n {vdd} 639.9500n {vdd} 640.0500n 0)
XBA0 a0 a0_s vbuf 0 sg13g2_buf_1
VD3 d3_s 0 PWL(0.0000n 0 19.9500n 0 20.0500n {vdd} 29.9500n {vdd} 30.0500n 0 39.9500n 0 40.0500n {vdd} 49.9500n {vdd} 50.0500n 0 59.9500n 0 60.0500n {vdd} 69.9500n {vdd} 70.0500n 0 79.9500n 0 80.0500n {vdd} 89.9500n {vdd} 90.0500n 0 99.9500n 0 100.0500n {vdd} 109.9500n {vdd} 110.0500n 0 119.9500n 0 120.0500n {vdd} 129.9500n {vdd} 130.0500n 0 139.9500n 0 140.0500n {vdd} 149.9500n {vdd} 150.0500n 0 159.9500n 0 160.0500n {vdd} 339.9500n {vdd} 340.0500n 0 349.9500n 0 350.0500n {vdd} 359.9500n {vdd} 360.0500n 0 369.9500n 0 370.0500n {vdd} 379.9500n {vdd} 380.0500n 0 389.9500n 0 390.0500n {vdd} 399.9500n {vdd} 400.0500n 0 409.9500n 0 410.0500n {vdd} 419.9500n {vdd} 420.0500n 0 429.9500n 0 430.0500n {vdd} 439.9500n {vdd} 440.0500n 0 449.9500n 0 450.0500n {vdd} 459.9500n {vdd} 460.0500n 0 469.9500n 0 470.0500n {vdd} 479.9500n {vdd} 480.0500n 0)
XBD3 d3 d3_s vbuf 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0.0000n 0 9.9500n 0 10.0500n {vdd} 19.9500n {vdd} 20.0500n 0 29.9500n 0 30.0500n {vdd} 39.9500n {vdd} 40.0500n 0 49.9500n 0 50.0500n {vdd} 59.9500n {vdd} 60.0500n 0 69.9500n 0 70.0500n {vdd} 79.9500n {vdd} 80.0500n 0 89.9500n 0 90.0500n {vdd} 99.9500n {vdd} 100.0500n 0 109.9500n 0 110.0500n {vdd} 119.9500n {vdd} 120.0500n 0 129.9500n 0 130.0500n {vdd} 139.9500n {vdd} 140.0500n 0 149.9500n 0 150.0500n {vdd} 159.9500n {vdd} 160.0500n 0 339.9500n 0 340.0500n {vdd} 349.9500n {vdd} 350.0500n 0 359.9500n 0 360.0500n {vdd} 369.9500n {vdd} 370.0500n 0 379.9500n 0 380.0500n {vdd} 389.9500n {vdd} 390.0500n 0 399.9500n 0 400.0500n {vdd} 409.9500n {vdd} 410.0500n 0 419.9500n 0 420.0500n {vdd} 429.9500n {vdd} 430.0500n 0 439.9500n 0 440.0500n {vdd} 449.9500n {vdd} 450.0500n 0 459.9500n 0 460.0500n {vdd} 469.9500n {vdd} 470.0500n 0 479.9500n 0 480.0500n {vdd})
XBD2 d2 d2_s vbuf 0 sg13g2_buf_1
VD1 d1_s 0 PWL(0.0000n 0 19.9500n 0 20.0500n {vdd} 29.9500n {vdd} 30.0500n 0 39.9500n 0 40.0500n {vdd} 49.9500n {vdd} 50.0500n 0 59.9500n 0 60.0500n {vdd} 69.9500n {vdd} 70.0500n 0 79.9500n 0 80.0500n {vdd} 89.9500n {vdd} 90.0500n 0 99.9500n 0 100.0500n {vdd} 109.9500n {vdd} 110.0500n 0 119.9500n 0 120.0500n {vdd} 129.9500n {vdd} 130.0500n 0 139.9500n 0 140.0500n {vdd} 149.9500n {vdd} 150.0500n 0 159.9500n 0 160.0500n {vdd} 339.9500n {vdd} 340.0500n 0 349.9500n 0 350.0500n {vdd} 359.9500n {vdd} 360.0500n 0 369.9500n 0 370.0500n {vdd} 379.9500n {vdd} 380.0500n 0 389.9500n 0 390.0500n {vdd} 399.9500n {vdd} 400.0500n 0 409.9500n 0 410.0500n {vdd} 419.9500n {vdd} 420.0500n 0 429.9500n 0 430.0500n {vdd} 439.9500n {vdd} 440.0500n 0 449.9500n 0 450.0500n {vdd} 459.9500n {vdd} 460.0500n 0 469.9500n 0 470.0500n {vdd} 479.9500n {vdd} 480.0500n 0)
XBD1 d1 d1_s vbuf 0 sg13g2_buf_1
VD0 d0_s 0 PWL(0.0000n 0 9.9500n 0 10.0500n {vdd} 19.9500n {vdd} 20.0500n 0 29.9500n 0 30.0500n {vdd} 39.9500n {vdd} 40.0500n 0 49.9500n 0 50.0500n {vdd} 59.9500n {vdd} 60.0500n 0 69.9500n 0 70.0500n {vdd} 79.9500n {vdd} 80.0500n 0 89.9500n 0 90.0500n {vdd} 99.9500n {vdd} 100.0500n 0 109.9500n 0 110.0500n {vdd} 119.9500n {vdd} 120.0500n 0 129.9500n 0 130.0500n {vdd} 139.9500n {vdd} 140.0500n 0 149.9500n 0 150.0500n {vdd} 159.9500n {vdd} 160.0500n 0 339.9500n 0 340.0500n {vdd} 349.9500n {vdd} 350.0500n 0 359.9500n 0 360.0500n {vdd} 369.9500n {vdd} 370.0500n 0 379.9500n 0 380.0500n {vdd} 389.9500n {vdd} 390.0500n 0 399.9500n 0 400.0500n {vdd} 409.9500n {vdd} 410.0500n 0 419.9500n 0 420.0500n {vdd} 429.9500n {vdd} 430.0500n 0 439.9500n 0 440.0500n {vdd} 449.9500n {vdd} 450.0500n 0 459.9500n 0 460.0500n {vdd} 469.9500n {vdd} 470.0500n 0 479.9500n 0 480.0500n {vdd})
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
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * (1 - 0.5 * (1 + tanh(20 * (V(xdut.xcore.sae) - 0.9 * {vdd}) / {vdd})) * 0.5 * (1 + tanh(20 * (abs(V(xdut.xcore.so0) - V(xdut.xcore.sob0)) - 0.8 * {vdd}) / {vdd})) * 0.5 * (1 + tanh(20 * (abs(V(xdut.xcore.so1) - V(xdut.xcore.sob1)) - 0.8 * {vdd}) / {vdd})) * 0.5 * (1 + tanh(20 * (abs(V(xdut.xcore.so2) - V(xdut.xcore.sob2)) - 0.8 * {vdd}) / {vdd})) * 0.5 * (1 + tanh(20 * (abs(V(xdut.xcore.so3) - V(xdut.xcore.sob3)) - 0.8 * {vdd}) / {vdd}))) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(xdut.xcore.vssa) v(xdut.xcore.xarr.xc0_0.q) v(xdut.xcore.xarr.xc0_0.qb) v(xdut.xcore.xarr.xc0_1.q) v(xdut.xcore.xarr.xc0_1.qb) v(xdut.xcore.xarr.xc0_2.q) v(xdut.xcore.xarr.xc0_2.qb) v(xdut.xcore.xarr.xc0_3.q) v(xdut.xcore.xarr.xc0_3.qb) v(xdut.xcore.xarr.xc0_4.q) v(xdut.xcore.xarr.xc0_4.qb) v(xdut.xcore.xarr.xc0_5.q) v(xdut.xcore.xarr.xc0_5.qb) v(xdut.xcore.xarr.xc0_6.q) v(xdut.xcore.xarr.xc0_6.qb) v(xdut.xcore.xarr.xc0_7.q) v(xdut.xcore.xarr.xc0_7.qb) v(xdut.xcore.xarr.xc0_8.q) v(xdut.xcore.xarr.xc0_8.qb) v(xdut.xcore.xarr.xc0_9.q) v(xdut.xcore.xarr.xc0_9.qb) v(xdut.xcore.xarr.xc0_10.q) v(xdut.xcore.xarr.xc0_10.qb) v(xdut.xcore.xarr.xc0_11.q) v(xdut.xcore.xarr.xc0_11.qb) v(xdut.xcore.xarr.xc0_12.q) v(xdut.xcore.xarr.xc0_12.qb) v(xdut.xcore.xarr.xc0_13.q) v(xdut.xcore.xarr.xc0_13.qb) v(xdut.xcore.xarr.xc0_14.q) v(xdut.xcore.xarr.xc0_14.qb) v(xdut.xcore.xarr.xc0_15.q) v(xdut.xcore.xarr.xc0_15.qb) v(xdut.xcore.xarr.xc1_0.q) v(xdut.xcore.xarr.xc1_0.qb) v(xdut.xcore.xarr.xc1_1.q) v(xdut.xcore.xarr.xc1_1.qb) v(xdut.xcore.xarr.xc1_2.q) v(xdut.xcore.xarr.xc1_2.qb) v(xdut.xcore.xarr.xc1_3.q) v(xdut.xcore.xarr.xc1_3.qb) v(xdut.xcore.xarr.xc1_4.q) v(xdut.xcore.xarr.xc1_4.qb) v(xdut.xcore.xarr.xc1_5.q) v(xdut.xcore.xarr.xc1_5.qb) v(xdut.xcore.xarr.xc1_6.q) v(xdut.xcore.xarr.xc1_6.qb) v(xdut.xcore.xarr.xc1_7.q) v(xdut.xcore.xarr.xc1_7.qb) v(xdut.xcore.xarr.xc1_8.q) v(xdut.xcore.xarr.xc1_8.qb) v(xdut.xcore.xarr.xc1_9.q) v(xdut.xcore.xarr.xc1_9.qb) v(xdut.xcore.xarr.xc1_10.q) v(xdut.xcore.xarr.xc1_10.qb) v(xdut.xcore.xarr.xc1_11.q) v(xdut.xcore.xarr.xc1_11.qb) v(xdut.xcore.xarr.xc1_12.q) v(xdut.xcore.xarr.xc1_12.qb) v(xdut.xcore.xarr.xc1_13.q) v(xdut.xcore.xarr.xc1_13.qb) v(xdut.xcore.xarr.xc1_14.q) v(xdut.xcore.xarr.xc1_14.qb) v(xdut.xcore.xarr.xc1_15.q) v(xdut.xcore.xarr.xc1_15.qb) v(xdut.xcore.xarr.xc2_0.q) v(xdut.xcore.xarr.xc2_0.qb) v(xdut.xcore.xarr.xc2_1.q) v(xdut.xcore.xarr.xc2_1.qb) v(xdut.xcore.xarr.xc2_2.q) v(xdut.xcore.xarr.xc2_2.qb) v(xdut.xcore.xarr.xc2_3.q) v(xdut.xcore.xarr.xc2_3.qb) v(xdut.xcore.xarr.xc2_4.q) v(xdut.xcore.xarr.xc2_4.qb) v(xdut.xcore.xarr.xc2_5.q) v(xdut.xcore.xarr.xc2_5.qb) v(xdut.xcore.xarr.xc2_6.q) v(xdut.xcore.xarr.xc2_6.qb) v(xdut.xcore.xarr.xc2_7.q) v(xdut.xcore.xarr.xc2_7.qb) v(xdut.xcore.xarr.xc2_8.q) v(xdut.xcore.xarr.xc2_8.qb) v(xdut.xcore.xarr.xc2_9.q) v(xdut.xcore.xarr.xc2_9.qb) v(xdut.xcore.xarr.xc2_10.q) v(xdut.xcore.xarr.xc2_10.qb) v(xdut.xcore.xarr.xc2_11.q) v(xdut.xcore.xarr.xc2_11.qb) v(xdut.xcore.xarr.xc2_12.q) v(xdut.xcore.xarr.xc2_12.qb) v(xdut.xcore.xarr.xc2_13.q) v(xdut.xcore.xarr.xc2_13.qb) v(xdut.xcore.xarr.xc2_14.q) v(xdut.xcore.xarr.xc2_14.qb) v(xdut.xcore.xarr.xc2_15.q) v(xdut.xcore.xarr.xc2_15.qb) v(xdut.xcore.xarr.xc3_0.q) v(xdut.xcore.xarr.xc3_0.qb) v(xdut.xcore.xarr.xc3_1.q) v(xdut.xcore.xarr.xc3_1.qb) v(xdut.xcore.xarr.xc3_2.q) v(xdut.xcore.xarr.xc3_2.qb) v(xdut.xcore.xarr.xc3_3.q) v(xdut.xcore.xarr.xc3_3.qb) v(xdut.xcore.xarr.xc3_4.q) v(xdut.xcore.xarr.xc3_4.qb) v(xdut.xcore.xarr.xc3_5.q) v(xdut.xcore.xarr.xc3_5.qb) v(xdut.xcore.xarr.xc3_6.q) v(xdut.xcore.xarr.xc3_6.qb) v(xdut.xcore.xarr.xc3_7.q) v(xdut.xcore.xarr.xc3_7.qb) v(xdut.xcore.xarr.xc3_8.q) v(xdut.xcore.xarr.xc3_8.qb) v(xdut.xcore.xarr.xc3_9.q) v(xdut.xcore.xarr.xc3_9.qb) v(xdut.xcore.xarr.xc3_10.q) v(xdut.xcore.xarr.xc3_10.qb) v(xdut.xcore.xarr.xc3_11.q) v(xdut.xcore.xarr.xc3_11.qb) v(xdut.xcore.xarr.xc3_12.q) v(xdut.xcore.xarr.xc3_12.qb) v(xdut.xcore.xarr.xc3_13.q) v(xdut.xcore.xarr.xc3_13.qb) v(xdut.xcore.xarr.xc3_14.q) v(xdut.xcore.xarr.xc3_14.qb) v(xdut.xcore.xarr.xc3_15.q) v(xdut.xcore.xarr.xc3_15.qb) v(xdut.xcore.xarr.xc4_0.q) v(xdut.xcore.xarr.xc4_0.qb) v(xdut.xcore.xarr.xc4_1.q) v(xdut.xcore.xarr.xc4_1.qb) v(xdut.xcore.xarr.xc4_2.q) v(xdut.xcore.xarr.xc4_2.qb) v(xdut.xcore.xarr.xc4_3.q) v(xdut.xcore.xarr.xc4_3.qb) v(xdut.xcore.xarr.xc4_4.q) v(xdut.xcore.xarr.xc4_4.qb) v(xdut.xcore.xarr.xc4_5.q) v(xdut.xcore.xarr.xc4_5.qb) v(xdut.xcore.xarr.xc4_6.q) v(xdut.xcore.xarr.xc4_6.qb) v(xdut.xcore.xarr.xc4_7.q) v(xdut.xcore.xarr.xc4_7.qb) v(xdut.xcore.xarr.xc4_8.q) v(xdut.xcore.xarr.xc4_8.qb) v(xdut.xcore.xarr.xc4_9.q) v(xdut.xcore.xarr.xc4_9.qb) v(xdut.xcore.xarr.xc4_10.q) v(xdut.xcore.xarr.xc4_10.qb) v(xdut.xcore.xarr.xc4_11.q) v(xdut.xcore.xarr.xc4_11.qb) v(xdut.xcore.xarr.xc4_12.q) v(xdut.xcore.xarr.xc4_12.qb) v(xdut.xcore.xarr.xc4_13.q) v(xdut.xcore.xarr.xc4_13.qb) v(xdut.xcore.xarr.xc4_14.q) v(xdut.xcore.xarr.xc4_14.qb) v(xdut.xcore.xarr.xc4_15.q) v(xdut.xcore.xarr.xc4_15.qb) v(xdut.xcore.xarr.xc5_0.q) v(xdut.xcore.xarr.xc5_0.qb) v(xdut.xcore.xarr.xc5_1.q) v(xdut.xcore.xarr.xc5_1.qb) v(xdut.xcore.xarr.xc5_2.q) v(xdut.xcore.xarr.xc5_2.qb) v(xdut.xcore.xarr.xc5_3.q) v(xdut.xcore.xarr.xc5_3.qb) v(xdut.xcore.xarr.xc5_4.q) v(xdut.xcore.xarr.xc5_4.qb) v(xdut.xcore.xarr.xc5_5.q) v(xdut.xcore.xarr.xc5_5.qb) v(xdut.xcore.xarr.xc5_6.q) v(xdut.xcore.xarr.xc5_6.qb) v(xdut.xcore.xarr.xc5_7.q) v(xdut.xcore.xarr.xc5_7.qb) v(xdut.xcore.xarr.xc5_8.q) v(xdut.xcore.xarr.xc5_8.qb) v(xdut.xcore.xarr.xc5_9.q) v(xdut.xcore.xarr.xc5_9.qb) v(xdut.xcore.xarr.xc5_10.q) v(xdut.xcore.xarr.xc5_10.qb) v(xdut.xcore.xarr.xc5_11.q) v(xdut.xcore.xarr.xc5_11.qb) v(xdut.xcore.xarr.xc5_12.q) v(xdut.xcore.xarr.xc5_12.qb) v(xdut.xcore.xarr.xc5_13.q) v(xdut.xcore.xarr.xc5_13.qb) v(xdut.xcore.xarr.xc5_14.q) v(xdut.xcore.xarr.xc5_14.qb) v(xdut.xcore.xarr.xc5_15.q) v(xdut.xcore.xarr.xc5_15.qb) v(xdut.xcore.xarr.xc6_0.q) v(xdut.xcore.xarr.xc6_0.qb) v(xdut.xcore.xarr.xc6_1.q) v(xdut.xcore.xarr.xc6_1.qb) v(xdut.xcore.xarr.xc6_2.q) v(xdut.xcore.xarr.xc6_2.qb) v(xdut.xcore.xarr.xc6_3.q) v(xdut.xcore.xarr.xc6_3.qb) v(xdut.xcore.xarr.xc6_4.q) v(xdut.xcore.xarr.xc6_4.qb) v(xdut.xcore.xarr.xc6_5.q) v(xdut.xcore.xarr.xc6_5.qb) v(xdut.xcore.xarr.xc6_6.q) v(xdut.xcore.xarr.xc6_6.qb) v(xdut.xcore.xarr.xc6_7.q) v(xdut.xcore.xarr.xc6_7.qb) v(xdut.xcore.xarr.xc6_8.q) v(xdut.xcore.xarr.xc6_8.qb) v(xdut.xcore.xarr.xc6_9.q) v(xdut.xcore.xarr.xc6_9.qb) v(xdut.xcore.xarr.xc6_10.q) v(xdut.xcore.xarr.xc6_10.qb) v(xdut.xcore.xarr.xc6_11.q) v(xdut.xcore.xarr.xc6_11.qb) v(xdut.xcore.xarr.xc6_12.q) v(xdut.xcore.xarr.xc6_12.qb) v(xdut.xcore.xarr.xc6_13.q) v(xdut.xcore.xarr.xc6_13.qb) v(xdut.xcore.xarr.xc6_14.q) v(xdut.xcore.xarr.xc6_14.qb) v(xdut.xcore.xarr.xc6_15.q) v(xdut.xcore.xarr.xc6_15.qb) v(xdut.xcore.xarr.xc7_0.q) v(xdut.xcore.xarr.xc7_0.qb) v(xdut.xcore.xarr.xc7_1.q) v(xdut.xcore.xarr.xc7_1.qb) v(xdut.xcore.xarr.xc7_2.q) v(xdut.xcore.xarr.xc7_2.qb) v(xdut.xcore.xarr.xc7_3.q) v(xdut.xcore.xarr.xc7_3.qb) v(xdut.xcore.xarr.xc7_4.q) v(xdut.xcore.xarr.xc7_4.qb) v(xdut.xcore.xarr.xc7_5.q) v(xdut.xcore.xarr.xc7_5.qb) v(xdut.xcore.xarr.xc7_6.q) v(xdut.xcore.xarr.xc7_6.qb) v(xdut.xcore.xarr.xc7_7.q) v(xdut.xcore.xarr.xc7_7.qb) v(xdut.xcore.xarr.xc7_8.q) v(xdut.xcore.xarr.xc7_8.qb) v(xdut.xcore.xarr.xc7_9.q) v(xdut.xcore.xarr.xc7_9.qb) v(xdut.xcore.xarr.xc7_10.q) v(xdut.xcore.xarr.xc7_10.qb) v(xdut.xcore.xarr.xc7_11.q) v(xdut.xcore.xarr.xc7_11.qb) v(xdut.xcore.xarr.xc7_12.q) v(xdut.xcore.xarr.xc7_12.qb) v(xdut.xcore.xarr.xc7_13.q) v(xdut.xcore.xarr.xc7_13.qb) v(xdut.xcore.xarr.xc7_14.q) v(xdut.xcore.xarr.xc7_14.qb) v(xdut.xcore.xarr.xc7_15.q) v(xdut.xcore.xarr.xc7_15.qb) v(xdut.xcore.xarr.xc8_0.q) v(xdut.xcore.xarr.xc8_0.qb) v(xdut.xcore.xarr.xc8_1.q) v(xdut.xcore.xarr.xc8_1.qb) v(xdut.xcore.xarr.xc8_2.q) v(xdut.xcore.xarr.xc8_2.qb) v(xdut.xcore.xarr.xc8_3.q) v(xdut.xcore.xarr.xc8_3.qb) v(xdut.xcore.xarr.xc8_4.q) v(xdut.xcore.xarr.xc8_4.qb) v(xdut.xcore.xarr.xc8_5.q) v(xdut.xcore.xarr.xc8_5.qb) v(xdut.xcore.xarr.xc8_6.q) v(xdut.xcore.xarr.xc8_6.qb) v(xdut.xcore.xarr.xc8_7.q) v(xdut.xcore.xarr.xc8_7.qb) v(xdut.xcore.xarr.xc8_8.q) v(xdut.xcore.xarr.xc8_8.qb) v(xdut.xcore.xarr.xc8_9.q) v(xdut.xcore.xarr.xc8_9.qb) v(xdut.xcore.xarr.xc8_10.q) v(xdut.xcore.xarr.xc8_10.qb) v(xdut.xcore.xarr.xc8_11.q) v(xdut.xcore.xarr.xc8_11.qb) v(xdut.xcore.xarr.xc8_12.q) v(xdut.xcore.xarr.xc8_12.qb) v(xdut.xcore.xarr.xc8_13.q) v(xdut.xcore.xarr.xc8_13.qb) v(xdut.xcore.xarr.xc8_14.q) v(xdut.xcore.xarr.xc8_14.qb) v(xdut.xcore.xarr.xc8_15.q) v(xdut.xcore.xarr.xc8_15.qb) v(xdut.xcore.xarr.xc9_0.q) v(xdut.xcore.xarr.xc9_0.qb) v(xdut.xcore.xarr.xc9_1.q) v(xdut.xcore.xarr.xc9_1.qb) v(xdut.xcore.xarr.xc9_2.q) v(xdut.xcore.xarr.xc9_2.qb) v(xdut.xcore.xarr.xc9_3.q) v(xdut.xcore.xarr.xc9_3.qb) v(xdut.xcore.xarr.xc9_4.q) v(xdut.xcore.xarr.xc9_4.qb) v(xdut.xcore.xarr.xc9_5.q) v(xdut.xcore.xarr.xc9_5.qb) v(xdut.xcore.xarr.xc9_6.q) v(xdut.xcore.xarr.xc9_6.qb) v(xdut.xcore.xarr.xc9_7.q) v(xdut.xcore.xarr.xc9_7.qb) v(xdut.xcore.xarr.xc9_8.q) v(xdut.xcore.xarr.xc9_8.qb) v(xdut.xcore.xarr.xc9_9.q) v(xdut.xcore.xarr.xc9_9.qb) v(xdut.xcore.xarr.xc9_10.q) v(xdut.xcore.xarr.xc9_10.qb) v(xdut.xcore.xarr.xc9_11.q) v(xdut.xcore.xarr.xc9_11.qb) v(xdut.xcore.xarr.xc9_12.q) v(xdut.xcore.xarr.xc9_12.qb) v(xdut.xcore.xarr.xc9_13.q) v(xdut.xcore.xarr.xc9_13.qb) v(xdut.xcore.xarr.xc9_14.q) v(xdut.xcore.xarr.xc9_14.qb) v(xdut.xcore.xarr.xc9_15.q) v(xdut.xcore.xarr.xc9_15.qb) v(xdut.xcore.xarr.xc10_0.q) v(xdut.xcore.xarr.xc10_0.qb) v(xdut.xcore.xarr.xc10_1.q) v(xdut.xcore.xarr.xc10_1.qb) v(xdut.xcore.xarr.xc10_2.q) v(xdut.xcore.xarr.xc10_2.qb) v(xdut.xcore.xarr.xc10_3.q) v(xdut.xcore.xarr.xc10_3.qb) v(xdut.xcore.xarr.xc10_4.q) v(xdut.xcore.xarr.xc10_4.qb) v(xdut.xcore.xarr.xc10_5.q) v(xdut.xcore.xarr.xc10_5.qb) v(xdut.xcore.xarr.xc10_6.q) v(xdut.xcore.xarr.xc10_6.qb) v(xdut.xcore.xarr.xc10_7.q) v(xdut.xcore.xarr.xc10_7.qb) v(xdut.xcore.xarr.xc10_8.q) v(xdut.xcore.xarr.xc10_8.qb) v(xdut.xcore.xarr.xc10_9.q) v(xdut.xcore.xarr.xc10_9.qb) v(xdut.xcore.xarr.xc10_10.q) v(xdut.xcore.xarr.xc10_10.qb) v(xdut.xcore.xarr.xc10_11.q) v(xdut.xcore.xarr.xc10_11.qb) v(xdut.xcore.xarr.xc10_12.q) v(xdut.xcore.xarr.xc10_12.qb) v(xdut.xcore.xarr.xc10_13.q) v(xdut.xcore.xarr.xc10_13.qb) v(xdut.xcore.xarr.xc10_14.q) v(xdut.xcore.xarr.xc10_14.qb) v(xdut.xcore.xarr.xc10_15.q) v(xdut.xcore.xarr.xc10_15.qb) v(xdut.xcore.xarr.xc11_0.q) v(xdut.xcore.xarr.xc11_0.qb) v(xdut.xcore.xarr.xc11_1.q) v(xdut.xcore.xarr.xc11_1.qb) v(xdut.xcore.xarr.xc11_2.q) v(xdut.xcore.xarr.xc11_2.qb) v(xdut.xcore.xarr.xc11_3.q) v(xdut.xcore.xarr.xc11_3.qb) v(xdut.xcore.xarr.xc11_4.q) v(xdut.xcore.xarr.xc11_4.qb) v(xdut.xcore.xarr.xc11_5.q) v(xdut.xcore.xarr.xc11_5.qb) v(xdut.xcore.xarr.xc11_6.q) v(xdut.xcore.xarr.xc11_6.qb) v(xdut.xcore.xarr.xc11_7.q) v(xdut.xcore.xarr.xc11_7.qb) v(xdut.xcore.xarr.xc11_8.q) v(xdut.xcore.xarr.xc11_8.qb) v(xdut.xcore.xarr.xc11_9.q) v(xdut.xcore.xarr.xc11_9.qb) v(xdut.xcore.xarr.xc11_10.q) v(xdut.xcore.xarr.xc11_10.qb) v(xdut.xcore.xarr.xc11_11.q) v(xdut.xcore.xarr.xc11_11.qb) v(xdut.xcore.xarr.xc11_12.q) v(xdut.xcore.xarr.xc11_12.qb) v(xdut.xcore.xarr.xc11_13.q) v(xdut.xcore.xarr.xc11_13.qb) v(xdut.xcore.xarr.xc11_14.q) v(xdut.xcore.xarr.xc11_14.qb) v(xdut.xcore.xarr.xc11_15.q) v(xdut.xcore.xarr.xc11_15.qb) v(xdut.xcore.xarr.xc12_0.q) v(xdut.xcore.xarr.xc12_0.qb) v(xdut.xcore.xarr.xc12_1.q) v(xdut.xcore.xarr.xc12_1.qb) v(xdut.xcore.xarr.xc12_2.q) v(xdut.xcore.xarr.xc12_2.qb) v(xdut.xcore.xarr.xc12_3.q) v(xdut.xcore.xarr.xc12_3.qb) v(xdut.xcore.xarr.xc12_4.q) v(xdut.xcore.xarr.xc12_4.qb) v(xdut.xcore.xarr.xc12_5.q) v(xdut.xcore.xarr.xc12_5.qb) v(xdut.xcore.xarr.xc12_6.q) v(xdut.xcore.xarr.xc12_6.qb) v(xdut.xcore.xarr.xc12_7.q) v(xdut.xcore.xarr.xc12_7.qb) v(xdut.xcore.xarr.xc12_8.q) v(xdut.xcore.xarr.xc12_8.qb) v(xdut.xcore.xarr.xc12_9.q) v(xdut.xcore.xarr.xc12_9.qb) v(xdut.xcore.xarr.xc12_10.q) v(xdut.xcore.xarr.xc12_10.qb) v(xdut.xcore.xarr.xc12_11.q) v(xdut.xcore.xarr.xc12_11.qb) v(xdut.xcore.xarr.xc12_12.q) v(xdut.xcore.xarr.xc12_12.qb) v(xdut.xcore.xarr.xc12_13.q) v(xdut.xcore.xarr.xc12_13.qb) v(xdut.xcore.xarr.xc12_14.q) v(xdut.xcore.xarr.xc12_14.qb) v(xdut.xcore.xarr.xc12_15.q) v(xdut.xcore.xarr.xc12_15.qb) v(xdut.xcore.xarr.xc13_0.q) v(xdut.xcore.xarr.xc13_0.qb) v(xdut.xcore.xarr.xc13_1.q) v(xdut.xcore.xarr.xc13_1.qb) v(xdut.xcore.xarr.xc13_2.q) v(xdut.xcore.xarr.xc13_2.qb) v(xdut.xcore.xarr.xc13_3.q) v(xdut.xcore.xarr.xc13_3.qb) v(xdut.xcore.xarr.xc13_4.q) v(xdut.xcore.xarr.xc13_4.qb) v(xdut.xcore.xarr.xc13_5.q) v(xdut.xcore.xarr.xc13_5.qb) v(xdut.xcore.xarr.xc13_6.q) v(xdut.xcore.xarr.xc13_6.qb) v(xdut.xcore.xarr.xc13_7.q) v(xdut.xcore.xarr.xc13_7.qb) v(xdut.xcore.xarr.xc13_8.q) v(xdut.xcore.xarr.xc13_8.qb) v(xdut.xcore.xarr.xc13_9.q) v(xdut.xcore.xarr.xc13_9.qb) v(xdut.xcore.xarr.xc13_10.q) v(xdut.xcore.xarr.xc13_10.qb) v(xdut.xcore.xarr.xc13_11.q) v(xdut.xcore.xarr.xc13_11.qb) v(xdut.xcore.xarr.xc13_12.q) v(xdut.xcore.xarr.xc13_12.qb) v(xdut.xcore.xarr.xc13_13.q) v(xdut.xcore.xarr.xc13_13.qb) v(xdut.xcore.xarr.xc13_14.q) v(xdut.xcore.xarr.xc13_14.qb) v(xdut.xcore.xarr.xc13_15.q) v(xdut.xcore.xarr.xc13_15.qb) v(xdut.xcore.xarr.xc14_0.q) v(xdut.xcore.xarr.xc14_0.qb) v(xdut.xcore.xarr.xc14_1.q) v(xdut.xcore.xarr.xc14_1.qb) v(xdut.xcore.xarr.xc14_2.q) v(xdut.xcore.xarr.xc14_2.qb) v(xdut.xcore.xarr.xc14_3.q) v(xdut.xcore.xarr.xc14_3.qb) v(xdut.xcore.xarr.xc14_4.q) v(xdut.xcore.xarr.xc14_4.qb) v(xdut.xcore.xarr.xc14_5.q) v(xdut.xcore.xarr.xc14_5.qb) v(xdut.xcore.xarr.xc14_6.q) v(xdut.xcore.xarr.xc14_6.qb) v(xdut.xcore.xarr.xc14_7.q) v(xdut.xcore.xarr.xc14_7.qb) v(xdut.xcore.xarr.xc14_8.q) v(xdut.xcore.xarr.xc14_8.qb) v(xdut.xcore.xarr.xc14_9.q) v(xdut.xcore.xarr.xc14_9.qb) v(xdut.xcore.xarr.xc14_10.q) v(xdut.xcore.xarr.xc14_10.qb) v(xdut.xcore.xarr.xc14_11.q) v(xdut.xcore.xarr.xc14_11.qb) v(xdut.xcore.xarr.xc14_12.q) v(xdut.xcore.xarr.xc14_12.qb) v(xdut.xcore.xarr.xc14_13.q) v(xdut.xcore.xarr.xc14_13.qb) v(xdut.xcore.xarr.xc14_14.q) v(xdut.xcore.xarr.xc14_14.qb) v(xdut.xcore.xarr.xc14_15.q) v(xdut.xcore.xarr.xc14_15.qb) v(xdut.xcore.xarr.xc15_0.q) v(xdut.xcore.xarr.xc15_0.qb) v(xdut.xcore.xarr.xc15_1.q) v(xdut.xcore.xarr.xc15_1.qb) v(xdut.xcore.xarr.xc15_2.q) v(xdut.xcore.xarr.xc15_2.qb) v(xdut.xcore.xarr.xc15_3.q) v(xdut.xcore.xarr.xc15_3.qb) v(xdut.xcore.xarr.xc15_4.q) v(xdut.xcore.xarr.xc15_4.qb) v(xdut.xcore.xarr.xc15_5.q) v(xdut.xcore.xarr.xc15_5.qb) v(xdut.xcore.xarr.xc15_6.q) v(xdut.xcore.xarr.xc15_6.qb) v(xdut.xcore.xarr.xc15_7.q) v(xdut.xcore.xarr.xc15_7.qb) v(xdut.xcore.xarr.xc15_8.q) v(xdut.xcore.xarr.xc15_8.qb) v(xdut.xcore.xarr.xc15_9.q) v(xdut.xcore.xarr.xc15_9.qb) v(xdut.xcore.xarr.xc15_10.q) v(xdut.xcore.xarr.xc15_10.qb) v(xdut.xcore.xarr.xc15_11.q) v(xdut.xcore.xarr.xc15_11.qb) v(xdut.xcore.xarr.xc15_12.q) v(xdut.xcore.xarr.xc15_12.qb) v(xdut.xcore.xarr.xc15_13.q) v(xdut.xcore.xarr.xc15_13.qb) v(xdut.xcore.xarr.xc15_14.q) v(xdut.xcore.xarr.xc15_14.qb) v(xdut.xcore.xarr.xc15_15.q) v(xdut.xcore.xarr.xc15_15.qb)
.tran 50p 654.8n 0 2.0n uic
.control
set wr_singlescale
set wr_vecnames
run
let last = length(time) - 1
print v(xdut.xcore.xarr.xc0_0.q)[last] v(xdut.xcore.xarr.xc0_0.qb)[last] v(xdut.xcore.xarr.xc0_1.q)[last] v(xdut.xcore.xarr.xc0_1.qb)[last] v(xdut.xcore.xarr.xc0_2.q)[last] v(xdut.xcore.xarr.xc0_2.qb)[last] v(xdut.xcore.xarr.xc0_3.q)[last] v(xdut.xcore.xarr.xc0_3.qb)[last] v(xdut.xcore.xarr.xc0_4.q)[last] v(xdut.xcore.xarr.xc0_4.qb)[last] v(xdut.xcore.xarr.xc0_5.q)[last] v(xdut.xcore.xarr.xc0_5.qb)[last] v(xdut.xcore.xarr.xc0_6.q)[last] v(xdut.xcore.xarr.xc0_6.qb)[last] v(xdut.xcore.xarr.xc0_7.q)[last] v(xdut.xcore.xarr.xc0_7.qb)[last] v(xdut.xcore.xarr.xc0_8.q)[last] v(xdut.xcore.xarr.xc0_8.qb)[last] v(xdut.xcore.xarr.xc0_9.q)[last] v(xdut.xcore.xarr.xc0_9.qb)[last] v(xdut.xcore.xarr.xc0_10.q)[last] v(xdut.xcore.xarr.xc0_10.qb)[last] v(xdut.xcore.xarr.xc0_11.q)[last] v(xdut.xcore.xarr.xc0_11.qb)[last] v(xdut.xcore.xarr.xc0_12.q)[last] v(xdut.xcore.xarr.xc0_12.qb)[last] v(xdut.xcore.xarr.xc0_13.q)[last] v(xdut.xcore.xarr.xc0_13.qb)[last] v(xdut.xcore.xarr.xc0_14.q)[last] v(xdut.xcore.xarr.xc0_14.qb)[last] v(xdut.xcore.xarr.xc0_15.q)[last] v(xdut.xcore.xarr.xc0_15.qb)[last] > checker_cells.txt
print v(xdut.xcore.xarr.xc1_0.q)[last] v(xdut.xcore.xarr.xc1_0.qb)[last] v(xdut.xcore.xarr.xc1_1.q)[last] v(xdut.xcore.xarr.xc1_1.qb)[last] v(xdut.xcore.xarr.xc1_2.q)[last] v(xdut.xcore.xarr.xc1_2.qb)[last] v(xdut.xcore.xarr.xc1_3.q)[last] v(xdut.xcore.xarr.xc1_3.qb)[last] v(xdut.xcore.xarr.xc1_4.q)[last] v(xdut.xcore.xarr.xc1_4.qb)[last] v(xdut.xcore.xarr.xc1_5.q)[last] v(xdut.xcore.xarr.xc1_5.qb)[last] v(xdut.xcore.xarr.xc1_6.q)[last] v(xdut.xcore.xarr.xc1_6.qb)[last] v(xdut.xcore.xarr.xc1_7.q)[last] v(xdut.xcore.xarr.xc1_7.qb)[last] v(xdut.xcore.xarr.xc1_8.q)[last] v(xdut.xcore.xarr.xc1_8.qb)[last] v(xdut.xcore.xarr.xc1_9.q)[last] v(xdut.xcore.xarr.xc1_9.qb)[last] v(xdut.xcore.xarr.xc1_10.q)[last] v(xdut.xcore.xarr.xc1_10.qb)[last] v(xdut.xcore.xarr.xc1_11.q)[last] v(xdut.xcore.xarr.xc1_11.qb)[last] v(xdut.xcore.xarr.xc1_12.q)[last] v(xdut.xcore.xarr.xc1_12.qb)[last] v(xdut.xcore.xarr.xc1_13.q)[last] v(xdut.xcore.xarr.xc1_13.qb)[last] v(xdut.xcore.xarr.xc1_14.q)[last] v(xdut.xcore.xarr.xc1_14.qb)[last] v(xdut.xcore.xarr.xc1_15.q)[last] v(xdut.xcore.xarr.xc1_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc2_0.q)[last] v(xdut.xcore.xarr.xc2_0.qb)[last] v(xdut.xcore.xarr.xc2_1.q)[last] v(xdut.xcore.xarr.xc2_1.qb)[last] v(xdut.xcore.xarr.xc2_2.q)[last] v(xdut.xcore.xarr.xc2_2.qb)[last] v(xdut.xcore.xarr.xc2_3.q)[last] v(xdut.xcore.xarr.xc2_3.qb)[last] v(xdut.xcore.xarr.xc2_4.q)[last] v(xdut.xcore.xarr.xc2_4.qb)[last] v(xdut.xcore.xarr.xc2_5.q)[last] v(xdut.xcore.xarr.xc2_5.qb)[last] v(xdut.xcore.xarr.xc2_6.q)[last] v(xdut.xcore.xarr.xc2_6.qb)[last] v(xdut.xcore.xarr.xc2_7.q)[last] v(xdut.xcore.xarr.xc2_7.qb)[last] v(xdut.xcore.xarr.xc2_8.q)[last] v(xdut.xcore.xarr.xc2_8.qb)[last] v(xdut.xcore.xarr.xc2_9.q)[last] v(xdut.xcore.xarr.xc2_9.qb)[last] v(xdut.xcore.xarr.xc2_10.q)[last] v(xdut.xcore.xarr.xc2_10.qb)[last] v(xdut.xcore.xarr.xc2_11.q)[last] v(xdut.xcore.xarr.xc2_11.qb)[last] v(xdut.xcore.xarr.xc2_12.q)[last] v(xdut.xcore.xarr.xc2_12.qb)[last] v(xdut.xcore.xarr.xc2_13.q)[last] v(xdut.xcore.xarr.xc2_13.qb)[last] v(xdut.xcore.xarr.xc2_14.q)[last] v(xdut.xcore.xarr.xc2_14.qb)[last] v(xdut.xcore.xarr.xc2_15.q)[last] v(xdut.xcore.xarr.xc2_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc3_0.q)[last] v(xdut.xcore.xarr.xc3_0.qb)[last] v(xdut.xcore.xarr.xc3_1.q)[last] v(xdut.xcore.xarr.xc3_1.qb)[last] v(xdut.xcore.xarr.xc3_2.q)[last] v(xdut.xcore.xarr.xc3_2.qb)[last] v(xdut.xcore.xarr.xc3_3.q)[last] v(xdut.xcore.xarr.xc3_3.qb)[last] v(xdut.xcore.xarr.xc3_4.q)[last] v(xdut.xcore.xarr.xc3_4.qb)[last] v(xdut.xcore.xarr.xc3_5.q)[last] v(xdut.xcore.xarr.xc3_5.qb)[last] v(xdut.xcore.xarr.xc3_6.q)[last] v(xdut.xcore.xarr.xc3_6.qb)[last] v(xdut.xcore.xarr.xc3_7.q)[last] v(xdut.xcore.xarr.xc3_7.qb)[last] v(xdut.xcore.xarr.xc3_8.q)[last] v(xdut.xcore.xarr.xc3_8.qb)[last] v(xdut.xcore.xarr.xc3_9.q)[last] v(xdut.xcore.xarr.xc3_9.qb)[last] v(xdut.xcore.xarr.xc3_10.q)[last] v(xdut.xcore.xarr.xc3_10.qb)[last] v(xdut.xcore.xarr.xc3_11.q)[last] v(xdut.xcore.xarr.xc3_11.qb)[last] v(xdut.xcore.xarr.xc3_12.q)[last] v(xdut.xcore.xarr.xc3_12.qb)[last] v(xdut.xcore.xarr.xc3_13.q)[last] v(xdut.xcore.xarr.xc3_13.qb)[last] v(xdut.xcore.xarr.xc3_14.q)[last] v(xdut.xcore.xarr.xc3_14.qb)[last] v(xdut.xcore.xarr.xc3_15.q)[last] v(xdut.xcore.xarr.xc3_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc4_0.q)[last] v(xdut.xcore.xarr.xc4_0.qb)[last] v(xdut.xcore.xarr.xc4_1.q)[last] v(xdut.xcore.xarr.xc4_1.qb)[last] v(xdut.xcore.xarr.xc4_2.q)[last] v(xdut.xcore.xarr.xc4_2.qb)[last] v(xdut.xcore.xarr.xc4_3.q)[last] v(xdut.xcore.xarr.xc4_3.qb)[last] v(xdut.xcore.xarr.xc4_4.q)[last] v(xdut.xcore.xarr.xc4_4.qb)[last] v(xdut.xcore.xarr.xc4_5.q)[last] v(xdut.xcore.xarr.xc4_5.qb)[last] v(xdut.xcore.xarr.xc4_6.q)[last] v(xdut.xcore.xarr.xc4_6.qb)[last] v(xdut.xcore.xarr.xc4_7.q)[last] v(xdut.xcore.xarr.xc4_7.qb)[last] v(xdut.xcore.xarr.xc4_8.q)[last] v(xdut.xcore.xarr.xc4_8.qb)[last] v(xdut.xcore.xarr.xc4_9.q)[last] v(xdut.xcore.xarr.xc4_9.qb)[last] v(xdut.xcore.xarr.xc4_10.q)[last] v(xdut.xcore.xarr.xc4_10.qb)[last] v(xdut.xcore.xarr.xc4_11.q)[last] v(xdut.xcore.xarr.xc4_11.qb)[last] v(xdut.xcore.xarr.xc4_12.q)[last] v(xdut.xcore.xarr.xc4_12.qb)[last] v(xdut.xcore.xarr.xc4_13.q)[last] v(xdut.xcore.xarr.xc4_13.qb)[last] v(xdut.xcore.xarr.xc4_14.q)[last] v(xdut.xcore.xarr.xc4_14.qb)[last] v(xdut.xcore.xarr.xc4_15.q)[last] v(xdut.xcore.xarr.xc4_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc5_0.q)[last] v(xdut.xcore.xarr.xc5_0.qb)[last] v(xdut.xcore.xarr.xc5_1.q)[last] v(xdut.xcore.xarr.xc5_1.qb)[last] v(xdut.xcore.xarr.xc5_2.q)[last] v(xdut.xcore.xarr.xc5_2.qb)[last] v(xdut.xcore.xarr.xc5_3.q)[last] v(xdut.xcore.xarr.xc5_3.qb)[last] v(xdut.xcore.xarr.xc5_4.q)[last] v(xdut.xcore.xarr.xc5_4.qb)[last] v(xdut.xcore.xarr.xc5_5.q)[last] v(xdut.xcore.xarr.xc5_5.qb)[last] v(xdut.xcore.xarr.xc5_6.q)[last] v(xdut.xcore.xarr.xc5_6.qb)[last] v(xdut.xcore.xarr.xc5_7.q)[last] v(xdut.xcore.xarr.xc5_7.qb)[last] v(xdut.xcore.xarr.xc5_8.q)[last] v(xdut.xcore.xarr.xc5_8.qb)[last] v(xdut.xcore.xarr.xc5_9.q)[last] v(xdut.xcore.xarr.xc5_9.qb)[last] v(xdut.xcore.xarr.xc5_10.q)[last] v(xdut.xcore.xarr.xc5_10.qb)[last] v(xdut.xcore.xarr.xc5_11.q)[last] v(xdut.xcore.xarr.xc5_11.qb)[last] v(xdut.xcore.xarr.xc5_12.q)[last] v(xdut.xcore.xarr.xc5_12.qb)[last] v(xdut.xcore.xarr.xc5_13.q)[last] v(xdut.xcore.xarr.xc5_13.qb)[last] v(xdut.xcore.xarr.xc5_14.q)[last] v(xdut.xcore.xarr.xc5_14.qb)[last] v(xdut.xcore.xarr.xc5_15.q)[last] v(xdut.xcore.xarr.xc5_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc6_0.q)[last] v(xdut.xcore.xarr.xc6_0.qb)[last] v(xdut.xcore.xarr.xc6_1.q)[last] v(xdut.xcore.xarr.xc6_1.qb)[last] v(xdut.xcore.xarr.xc6_2.q)[last] v(xdut.xcore.xarr.xc6_2.qb)[last] v(xdut.xcore.xarr.xc6_3.q)[last] v(xdut.xcore.xarr.xc6_3.qb)[last] v(xdut.xcore.xarr.xc6_4.q)[last] v(xdut.xcore.xarr.xc6_4.qb)[last] v(xdut.xcore.xarr.xc6_5.q)[last] v(xdut.xcore.xarr.xc6_5.qb)[last] v(xdut.xcore.xarr.xc6_6.q)[last] v(xdut.xcore.xarr.xc6_6.qb)[last] v(xdut.xcore.xarr.xc6_7.q)[last] v(xdut.xcore.xarr.xc6_7.qb)[last] v(xdut.xcore.xarr.xc6_8.q)[last] v(xdut.xcore.xarr.xc6_8.qb)[last] v(xdut.xcore.xarr.xc6_9.q)[last] v(xdut.xcore.xarr.xc6_9.qb)[last] v(xdut.xcore.xarr.xc6_10.q)[last] v(xdut.xcore.xarr.xc6_10.qb)[last] v(xdut.xcore.xarr.xc6_11.q)[last] v(xdut.xcore.xarr.xc6_11.qb)[last] v(xdut.xcore.xarr.xc6_12.q)[last] v(xdut.xcore.xarr.xc6_12.qb)[last] v(xdut.xcore.xarr.xc6_13.q)[last] v(xdut.xcore.xarr.xc6_13.qb)[last] v(xdut.xcore.xarr.xc6_14.q)[last] v(xdut.xcore.xarr.xc6_14.qb)[last] v(xdut.xcore.xarr.xc6_15.q)[last] v(xdut.xcore.xarr.xc6_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc7_0.q)[last] v(xdut.xcore.xarr.xc7_0.qb)[last] v(xdut.xcore.xarr.xc7_1.q)[last] v(xdut.xcore.xarr.xc7_1.qb)[last] v(xdut.xcore.xarr.xc7_2.q)[last] v(xdut.xcore.xarr.xc7_2.qb)[last] v(xdut.xcore.xarr.xc7_3.q)[last] v(xdut.xcore.xarr.xc7_3.qb)[last] v(xdut.xcore.xarr.xc7_4.q)[last] v(xdut.xcore.xarr.xc7_4.qb)[last] v(xdut.xcore.xarr.xc7_5.q)[last] v(xdut.xcore.xarr.xc7_5.qb)[last] v(xdut.xcore.xarr.xc7_6.q)[last] v(xdut.xcore.xarr.xc7_6.qb)[last] v(xdut.xcore.xarr.xc7_7.q)[last] v(xdut.xcore.xarr.xc7_7.qb)[last] v(xdut.xcore.xarr.xc7_8.q)[last] v(xdut.xcore.xarr.xc7_8.qb)[last] v(xdut.xcore.xarr.xc7_9.q)[last] v(xdut.xcore.xarr.xc7_9.qb)[last] v(xdut.xcore.xarr.xc7_10.q)[last] v(xdut.xcore.xarr.xc7_10.qb)[last] v(xdut.xcore.xarr.xc7_11.q)[last] v(xdut.xcore.xarr.xc7_11.qb)[last] v(xdut.xcore.xarr.xc7_12.q)[last] v(xdut.xcore.xarr.xc7_12.qb)[last] v(xdut.xcore.xarr.xc7_13.q)[last] v(xdut.xcore.xarr.xc7_13.qb)[last] v(xdut.xcore.xarr.xc7_14.q)[last] v(xdut.xcore.xarr.xc7_14.qb)[last] v(xdut.xcore.xarr.xc7_15.q)[last] v(xdut.xcore.xarr.xc7_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc8_0.q)[last] v(xdut.xcore.xarr.xc8_0.qb)[last] v(xdut.xcore.xarr.xc8_1.q)[last] v(xdut.xcore.xarr.xc8_1.qb)[last] v(xdut.xcore.xarr.xc8_2.q)[last] v(xdut.xcore.xarr.xc8_2.qb)[last] v(xdut.xcore.xarr.xc8_3.q)[last] v(xdut.xcore.xarr.xc8_3.qb)[last] v(xdut.xcore.xarr.xc8_4.q)[last] v(xdut.xcore.xarr.xc8_4.qb)[last] v(xdut.xcore.xarr.xc8_5.q)[last] v(xdut.xcore.xarr.xc8_5.qb)[last] v(xdut.xcore.xarr.xc8_6.q)[last] v(xdut.xcore.xarr.xc8_6.qb)[last] v(xdut.xcore.xarr.xc8_7.q)[last] v(xdut.xcore.xarr.xc8_7.qb)[last] v(xdut.xcore.xarr.xc8_8.q)[last] v(xdut.xcore.xarr.xc8_8.qb)[last] v(xdut.xcore.xarr.xc8_9.q)[last] v(xdut.xcore.xarr.xc8_9.qb)[last] v(xdut.xcore.xarr.xc8_10.q)[last] v(xdut.xcore.xarr.xc8_10.qb)[last] v(xdut.xcore.xarr.xc8_11.q)[last] v(xdut.xcore.xarr.xc8_11.qb)[last] v(xdut.xcore.xarr.xc8_12.q)[last] v(xdut.xcore.xarr.xc8_12.qb)[last] v(xdut.xcore.xarr.xc8_13.q)[last] v(xdut.xcore.xarr.xc8_13.qb)[last] v(xdut.xcore.xarr.xc8_14.q)[last] v(xdut.xcore.xarr.xc8_14.qb)[last] v(xdut.xcore.xarr.xc8_15.q)[last] v(xdut.xcore.xarr.xc8_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc9_0.q)[last] v(xdut.xcore.xarr.xc9_0.qb)[last] v(xdut.xcore.xarr.xc9_1.q)[last] v(xdut.xcore.xarr.xc9_1.qb)[last] v(xdut.xcore.xarr.xc9_2.q)[last] v(xdut.xcore.xarr.xc9_2.qb)[last] v(xdut.xcore.xarr.xc9_3.q)[last] v(xdut.xcore.xarr.xc9_3.qb)[last] v(xdut.xcore.xarr.xc9_4.q)[last] v(xdut.xcore.xarr.xc9_4.qb)[last] v(xdut.xcore.xarr.xc9_5.q)[last] v(xdut.xcore.xarr.xc9_5.qb)[last] v(xdut.xcore.xarr.xc9_6.q)[last] v(xdut.xcore.xarr.xc9_6.qb)[last] v(xdut.xcore.xarr.xc9_7.q)[last] v(xdut.xcore.xarr.xc9_7.qb)[last] v(xdut.xcore.xarr.xc9_8.q)[last] v(xdut.xcore.xarr.xc9_8.qb)[last] v(xdut.xcore.xarr.xc9_9.q)[last] v(xdut.xcore.xarr.xc9_9.qb)[last] v(xdut.xcore.xarr.xc9_10.q)[last] v(xdut.xcore.xarr.xc9_10.qb)[last] v(xdut.xcore.xarr.xc9_11.q)[last] v(xdut.xcore.xarr.xc9_11.qb)[last] v(xdut.xcore.xarr.xc9_12.q)[last] v(xdut.xcore.xarr.xc9_12.qb)[last] v(xdut.xcore.xarr.xc9_13.q)[last] v(xdut.xcore.xarr.xc9_13.qb)[last] v(xdut.xcore.xarr.xc9_14.q)[last] v(xdut.xcore.xarr.xc9_14.qb)[last] v(xdut.xcore.xarr.xc9_15.q)[last] v(xdut.xcore.xarr.xc9_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc10_0.q)[last] v(xdut.xcore.xarr.xc10_0.qb)[last] v(xdut.xcore.xarr.xc10_1.q)[last] v(xdut.xcore.xarr.xc10_1.qb)[last] v(xdut.xcore.xarr.xc10_2.q)[last] v(xdut.xcore.xarr.xc10_2.qb)[last] v(xdut.xcore.xarr.xc10_3.q)[last] v(xdut.xcore.xarr.xc10_3.qb)[last] v(xdut.xcore.xarr.xc10_4.q)[last] v(xdut.xcore.xarr.xc10_4.qb)[last] v(xdut.xcore.xarr.xc10_5.q)[last] v(xdut.xcore.xarr.xc10_5.qb)[last] v(xdut.xcore.xarr.xc10_6.q)[last] v(xdut.xcore.xarr.xc10_6.qb)[last] v(xdut.xcore.xarr.xc10_7.q)[last] v(xdut.xcore.xarr.xc10_7.qb)[last] v(xdut.xcore.xarr.xc10_8.q)[last] v(xdut.xcore.xarr.xc10_8.qb)[last] v(xdut.xcore.xarr.xc10_9.q)[last] v(xdut.xcore.xarr.xc10_9.qb)[last] v(xdut.xcore.xarr.xc10_10.q)[last] v(xdut.xcore.xarr.xc10_10.qb)[last] v(xdut.xcore.xarr.xc10_11.q)[last] v(xdut.xcore.xarr.xc10_11.qb)[last] v(xdut.xcore.xarr.xc10_12.q)[last] v(xdut.xcore.xarr.xc10_12.qb)[last] v(xdut.xcore.xarr.xc10_13.q)[last] v(xdut.xcore.xarr.xc10_13.qb)[last] v(xdut.xcore.xarr.xc10_14.q)[last] v(xdut.xcore.xarr.xc10_14.qb)[last] v(xdut.xcore.xarr.xc10_15.q)[last] v(xdut.xcore.xarr.xc10_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc11_0.q)[last] v(xdut.xcore.xarr.xc11_0.qb)[last] v(xdut.xcore.xarr.xc11_1.q)[last] v(xdut.xcore.xarr.xc11_1.qb)[last] v(xdut.xcore.xarr.xc11_2.q)[last] v(xdut.xcore.xarr.xc11_2.qb)[last] v(xdut.xcore.xarr.xc11_3.q)[last] v(xdut.xcore.xarr.xc11_3.qb)[last] v(xdut.xcore.xarr.xc11_4.q)[last] v(xdut.xcore.xarr.xc11_4.qb)[last] v(xdut.xcore.xarr.xc11_5.q)[last] v(xdut.xcore.xarr.xc11_5.qb)[last] v(xdut.xcore.xarr.xc11_6.q)[last] v(xdut.xcore.xarr.xc11_6.qb)[last] v(xdut.xcore.xarr.xc11_7.q)[last] v(xdut.xcore.xarr.xc11_7.qb)[last] v(xdut.xcore.xarr.xc11_8.q)[last] v(xdut.xcore.xarr.xc11_8.qb)[last] v(xdut.xcore.xarr.xc11_9.q)[last] v(xdut.xcore.xarr.xc11_9.qb)[last] v(xdut.xcore.xarr.xc11_10.q)[last] v(xdut.xcore.xarr.xc11_10.qb)[last] v(xdut.xcore.xarr.xc11_11.q)[last] v(xdut.xcore.xarr.xc11_11.qb)[last] v(xdut.xcore.xarr.xc11_12.q)[last] v(xdut.xcore.xarr.xc11_12.qb)[last] v(xdut.xcore.xarr.xc11_13.q)[last] v(xdut.xcore.xarr.xc11_13.qb)[last] v(xdut.xcore.xarr.xc11_14.q)[last] v(xdut.xcore.xarr.xc11_14.qb)[last] v(xdut.xcore.xarr.xc11_15.q)[last] v(xdut.xcore.xarr.xc11_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc12_0.q)[last] v(xdut.xcore.xarr.xc12_0.qb)[last] v(xdut.xcore.xarr.xc12_1.q)[last] v(xdut.xcore.xarr.xc12_1.qb)[last] v(xdut.xcore.xarr.xc12_2.q)[last] v(xdut.xcore.xarr.xc12_2.qb)[last] v(xdut.xcore.xarr.xc12_3.q)[last] v(xdut.xcore.xarr.xc12_3.qb)[last] v(xdut.xcore.xarr.xc12_4.q)[last] v(xdut.xcore.xarr.xc12_4.qb)[last] v(xdut.xcore.xarr.xc12_5.q)[last] v(xdut.xcore.xarr.xc12_5.qb)[last] v(xdut.xcore.xarr.xc12_6.q)[last] v(xdut.xcore.xarr.xc12_6.qb)[last] v(xdut.xcore.xarr.xc12_7.q)[last] v(xdut.xcore.xarr.xc12_7.qb)[last] v(xdut.xcore.xarr.xc12_8.q)[last] v(xdut.xcore.xarr.xc12_8.qb)[last] v(xdut.xcore.xarr.xc12_9.q)[last] v(xdut.xcore.xarr.xc12_9.qb)[last] v(xdut.xcore.xarr.xc12_10.q)[last] v(xdut.xcore.xarr.xc12_10.qb)[last] v(xdut.xcore.xarr.xc12_11.q)[last] v(xdut.xcore.xarr.xc12_11.qb)[last] v(xdut.xcore.xarr.xc12_12.q)[last] v(xdut.xcore.xarr.xc12_12.qb)[last] v(xdut.xcore.xarr.xc12_13.q)[last] v(xdut.xcore.xarr.xc12_13.qb)[last] v(xdut.xcore.xarr.xc12_14.q)[last] v(xdut.xcore.xarr.xc12_14.qb)[last] v(xdut.xcore.xarr.xc12_15.q)[last] v(xdut.xcore.xarr.xc12_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc13_0.q)[last] v(xdut.xcore.xarr.xc13_0.qb)[last] v(xdut.xcore.xarr.xc13_1.q)[last] v(xdut.xcore.xarr.xc13_1.qb)[last] v(xdut.xcore.xarr.xc13_2.q)[last] v(xdut.xcore.xarr.xc13_2.qb)[last] v(xdut.xcore.xarr.xc13_3.q)[last] v(xdut.xcore.xarr.xc13_3.qb)[last] v(xdut.xcore.xarr.xc13_4.q)[last] v(xdut.xcore.xarr.xc13_4.qb)[last] v(xdut.xcore.xarr.xc13_5.q)[last] v(xdut.xcore.xarr.xc13_5.qb)[last] v(xdut.xcore.xarr.xc13_6.q)[last] v(xdut.xcore.xarr.xc13_6.qb)[last] v(xdut.xcore.xarr.xc13_7.q)[last] v(xdut.xcore.xarr.xc13_7.qb)[last] v(xdut.xcore.xarr.xc13_8.q)[last] v(xdut.xcore.xarr.xc13_8.qb)[last] v(xdut.xcore.xarr.xc13_9.q)[last] v(xdut.xcore.xarr.xc13_9.qb)[last] v(xdut.xcore.xarr.xc13_10.q)[last] v(xdut.xcore.xarr.xc13_10.qb)[last] v(xdut.xcore.xarr.xc13_11.q)[last] v(xdut.xcore.xarr.xc13_11.qb)[last] v(xdut.xcore.xarr.xc13_12.q)[last] v(xdut.xcore.xarr.xc13_12.qb)[last] v(xdut.xcore.xarr.xc13_13.q)[last] v(xdut.xcore.xarr.xc13_13.qb)[last] v(xdut.xcore.xarr.xc13_14.q)[last] v(xdut.xcore.xarr.xc13_14.qb)[last] v(xdut.xcore.xarr.xc13_15.q)[last] v(xdut.xcore.xarr.xc13_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc14_0.q)[last] v(xdut.xcore.xarr.xc14_0.qb)[last] v(xdut.xcore.xarr.xc14_1.q)[last] v(xdut.xcore.xarr.xc14_1.qb)[last] v(xdut.xcore.xarr.xc14_2.q)[last] v(xdut.xcore.xarr.xc14_2.qb)[last] v(xdut.xcore.xarr.xc14_3.q)[last] v(xdut.xcore.xarr.xc14_3.qb)[last] v(xdut.xcore.xarr.xc14_4.q)[last] v(xdut.xcore.xarr.xc14_4.qb)[last] v(xdut.xcore.xarr.xc14_5.q)[last] v(xdut.xcore.xarr.xc14_5.qb)[last] v(xdut.xcore.xarr.xc14_6.q)[last] v(xdut.xcore.xarr.xc14_6.qb)[last] v(xdut.xcore.xarr.xc14_7.q)[last] v(xdut.xcore.xarr.xc14_7.qb)[last] v(xdut.xcore.xarr.xc14_8.q)[last] v(xdut.xcore.xarr.xc14_8.qb)[last] v(xdut.xcore.xarr.xc14_9.q)[last] v(xdut.xcore.xarr.xc14_9.qb)[last] v(xdut.xcore.xarr.xc14_10.q)[last] v(xdut.xcore.xarr.xc14_10.qb)[last] v(xdut.xcore.xarr.xc14_11.q)[last] v(xdut.xcore.xarr.xc14_11.qb)[last] v(xdut.xcore.xarr.xc14_12.q)[last] v(xdut.xcore.xarr.xc14_12.qb)[last] v(xdut.xcore.xarr.xc14_13.q)[last] v(xdut.xcore.xarr.xc14_13.qb)[last] v(xdut.xcore.xarr.xc14_14.q)[last] v(xdut.xcore.xarr.xc14_14.qb)[last] v(xdut.xcore.xarr.xc14_15.q)[last] v(xdut.xcore.xarr.xc14_15.qb)[last] >> checker_cells.txt
print v(xdut.xcore.xarr.xc15_0.q)[last] v(xdut.xcore.xarr.xc15_0.qb)[last] v(xdut.xcore.xarr.xc15_1.q)[last] v(xdut.xcore.xarr.xc15_1.qb)[last] v(xdut.xcore.xarr.xc15_2.q)[last] v(xdut.xcore.xarr.xc15_2.qb)[last] v(xdut.xcore.xarr.xc15_3.q)[last] v(xdut.xcore.xarr.xc15_3.qb)[last] v(xdut.xcore.xarr.xc15_4.q)[last] v(xdut.xcore.xarr.xc15_4.qb)[last] v(xdut.xcore.xarr.xc15_5.q)[last] v(xdut.xcore.xarr.xc15_5.qb)[last] v(xdut.xcore.xarr.xc15_6.q)[last] v(xdut.xcore.xarr.xc15_6.qb)[last] v(xdut.xcore.xarr.xc15_7.q)[last] v(xdut.xcore.xarr.xc15_7.qb)[last] v(xdut.xcore.xarr.xc15_8.q)[last] v(xdut.xcore.xarr.xc15_8.qb)[last] v(xdut.xcore.xarr.xc15_9.q)[last] v(xdut.xcore.xarr.xc15_9.qb)[last] v(xdut.xcore.xarr.xc15_10.q)[last] v(xdut.xcore.xarr.xc15_10.qb)[last] v(xdut.xcore.xarr.xc15_11.q)[last] v(xdut.xcore.xarr.xc15_11.qb)[last] v(xdut.xcore.xarr.xc15_12.q)[last] v(xdut.xcore.xarr.xc15_12.qb)[last] v(xdut.xcore.xarr.xc15_13.q)[last] v(xdut.xcore.xarr.xc15_13.qb)[last] v(xdut.xcore.xarr.xc15_14.q)[last] v(xdut.xcore.xarr.xc15_14.qb)[last] v(xdut.xcore.xarr.xc15_15.q)[last] v(xdut.xcore.xarr.xc15_15.qb)[last] >> checker_cells.txt
wrdata checker.dat v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready) v(xdut.xcore.vssa)
.endc
.end

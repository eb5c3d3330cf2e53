* MIYO checker: checkerboard and inverse on 16 words, then one other word of each row
* Typed out by benches/gen_benches.py from benches/stim.py: do not edit.
* Inputs: a source with 0.1 ns edges into a kit buffer on the bench supply;
* each Q drives a kit flip-flop's D input and 10 fF of wire.
.include spice/miyo_top.sp
.include spice/array_ic.sp
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK clk_s 0 PWL(0.0000n 0 4.9500n 0 5.0500n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd} 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd} 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd} 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 189.9500n {vdd} 190.0500n 0 194.9500n 0 195.0500n {vdd} 199.9500n {vdd} 200.0500n 0 204.9500n 0 205.0500n {vdd} 209.9500n {vdd} 210.0500n 0 214.9500n 0 215.0500n {vdd} 219.9500n {vdd} 220.0500n 0 224.9500n 0 225.0500n {vdd} 229.9500n {vdd} 230.0500n 0 234.9500n 0 235.0500n {vdd} 239.9500n {vdd} 240.0500n 0 244.9500n 0 245.0500n {vdd} 249.9500n {vdd} 250.0500n 0 254.9500n 0 255.0500n {vdd} 259.9500n {vdd} 260.0500n 0 264.9500n 0 265.0500n {vdd} 269.9500n {vdd} 270.0500n 0 274.9500n 0 275.0500n {vdd} 279.9500n {vdd} 280.0500n 0 284.9500n 0 285.0500n {vdd} 289.9500n {vdd} 290.0500n 0 294.9500n 0 295.0500n {vdd} 299.9500n {vdd} 300.0500n 0 304.9500n 0 305.0500n {vdd} 309.9500n {vdd} 310.0500n 0 314.9500n 0 315.0500n {vdd} 319.9500n {vdd} 320.0500n 0 324.9500n 0 325.0500n {vdd} 329.9500n {vdd} 330.0500n 0 334.9500n 0 335.0500n {vdd} 339.9500n {vdd} 340.0500n 0 344.9500n 0 345.0500n {vdd} 349.9500n {vdd} 350.0500n 0 354.9500n 0 355.0500n {vdd} 359.9500n {vdd} 360.0500n 0 364.9500n 0 365.0500n {vdd} 369.9500n {vdd} 370.0500n 0 374.9500n 0 375.0500n {vdd} 379.9500n {vdd} 380.0500n 0 384.9500n 0 385.0500n {vdd} 389.9500n {vdd} 390.0500n 0 394.9500n 0 395.0500n {vdd} 399.9500n {vdd} 400.0500n 0 404.9500n 0 405.0500n {vdd} 409.9500n {vdd} 410.0500n 0 414.9500n 0 415.0500n {vdd} 419.9500n {vdd} 420.0500n 0 424.9500n 0 425.0500n {vdd} 429.9500n {vdd} 430.0500n 0 434.9500n 0 435.0500n {vdd} 439.9500n {vdd} 440.0500n 0 444.9500n 0 445.0500n {vdd} 449.9500n {vdd} 450.0500n 0 454.9500n 0 455.0500n {vdd} 459.9500n {vdd} 460.0500n 0 464.9500n 0 465.0500n {vdd} 469.9500n {vdd} 470.0500n 0 474.9500n 0 475.0500n {vdd} 479.9500n {vdd} 480.0500n 0 484.9500n 0 485.0500n {vdd} 489.9500n {vdd} 490.0500n 0 494.9500n 0 495.0500n {vdd} 499.9500n {vdd} 500.0500n 0 504.9500n 0 505.0500n {vdd} 509.9500n {vdd} 510.0500n 0 514.9500n 0 515.0500n {vdd} 519.9500n {vdd} 520.0500n 0 524.9500n 0 525.0500n {vdd} 529.9500n {vdd} 530.0500n 0 534.9500n 0 535.0500n {vdd} 539.9500n {vdd} 540.0500n 0 544.9500n 0 545.0500n {vdd} 549.9500n {vdd} 550.0500n 0 554.9500n 0 555.0500n {vdd} 559.9500n {vdd} 560.0500n 0 564.9500n 0 565.0500n {vdd} 569.9500n {vdd} 570.0500n 0 574.9500n 0 575.0500n {vdd} 579.9500n {vdd} 580.0500n 0 584.9500n 0 585.0500n {vdd} 589.9500n {vdd} 590.0500n 0 594.9500n 0 595.0500n {vdd} 599.9500n {vdd} 600.0500n 0 604.9500n 0 605.0500n {vdd} 609.9500n {vdd} 610.0500n 0 614.9500n 0 615.0500n {vdd} 619.9500n {vdd} 620.0500n 0 624.9500n 0 625.0500n {vdd} 629.9500n {vdd} 630.0500n 0 634.9500n 0 635.0500n {vdd} 639.9500n {vdd} 640.0500n 0 644.9500n 0 645.0500n {vdd} 649.9500n {vdd} 650.0500n 0 654.9500n 0 655.0500n {vdd} 659.9500n {vdd} 660.0500n 0 664.9500n 0 665.0500n {vdd} 669.9500n {vdd} 670.0500n 0 674.9500n 0 675.0500n {vdd} 679.9500n {vdd} 680.0500n 0 684.9500n 0 685.0500n {vdd} 689.9500n {vdd} 690.0500n 0 694.9500n 0 695.0500n {vdd} 699.9500n {vdd} 700.0500n 0 704.9500n 0 705.0500n {vdd} 709.9500n {vdd} 710.0500n 0 714.9500n 0 715.0500n {vdd} 719.9500n {vdd} 720.0500n 0 724.9500n 0 725.0500n {vdd} 729.9500n {vdd} 730.0500n 0 734.9500n 0 735.0500n {vdd} 739.9500n {vdd} 740.0500n 0 744.9500n 0 745.0500n {vdd} 749.9500n {vdd} 750.0500n 0 754.9500n 0 755.0500n {vdd} 759.9500n {vdd} 760.0500n 0 764.9500n 0 765.0500n {vdd} 769.9500n {vdd} 770.0500n 0 774.9500n 0 775.0500n {vdd} 779.9500n {vdd} 780.0500n 0 784.9500n 0 785.0500n {vdd} 789.9500n {vdd} 790.0500n 0 794.9500n 0 795.0500n {vdd} 799.9500n {vdd} 800.0500n 0 804.9500n 0 805.0500n {vdd} 809.9500n {vdd} 810.0500n 0 814.9500n 0 815.0500n {vdd} 819.9500n {vdd} 820.0500n 0 824.9500n 0 825.0500n {vdd} 829.9500n {vdd} 830.0500n 0 834.9500n 0 835.0500n {vdd} 839.9500n {vdd} 840.0500n 0 844.9500n 0 845.0500n {vdd} 849.9500n {vdd} 850.0500n 0 854.9500n 0 855.0500n {vdd} 859.9500n {vdd} 860.0500n 0 864.9500n 0 865.0500n {vdd} 869.9500n {vdd} 870.0500n 0)
XBCLK clk clk_s vbuf 0 sg13g2_buf_2
VCE ce_s 0 PWL(0.0000n 0 61.0000n 0 61.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBCE ce ce_s vbuf 0 sg13g2_buf_1
VWE we_s 0 PWL(0.0000n 0 61.0000n 0 61.1000n {vdd} 221.0000n {vdd} 221.1000n 0 381.0000n 0 381.1000n {vdd} 541.0000n {vdd} 541.1000n 0)
XBWE we we_s vbuf 0 sg13g2_buf_1
VA5 a5_s 0 PWL(0.0000n 0 141.0000n 0 141.1000n {vdd} 221.0000n {vdd} 221.1000n 0 301.0000n 0 301.1000n {vdd} 381.0000n {vdd} 381.1000n 0 461.0000n 0 461.1000n {vdd} 621.0000n {vdd} 621.1000n 0 781.0000n 0 781.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA5 a5 a5_s vbuf 0 sg13g2_buf_1
VA4 a4_s 0 PWL(0.0000n 0 101.0000n 0 101.1000n {vdd} 141.0000n {vdd} 141.1000n 0 181.0000n 0 181.1000n {vdd} 221.0000n {vdd} 221.1000n 0 261.0000n 0 261.1000n {vdd} 301.0000n {vdd} 301.1000n 0 341.0000n 0 341.1000n {vdd} 381.0000n {vdd} 381.1000n 0 421.0000n 0 421.1000n {vdd} 461.0000n {vdd} 461.1000n 0 501.0000n 0 501.1000n {vdd} 581.0000n {vdd} 581.1000n 0 621.0000n 0 621.1000n {vdd} 661.0000n {vdd} 661.1000n 0 741.0000n 0 741.1000n {vdd} 781.0000n {vdd} 781.1000n 0 821.0000n 0 821.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA4 a4 a4_s vbuf 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0.0000n 0 81.0000n 0 81.1000n {vdd} 101.0000n {vdd} 101.1000n 0 121.0000n 0 121.1000n {vdd} 141.0000n {vdd} 141.1000n 0 161.0000n 0 161.1000n {vdd} 181.0000n {vdd} 181.1000n 0 201.0000n 0 201.1000n {vdd} 221.0000n {vdd} 221.1000n 0 241.0000n 0 241.1000n {vdd} 261.0000n {vdd} 261.1000n 0 281.0000n 0 281.1000n {vdd} 301.0000n {vdd} 301.1000n 0 321.0000n 0 321.1000n {vdd} 341.0000n {vdd} 341.1000n 0 361.0000n 0 361.1000n {vdd} 381.0000n {vdd} 381.1000n 0 401.0000n 0 401.1000n {vdd} 421.0000n {vdd} 421.1000n 0 441.0000n 0 441.1000n {vdd} 461.0000n {vdd} 461.1000n 0 481.0000n 0 481.1000n {vdd} 501.0000n {vdd} 501.1000n 0 521.0000n 0 521.1000n {vdd} 561.0000n {vdd} 561.1000n 0 581.0000n 0 581.1000n {vdd} 601.0000n {vdd} 601.1000n 0 621.0000n 0 621.1000n {vdd} 641.0000n {vdd} 641.1000n 0 661.0000n 0 661.1000n {vdd} 681.0000n {vdd} 681.1000n 0 721.0000n 0 721.1000n {vdd} 741.0000n {vdd} 741.1000n 0 761.0000n 0 761.1000n {vdd} 781.0000n {vdd} 781.1000n 0 801.0000n 0 801.1000n {vdd} 821.0000n {vdd} 821.1000n 0 841.0000n 0 841.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA3 a3 a3_s vbuf 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0.0000n 0 71.0000n 0 71.1000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd} 121.0000n {vdd} 121.1000n 0 131.0000n 0 131.1000n {vdd} 141.0000n {vdd} 141.1000n 0 151.0000n 0 151.1000n {vdd} 161.0000n {vdd} 161.1000n 0 171.0000n 0 171.1000n {vdd} 181.0000n {vdd} 181.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0 211.0000n 0 211.1000n {vdd} 221.0000n {vdd} 221.1000n 0 231.0000n 0 231.1000n {vdd} 241.0000n {vdd} 241.1000n 0 251.0000n 0 251.1000n {vdd} 261.0000n {vdd} 261.1000n 0 271.0000n 0 271.1000n {vdd} 281.0000n {vdd} 281.1000n 0 291.0000n 0 291.1000n {vdd} 301.0000n {vdd} 301.1000n 0 311.0000n 0 311.1000n {vdd} 321.0000n {vdd} 321.1000n 0 331.0000n 0 331.1000n {vdd} 341.0000n {vdd} 341.1000n 0 351.0000n 0 351.1000n {vdd} 361.0000n {vdd} 361.1000n 0 371.0000n 0 371.1000n {vdd} 381.0000n {vdd} 381.1000n 0 391.0000n 0 391.1000n {vdd} 401.0000n {vdd} 401.1000n 0 411.0000n 0 411.1000n {vdd} 421.0000n {vdd} 421.1000n 0 431.0000n 0 431.1000n {vdd} 441.0000n {vdd} 441.1000n 0 451.0000n 0 451.1000n {vdd} 461.0000n {vdd} 461.1000n 0 471.0000n 0 471.1000n {vdd} 481.0000n {vdd} 481.1000n 0 491.0000n 0 491.1000n {vdd} 501.0000n {vdd} 501.1000n 0 511.0000n 0 511.1000n {vdd} 521.0000n {vdd} 521.1000n 0 531.0000n 0 531.1000n {vdd} 551.0000n {vdd} 551.1000n 0 561.0000n 0 561.1000n {vdd} 571.0000n {vdd} 571.1000n 0 581.0000n 0 581.1000n {vdd} 591.0000n {vdd} 591.1000n 0 601.0000n 0 601.1000n {vdd} 611.0000n {vdd} 611.1000n 0 621.0000n 0 621.1000n {vdd} 631.0000n {vdd} 631.1000n 0 641.0000n 0 641.1000n {vdd} 651.0000n {vdd} 651.1000n 0 661.0000n 0 661.1000n {vdd} 671.0000n {vdd} 671.1000n 0 681.0000n 0 681.1000n {vdd} 691.0000n {vdd} 691.1000n 0 711.0000n 0 711.1000n {vdd} 721.0000n {vdd} 721.1000n 0 731.0000n 0 731.1000n {vdd} 741.0000n {vdd} 741.1000n 0 751.0000n 0 751.1000n {vdd} 761.0000n {vdd} 761.1000n 0 771.0000n 0 771.1000n {vdd} 781.0000n {vdd} 781.1000n 0 791.0000n 0 791.1000n {vdd} 801.0000n {vdd} 801.1000n 0 811.0000n 0 811.1000n {vdd} 821.0000n {vdd} 821.1000n 0 831.0000n 0 831.1000n {vdd} 841.0000n {vdd} 841.1000n 0 851.0000n 0 851.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA2 a2 a2_s vbuf 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0.0000n 0 81.0000n 0 81.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd} 131.0000n {vdd} 131.1000n 0 141.0000n 0 141.1000n {vdd} 161.0000n {vdd} 161.1000n 0 181.0000n 0 181.1000n {vdd} 191.0000n {vdd} 191.1000n 0 211.0000n 0 211.1000n {vdd} 221.0000n {vdd} 221.1000n 0 241.0000n 0 241.1000n {vdd} 261.0000n {vdd} 261.1000n 0 271.0000n 0 271.1000n {vdd} 291.0000n {vdd} 291.1000n 0 301.0000n 0 301.1000n {vdd} 321.0000n {vdd} 321.1000n 0 341.0000n 0 341.1000n {vdd} 351.0000n {vdd} 351.1000n 0 371.0000n 0 371.1000n {vdd} 381.0000n {vdd} 381.1000n 0 401.0000n 0 401.1000n {vdd} 421.0000n {vdd} 421.1000n 0 431.0000n 0 431.1000n {vdd} 451.0000n {vdd} 451.1000n 0 461.0000n 0 461.1000n {vdd} 481.0000n {vdd} 481.1000n 0 501.0000n 0 501.1000n {vdd} 511.0000n {vdd} 511.1000n 0 531.0000n 0 531.1000n {vdd} 551.0000n {vdd} 551.1000n 0 571.0000n 0 571.1000n {vdd} 581.0000n {vdd} 581.1000n 0 601.0000n 0 601.1000n {vdd} 621.0000n {vdd} 621.1000n 0 631.0000n 0 631.1000n {vdd} 651.0000n {vdd} 651.1000n 0 661.0000n 0 661.1000n {vdd} 681.0000n {vdd} 681.1000n 0 711.0000n 0 711.1000n {vdd} 721.0000n {vdd} 721.1000n 0 741.0000n 0 741.1000n {vdd} 751.0000n {vdd} 751.1000n 0 771.0000n 0 771.1000n {vdd} 781.0000n {vdd} 781.1000n 0 801.0000n 0 801.1000n {vdd} 811.0000n {vdd} 811.1000n 0 831.0000n 0 831.1000n {vdd} 841.0000n {vdd} 841.1000n 0 851.0000n 0 851.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA1 a1 a1_s vbuf 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0.0000n 0 71.0000n 0 71.1000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 111.0000n {vdd} 111.1000n 0 121.0000n 0 121.1000n {vdd} 131.0000n {vdd} 131.1000n 0 151.0000n 0 151.1000n {vdd} 161.0000n {vdd} 161.1000n 0 171.0000n 0 171.1000n {vdd} 191.0000n {vdd} 191.1000n 0 201.0000n 0 201.1000n {vdd} 211.0000n {vdd} 211.1000n 0 231.0000n 0 231.1000n {vdd} 241.0000n {vdd} 241.1000n 0 251.0000n 0 251.1000n {vdd} 271.0000n {vdd} 271.1000n 0 281.0000n 0 281.1000n {vdd} 291.0000n {vdd} 291.1000n 0 311.0000n 0 311.1000n {vdd} 321.0000n {vdd} 321.1000n 0 331.0000n 0 331.1000n {vdd} 351.0000n {vdd} 351.1000n 0 361.0000n 0 361.1000n {vdd} 371.0000n {vdd} 371.1000n 0 391.0000n 0 391.1000n {vdd} 401.0000n {vdd} 401.1000n 0 411.0000n 0 411.1000n {vdd} 431.0000n {vdd} 431.1000n 0 441.0000n 0 441.1000n {vdd} 451.0000n {vdd} 451.1000n 0 471.0000n 0 471.1000n {vdd} 481.0000n {vdd} 481.1000n 0 491.0000n 0 491.1000n {vdd} 511.0000n {vdd} 511.1000n 0 521.0000n 0 521.1000n {vdd} 531.0000n {vdd} 531.1000n 0 551.0000n 0 551.1000n {vdd} 561.0000n {vdd} 561.1000n 0 571.0000n 0 571.1000n {vdd} 591.0000n {vdd} 591.1000n 0 601.0000n 0 601.1000n {vdd} 611.0000n {vdd} 611.1000n 0 631.0000n 0 631.1000n {vdd} 641.0000n {vdd} 641.1000n 0 651.0000n 0 651.1000n {vdd} 671.0000n {vdd} 671.1000n 0 681.0000n 0 681.1000n {vdd} 691.0000n {vdd} 691.1000n 0 701.0000n 0 701.1000n {vdd} 731.0000n {vdd} 731.1000n 0 741.0000n 0 741.1000n {vdd} 761.0000n {vdd} 761.1000n 0 781.0000n 0 781.1000n {vdd} 791.0000n {vdd} 791.1000n 0 851.0000n 0 851.1000n {vdd} 861.0000n {vdd} 861.1000n 0)
XBA0 a0 a0_s vbuf 0 sg13g2_buf_1
VD3 d3_s 0 PWL(0.0000n 0 71.0000n 0 71.1000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd} 121.0000n {vdd} 121.1000n 0 131.0000n 0 131.1000n {vdd} 141.0000n {vdd} 141.1000n 0 151.0000n 0 151.1000n {vdd} 161.0000n {vdd} 161.1000n 0 171.0000n 0 171.1000n {vdd} 181.0000n {vdd} 181.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0 211.0000n 0 211.1000n {vdd} 391.0000n {vdd} 391.1000n 0 401.0000n 0 401.1000n {vdd} 411.0000n {vdd} 411.1000n 0 421.0000n 0 421.1000n {vdd} 431.0000n {vdd} 431.1000n 0 441.0000n 0 441.1000n {vdd} 451.0000n {vdd} 451.1000n 0 461.0000n 0 461.1000n {vdd} 471.0000n {vdd} 471.1000n 0 481.0000n 0 481.1000n {vdd} 491.0000n {vdd} 491.1000n 0 501.0000n 0 501.1000n {vdd} 511.0000n {vdd} 511.1000n 0 521.0000n 0 521.1000n {vdd} 531.0000n {vdd} 531.1000n 0)
XBD3 d3 d3_s vbuf 0 sg13g2_buf_1
VD2 d2_s 0 PWL(0.0000n 0 61.0000n 0 61.1000n {vdd} 71.0000n {vdd} 71.1000n 0 81.0000n 0 81.1000n {vdd} 91.0000n {vdd} 91.1000n 0 101.0000n 0 101.1000n {vdd} 111.0000n {vdd} 111.1000n 0 121.0000n 0 121.1000n {vdd} 131.0000n {vdd} 131.1000n 0 141.0000n 0 141.1000n {vdd} 151.0000n {vdd} 151.1000n 0 161.0000n 0 161.1000n {vdd} 171.0000n {vdd} 171.1000n 0 181.0000n 0 181.1000n {vdd} 191.0000n {vdd} 191.1000n 0 201.0000n 0 201.1000n {vdd} 211.0000n {vdd} 211.1000n 0 391.0000n 0 391.1000n {vdd} 401.0000n {vdd} 401.1000n 0 411.0000n 0 411.1000n {vdd} 421.0000n {vdd} 421.1000n 0 431.0000n 0 431.1000n {vdd} 441.0000n {vdd} 441.1000n 0 451.0000n 0 451.1000n {vdd} 461.0000n {vdd} 461.1000n 0 471.0000n 0 471.1000n {vdd} 481.0000n {vdd} 481.1000n 0 491.0000n 0 491.1000n {vdd} 501.0000n {vdd} 501.1000n 0 511.0000n 0 511.1000n {vdd} 521.0000n {vdd} 521.1000n 0 531.0000n 0 531.1000n {vdd})
XBD2 d2 d2_s vbuf 0 sg13g2_buf_1
VD1 d1_s 0 PWL(0.0000n 0 71.0000n 0 71.1000n {vdd} 81.0000n {vdd} 81.1000n 0 91.0000n 0 91.1000n {vdd} 101.0000n {vdd} 101.1000n 0 111.0000n 0 111.1000n {vdd} 121.0000n {vdd} 121.1000n 0 131.0000n 0 131.1000n {vdd} 141.0000n {vdd} 141.1000n 0 151.0000n 0 151.1000n {vdd} 161.0000n {vdd} 161.1000n 0 171.0000n 0 171.1000n {vdd} 181.0000n {vdd} 181.1000n 0 191.0000n 0 191.1000n {vdd} 201.0000n {vdd} 201.1000n 0 211.0000n 0 211.1000n {vdd} 391.0000n {vdd} 391.1000n 0 401.0000n 0 401.1000n {vdd} 411.0000n {vdd} 411.1000n 0 421.0000n 0 421.1000n {vdd} 431.0000n {vdd} 431.1000n 0 441.0000n 0 441.1000n {vdd} 451.0000n {vdd} 451.1000n 0 461.0000n 0 461.1000n {vdd} 471.0000n {vdd} 471.1000n 0 481.0000n 0 481.1000n {vdd} 491.0000n {vdd} 491.1000n 0 501.0000n 0 501.1000n {vdd} 511.0000n {vdd} 511.1000n 0 521.0000n 0 521.1000n {vdd} 531.0000n {vdd} 531.1000n 0)
XBD1 d1 d1_s vbuf 0 sg13g2_buf_1
VD0 d0_s 0 PWL(0.0000n 0 61.0000n 0 61.1000n {vdd} 71.0000n {vdd} 71.1000n 0 81.0000n 0 81.1000n {vdd} 91.0000n {vdd} 91.1000n 0 101.0000n 0 101.1000n {vdd} 111.0000n {vdd} 111.1000n 0 121.0000n 0 121.1000n {vdd} 131.0000n {vdd} 131.1000n 0 141.0000n 0 141.1000n {vdd} 151.0000n {vdd} 151.1000n 0 161.0000n 0 161.1000n {vdd} 171.0000n {vdd} 171.1000n 0 181.0000n 0 181.1000n {vdd} 191.0000n {vdd} 191.1000n 0 201.0000n 0 201.1000n {vdd} 211.0000n {vdd} 211.1000n 0 391.0000n 0 391.1000n {vdd} 401.0000n {vdd} 401.1000n 0 411.0000n 0 411.1000n {vdd} 421.0000n {vdd} 421.1000n 0 431.0000n 0 431.1000n {vdd} 441.0000n {vdd} 441.1000n 0 451.0000n 0 451.1000n {vdd} 461.0000n {vdd} 461.1000n 0 471.0000n 0 471.1000n {vdd} 481.0000n {vdd} 481.1000n 0 491.0000n 0 491.1000n {vdd} 501.0000n {vdd} 501.1000n 0 511.0000n 0 511.1000n {vdd} 521.0000n {vdd} 521.1000n 0 531.0000n 0 531.1000n {vdd})
XBD0 d0 d0_s vbuf 0 sg13g2_buf_1
VSLEEP sleep_s 0 PWL(0.0000n 0)
XBSLEEP sleep sleep_s vbuf 0 sg13g2_buf_1
VRST_N rst_n_s 0 PWL(0.0000n 0 12.0000n 0 12.1000n {vdd})
XBRST_N rst_n rst_n_s vbuf 0 sg13g2_buf_1
VFAST fast_s 0 {fast*vdd}
XBFAST fast fast_s vbuf 0 sg13g2_buf_1
XDUT clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 fast sleep rst_n ready vdd 0 miyo
XFQ3 q3_ff q3_ffb 0 q3 rst_n vbuf 0 sg13g2_dfrbp_1
CWQ3 q3 0 10f
XFQ2 q2_ff q2_ffb 0 q2 rst_n vbuf 0 sg13g2_dfrbp_1
CWQ2 q2 0 10f
XFQ1 q1_ff q1_ffb 0 q1 rst_n vbuf 0 sg13g2_dfrbp_1
CWQ1 q1 0 10f
XFQ0 q0_ff q0_ffb 0 q0 rst_n vbuf 0 sg13g2_dfrbp_1
CWQ0 q0 0 10f
.ic v(xdut.vddp)=0
* step control at the sense, a probe on the tap mux and the read gate
BSTEPW stepw 0 V = {vdd} * 0.25 * (1 - tanh(20 * (V(xdut.xcore.xctl.x) - {vdd} / 2) / {vdd})) * (1 - tanh(20 * (V(xdut.xcore.xctl.y) - {vdd} / 2) / {vdd}))
RSTEPL stepw stepl 150
CSTEPL stepl 0 1p
BSTEPR stepr 0 V = max(V(stepw) - V(stepl), 0) * sin(6.2831853 * 3.125e9 * time)
CSTEPR stepr 0 1p
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready)
.tran 50p 866.0n 0 0.5n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata checker.dat v(vdd) v(q3) v(q2) v(q1) v(q0) v(clk) v(ready)
.endc
.end

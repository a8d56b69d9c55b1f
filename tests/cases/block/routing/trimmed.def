VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stave_central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100480 ) ;
VIAS 1 ;
    - via1_2_5000_440_1_12_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 12  ;
END VIAS
SPECIALNETS 1 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED TopMetal2 2200 + SHAPE STRIPE ( 3660 74080 ) ( 96180 74080 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 71560 6180 ) ( 71560 95880 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 3660 79380 ) ( 96180 79380 )
      NEW TopMetal1 0 + SHAPE RING ( 93680 93380 ) via6_7_5000_5000_2_2_1960_1960 ;
END SPECIALNETS
NETS 5 ;
    - a[1] ( PIN a[1] ) ( r_a1 D ) + USE SIGNAL
      + ROUTED Metal3 ( 420 45600 0 ) ( 840 * )
      NEW Metal3 ( 840 45600 ) ( * 46080 )
      NEW Metal3 ( 840 46080 ) ( 30240 * )
      NEW Metal2 ( 30240 46080 ) ( * 46560 )
      NEW Metal2 ( 30240 46080 ) Via2_YX
      NEW Metal1 ( 30240 46560 ) Via1_YY ;
    - b[2] ( PIN b[2] ) ( r_b2 D ) + USE SIGNAL
      + ROUTED Metal3 ( 420 43680 0 ) ( 32970 * )
      NEW Metal1 ( 32970 43680 ) Via1_YY
      NEW Metal2 ( 32970 43680 ) Via2_YX
      NEW Metal2 ( 32970 43680 ) RECT ( -100 -570 100 0 )  ;
    - clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK + NONDEFAULTRULE CTS_NDR_0
      + ROUTED Metal3 ( 55440 69600 ) ( 65100 * )
      NEW Metal2 ( 55440 64320 ) ( * 69600 )
      NEW Metal2 ( 53760 64320 ) ( 55440 * )
      NEW Metal2 ( 53760 53280 ) ( * 64320 )
      NEW Metal2 ( 52920 53280 ) ( 53760 * )
      NEW Metal2 TAPER ( 52920 51240 ) ( * 53280 )
      NEW Metal2 ( 65100 69600 ) ( * 99840 0 )
      NEW Metal2 ( 65100 69600 ) Via2_YX
      NEW Metal2 ( 55440 69600 ) Via2_YX
      NEW Metal1 TAPER ( 52920 51240 ) Via1_YY ;
    - clknet_0_clk ( clkbuf_1_1__f_clk A ) ( clkbuf_1_0__f_clk A ) ( clkbuf_0_clk X ) + USE CLOCK + NONDEFAULTRULE CTS_NDR_0
      + ROUTED Metal2 TAPER ( 51660 50400 ) ( * 51215 )
      NEW Metal3 ( 49140 50400 ) ( 51660 * )
      NEW Metal4 ( 49140 37920 ) ( * 50400 )
      NEW Metal2 TAPER ( 49140 36000 ) ( * 37920 )
      NEW Metal2 TAPER ( 49140 66240 ) ( 49980 * )
      NEW Metal2 ( 49140 60000 ) ( * 64800 )
      NEW Metal2 TAPER ( 49140 64800 ) ( * 66240 )
      NEW Metal4 ( 49140 50400 ) ( * 60000 )
      NEW Metal1 TAPER ( 51660 51215 ) Via1_YY
      NEW Metal2 TAPER ( 51660 50400 ) Via2_YX
      NEW Metal3 ( 49140 50400 ) Via3_XY
      NEW Metal2 ( 49140 37920 ) Via2_YX
      NEW Metal3 ( 49140 37920 ) Via3_XY
      NEW Metal1 TAPER ( 49140 36000 ) Via1_YY
      NEW Metal1 TAPER ( 49980 66240 ) Via1_XY
      NEW Metal2 ( 49140 60000 ) Via2_YX
      NEW Metal3 ( 49140 60000 ) Via3_XY
      NEW Metal3 TAPER ( 49140 37920 ) RECT ( -570 -100 0 100 ) 
      NEW Metal3 TAPER ( 49140 60000 ) RECT ( -570 -100 0 100 )  ;
    - clknet_1_0__leaf_clk ( r_a0 CLK ) ( r_a1 CLK ) ( r_b0 CLK ) ( r_b1 CLK ) ( r_ci CLK ) ( r_s0 CLK ) ( r_s1 CLK )
      ( clkbuf_1_0__f_clk X ) + USE CLOCK
      + ROUTED Metal2 ( 63420 37440 ) ( * 43680 )
      NEW Metal3 ( 63420 37440 ) ( 65520 * )
      NEW Metal2 ( 65520 31920 ) ( * 37440 )
      NEW Metal2 ( 47880 36000 ) ( * 36960 ) ;
END NETS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sequencer ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - ANTENNA_1 sg13g2_antennanp + SOURCE TIMING + PLACED ( 24960 49140 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 18720 18900 ) N ;
    - _15_ sg13g2_a21oi_2 + PLACED ( 75360 49140 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 70560 41580 ) N ;
    - wake_count\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 26880 49140 ) N ;
    - wordline_gate sg13g2_nor3_2 + PLACED ( 81120 26460 ) N ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN

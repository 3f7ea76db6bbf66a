VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 5 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 1440 0 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 4320 0 ) N ;
    - q\[0\]\$_DFF_PN1_ sg13g2_dfrbp_1 + PLACED ( 0 3780 ) FS ;
END COMPONENTS
END DESIGN

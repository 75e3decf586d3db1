VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tmr_chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 20160 ) ;
ROW ROW_0 hlib_site 2400 5040 N DO 70 BY 1 STEP 480 0 ;
ROW ROW_1 hlib_site 2400 10080 FS DO 70 BY 1 STEP 480 0 ;
TRACKS X 240 DO 80 STEP 480 LAYER Metal1 ;
TRACKS Y 240 DO 42 STEP 480 LAYER Metal1 ;
TRACKS X 240 DO 80 STEP 480 LAYER Metal2 ;
TRACKS Y 240 DO 42 STEP 480 LAYER Metal2 ;
TRACKS X 240 DO 80 STEP 480 LAYER Metal3 ;
TRACKS Y 240 DO 42 STEP 480 LAYER Metal3 ;
TRACKS X 240 DO 80 STEP 480 LAYER Metal4 ;
TRACKS Y 240 DO 42 STEP 480 LAYER Metal4 ;
GCELLGRID X 0 DO 3 STEP 15120 ;
GCELLGRID Y 0 DO 2 STEP 15120 ;
VIAS 3 ;
    - via1_1600x440 + VIARULE via1Array + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220 + ENCLOSURE 10 125 50 5 + ROWCOL 1 4 ;
    - via2_1600x440 + VIARULE via2Array + CUTSIZE 190 190 + LAYERS Metal2 Via2 Metal3 + CUTSPACING 220 220 + ENCLOSURE 10 125 50 5 + ROWCOL 1 4 ;
    - via3_1600x440 + VIARULE via3Array + CUTSIZE 190 190 + LAYERS Metal3 Via3 Metal4 + CUTSPACING 220 220 + ENCLOSURE 10 125 50 5 + ROWCOL 1 4 ;
END VIAS
NONDEFAULTRULES 1 ;
    - sep
      + LAYER Metal2 WIDTH 200 SPACING 480
      + LAYER Metal3 WIDTH 200 SPACING 480
      + LAYER Metal1 WIDTH 160 SPACING 180
      + LAYER Metal4 WIDTH 200 SPACING 480
      + LAYER Metal5 WIDTH 200 SPACING 480
      + LAYER TopMetal1 WIDTH 1640 SPACING 1640 ;
END NONDEFAULTRULES
COMPONENTS 19 ;
    - FILLER_0_49 FILL + SOURCE DIST + PLACED ( 25920 5040 ) N ;
    - FILLER_0_50 FILL + SOURCE DIST + PLACED ( 26400 5040 ) N ;
    - FILLER_1_44 FILL + SOURCE DIST + PLACED ( 23520 10080 ) FS ;
    - FILLER_1_45 FILL + SOURCE DIST + PLACED ( 24000 10080 ) FS ;
    - FILLER_1_46 FILL + SOURCE DIST + PLACED ( 24480 10080 ) FS ;
    - TAP_TAPCELL_ROW_0_0 TAP + SOURCE DIST + FIXED ( 2400 5040 ) N ;
    - TAP_TAPCELL_ROW_0_1 TAP + SOURCE DIST + FIXED ( 35040 5040 ) N ;
    - TAP_TAPCELL_ROW_1_2 TAP + SOURCE DIST + FIXED ( 2400 10080 ) FS ;
    - TAP_TAPCELL_ROW_1_3 TAP + SOURCE DIST + FIXED ( 35040 10080 ) FS ;
    - u_1_buf_a HBUF_X2 + PLACED ( 5280 5040 ) N ;
    - u_1_buf_b HBUF_X2 + PLACED ( 10560 5040 ) N ;
    - u_1_buf_c HBUF_X2 + PLACED ( 15840 5040 ) N ;
    - u_1_inv_a HINV_X1 + PLACED ( 3360 5040 ) N ;
    - u_1_inv_b HINV_X1 + PLACED ( 8640 5040 ) N ;
    - u_1_inv_c HINV_X1 + PLACED ( 13920 5040 ) N ;
    - u_1_vote_a HMAJ3_X1 + PLACED ( 3360 10080 ) FS ;
    - u_1_vote_b HMAJ3_X1 + PLACED ( 10080 10080 ) FS ;
    - u_1_vote_c HMAJ3_X1 + PLACED ( 16800 10080 ) FS ;
    - u_out_vote HMAJ3_X1 + PLACED ( 19200 5040 ) N ;
END COMPONENTS
PINS 4 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -800 -7680 ) ( 800 7680 )
        + FIXED ( 12000 10080 ) N ;
    - VSS + NET VSS + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal4 ( -800 -7680 ) ( 800 7680 )
        + FIXED ( 24000 10080 ) N ;
    - din + NET din + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -350 ) ( 100 350 )
        + PLACED ( 4080 350 ) N ;
    - dout + NET dout + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -350 ) ( 100 350 )
        + PLACED ( 22560 19810 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 2400 10080 ) ( 36000 10080 )
      NEW Metal4 1600 + SHAPE STRIPE ( 12000 2400 ) ( 12000 17760 )
      NEW Metal4 0 + SHAPE STRIPE ( 12000 10080 ) via3_1600x440
      NEW Metal3 0 + SHAPE STRIPE ( 12000 10080 ) via2_1600x440
      NEW Metal2 0 + SHAPE STRIPE ( 12000 10080 ) via1_1600x440 ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 2400 5040 ) ( 36000 5040 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2400 15120 ) ( 36000 15120 )
      NEW Metal4 1600 + SHAPE STRIPE ( 24000 2400 ) ( 24000 17760 )
      NEW Metal4 0 + SHAPE STRIPE ( 24000 5040 ) via3_1600x440
      NEW Metal3 0 + SHAPE STRIPE ( 24000 5040 ) via2_1600x440
      NEW Metal2 0 + SHAPE STRIPE ( 24000 5040 ) via1_1600x440
      NEW Metal4 0 + SHAPE STRIPE ( 24000 15120 ) via3_1600x440
      NEW Metal3 0 + SHAPE STRIPE ( 24000 15120 ) via2_1600x440
      NEW Metal2 0 + SHAPE STRIPE ( 24000 15120 ) via1_1600x440 ;
END SPECIALNETS
NETS 11 ;
    - din ( PIN din ) ( u_1_inv_c A ) ( u_1_inv_b A ) ( u_1_inv_a A ) + USE SIGNAL
      + ROUTED Metal2 ( 4080 350 ) ( * 7200 ) Via1_XX
      NEW Metal3 ( 4080 7200 ) ( 14400 * ) Via2_XX
      NEW Metal2 ( 9360 7200 ) Via1_XX
      NEW Metal2 ( 14400 7200 ) Via1_XX ;
    - dout ( PIN dout ) ( u_out_vote X ) + USE SIGNAL
      + ROUTED Metal2 ( 22560 7680 ) ( * 19810 ) Via1_XX ;
    - n_1_a ( u_1_buf_a A ) ( u_1_inv_a Y ) + USE SIGNAL
      + ROUTED Metal1 ( 4560 6720 ) ( 5760 * ) ;
    - n_1_b ( u_1_buf_b A ) ( u_1_inv_b Y ) + USE SIGNAL
      + ROUTED Metal1 ( 9840 6720 ) ( 11040 * ) ;
    - n_1_c ( u_1_buf_c A ) ( u_1_inv_c Y ) + USE SIGNAL
      + ROUTED Metal1 ( 15120 6720 ) ( 16320 * ) ;
    - v_1\[0\] ( u_out_vote A ) ( u_1_vote_a X ) + USE SIGNAL
      + ROUTED Metal2 ( 9360 12000 ) ( * 8160 ) Via1_XX
      NEW Metal3 ( 9360 8160 ) ( 19680 * ) Via2_XX
      NEW Metal2 ( 19680 8160 ) Via1_XX ;
    - v_1\[1\] ( u_out_vote B ) ( u_1_vote_b X ) + USE SIGNAL
      + ROUTED Metal2 ( 16080 12000 ) ( * 8640 ) Via1_XX
      NEW Metal3 ( 16080 8640 ) ( 20640 * ) Via2_XX
      NEW Metal2 ( 20640 8640 ) Via1_XX ;
    - v_1\[2\] ( u_out_vote C ) ( u_1_vote_c X ) + USE SIGNAL
      + ROUTED Metal2 ( 22800 12000 ) ( * 9120 ) Via1_XX
      NEW Metal3 ( 21600 9120 ) ( 22800 * ) Via2_XX
      NEW Metal2 ( 21600 9120 ) Via1_XX ;
    - x_1_a ( u_1_vote_c A ) ( u_1_vote_b A ) ( u_1_vote_a A ) ( u_1_buf_a X ) + USE SIGNAL + NONDEFAULTRULE sep
      + ROUTED Metal2 ( 7440 6720 ) ( * 11520 ) Via1_XX
      NEW Metal3 ( 4080 11520 ) ( 17520 * ) Via2_XX
      NEW Metal2 ( 4080 11520 ) Via1_XX
      NEW Metal2 ( 10800 11520 ) Via1_XX
      NEW Metal2 ( 17520 11520 ) Via1_XX ;
    - x_1_b ( u_1_vote_c B ) ( u_1_vote_b B ) ( u_1_vote_a B ) ( u_1_buf_b X ) + USE SIGNAL
      + ROUTED Metal2 ( 12720 6720 ) ( * 12480 ) Via1_XX
      NEW Metal3 ( 5040 12480 ) ( 18480 * ) Via2_XX
      NEW Metal2 ( 5040 12480 ) Via1_XX
      NEW Metal2 ( 11760 12480 ) Via1_XX
      NEW Metal2 ( 18480 12480 ) Via1_XX ;
    - x_1_c ( u_1_vote_c C ) ( u_1_vote_b C ) ( u_1_vote_a C ) ( u_1_buf_c X ) + USE SIGNAL
      + ROUTED Metal2 ( 18000 6720 ) ( * 13440 ) Via1_XX
      NEW Metal3 ( 6000 13440 ) ( 19440 * ) Via2_XX
      NEW Metal2 ( 6000 13440 ) Via1_XX
      NEW Metal2 ( 12720 13440 ) Via1_XX
      NEW Metal2 ( 19440 13440 ) Via1_XX ;
END NETS
END DESIGN

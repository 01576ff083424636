# ------------------------------------------------------------------------------
# truncated.def : the block cut off inside SPECIALNETS
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 29440 16320 ) ;
ROW ROW_0 escrow_latch_site 0 0 N DO 64 BY 1 STEP 460 0 ;
ROW ROW_1 escrow_latch_site 0 5440 FS DO 64 BY 1 STEP 460 0 ;
ROW ROW_2 escrow_latch_site 0 10880 N DO 64 BY 1 STEP 460 0 ;
TRACKS X 230 DO 64 STEP 460 LAYER met2 ;
TRACKS Y 170 DO 48 STEP 340 LAYER met1 ;
GCELLGRID X 0 DO 5 STEP 6900 ;
VIAS 2 ;
    - via1_260 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 55 85 85  ;
    - via1_480 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 85 85  ;
END VIAS
COMPONENTS 16 ;
    - foot0 FOOTER_8 + FIXED ( 920 0 ) N ;
    - foot1 FOOTER_8 + FIXED ( 10120 0 ) N ;
    - foot2 FOOTER_8 + FIXED ( 19320 0 ) N ;
    - foot3 FOOTER_8 + FIXED ( 920 10880 ) N ;
    - foot4 FOOTER_8 + FIXED ( 10120 10880 ) N ;
    - foot5 FOOTER_8 + FIXED ( 19320 10880 ) N ;
    - hold0 HOLDP + PLACED ( 6440 10880 ) N ;
    - inv0 INV_4 + PLACED ( 6440 0 ) N ;
    - inv1 INV_4 + PLACED ( 6440 5440 ) FS ;
    - iso0 ISOLAT_2 + PLACED ( 24380 0 ) N ;
    - pump0 SCP_4 + FIXED ( 920 5440 ) FS ;
    - pump1 SCP_4 + FIXED ( 10120 5440 ) FS ;
    - pump2 SCP_4 + FIXED ( 19320 5440 ) FS ;
    - tap0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;
    - tap1 TAP + SOURCE DIST + FIXED ( 0 5440 ) FS ;
    - tap2 TAP + SOURCE DIST + FIXED ( 0 10880 ) N ;
END COMPONENTS
PINS 7 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 6670 16077 ) N ;
    - B + NET B + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 7590 16077 ) N ;
    - FENCE + NET FENCE + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 24610 16077 ) N ;
    - PULSE_B + NET PULSE_B + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 8510 16077 ) N ;
    - SLEEP_B + NET SLEEP_B + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 9430 16077 ) N ;
    - STATUS + NET STATUS + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 5750 16077 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 25530 16077 ) N ;
END PINS
SPECIALNETS 3 ;
    - VGND ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met2 320 + SHAPE STRIPE ( 3450 2420 ) ( 3450 13560 )
      NEW met2 320 + SHAPE STRIPE ( 12650 2420 ) ( 12650 13560 )
      NEW met2 320 + SHAPE STRIPE ( 21850 2420 ) ( 21850 13560 )
      NEW met1 260 + SHAPE STRIPE ( 3290 2550 ) ( 22010 2550 )

# ------------------------------------------------------------------------------
# column_straddles.def : footer column 1 one site to either side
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
    - foot1 FOOTER_8 + FIXED ( 10580 0 ) N ;
    - foot2 FOOTER_8 + FIXED ( 19320 0 ) N ;
    - foot3 FOOTER_8 + FIXED ( 920 10880 ) N ;
    - foot4 FOOTER_8 + FIXED ( 9660 10880 ) N ;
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
      NEW met1 260 + SHAPE STRIPE ( 3290 8330 ) ( 22010 8330 )
      NEW met1 260 + SHAPE STRIPE ( 3290 13430 ) ( 22010 13430 )
      NEW met1 0 + SHAPE STRIPE ( 3450 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 3450 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 3450 13430 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 13430 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 13430 ) via1_260 ;
    - VPWR ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met2 320 + SHAPE STRIPE ( 25760 5200 ) ( 25760 16560 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 5440 ) ( 29440 5440 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 16320 ) ( 29440 16320 )
      NEW met1 0 + SHAPE STRIPE ( 25760 5440 ) via1_480
      NEW met1 0 + SHAPE STRIPE ( 25760 16320 ) via1_480 ;
    - VSSV ( * VSSV ) + USE GROUND
      + ROUTED met2 320 + SHAPE STRIPE ( 27140 0 ) ( 27140 11120 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 29440 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 10880 ) ( 29440 10880 )
      NEW met1 0 + SHAPE STRIPE ( 27140 0 ) via1_480
      NEW met1 0 + SHAPE STRIPE ( 27140 10880 ) via1_480 ;
END SPECIALNETS
NETS 8 ;
    - A ( PIN A ) ( inv0 A ) + USE SIGNAL ;
    - B ( PIN B ) ( inv1 A ) + USE SIGNAL ;
    - FENCE ( PIN FENCE ) ( iso0 FENCE ) + USE SIGNAL ;
    - PULSE_B ( PIN PULSE_B ) ( pump0 PULSE_B ) ( pump1 PULSE_B ) ( pump2 PULSE_B ) + USE SIGNAL
      + ROUTED met2 ( 8510 7990 ) ( * 16320 0 )
      NEW met1 ( 2070 7990 ) ( 20470 * )
      NEW met1 ( 8510 7990 ) M1M2_PR
      NEW li1 ( 2070 7990 ) L1M1_PR_MR
      NEW li1 ( 11270 7990 ) L1M1_PR_MR
      NEW li1 ( 20470 7990 ) L1M1_PR_MR ;
    - SLEEP_B ( PIN SLEEP_B ) ( foot0 SLEEP_B ) ( foot1 SLEEP_B ) ( foot2 SLEEP_B ) ( foot3 SLEEP_B ) ( foot4 SLEEP_B ) ( foot5 SLEEP_B ) ( hold0 SLEEP_B ) + USE SIGNAL ;
    - STATUS ( PIN STATUS ) ( inv1 Y ) ( hold0 X ) + USE SIGNAL ;
    - Y ( PIN Y ) ( iso0 X ) + USE SIGNAL ;
    - n1 ( inv0 Y ) ( iso0 A ) + USE SIGNAL ;
END NETS
END DESIGN

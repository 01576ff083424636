# ------------------------------------------------------------------------------
# taps_worst_last.def : as taps_just_under, foot4 listed last
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 36800 16320 ) ;
ROW ROW_0 escrow_latch_site 0 0 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_1 escrow_latch_site 0 5440 FS DO 80 BY 1 STEP 460 0 ;
ROW ROW_2 escrow_latch_site 0 10880 N DO 80 BY 1 STEP 460 0 ;
TRACKS X 230 DO 80 STEP 460 LAYER met2 ;
TRACKS Y 170 DO 48 STEP 340 LAYER met1 ;
VIAS 2 ;
    - via1_260 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 55 85 85  ;
    - via1_480 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 85 85  ;
END VIAS
COMPONENTS 27 ;
    - foot0 FOOTER_8 + FIXED ( 920 0 ) N ;
    - foot1 FOOTER_8 + FIXED ( 9660 0 ) N ;
    - foot2 FOOTER_8 + FIXED ( 19320 0 ) N ;
    - foot3 FOOTER_8 + FIXED ( 920 5440 ) FS ;
    - foot5 FOOTER_8 + FIXED ( 19320 5440 ) FS ;
    - foot6 FOOTER_8 + FIXED ( 920 10880 ) N ;
    - foot7 FOOTER_8 + FIXED ( 9660 10880 ) N ;
    - foot8 FOOTER_8 + FIXED ( 19320 10880 ) N ;
    - hold0 HOLDP + PLACED ( 28060 10880 ) N ;
    - inv0 INV_4 + PLACED ( 28060 0 ) N ;
    - inv1 INV_4 + PLACED ( 28060 5440 ) FS ;
    - iso0 ISOLAT_2 + PLACED ( 30360 0 ) N ;
    - pump0 SCP_4 + FIXED ( 5980 0 ) N ;
    - pump1 SCP_4 + FIXED ( 15180 0 ) N ;
    - pump2 SCP_4 + FIXED ( 24380 0 ) N ;
    - pump3 SCP_4 + FIXED ( 5980 5440 ) FS ;
    - pump4 SCP_4 + FIXED ( 15180 5440 ) FS ;
    - pump5 SCP_4 + FIXED ( 24380 5440 ) FS ;
    - pump6 SCP_4 + FIXED ( 5980 10880 ) N ;
    - pump7 SCP_4 + FIXED ( 15180 10880 ) N ;
    - pump8 SCP_4 + FIXED ( 24380 10880 ) N ;
    - tap0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;
    - tap11 TAP + SOURCE DIST + FIXED ( 27600 10880 ) N ;
    - tap3 TAP + SOURCE DIST + FIXED ( 27600 0 ) N ;
    - tap7 TAP + SOURCE DIST + FIXED ( 27600 5440 ) FS ;
    - tap8 TAP + SOURCE DIST + FIXED ( 0 10880 ) N ;
    - foot4 FOOTER_8 + FIXED ( 9660 5440 ) FS ;
END COMPONENTS
PINS 10 ;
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
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -160 -160 ) ( 160 160 )
        + FIXED ( 3450 13400 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met2 ( -160 -160 ) ( 160 160 )
        + FIXED ( 25760 16320 ) N ;
    - VSSV + NET VSSV + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -160 -160 ) ( 160 160 )
        + FIXED ( 27140 10880 ) N ;
END PINS
SPECIALNETS 3 ;
    - VGND ( PIN VGND ) ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met2 320 + SHAPE STRIPE ( 3450 2420 ) ( 3450 13560 )
      NEW met2 320 + SHAPE STRIPE ( 12650 2420 ) ( 12650 13560 )
      NEW met2 320 + SHAPE STRIPE ( 21850 2420 ) ( 21850 13560 )
      NEW met1 260 + SHAPE STRIPE ( 0 2550 ) ( 36800 2550 )
      NEW met1 260 + SHAPE STRIPE ( 0 8330 ) ( 36800 8330 )
      NEW met1 260 + SHAPE STRIPE ( 0 13430 ) ( 36800 13430 )
      NEW met1 0 + SHAPE STRIPE ( 3450 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 2550 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 3450 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 8330 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 3450 13430 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 12650 13430 ) via1_260
      NEW met1 0 + SHAPE STRIPE ( 21850 13430 ) via1_260 ;
    - VPWR ( PIN VPWR ) ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met2 320 + SHAPE STRIPE ( 25760 5200 ) ( 25760 16560 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 5440 ) ( 36800 5440 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 16320 ) ( 36800 16320 )
      NEW met1 0 + SHAPE STRIPE ( 25760 5440 ) via1_480
      NEW met1 0 + SHAPE STRIPE ( 25760 16320 ) via1_480 ;
    - VSSV ( PIN VSSV ) ( * VSSV ) + USE GROUND
      + ROUTED met2 320 + SHAPE STRIPE ( 27140 0 ) ( 27140 11120 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 36800 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 10880 ) ( 36800 10880 )
      NEW met1 0 + SHAPE STRIPE ( 27140 0 ) via1_480
      NEW met1 0 + SHAPE STRIPE ( 27140 10880 ) via1_480 ;
END SPECIALNETS
NETS 8 ;
    - A ( PIN A ) ( inv0 A ) + USE SIGNAL ;
    - B ( PIN B ) ( inv1 A ) + USE SIGNAL ;
    - FENCE ( PIN FENCE ) ( iso0 FENCE ) + USE SIGNAL ;
    - PULSE_B ( PIN PULSE_B ) ( pump0 PULSE_B ) ( pump1 PULSE_B ) ( pump2 PULSE_B ) ( pump3 PULSE_B ) ( pump4 PULSE_B ) ( pump5 PULSE_B ) ( pump6 PULSE_B ) ( pump7 PULSE_B ) ( pump8 PULSE_B ) + USE SIGNAL ;
    - SLEEP_B ( PIN SLEEP_B ) ( foot0 SLEEP_B ) ( foot1 SLEEP_B ) ( foot2 SLEEP_B ) ( foot3 SLEEP_B ) ( foot4 SLEEP_B ) ( foot5 SLEEP_B ) ( foot6 SLEEP_B ) ( foot7 SLEEP_B ) ( foot8 SLEEP_B ) ( hold0 SLEEP_B ) + USE SIGNAL ;
    - STATUS ( PIN STATUS ) ( inv1 Y ) ( hold0 X ) + USE SIGNAL ;
    - Y ( PIN Y ) ( iso0 X ) + USE SIGNAL ;
    - n1 ( inv0 Y ) ( iso0 A ) + USE SIGNAL ;
END NETS
END DESIGN

# ------------------------------------------------------------------------------
# pins_gap.lef : a pin in the gap that holds an mcon on track 8 only
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO GAP_1
    CLASS CORE ;
    FOREIGN GAP_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY 5.44 ;
    SYMMETRY X Y ;
    SITE escrow_latch_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 2.805 0.315 3.135 ;
        END
    END A
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.2 0.92 5.68 ;
        END
    END VPWR
    PIN VSSV
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 0.92 0.24 ;
        END
    END VSSV
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 2.42 0.92 2.68 ;
        END
    END VGND
END GAP_1
END LIBRARY

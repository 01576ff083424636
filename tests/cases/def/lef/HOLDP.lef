# ------------------------------------------------------------------------------
# HOLDP.lef : pin directions of the hold helper for the DEF cases
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO HOLDP
    CLASS CORE ;
    FOREIGN HOLDP 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 5.44 ;
    SYMMETRY X Y ;
    SITE escrow_latch_site ;
    PIN SLEEP_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 2.815 0.475 3.145 ;
        END
    END SLEEP_B
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.905 2.815 1.235 3.145 ;
        END
    END X
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.2 1.38 5.68 ;
        END
    END VPWR
    PIN VSSV
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.38 0.24 ;
        END
    END VSSV
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 2.42 1.38 2.68 ;
        END
    END VGND
END HOLDP
END LIBRARY

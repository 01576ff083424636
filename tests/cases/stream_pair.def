VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 5440 ) ;
COMPONENTS 2 ;
    - inverter INV_4 + PLACED ( 0 0 ) N ;
    - filler FILL_1 + PLACED ( 2300 0 ) N ;
END COMPONENTS
END DESIGN

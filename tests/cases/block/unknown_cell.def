# A block that places a cell the library doesn't have: ebbdelay.block.merge must refuse it by name (tests/test_block.py).
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ebd_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
ROW ROW_0 ebd_hv_site 0 0 N DO 10 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - s001 ebd_inv_1 + PLACED ( 0 0 ) N ;
    - s002 ebd_nocell_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + PLACED ( 0 2100 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( s001 A ) + USE SIGNAL ;
END NETS
END DESIGN

# Garbled case: a RECT of three numbers (line 9).
VERSION 5.7 ;
MACRO case_garbled
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.85 ;
        RECT 0.335 1.575 0.85 1.785 ;
    END
  END A
END case_garbled
END LIBRARY

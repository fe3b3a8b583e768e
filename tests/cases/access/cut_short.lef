# Garbled case: the file ends inside PIN A.
VERSION 5.7 ;
MACRO case_cut
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.85 1.785 ;

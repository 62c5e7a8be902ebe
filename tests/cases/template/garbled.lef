# Template check case: a LEF cut off and scrambled in its VTAIL pin
VERSION 5.7 ;
MACRO ev_case_x1
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
  SITE ev_site ;
  PIN VTAIL
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 1.92 ;
        0.94 RECT

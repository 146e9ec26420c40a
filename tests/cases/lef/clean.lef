# One-pin macro that the reader takes
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.000 ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 1.000 4.000 1.300 ;
    END
  END a
  OBS
      LAYER Metal1 ;
        RECT -1.000 -0.500 9.000 4.500 ;
  END
END block
END LIBRARY

# A pin that runs one grid step past the right side of its macro
VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT 5.000 2.000 9.005 2.300 ;
    END
  END a
END block
END LIBRARY

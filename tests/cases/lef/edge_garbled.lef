# ORIGIN has one number, so the boundary cannot be found
VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT -1.000 1.000 4.000 1.300 ;
    END
  END a
END block
END LIBRARY

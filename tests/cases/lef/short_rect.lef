# The pin's RECT has three numbers
VERSION 5.7 ;
MACRO block
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 1.000 4.000 ;
    END
  END a
END block
END LIBRARY

# The pin a is closed as b
VERSION 5.7 ;
MACRO block
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 1.000 4.000 1.300 ;
    END
  END b
END block
END LIBRARY

# Pins that touch their sides, where an obstruction of the pin's own layer
# covers the pin's end at the edge; c touches on a via layer only
VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT -1.000 1.000 4.000 1.300 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal4 ;
        RECT 5.000 2.000 9.000 2.300 ;
    END
  END b
  PIN c
    DIRECTION INPUT ;
    PORT
      LAYER Via4 ;
        RECT -1.000 3.000 -0.800 3.200 ;
    END
  END c
  OBS
      LAYER Metal4 ;
        RECT -1.000 1.200 0.500 1.600 ;
        RECT 8.500 1.000 9.000 2.100 ;
  END
END block
END LIBRARY

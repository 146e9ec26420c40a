# Four pins, each touching one side of the 10 um by 5 um boundary, which runs
# from -1.000 to 9.000 in x and from -0.500 to 4.500 in y
VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN left
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT -1.000 1.000 4.000 1.300 ;
    END
  END left
  PIN right
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal4 ;
        RECT 5.000 2.000 9.000 2.300 ;
    END
  END right
  PIN bottom
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 -0.500 2.300 1.000 ;
    END
  END bottom
  PIN top
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT 3.000 3.000 3.300 4.500 ;
    END
  END top
  OBS
      LAYER Metal4 ;
        RECT 4.210 0.500 8.000 1.800 ;
        RECT -1.000 2.510 9.000 4.500 ;
  END
END block
END LIBRARY

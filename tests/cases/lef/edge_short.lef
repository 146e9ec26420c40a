# The pins of edge_touch.lef, each one grid step (0.005 um) short of its side
VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN left
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT -0.995 1.000 4.000 1.300 ;
    END
  END left
  PIN right
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal4 ;
        RECT 5.000 2.000 8.995 2.300 ;
    END
  END right
  PIN bottom
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 -0.495 2.300 1.000 ;
    END
  END bottom
  PIN top
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT 3.000 3.000 3.300 4.495 ;
    END
  END top
END block
END LIBRARY

# The file stops inside a pin
VERSION 5.7 ;
MACRO block
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;

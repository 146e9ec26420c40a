# SIZE has a word in place of a number
VERSION 5.7 ;
MACRO block
  ORIGIN 1.000 0.500 ;
  SIZE 10.000 BY five ;
END block
END LIBRARY

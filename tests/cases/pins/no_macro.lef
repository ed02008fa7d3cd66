# Library without a macro
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
END LIBRARY

# Letter O for a zero in a RECT of D
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO ANQ_CASE
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.785 0.59O 1.995 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 1.785 1.620 1.995 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.800 0.500 0.960 1.200 ;
  END
END ANQ_CASE
END LIBRARY

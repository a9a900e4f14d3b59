VERSION 5.8 ;

MACRO kit_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit_nosize

MACRO kit_badsize
  CLASS CORE ;
  SIZE 1.92 BY 3.7x8 ;
END kit_badsize

END LIBRARY

VERSION 5.7 ;
MACRO senseamp
  CLASS BLOCK ;
  SIZE 6.840 BY 11.640 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 8.770 6.330 9.010 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 2.900 8.715 3.100 9.435 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 3.740 8.715 3.940 9.435 ;
    END
  END VDD
  OBS
      LAYER Metal4 ;
        RECT 0.000 9.645 6.840 11.640 ;
  END
END senseamp

VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 40.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 40.000 1.000 ;
    END
    PORT
      LAYER met3 ;
        RECT 0.000 39.000 40.000 40.000 ;
        RECT 0.000 1.000 1.000 39.000 ;
        RECT 39.000 1.000 40.000 39.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 1.500 1.500 38.500 2.500 ;
        RECT 1.500 37.500 38.500 38.500 ;
        RECT 1.500 2.500 2.500 37.500 ;
        RECT 37.500 2.500 38.500 37.500 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 6.000 20.300 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 40.000 40.000 ;
      LAYER met1 ;
        RECT 0.000 0.000 40.000 40.000 ;
      LAYER met2 ;
        RECT 0.000 20.600 40.000 40.000 ;
        RECT 6.300 19.700 40.000 20.600 ;
        RECT 0.000 0.000 40.000 19.700 ;
      LAYER met3 ;
        RECT 2.900 2.900 37.100 37.100 ;
        RECT 1.200 1.200 38.800 1.300 ;
      LAYER met4 ;
        RECT 0.000 0.000 40.000 40.000 ;
      LAYER met5 ;
        RECT 0.000 0.000 40.000 40.000 ;
  END
END small
END LIBRARY

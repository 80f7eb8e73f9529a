VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO plevo
  CLASS BLOCK ;
  FOREIGN plevo ;
  ORIGIN 2.000 1.000 ;
  SIZE 300.000 BY 250.000 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.000 40.000 -1.000 42.000 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 297.000 100.000 298.000 104.000 ;
      LAYER Metal4 ;
        RECT 294.000 100.000 298.000 101.000 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 100.000 248.000 140.000 249.000 ;
    END
  END vdd
  PIN rsel
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 150.000 120.000 151.000 121.000 ;
    END
  END rsel
END plevo
END LIBRARY

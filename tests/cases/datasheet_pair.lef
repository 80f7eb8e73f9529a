VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO plevo_iq
  CLASS BLOCK ;
  FOREIGN plevo_iq ;
  ORIGIN 68.000 4.000 ;
  SIZE 272.000 BY 424.000 ;
  PIN inp_i
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 140.000 -67.000 141.000 ;
    END
  END inp_i
  PIN inn_i
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 178.000 -67.000 179.000 ;
    END
  END inn_i
  PIN outp_i
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.000 167.100 204.000 167.900 ;
    END
  END outp_i
  PIN outn_i
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.000 151.100 204.000 151.900 ;
    END
  END outn_i
  PIN inp_q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 275.000 -67.000 276.000 ;
    END
  END inp_q
  PIN inn_q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 237.000 -67.000 238.000 ;
    END
  END inn_q
  PIN outp_q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.000 248.100 204.000 248.900 ;
    END
  END outp_q
  PIN outn_q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.000 264.100 204.000 264.900 ;
    END
  END outn_q
  PIN rsel
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 203.000 207.600 204.000 208.400 ;
    END
  END rsel
  PIN iref_i
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 8.260 -67.000 8.960 ;
    END
  END iref_i
  PIN iref_q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -68.000 407.040 -67.000 407.740 ;
    END
  END iref_q
  PIN vcmref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 203.000 207.500 204.000 208.500 ;
    END
  END vcmref
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT -68.000 98.500 -65.000 101.500 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT -68.000 207.500 -67.000 208.500 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT -64.000 0.000 200.000 416.000 ;
  END
END plevo_iq
END LIBRARY

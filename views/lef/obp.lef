VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO obp_dly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obp_dly_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 1.48 0.52 1.94 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.75 0.56 5.91 3.26 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.22 0.35 1.3 ;
      RECT 0.19 2.14 0.35 3.56 ;
      RECT 0.7 0.56 0.86 1.5 ;
      RECT 0.7 1.5 1.86 1.66 ;
      RECT 0.7 1.66 0.86 3.26 ;
      RECT 1.21 2.58 1.37 3.56 ;
      RECT 1.7 1.45 1.86 1.5 ;
      RECT 1.7 1.66 1.86 1.71 ;
      RECT 2.135 3.22 2.395 3.38 ;
      RECT 2.185 0.74 2.345 3.22 ;
      RECT 2.535 0.22 2.695 2.11 ;
      RECT 2.88 2.18 3.47 2.34 ;
      RECT 2.88 2.34 3.04 2.84 ;
      RECT 3.31 0.73 3.47 1.21 ;
      RECT 3.31 1.21 4.3 1.37 ;
      RECT 3.31 1.37 3.47 2.18 ;
      RECT 3.88 0.22 4.04 1.01 ;
      RECT 3.91 2.58 4.07 3.56 ;
      RECT 4.48 0.4 5.06 0.56 ;
      RECT 4.48 0.56 4.64 1.5 ;
      RECT 4.48 1.5 5.54 1.66 ;
      RECT 4.48 1.66 4.64 2.84 ;
      RECT 5.24 0.22 5.4 1.3 ;
      RECT 5.24 2.14 5.4 3.56 ;
  END
END obp_dly_1

END LIBRARY

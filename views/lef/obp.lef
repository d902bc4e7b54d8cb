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
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 1.48 0.52 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.92 0.56 12.08 3.26 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.22 0.35 1.3 ;
      RECT 0.19 2.14 0.35 3.56 ;
      RECT 0.7 0.56 0.86 1.14 ;
      RECT 0.7 1.14 1.2 1.3 ;
      RECT 0.7 1.88 1.2 2.04 ;
      RECT 0.7 2.04 0.86 3.26 ;
      RECT 1.04 1.3 1.2 1.5 ;
      RECT 1.04 1.5 1.63 1.66 ;
      RECT 1.04 1.66 1.2 1.88 ;
      RECT 1.21 2.22 2.63 2.38 ;
      RECT 1.21 2.38 1.37 2.84 ;
      RECT 1.47 1.45 1.63 1.5 ;
      RECT 1.47 1.66 1.63 1.71 ;
      RECT 1.84 2.58 2 3.56 ;
      RECT 2.47 2.38 2.63 2.56 ;
      RECT 2.47 2.56 3.35 2.86 ;
      RECT 2.47 2.86 2.97 3.04 ;
      RECT 2.47 3.04 6.41 3.2 ;
      RECT 2.47 3.2 3.02 3.3 ;
      RECT 2.76 3.3 3.02 3.38 ;
      RECT 2.81 0.22 2.97 2.11 ;
      RECT 3.19 0.44 4.49 0.6 ;
      RECT 3.19 0.6 3.35 2.56 ;
      RECT 3.19 2.86 3.35 3.04 ;
      RECT 3.7 2.18 6.92 2.34 ;
      RECT 3.7 2.34 3.86 2.86 ;
      RECT 3.76 0.8 3.92 1.26 ;
      RECT 3.76 1.26 10.15 1.42 ;
      RECT 4.21 2.56 4.37 3.04 ;
      RECT 4.33 0.6 4.49 1.06 ;
      RECT 4.72 2.34 4.88 2.86 ;
      RECT 4.84 0.72 5 1.26 ;
      RECT 4.84 1.42 5 2.18 ;
      RECT 5.23 2.56 5.39 3.04 ;
      RECT 5.37 0.22 5.53 1.02 ;
      RECT 5.74 2.34 5.9 2.86 ;
      RECT 6.25 2.56 6.41 3.04 ;
      RECT 6.76 2.34 6.92 2.86 ;
      RECT 7.27 2.22 10.49 2.38 ;
      RECT 7.27 2.38 7.43 2.86 ;
      RECT 7.78 2.56 7.94 3.56 ;
      RECT 8.29 2.38 8.45 2.86 ;
      RECT 8.8 2.56 8.96 3.56 ;
      RECT 9.31 2.38 9.47 2.86 ;
      RECT 9.72 0.22 9.88 1.005 ;
      RECT 9.82 2.56 9.98 3.56 ;
      RECT 9.99 1.21 10.15 1.26 ;
      RECT 9.99 1.42 10.15 1.47 ;
      RECT 10.33 0.4 10.91 0.56 ;
      RECT 10.33 0.56 10.49 1.5 ;
      RECT 10.33 1.5 11.71 1.66 ;
      RECT 10.33 1.66 10.49 2.22 ;
      RECT 10.33 2.38 10.49 2.86 ;
      RECT 11.41 0.22 11.57 1.3 ;
      RECT 11.41 2.14 11.57 3.56 ;
  END
END obp_dly_1

MACRO obp_pgen_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obp_pgen_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2249 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.6 1.06 1.76 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.378 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.088 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 1.6 5.84 1.76 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.15 0.22 0.31 1.16 ;
      RECT 0.15 1.16 0.38 1.42 ;
      RECT 0.19 3.02 0.35 3.56 ;
      RECT 0.49 0.4 0.75 0.62 ;
      RECT 0.49 0.62 1.74 0.78 ;
      RECT 0.63 1.1 0.99 1.42 ;
      RECT 0.7 1.6 0.88 1.76 ;
      RECT 0.7 1.76 1.06 1.86 ;
      RECT 0.7 2.04 1.4 2.2 ;
      RECT 0.7 2.2 0.86 3.28 ;
      RECT 1.24 1.16 1.4 1.53 ;
      RECT 1.24 1.53 1.54 1.79 ;
      RECT 1.24 1.79 1.4 2.04 ;
      RECT 1.27 3.02 1.43 3.56 ;
      RECT 1.58 0.78 1.74 0.94 ;
      RECT 1.58 0.94 4.14 1.1 ;
      RECT 1.84 1.1 2 3.28 ;
      RECT 1.92 0.22 2.08 0.76 ;
      RECT 2.49 0.44 4.69 0.6 ;
      RECT 2.49 0.6 2.65 0.76 ;
      RECT 3.88 0.78 4.14 0.94 ;
      RECT 3.96 3.02 4.12 3.56 ;
      RECT 4.53 0.6 4.69 3.28 ;
      RECT 4.9 0.5 5.06 0.55 ;
      RECT 4.9 0.55 5.43 0.71 ;
      RECT 4.9 0.71 5.06 0.76 ;
      RECT 5.27 0.48 5.43 0.55 ;
      RECT 5.27 0.71 5.43 1.6 ;
      RECT 5.27 1.6 5.68 1.76 ;
      RECT 5.27 1.76 5.43 3.3 ;
      RECT 5.78 0.22 5.94 1.03 ;
      RECT 5.78 2.55 5.94 3.56 ;
      RECT 5.84 1.6 7.47 1.76 ;
      RECT 6.29 0.48 6.45 1.6 ;
      RECT 6.29 1.76 6.45 3.3 ;
      RECT 6.8 0.22 6.96 1.03 ;
      RECT 6.8 2.55 6.96 3.56 ;
      RECT 7.31 0.48 7.47 1.6 ;
      RECT 7.31 1.76 7.47 3.3 ;
  END
END obp_pgen_1

END LIBRARY

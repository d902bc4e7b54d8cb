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
  SIZE 9.6 BY 3.78 ;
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
        RECT 9.04 0.56 9.2 3.26 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.22 0.35 1.3 ;
      RECT 0.19 2.14 0.35 3.56 ;
      RECT 0.7 0.56 0.86 1.5 ;
      RECT 0.7 1.5 1.59 1.66 ;
      RECT 0.7 1.66 0.86 3.26 ;
      RECT 1.21 2.22 2.55 2.38 ;
      RECT 1.21 2.38 1.37 2.84 ;
      RECT 1.43 1.45 1.59 1.5 ;
      RECT 1.43 1.66 1.59 1.71 ;
      RECT 1.8 2.58 1.96 3.56 ;
      RECT 2.39 2.38 2.55 2.56 ;
      RECT 2.39 2.56 3.27 2.86 ;
      RECT 2.39 2.86 2.89 3.04 ;
      RECT 2.39 3.04 4.3 3.2 ;
      RECT 2.39 3.2 2.94 3.3 ;
      RECT 2.68 3.3 2.94 3.38 ;
      RECT 2.73 0.22 2.89 2.11 ;
      RECT 3.11 0.44 4.53 0.6 ;
      RECT 3.11 0.6 3.27 2.56 ;
      RECT 3.11 2.86 3.27 3.04 ;
      RECT 3.625 2.18 5.04 2.34 ;
      RECT 3.625 2.34 3.785 2.86 ;
      RECT 3.74 0.8 3.9 1.26 ;
      RECT 3.74 1.26 6.19 1.42 ;
      RECT 4.14 2.56 4.3 3.04 ;
      RECT 4.37 0.6 4.53 1.06 ;
      RECT 4.655 2.34 4.815 2.86 ;
      RECT 4.88 0.74 5.04 1.26 ;
      RECT 4.88 1.42 5.04 2.18 ;
      RECT 5.22 2.22 7.68 2.38 ;
      RECT 5.22 2.38 5.38 2.84 ;
      RECT 5.52 0.22 5.68 1 ;
      RECT 5.795 2.58 5.955 3.56 ;
      RECT 6.03 1.21 6.19 1.26 ;
      RECT 6.03 1.42 6.19 1.47 ;
      RECT 6.37 0.74 6.53 1.5 ;
      RECT 6.37 1.5 8.83 1.66 ;
      RECT 6.37 2.38 6.53 2.84 ;
      RECT 6.945 0.22 7.105 1 ;
      RECT 6.945 2.58 7.105 3.56 ;
      RECT 7.52 0.4 8.1 0.56 ;
      RECT 7.52 0.56 7.68 1.5 ;
      RECT 7.52 1.66 7.68 2.22 ;
      RECT 7.52 2.38 7.68 2.84 ;
      RECT 8.53 0.22 8.69 1.3 ;
      RECT 8.53 2.14 8.69 3.56 ;
  END
END obp_dly_1

MACRO obp_pgen_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obp_pgen_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2223 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.6 1.06 1.76 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.113 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.066 LAYER Metal1 ;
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
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.12 0.22 0.28 1.16 ;
      RECT 0.12 1.16 0.35 1.42 ;
      RECT 0.19 3.02 0.35 3.56 ;
      RECT 0.46 0.4 0.72 0.62 ;
      RECT 0.46 0.62 1.74 0.78 ;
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
      RECT 1.58 0.94 4.3 1.1 ;
      RECT 1.84 1.1 2 3.28 ;
      RECT 1.92 0.22 2.08 0.76 ;
      RECT 2.49 0.44 4.85 0.6 ;
      RECT 2.49 0.6 2.65 0.76 ;
      RECT 4.04 0.78 4.3 0.94 ;
      RECT 4.12 3.02 4.28 3.56 ;
      RECT 4.69 0.6 4.85 3.28 ;
      RECT 5.06 0.5 5.22 0.55 ;
      RECT 5.06 0.55 5.59 0.71 ;
      RECT 5.06 0.71 5.22 0.76 ;
      RECT 5.43 0.48 5.59 0.55 ;
      RECT 5.43 0.71 5.59 1.6 ;
      RECT 5.43 1.6 5.68 1.76 ;
      RECT 5.43 1.76 5.59 3.3 ;
      RECT 5.84 1.6 7.63 1.76 ;
      RECT 5.94 0.22 6.1 0.83 ;
      RECT 5.94 2.6 6.1 3.56 ;
      RECT 6.45 0.48 6.61 1.6 ;
      RECT 6.45 1.76 6.61 3.3 ;
      RECT 6.96 0.22 7.12 0.83 ;
      RECT 6.96 2.6 7.12 3.56 ;
      RECT 7.47 0.48 7.63 1.6 ;
      RECT 7.47 1.76 7.63 3.3 ;
  END
END obp_pgen_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_mutex_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_mutex_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0.535 0.57 0.91 ;
        RECT 0.345 0.91 0.505 1.11 ;
        RECT 0.345 1.11 0.59 1.27 ;
        RECT 0.43 1.27 0.59 2.13 ;
        RECT 0.345 2.13 0.59 2.29 ;
        RECT 0.345 2.29 0.505 3.105 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 0.635 2.8 2.065 ;
        RECT 2.575 2.065 2.865 2.44 ;
        RECT 2.64 2.44 2.8 3.105 ;
    END
  END G2
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.47 4.225 1.845 ;
        RECT 4.225 1.485 4.295 1.745 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 1.47 1.76 1.845 ;
        RECT 1.76 1.485 1.915 1.745 ;
    END
  END R2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.45 2.165 1.61 3.56 ;
        RECT 3.745 2.165 3.905 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.855 0.22 1.015 1.235 ;
        RECT 3.15 0.22 3.31 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.29 ;
        RECT 2.15 0.45 2.44 0.74 ;
        RECT 1.28 0.515 2.15 0.675 ;
        RECT 1.28 0.675 1.44 0.96 ;
        RECT 1.215 0.96 1.505 1.25 ;
        RECT 2.045 0.975 2.205 1.27 ;
        RECT 4.34 0.975 4.5 1.065 ;
        RECT 3.49 1.025 4.34 1.185 ;
        RECT 4.34 1.065 4.51 1.27 ;
        RECT 2.205 1.11 2.29 1.27 ;
        RECT 4.51 1.11 4.67 2.29 ;
        RECT 3.49 1.185 3.65 1.62 ;
        RECT 2.08 1.27 2.205 1.4 ;
        RECT 2.205 1.27 2.305 1.4 ;
        RECT 2.115 1.4 2.425 1.45 ;
        RECT 2.13 1.45 2.425 1.66 ;
        RECT 0.96 1.47 1.25 1.785 ;
        RECT 3 1.555 3.29 1.62 ;
        RECT 3 1.62 3.65 1.78 ;
        RECT 2.13 1.66 2.29 2.065 ;
        RECT 3 1.78 3.48 1.845 ;
        RECT 3.32 1.845 3.48 2.29 ;
        RECT 0.96 2.065 1.25 2.355 ;
        RECT 1.81 2.065 2.045 2.355 ;
        RECT 2.045 2.065 2.29 2.29 ;
        RECT 0.855 2.13 0.96 2.355 ;
        RECT 3.15 2.13 3.32 2.305 ;
        RECT 4.34 2.13 4.51 2.305 ;
        RECT 2.045 2.29 2.205 2.425 ;
        RECT 3.15 2.305 3.31 2.425 ;
        RECT 4.34 2.305 4.5 2.425 ;
        RECT 0.855 2.355 1.015 2.425 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 2.15 0.45 2.44 0.695 ;
        RECT 2.44 0.495 3.245 0.695 ;
        RECT 2.15 0.695 2.44 0.74 ;
        RECT 3.045 0.695 3.245 1.555 ;
        RECT 1.215 0.96 1.505 1.005 ;
        RECT 1.005 1.005 1.205 1.47 ;
        RECT 1.205 1.005 1.505 1.25 ;
        RECT 0.96 1.47 1.25 1.76 ;
        RECT 3 1.555 3.29 1.845 ;
        RECT 0.96 2.065 1.25 2.11 ;
        RECT 1.81 2.065 2.1 2.355 ;
        RECT 0.96 2.11 1.81 2.31 ;
        RECT 0.96 2.31 1.25 2.355 ;
      LAYER Via1 ;
        RECT 2.2 0.5 2.39 0.69 ;
        RECT 1.265 1.01 1.455 1.2 ;
        RECT 1.01 1.52 1.2 1.71 ;
        RECT 3.05 1.605 3.24 1.795 ;
        RECT 1.01 2.115 1.2 2.305 ;
        RECT 1.86 2.115 2.05 2.305 ;
  END
END ncl_mutex_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th23s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th23s_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.02 0.96 5.33 1.255 ;
        RECT 4.955 2.065 5.245 2.44 ;
        RECT 5.02 2.44 5.18 2.64 ;
        RECT 5.805 2.575 6.095 2.865 ;
        RECT 5.02 2.64 5.805 2.8 ;
        RECT 5.02 2.8 5.18 3.105 ;
      LAYER Metal2 ;
        RECT 5.04 0.96 5.33 1.205 ;
        RECT 5.33 1.005 6.05 1.205 ;
        RECT 5.04 1.205 5.33 1.25 ;
        RECT 5.85 1.205 6.05 2.575 ;
        RECT 5.805 2.575 6.095 2.865 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.45 2.66 0.74 3.035 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.66 2.66 2.95 3.035 ;
        RECT 2.66 3.035 2.885 3.31 ;
        RECT 2.165 3.1 2.425 3.15 ;
        RECT 2.165 3.15 2.425 3.36 ;
        RECT 2.425 3.15 2.66 3.31 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.64 2.66 1.93 3.035 ;
    END
  END C
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.12 1.57 4.38 1.62 ;
        RECT 4.12 1.62 4.415 1.78 ;
        RECT 4.12 1.78 4.455 1.83 ;
        RECT 4.455 1.79 4.5 3.085 ;
        RECT 4.255 1.83 4.455 1.95 ;
        RECT 4.34 1.95 4.455 3.31 ;
        RECT 4.5 2.405 4.65 2.78 ;
        RECT 4.455 3.085 4.82 3.31 ;
        RECT 5.38 3.085 5.67 3.375 ;
        RECT 5.67 3.1 5.995 3.36 ;
        RECT 4.53 3.31 4.82 3.375 ;
      LAYER Metal2 ;
        RECT 4.53 3.085 4.82 3.13 ;
        RECT 5.38 3.085 5.67 3.375 ;
        RECT 4.53 3.13 5.38 3.33 ;
        RECT 4.53 3.33 4.82 3.375 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.28 2.165 1.44 3.56 ;
        RECT 4 2.165 4.16 3.56 ;
        RECT 6.38 2.165 6.54 3.56 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 4.255 0.22 4.415 1.235 ;
        RECT 5.53 0.22 5.69 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.29 ;
        RECT 3.765 0.45 4.055 0.515 ;
        RECT 4.615 0.45 4.905 0.74 ;
        RECT 3.575 0.515 4.055 0.74 ;
        RECT 0.26 0.6 2.385 0.76 ;
        RECT 2.385 0.6 2.545 1.235 ;
        RECT 3.575 0.74 3.735 1.695 ;
        RECT 4.68 0.74 4.84 1.4 ;
        RECT 0.26 0.76 0.42 1.235 ;
        RECT 1.895 0.96 2.185 1.25 ;
        RECT 2.745 0.96 3.035 1.25 ;
        RECT 0.77 0.975 0.93 1.09 ;
        RECT 1.79 0.975 1.895 1.235 ;
        RECT 3.035 0.975 3.14 1.235 ;
        RECT 6.04 0.975 6.2 1.11 ;
        RECT 0.76 1.09 0.93 1.27 ;
        RECT 0.6 1.11 0.76 1.535 ;
        RECT 5.955 1.11 6.2 1.27 ;
        RECT 5.955 1.27 6.115 1.78 ;
        RECT 4.63 1.4 4.89 1.66 ;
        RECT 0.76 1.45 2.205 1.535 ;
        RECT 0.6 1.535 3.575 1.61 ;
        RECT 5.125 1.555 5.415 1.62 ;
        RECT 0.6 1.61 0.76 1.79 ;
        RECT 2.045 1.61 3.575 1.695 ;
        RECT 5.125 1.62 5.955 1.78 ;
        RECT 2.98 1.695 3.14 2.425 ;
        RECT 5.125 1.78 5.415 1.845 ;
        RECT 5.7 1.78 5.86 2.29 ;
        RECT 0.26 1.79 0.42 2.425 ;
        RECT 0.42 1.79 0.76 1.95 ;
        RECT 0.94 1.79 1.705 1.95 ;
        RECT 1.705 1.79 1.865 2.13 ;
        RECT 3.51 1.895 3.8 2.185 ;
        RECT 0.94 1.95 1.1 2.29 ;
        RECT 0.77 2.13 0.94 2.305 ;
        RECT 1.705 2.13 1.95 2.29 ;
        RECT 5.53 2.13 5.69 2.425 ;
        RECT 5.69 2.13 5.7 2.305 ;
        RECT 3.575 2.185 3.735 2.675 ;
        RECT 1.79 2.29 1.95 2.425 ;
        RECT 0.77 2.305 0.93 2.425 ;
        RECT 3.27 2.675 3.735 2.885 ;
        RECT 3.27 2.885 3.53 2.935 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 3.765 0.45 4.055 0.495 ;
        RECT 4.615 0.45 4.905 0.74 ;
        RECT 3.765 0.495 4.615 0.695 ;
        RECT 3.765 0.695 4.055 0.74 ;
        RECT 1.895 0.96 2.185 1.005 ;
        RECT 2.745 0.96 3.035 1.25 ;
        RECT 1.895 1.005 2.745 1.205 ;
        RECT 1.895 1.205 2.185 1.25 ;
        RECT 5.125 1.555 5.415 1.845 ;
        RECT 3.555 1.6 5.125 1.8 ;
        RECT 3.555 1.8 3.8 1.895 ;
        RECT 3.51 1.895 3.8 2.185 ;
      LAYER Via1 ;
        RECT 3.815 0.5 4.005 0.69 ;
        RECT 4.665 0.5 4.855 0.69 ;
        RECT 1.945 1.01 2.135 1.2 ;
        RECT 2.795 1.01 2.985 1.2 ;
        RECT 5.09 1.01 5.28 1.2 ;
        RECT 5.175 1.605 5.365 1.795 ;
        RECT 3.56 1.945 3.75 2.135 ;
        RECT 5.855 2.625 6.045 2.815 ;
        RECT 4.58 3.135 4.77 3.325 ;
        RECT 5.43 3.135 5.62 3.325 ;
  END
END ncl_th23s_1

END LIBRARY

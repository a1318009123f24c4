VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th33_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th33_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.785 0.535 5.075 0.91 ;
        RECT 4.85 0.91 5.01 1.11 ;
        RECT 4.85 1.11 5.095 1.27 ;
        RECT 4.935 1.27 5.095 2.13 ;
        RECT 4.85 2.13 5.095 2.29 ;
        RECT 4.85 2.29 5.01 3.105 ;
        RECT 3.765 2.66 4.055 2.975 ;
        RECT 4.615 2.66 4.85 2.95 ;
      LAYER Metal2 ;
        RECT 3.765 2.66 4.055 2.705 ;
        RECT 4.615 2.66 4.905 2.95 ;
        RECT 3.765 2.705 4.615 2.905 ;
        RECT 3.765 2.905 4.055 2.95 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 1.47 1.76 1.845 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 3 1.25 3.15 ;
        RECT 1.825 3.1 2.085 3.36 ;
        RECT 0.96 3.15 1.825 3.31 ;
        RECT 0.96 3.31 1.25 3.375 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 1.64 0.91 1.865 ;
        RECT 0.55 1.655 0.62 1.865 ;
        RECT 0.91 1.705 1.27 1.865 ;
        RECT 0.55 1.865 0.91 1.915 ;
        RECT 1.11 1.865 1.27 2.8 ;
        RECT 0.62 1.915 0.91 2.015 ;
        RECT 1.27 2.64 2.3 2.8 ;
        RECT 2.3 2.64 2.46 3.065 ;
        RECT 2.3 3.065 3.27 3.225 ;
        RECT 3.27 3.065 3.48 3.36 ;
        RECT 3.48 3.1 3.53 3.36 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 2.165 0.505 3.56 ;
        RECT 4.255 2.165 4.415 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.345 0.22 0.505 1.235 ;
        RECT 4.255 0.22 4.415 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.26 ;
        RECT 2.725 0.6 3.575 0.76 ;
        RECT 3.575 0.6 3.735 0.94 ;
        RECT 2.725 0.76 2.885 1.1 ;
        RECT 2.47 0.94 2.63 1.235 ;
        RECT 2.63 0.94 2.725 1.115 ;
        RECT 3.575 0.94 3.82 1.1 ;
        RECT 1.79 0.975 1.95 1.09 ;
        RECT 3.065 0.975 3.225 1.45 ;
        RECT 1.79 1.09 1.96 1.27 ;
        RECT 3.66 1.1 3.82 1.235 ;
        RECT 1.96 1.11 2.12 1.45 ;
        RECT 1.96 1.45 4.46 1.61 ;
        RECT 4.46 1.45 4.67 1.745 ;
        RECT 4.67 1.485 4.72 1.745 ;
        RECT 1.96 1.61 2.12 2.29 ;
        RECT 2.895 1.61 2.985 2.12 ;
        RECT 2.985 1.61 3.055 2.165 ;
        RECT 3.055 1.96 3.225 2.2 ;
        RECT 1.79 2.13 1.96 2.305 ;
        RECT 2.47 2.165 2.63 2.28 ;
        RECT 3.66 2.165 3.82 2.28 ;
        RECT 3.065 2.2 3.225 2.425 ;
        RECT 2.47 2.28 2.64 2.46 ;
        RECT 3.565 2.28 3.82 2.46 ;
        RECT 2.64 2.3 2.8 2.725 ;
        RECT 3.405 2.3 3.565 2.885 ;
        RECT 1.79 2.305 1.95 2.425 ;
        RECT 2.64 2.725 3.405 2.885 ;
      LAYER Via1 ;
        RECT 3.815 2.71 4.005 2.9 ;
        RECT 4.665 2.71 4.855 2.9 ;
  END
END ncl_th33_1

END LIBRARY

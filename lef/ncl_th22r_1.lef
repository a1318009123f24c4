VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th22r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th22r_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0.535 0.57 0.825 ;
        RECT 0.26 0.6 0.28 1.11 ;
        RECT 0.28 0.825 0.42 1.27 ;
        RECT 0.09 1.11 0.28 1.27 ;
        RECT 0.09 1.27 0.25 2.13 ;
        RECT 0.09 2.13 0.42 2.29 ;
        RECT 0.26 2.29 0.42 3.105 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.725 2.98 2.885 3.015 ;
        RECT 2.675 3.015 2.935 3.15 ;
        RECT 3.61 3.015 3.82 3.31 ;
        RECT 3.82 3.015 3.87 3.275 ;
        RECT 2.675 3.15 3.61 3.275 ;
        RECT 2.725 3.275 3.61 3.31 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.1 1.655 3.36 1.915 ;
        RECT 1.96 1.705 3.1 1.865 ;
        RECT 1.96 1.865 2.12 2.47 ;
        RECT 1.62 2.47 1.78 3.1 ;
        RECT 1.78 2.47 2.12 2.63 ;
        RECT 1.57 3.1 1.83 3.36 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.57 1.235 1.95 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 2.165 0.93 3.56 ;
        RECT 2.3 2.165 2.46 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.77 0.22 0.93 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.13 0.45 1.42 0.515 ;
        RECT 3.17 0.45 3.46 0.74 ;
        RECT 2.675 0.465 2.935 0.725 ;
        RECT 1.13 0.515 2.675 0.675 ;
        RECT 1.13 0.675 1.42 0.74 ;
        RECT 3.235 0.74 3.395 0.94 ;
        RECT 1.725 0.875 2.015 1.165 ;
        RECT 1.28 0.94 1.725 1.1 ;
        RECT 3.235 0.94 3.405 1.1 ;
        RECT 3.405 0.94 3.565 1.235 ;
        RECT 2.745 0.96 3.055 1.255 ;
        RECT 3.765 0.96 4.075 1.255 ;
        RECT 2.3 0.975 2.46 1.215 ;
        RECT 1.28 1.1 1.44 1.235 ;
        RECT 2.235 1.215 2.46 1.525 ;
        RECT 2.46 1.215 2.525 1.505 ;
        RECT 1.62 1.365 1.78 2.13 ;
        RECT 1.78 1.365 2.235 1.525 ;
        RECT 0.45 1.47 0.74 1.785 ;
        RECT 1.47 1.47 1.62 1.76 ;
        RECT 1.28 2.13 1.44 2.425 ;
        RECT 1.44 2.13 1.78 2.29 ;
        RECT 3.255 2.15 3.565 2.445 ;
        RECT 2.895 2.165 3.055 2.64 ;
        RECT 3.915 2.165 4.075 2.8 ;
        RECT 2.895 2.64 3.915 2.8 ;
      LAYER Metal2 ;
        RECT 1.13 0.45 1.375 0.78 ;
        RECT 1.375 0.45 1.42 0.74 ;
        RECT 3.17 0.45 3.46 0.74 ;
        RECT 1.77 0.495 3.17 0.695 ;
        RECT 0.28 0.535 0.57 0.58 ;
        RECT 0.28 0.58 0.57 0.825 ;
        RECT 0.57 0.58 1.13 0.78 ;
        RECT 1.77 0.695 2.015 0.875 ;
        RECT 1.725 0.875 2.015 1.165 ;
        RECT 2.745 0.96 3.035 1.005 ;
        RECT 3.765 0.96 4.055 1.25 ;
        RECT 2.745 1.005 3.765 1.205 ;
        RECT 2.745 1.205 3.035 1.25 ;
        RECT 2.235 1.215 2.525 1.505 ;
        RECT 0.45 1.47 0.74 1.515 ;
        RECT 1.47 1.47 1.76 1.76 ;
        RECT 2.28 1.505 2.48 2.195 ;
        RECT 0.45 1.515 1.47 1.715 ;
        RECT 0.45 1.715 0.74 1.76 ;
        RECT 3.255 2.15 3.545 2.44 ;
        RECT 2.28 2.195 3.255 2.395 ;
  END
END ncl_th22r_1

END LIBRARY

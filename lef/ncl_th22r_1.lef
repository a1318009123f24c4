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
        RECT 0.28 0.45 0.505 0.76 ;
        RECT 0.505 0.45 0.57 0.74 ;
        RECT 1.13 0.45 1.42 0.515 ;
        RECT 2.675 0.465 2.935 0.725 ;
        RECT 1.13 0.515 2.675 0.675 ;
        RECT 0.26 0.6 0.28 1.42 ;
        RECT 1.13 0.675 1.42 0.74 ;
        RECT 0.28 0.76 0.42 1.27 ;
        RECT 0.11 1.045 0.26 1.42 ;
        RECT 0.09 1.11 0.11 2.29 ;
        RECT 0.28 1.27 0.4 1.42 ;
        RECT 0.11 1.42 0.25 2.29 ;
        RECT 0.25 2.13 0.42 2.305 ;
        RECT 0.26 2.305 0.42 3.105 ;
      LAYER Metal2 ;
        RECT 0.28 0.45 0.57 0.495 ;
        RECT 1.13 0.45 1.42 0.74 ;
        RECT 0.28 0.495 1.13 0.695 ;
        RECT 0.28 0.695 0.57 0.74 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.66 3 2.95 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.64 1.555 1.93 1.655 ;
        RECT 1.57 1.655 1.93 1.705 ;
        RECT 3.61 1.655 3.87 1.915 ;
        RECT 1.57 1.705 3.61 1.865 ;
        RECT 1.57 1.865 1.93 1.915 ;
        RECT 1.64 1.915 1.93 1.93 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.13 3 1.42 3.375 ;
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
      LAYER Metal1 DESIGNRULEWIDTH 0.296 ;
        RECT 3.255 0.705 3.32 0.995 ;
        RECT 3.32 0.705 3.405 1.1 ;
        RECT 3.405 0.705 3.545 0.94 ;
        RECT 1.64 0.875 1.93 1.165 ;
        RECT 1.28 0.94 1.64 1.1 ;
        RECT 3.405 0.94 3.565 1.235 ;
        RECT 2.3 0.975 2.44 1.505 ;
        RECT 2.44 0.975 2.46 1.44 ;
        RECT 2.895 0.975 3.055 1.215 ;
        RECT 3.915 0.975 4.075 1.27 ;
        RECT 1.28 1.1 1.44 1.235 ;
        RECT 3.83 1.11 3.915 1.42 ;
        RECT 3.765 1.13 3.83 1.42 ;
        RECT 2.15 1.215 2.3 1.505 ;
        RECT 2.83 1.215 3.12 1.505 ;
        RECT 3.915 1.27 4.055 1.42 ;
        RECT 0.465 1.655 0.515 1.915 ;
        RECT 0.515 1.655 0.725 1.95 ;
        RECT 0.725 1.79 1.195 1.95 ;
        RECT 1.195 1.79 1.355 2.13 ;
        RECT 1.195 2.13 1.44 2.215 ;
        RECT 1.81 2.15 2.1 2.29 ;
        RECT 3.255 2.15 3.565 2.445 ;
        RECT 2.895 2.165 3.055 2.64 ;
        RECT 3.915 2.165 4.075 2.28 ;
        RECT 1.195 2.215 1.81 2.29 ;
        RECT 3.905 2.28 4.075 2.46 ;
        RECT 1.28 2.29 1.81 2.375 ;
        RECT 1.81 2.29 2.1 2.44 ;
        RECT 3.745 2.3 3.905 2.8 ;
        RECT 1.28 2.375 1.44 2.425 ;
        RECT 2.895 2.64 3.745 2.8 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 3.255 0.705 3.545 0.875 ;
        RECT 1.685 0.75 3.255 0.875 ;
        RECT 1.64 0.875 3.255 0.95 ;
        RECT 3.255 0.875 3.545 0.995 ;
        RECT 1.64 0.95 1.93 1.165 ;
        RECT 3.765 1.13 4.01 1.46 ;
        RECT 4.01 1.13 4.055 1.42 ;
        RECT 2.15 1.215 2.44 1.505 ;
        RECT 2.83 1.215 3.12 1.26 ;
        RECT 2.83 1.26 3.12 1.505 ;
        RECT 3.12 1.26 3.765 1.46 ;
        RECT 2.195 1.505 2.395 2.15 ;
        RECT 1.81 2.15 2.395 2.195 ;
        RECT 3.255 2.15 3.545 2.44 ;
        RECT 1.81 2.195 3.255 2.395 ;
        RECT 1.81 2.395 2.1 2.44 ;
      LAYER Via1 ;
        RECT 0.33 0.5 0.52 0.69 ;
        RECT 1.18 0.5 1.37 0.69 ;
        RECT 3.305 0.755 3.495 0.945 ;
        RECT 1.69 0.925 1.88 1.115 ;
        RECT 3.815 1.18 4.005 1.37 ;
        RECT 2.2 1.265 2.39 1.455 ;
        RECT 2.88 1.265 3.07 1.455 ;
        RECT 1.86 2.2 2.05 2.39 ;
        RECT 3.305 2.2 3.495 2.39 ;
  END
END ncl_th22r_1

END LIBRARY

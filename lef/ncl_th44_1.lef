VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th44_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th44_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 0.45 0.505 0.76 ;
        RECT 0.505 0.45 0.57 0.74 ;
        RECT 1.13 0.45 1.42 0.74 ;
        RECT 1.42 0.465 1.745 0.725 ;
        RECT 0.26 0.6 0.28 1.42 ;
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
        RECT 1.13 3 1.42 3.225 ;
        RECT 1.42 3.065 2.165 3.225 ;
        RECT 2.165 3.065 2.375 3.36 ;
        RECT 2.375 3.1 2.425 3.36 ;
        RECT 1.13 3.225 1.42 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.47 2.78 1.485 ;
        RECT 2.49 1.485 2.85 1.535 ;
        RECT 3.95 1.485 4.21 1.745 ;
        RECT 2.49 1.535 3.95 1.695 ;
        RECT 2.49 1.695 2.85 1.745 ;
        RECT 2.49 1.745 2.78 1.845 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.49 3.545 2.555 ;
        RECT 3.065 2.555 3.225 3 ;
        RECT 3.225 2.555 3.545 2.78 ;
        RECT 5.21 2.66 5.5 2.975 ;
        RECT 3 3 3.29 3.375 ;
      LAYER Metal2 ;
        RECT 3.255 2.49 3.545 2.735 ;
        RECT 3.545 2.535 5.21 2.735 ;
        RECT 5.21 2.535 5.455 2.66 ;
        RECT 5.21 2.66 5.5 2.95 ;
        RECT 3.255 2.735 3.545 2.78 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.105 3 4.395 3.375 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 2.165 0.93 3.56 ;
        RECT 3.745 2.165 3.905 3.56 ;
        RECT 4.85 2.165 5.01 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.77 0.22 0.93 1.235 ;
        RECT 3.745 0.22 3.905 1.235 ;
        RECT 4.85 0.22 5.01 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.33 ;
        RECT 1.98 0.45 2.27 0.74 ;
        RECT 2.27 0.515 2.375 0.74 ;
        RECT 2.215 0.74 2.375 0.94 ;
        RECT 3.255 0.875 3.545 1.165 ;
        RECT 4.105 0.875 4.34 1.165 ;
        RECT 4.34 0.875 4.395 1.27 ;
        RECT 2.215 0.94 3.255 1.1 ;
        RECT 4.395 0.94 4.425 1.27 ;
        RECT 4.425 0.94 4.5 1.45 ;
        RECT 1.385 0.96 1.675 1.25 ;
        RECT 1.28 0.975 1.385 1.235 ;
        RECT 1.875 0.975 2.035 2.425 ;
        RECT 5.36 0.975 5.52 1.09 ;
        RECT 5.35 1.09 5.52 1.27 ;
        RECT 4.5 1.1 4.54 1.45 ;
        RECT 4.54 1.11 4.585 1.45 ;
        RECT 5.19 1.11 5.35 1.61 ;
        RECT 4.425 1.45 5.19 1.61 ;
        RECT 0.465 1.655 0.725 1.705 ;
        RECT 0.465 1.705 1.875 1.865 ;
        RECT 4.51 1.79 5.36 1.82 ;
        RECT 5.36 1.79 5.52 2.425 ;
        RECT 4.43 1.82 5.36 1.9 ;
        RECT 0.465 1.865 0.725 1.915 ;
        RECT 4.34 1.9 5.36 1.95 ;
        RECT 4.34 1.95 4.5 2.425 ;
        RECT 4.5 1.95 4.67 2.305 ;
        RECT 3.255 1.98 3.545 2.27 ;
        RECT 4.105 1.98 4.17 2.27 ;
        RECT 4.17 1.98 4.18 2.29 ;
        RECT 4.18 1.98 4.34 2.305 ;
        RECT 2.215 2.045 3.255 2.205 ;
        RECT 1.28 2.165 1.44 2.64 ;
        RECT 2.215 2.205 2.375 2.8 ;
        RECT 1.28 2.64 2.215 2.8 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 1.98 0.45 2.27 0.74 ;
        RECT 2.025 0.74 2.225 1.205 ;
        RECT 3.255 0.875 3.545 0.92 ;
        RECT 4.105 0.875 4.395 1.165 ;
        RECT 3.255 0.92 4.105 1.12 ;
        RECT 1.385 0.96 1.675 1.005 ;
        RECT 1.385 1.005 1.675 1.25 ;
        RECT 1.675 1.005 2.025 1.205 ;
        RECT 3.255 1.12 3.545 1.165 ;
        RECT 3.255 1.98 3.545 2.025 ;
        RECT 4.105 1.98 4.395 2.27 ;
        RECT 3.255 2.025 4.105 2.225 ;
        RECT 3.255 2.225 3.545 2.27 ;
      LAYER Via1 ;
        RECT 0.33 0.5 0.52 0.69 ;
        RECT 1.18 0.5 1.37 0.69 ;
        RECT 2.03 0.5 2.22 0.69 ;
        RECT 3.305 0.925 3.495 1.115 ;
        RECT 4.155 0.925 4.345 1.115 ;
        RECT 1.435 1.01 1.625 1.2 ;
        RECT 3.305 2.03 3.495 2.22 ;
        RECT 4.155 2.03 4.345 2.22 ;
        RECT 3.305 2.54 3.495 2.73 ;
        RECT 5.26 2.71 5.45 2.9 ;
  END
END ncl_th44_1

END LIBRARY

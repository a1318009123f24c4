VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th23_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 0.635 0.42 1.11 ;
        RECT 0.09 1.11 0.42 1.27 ;
        RECT 0.09 1.27 0.25 2.13 ;
        RECT 0.09 2.13 0.42 2.29 ;
        RECT 0.26 2.29 0.42 3.085 ;
        RECT 0.195 3.085 0.485 3.375 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.59 1.485 2.85 1.865 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 2.675 1.66 2.935 ;
        RECT 1.45 2.935 1.61 3.15 ;
        RECT 3.015 3.1 3.275 3.36 ;
        RECT 1.45 3.15 3.015 3.31 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.055 2.675 5.315 2.935 ;
        RECT 4.85 2.895 5.055 3.065 ;
        RECT 5.055 2.935 5.265 3.065 ;
        RECT 4.375 3.015 4.635 3.065 ;
        RECT 4.375 3.065 4.635 3.275 ;
        RECT 4.635 3.065 5.265 3.225 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 2.165 0.93 3.56 ;
        RECT 4 2.165 4.16 3.56 ;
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
        RECT 2.895 0.22 3.055 1.235 ;
        RECT 4 0.22 4.16 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.405 0.45 2.695 0.74 ;
        RECT 4.36 0.45 4.65 0.675 ;
        RECT 1.28 0.515 2.405 0.675 ;
        RECT 4.65 0.515 5.36 0.675 ;
        RECT 5.36 0.515 5.52 1.235 ;
        RECT 1.28 0.675 1.44 1.235 ;
        RECT 4.36 0.675 4.65 0.74 ;
        RECT 2.405 0.96 2.695 1.25 ;
        RECT 3.255 0.96 3.545 1.25 ;
        RECT 1.79 0.975 1.95 1.78 ;
        RECT 2.3 0.975 2.405 1.235 ;
        RECT 3.545 0.975 3.65 1.235 ;
        RECT 4.85 0.975 5.01 1.355 ;
        RECT 4.36 1.13 4.65 1.195 ;
        RECT 4.36 1.195 4.65 1.42 ;
        RECT 4.65 1.195 4.85 1.355 ;
        RECT 0.515 1.45 1.79 1.485 ;
        RECT 1.95 1.45 2.215 1.78 ;
        RECT 2.215 1.45 2.375 2.13 ;
        RECT 0.465 1.485 1.79 1.61 ;
        RECT 0.465 1.61 0.725 1.745 ;
        RECT 4.63 1.655 4.84 1.95 ;
        RECT 4.84 1.655 4.89 1.915 ;
        RECT 3.185 1.74 3.445 1.79 ;
        RECT 3.185 1.79 3.445 2 ;
        RECT 3.445 1.79 4.63 1.95 ;
        RECT 1.725 1.98 2.015 2.27 ;
        RECT 5.21 2.065 5.36 2.355 ;
        RECT 5.36 2.065 5.5 2.13 ;
        RECT 2.215 2.13 2.46 2.29 ;
        RECT 5.36 2.13 5.52 2.425 ;
        RECT 1.215 2.15 1.505 2.465 ;
        RECT 4.85 2.165 5.01 2.425 ;
        RECT 4.425 2.215 4.85 2.375 ;
        RECT 1.79 2.27 1.95 2.425 ;
        RECT 2.3 2.29 2.46 2.425 ;
        RECT 4.425 2.375 4.65 2.49 ;
        RECT 4.36 2.49 4.65 2.78 ;
        RECT 1.91 2.675 2.17 2.885 ;
        RECT 2.17 2.725 3.575 2.885 ;
        RECT 3.575 2.725 3.735 3.085 ;
        RECT 1.91 2.885 2.17 2.935 ;
        RECT 3.51 3.085 3.8 3.375 ;
      LAYER Metal2 ;
        RECT 2.405 0.45 2.695 0.495 ;
        RECT 4.36 0.45 4.65 0.74 ;
        RECT 2.405 0.495 4.36 0.695 ;
        RECT 2.405 0.695 2.695 0.74 ;
        RECT 2.405 0.96 2.695 1.005 ;
        RECT 3.255 0.96 3.545 1.25 ;
        RECT 2.405 1.005 3.255 1.205 ;
        RECT 4.36 1.13 4.65 1.42 ;
        RECT 2.405 1.205 2.695 1.25 ;
        RECT 4.36 1.42 4.605 1.715 ;
        RECT 2.065 1.47 2.355 1.515 ;
        RECT 2.065 1.515 2.355 1.76 ;
        RECT 2.355 1.515 4.36 1.715 ;
        RECT 1.725 1.98 2.015 2.225 ;
        RECT 2.015 2.025 4.83 2.225 ;
        RECT 4.83 2.025 5.03 2.31 ;
        RECT 5.03 2.065 5.21 2.31 ;
        RECT 5.21 2.065 5.5 2.355 ;
        RECT 1.215 2.15 1.505 2.44 ;
        RECT 1.725 2.225 2.015 2.27 ;
        RECT 1.26 2.44 1.505 2.62 ;
        RECT 4.36 2.49 4.605 2.82 ;
        RECT 4.605 2.49 4.65 2.78 ;
        RECT 1.26 2.62 4.36 2.82 ;
        RECT 0.195 3.085 0.485 3.13 ;
        RECT 3.51 3.085 3.8 3.375 ;
        RECT 0.195 3.13 3.51 3.33 ;
        RECT 0.195 3.33 0.485 3.375 ;
  END
END ncl_th23_1

END LIBRARY

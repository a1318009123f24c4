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
        RECT 0.28 0.45 0.335 1.895 ;
        RECT 0.335 0.45 0.42 1.27 ;
        RECT 0.42 0.45 0.505 0.76 ;
        RECT 0.505 0.45 0.57 0.74 ;
        RECT 1.13 0.45 1.42 0.515 ;
        RECT 2.08 0.465 2.34 0.725 ;
        RECT 1.13 0.515 2.08 0.675 ;
        RECT 0.26 0.6 0.28 1.895 ;
        RECT 1.13 0.675 1.42 0.74 ;
        RECT 0.175 1.11 0.26 1.895 ;
        RECT 0.11 1.895 0.4 2.13 ;
        RECT 0.11 2.13 0.175 2.27 ;
        RECT 0.175 2.13 0.42 2.29 ;
        RECT 0.26 2.29 0.42 3.105 ;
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
        RECT 2.66 1.47 2.95 1.845 ;
        RECT 2.59 1.485 2.66 1.745 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.63 1.655 4.89 1.915 ;
        RECT 3.66 1.705 4.63 1.865 ;
        RECT 3.66 1.865 3.82 2.13 ;
        RECT 3.49 2.13 3.82 2.29 ;
        RECT 3.49 2.29 3.65 3.225 ;
        RECT 1.4 2.675 1.66 2.83 ;
        RECT 1.385 2.83 1.675 3.065 ;
        RECT 1.385 3.065 3.49 3.205 ;
        RECT 1.45 3.205 3.36 3.225 ;
        RECT 3.36 3.205 3.49 3.24 ;
        RECT 3.1 3.225 3.36 3.36 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.87 3 5.16 3.375 ;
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
      LAYER Metal1 DESIGNRULEWIDTH 0.296 ;
        RECT 4.36 0.45 4.65 0.675 ;
        RECT 4.65 0.515 5.19 0.675 ;
        RECT 5.19 0.515 5.35 1.1 ;
        RECT 4.36 0.675 4.65 0.74 ;
        RECT 5.35 0.94 5.52 1.115 ;
        RECT 1.28 0.96 1.59 1.255 ;
        RECT 2.405 0.96 2.695 1.25 ;
        RECT 3.255 0.96 3.545 1.25 ;
        RECT 1.79 0.975 1.95 1.62 ;
        RECT 2.3 0.975 2.405 1.235 ;
        RECT 3.545 0.975 3.65 1.235 ;
        RECT 4.85 0.975 5.01 1.355 ;
        RECT 5.36 1.115 5.52 1.235 ;
        RECT 4.36 1.13 4.65 1.195 ;
        RECT 4.36 1.195 4.65 1.42 ;
        RECT 4.65 1.195 4.85 1.355 ;
        RECT 0.55 1.485 0.81 1.62 ;
        RECT 0.55 1.62 2.215 1.745 ;
        RECT 2.215 1.62 2.375 1.96 ;
        RECT 3.17 1.64 3.32 1.705 ;
        RECT 3.32 1.64 3.46 1.93 ;
        RECT 3.15 1.705 3.32 2.045 ;
        RECT 0.6 1.745 2.215 1.78 ;
        RECT 2.215 1.96 2.46 2.045 ;
        RECT 2.215 2.045 2.46 2.12 ;
        RECT 2.46 2.045 3.31 2.205 ;
        RECT 1.3 2.065 1.44 2.13 ;
        RECT 1.44 2.065 1.59 2.355 ;
        RECT 2.255 2.12 2.46 2.165 ;
        RECT 1.28 2.13 1.44 2.425 ;
        RECT 4.36 2.15 4.65 2.215 ;
        RECT 1.79 2.165 1.84 2.46 ;
        RECT 1.84 2.165 1.895 2.575 ;
        RECT 1.895 2.165 1.95 2.28 ;
        RECT 2.3 2.165 2.46 2.425 ;
        RECT 4.85 2.165 5.01 2.425 ;
        RECT 5.36 2.165 5.52 2.3 ;
        RECT 4.36 2.215 4.85 2.375 ;
        RECT 1.895 2.28 1.96 2.865 ;
        RECT 1.96 2.3 2.12 2.575 ;
        RECT 5.275 2.3 5.52 2.46 ;
        RECT 4.36 2.375 4.65 2.44 ;
        RECT 5.275 2.46 5.435 2.8 ;
        RECT 1.96 2.575 2.185 2.865 ;
        RECT 4.425 2.64 4.65 2.95 ;
        RECT 4.65 2.64 5.275 2.8 ;
        RECT 4.36 2.66 4.425 2.95 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 4.36 0.45 4.65 0.74 ;
        RECT 1.685 0.495 4.36 0.695 ;
        RECT 1.685 0.695 1.885 0.96 ;
        RECT 1.3 0.96 1.59 1.25 ;
        RECT 1.59 0.96 1.885 1.205 ;
        RECT 2.405 0.96 2.695 1.005 ;
        RECT 3.255 0.96 3.545 1.25 ;
        RECT 2.405 1.005 3.255 1.205 ;
        RECT 4.36 1.13 4.65 1.175 ;
        RECT 4.32 1.175 4.65 1.42 ;
        RECT 2.405 1.205 2.695 1.25 ;
        RECT 4.32 1.42 4.52 1.885 ;
        RECT 3.17 1.64 3.46 1.685 ;
        RECT 3.17 1.685 3.46 1.93 ;
        RECT 3.46 1.685 4.32 1.885 ;
        RECT 1.3 2.065 1.59 2.195 ;
        RECT 1.59 2.11 2.99 2.195 ;
        RECT 4.36 2.15 4.65 2.44 ;
        RECT 1.3 2.195 2.79 2.31 ;
        RECT 2.79 2.195 4.36 2.395 ;
        RECT 1.3 2.31 1.59 2.355 ;
        RECT 1.895 2.575 2.185 2.705 ;
        RECT 4.36 2.66 4.65 2.865 ;
        RECT 1.895 2.705 4.36 2.865 ;
        RECT 1.94 2.865 4.36 2.905 ;
        RECT 4.36 2.865 4.65 2.95 ;
      LAYER Via1 ;
        RECT 0.33 0.5 0.52 0.69 ;
        RECT 1.18 0.5 1.37 0.69 ;
        RECT 4.41 0.5 4.6 0.69 ;
        RECT 1.35 1.01 1.54 1.2 ;
        RECT 2.455 1.01 2.645 1.2 ;
        RECT 3.305 1.01 3.495 1.2 ;
        RECT 4.41 1.18 4.6 1.37 ;
        RECT 3.22 1.69 3.41 1.88 ;
        RECT 1.35 2.115 1.54 2.305 ;
        RECT 4.41 2.2 4.6 2.39 ;
        RECT 1.945 2.625 2.135 2.815 ;
        RECT 4.41 2.71 4.6 2.9 ;
  END
END ncl_th23_1

END LIBRARY

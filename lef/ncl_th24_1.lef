VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th24_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th24_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.185 2.165 9.345 3.105 ;
        RECT 8.355 2.66 8.645 2.725 ;
        RECT 8.355 2.725 9.185 2.885 ;
        RECT 8.355 2.885 8.645 3.035 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.04 0.45 5.33 0.515 ;
        RECT 5.905 0.465 6.165 0.725 ;
        RECT 5.04 0.515 5.905 0.675 ;
        RECT 5.04 0.675 5.33 0.74 ;
        RECT 0.11 2.66 0.4 2.725 ;
        RECT 0.62 2.66 0.91 3.035 ;
        RECT 0.11 2.725 0.385 2.95 ;
        RECT 0.385 2.725 0.62 3.035 ;
        RECT 0.385 3.035 0.75 3.1 ;
        RECT 0.465 3.1 0.75 3.195 ;
        RECT 0.465 3.195 0.725 3.36 ;
      LAYER Metal2 ;
        RECT 0.155 0.41 5.04 0.61 ;
        RECT 5.04 0.41 5.285 0.74 ;
        RECT 5.285 0.45 5.33 0.74 ;
        RECT 0.155 0.61 0.355 2.66 ;
        RECT 0.11 2.66 0.4 2.95 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.83 1.62 6.975 1.705 ;
        RECT 6.975 1.62 7.135 1.95 ;
        RECT 3.27 1.655 3.53 1.705 ;
        RECT 7.135 1.68 7.265 1.95 ;
        RECT 2.3 1.705 6.975 1.78 ;
        RECT 1.145 1.74 1.405 1.79 ;
        RECT 7.265 1.74 7.525 2 ;
        RECT 2.3 1.78 3.99 1.865 ;
        RECT 1.145 1.79 2.3 1.865 ;
        RECT 1.145 1.865 1.42 1.98 ;
        RECT 1.42 1.865 2.46 1.95 ;
        RECT 3.27 1.865 3.53 1.915 ;
        RECT 1.13 1.98 1.42 2.355 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5694 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 2.49 2.27 2.555 ;
        RECT 1.535 2.555 2.27 2.575 ;
        RECT 1.47 2.575 1.98 2.715 ;
        RECT 1.98 2.575 2.27 2.78 ;
        RECT 2.83 2.66 3.12 2.895 ;
        RECT 3.865 2.675 3.915 3.055 ;
        RECT 3.915 2.675 4.125 3.065 ;
        RECT 7.86 2.675 8.12 2.935 ;
        RECT 1.47 2.715 1.76 2.95 ;
        RECT 2.83 2.895 3.865 2.95 ;
        RECT 7.86 2.935 8.07 3.225 ;
        RECT 1.485 2.95 1.745 3.36 ;
        RECT 2.895 2.95 3.865 3.055 ;
        RECT 4.785 3 5.075 3.29 ;
        RECT 5.635 3 5.925 3.065 ;
        RECT 3.915 3.065 4.785 3.225 ;
        RECT 5.635 3.065 5.925 3.29 ;
        RECT 5.925 3.065 7.86 3.225 ;
      LAYER Metal2 ;
        RECT 1.98 2.49 2.27 2.735 ;
        RECT 2.27 2.535 2.705 2.735 ;
        RECT 2.705 2.535 2.83 2.905 ;
        RECT 2.83 2.535 2.905 2.95 ;
        RECT 2.905 2.66 3.12 2.95 ;
        RECT 1.98 2.735 2.27 2.78 ;
        RECT 4.785 3 5.075 3.045 ;
        RECT 5.635 3 5.925 3.29 ;
        RECT 4.785 3.045 5.635 3.245 ;
        RECT 4.785 3.245 5.075 3.29 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5694 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 3 2.27 3.375 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.47 2.165 2.63 3.56 ;
        RECT 5.275 2.165 5.435 3.56 ;
        RECT 9.695 2.165 9.855 3.56 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.28 0.22 1.44 1.235 ;
        RECT 2.47 0.22 2.63 1.235 ;
        RECT 4.68 0.22 4.84 1.235 ;
        RECT 6.38 0.22 6.54 1.235 ;
        RECT 7.57 0.22 7.73 1.235 ;
        RECT 9.695 0.22 9.855 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.296 ;
        RECT 8.37 0.465 8.42 0.725 ;
        RECT 8.42 0.465 8.63 0.76 ;
        RECT 3.065 0.6 4 0.76 ;
        RECT 4 0.6 4.16 0.96 ;
        RECT 8.63 0.6 9.185 0.76 ;
        RECT 9.185 0.6 9.345 1.235 ;
        RECT 3.065 0.76 3.225 1.235 ;
        RECT 0.79 0.875 0.93 0.94 ;
        RECT 0.93 0.875 1.08 1.165 ;
        RECT 1.64 0.875 1.93 1.165 ;
        RECT 7.93 0.875 8.22 1.165 ;
        RECT 0.77 0.94 0.93 1.235 ;
        RECT 1.93 0.94 2.035 1.165 ;
        RECT 8.22 0.94 8.325 1.165 ;
        RECT 4 0.96 4.19 1.185 ;
        RECT 4.19 0.96 4.48 1.25 ;
        RECT 5.04 0.96 5.33 1.25 ;
        RECT 5.87 0.96 6.18 1.255 ;
        RECT 6.74 0.96 7.03 1.25 ;
        RECT 0.26 0.975 0.42 1.11 ;
        RECT 3.66 0.975 3.82 1.27 ;
        RECT 5.33 0.975 5.435 1.235 ;
        RECT 7.03 0.975 7.135 1.235 ;
        RECT 8.675 0.975 8.835 1.705 ;
        RECT 3.51 1.045 3.66 1.335 ;
        RECT 0.175 1.11 0.42 1.27 ;
        RECT 1.875 1.165 2.035 1.235 ;
        RECT 8.165 1.165 8.325 1.235 ;
        RECT 0.175 1.27 0.335 1.535 ;
        RECT 3.66 1.27 3.8 1.335 ;
        RECT 0.62 1.47 0.91 1.76 ;
        RECT 7.93 1.47 8.22 1.535 ;
        RECT 0.175 1.535 0.62 1.695 ;
        RECT 7.93 1.535 8.675 1.695 ;
        RECT 9.39 1.655 9.65 1.915 ;
        RECT 0.175 1.695 0.335 2.13 ;
        RECT 7.93 1.695 8.22 1.76 ;
        RECT 8.675 1.705 9.39 1.865 ;
        RECT 8.675 1.865 8.835 2.425 ;
        RECT 4.19 1.98 4.48 2.27 ;
        RECT 6.315 1.98 6.605 2.27 ;
        RECT 3.66 2.045 4.19 2.205 ;
        RECT 0.175 2.13 0.42 2.29 ;
        RECT 3.17 2.15 3.46 2.44 ;
        RECT 3.065 2.165 3.17 2.425 ;
        RECT 4.68 2.165 4.84 2.41 ;
        RECT 5.87 2.165 6.03 2.3 ;
        RECT 8.165 2.165 8.325 2.46 ;
        RECT 3.66 2.205 3.82 2.425 ;
        RECT 6.38 2.27 6.54 2.425 ;
        RECT 0.26 2.29 0.42 2.425 ;
        RECT 5.87 2.3 6.115 2.46 ;
        RECT 7.485 2.3 8.165 2.46 ;
        RECT 4.65 2.41 4.84 2.715 ;
        RECT 4.6 2.425 4.65 2.78 ;
        RECT 5.955 2.46 6.115 2.64 ;
        RECT 7.485 2.46 7.645 2.8 ;
        RECT 4.36 2.49 4.6 2.78 ;
        RECT 5.955 2.64 7.485 2.8 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 6.53 0.41 7.975 0.61 ;
        RECT 7.975 0.41 8.175 0.875 ;
        RECT 6.53 0.61 6.73 0.96 ;
        RECT 0.79 0.875 1.08 0.92 ;
        RECT 1.64 0.875 1.93 1.165 ;
        RECT 7.93 0.875 8.22 1.165 ;
        RECT 0.79 0.92 1.64 1.12 ;
        RECT 4.19 0.96 4.48 1.005 ;
        RECT 5.04 0.96 5.33 1.25 ;
        RECT 5.89 0.96 6.18 1.005 ;
        RECT 6.53 0.96 6.74 1.205 ;
        RECT 6.74 0.96 7.03 1.25 ;
        RECT 4.19 1.005 5.04 1.205 ;
        RECT 5.89 1.005 6.53 1.205 ;
        RECT 3.51 1.045 3.8 1.515 ;
        RECT 0.79 1.12 1.08 1.165 ;
        RECT 4.19 1.205 4.48 1.25 ;
        RECT 5.89 1.205 6.18 1.25 ;
        RECT 0.62 1.47 0.91 1.515 ;
        RECT 7.93 1.47 8.22 1.76 ;
        RECT 0.62 1.515 7.93 1.715 ;
        RECT 0.62 1.715 0.91 1.76 ;
        RECT 4.19 1.98 4.48 2.025 ;
        RECT 6.315 1.98 6.605 2.27 ;
        RECT 4.19 2.025 6.315 2.225 ;
        RECT 3.17 2.15 3.46 2.395 ;
        RECT 3.46 2.195 3.725 2.395 ;
        RECT 3.725 2.195 3.925 2.535 ;
        RECT 4.19 2.225 4.48 2.27 ;
        RECT 3.17 2.395 3.46 2.44 ;
        RECT 4.36 2.49 4.65 2.78 ;
        RECT 3.725 2.535 4.36 2.735 ;
      LAYER Via1 ;
        RECT 5.09 0.5 5.28 0.69 ;
        RECT 0.84 0.925 1.03 1.115 ;
        RECT 1.69 0.925 1.88 1.115 ;
        RECT 7.98 0.925 8.17 1.115 ;
        RECT 4.24 1.01 4.43 1.2 ;
        RECT 5.09 1.01 5.28 1.2 ;
        RECT 5.94 1.01 6.13 1.2 ;
        RECT 6.79 1.01 6.98 1.2 ;
        RECT 3.56 1.095 3.75 1.285 ;
        RECT 0.67 1.52 0.86 1.71 ;
        RECT 7.98 1.52 8.17 1.71 ;
        RECT 4.24 2.03 4.43 2.22 ;
        RECT 6.365 2.03 6.555 2.22 ;
        RECT 3.22 2.2 3.41 2.39 ;
        RECT 2.03 2.54 2.22 2.73 ;
        RECT 4.41 2.54 4.6 2.73 ;
        RECT 0.16 2.71 0.35 2.9 ;
        RECT 2.88 2.71 3.07 2.9 ;
        RECT 4.835 3.05 5.025 3.24 ;
        RECT 5.685 3.05 5.875 3.24 ;
  END
END ncl_th24_1

END LIBRARY

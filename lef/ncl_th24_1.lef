VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th24_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th24_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.74 2.165 7.9 2.49 ;
        RECT 7.675 2.49 7.965 2.725 ;
        RECT 8.455 2.675 8.715 2.865 ;
        RECT 7.675 2.725 8.455 2.865 ;
        RECT 7.74 2.865 8.455 2.885 ;
        RECT 8.455 2.865 8.715 2.935 ;
        RECT 7.74 2.885 7.9 3.105 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2938 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.215 2.575 1.505 2.865 ;
        RECT 4.275 2.575 4.565 2.865 ;
        RECT 1.025 2.64 1.215 2.865 ;
        RECT 4 2.64 4.125 2.935 ;
        RECT 4.125 2.64 4.16 2.885 ;
        RECT 4.16 2.64 4.275 2.875 ;
        RECT 3.865 2.675 4 2.935 ;
        RECT 1.025 2.865 1.185 3.15 ;
        RECT 0.45 3 0.74 3.15 ;
        RECT 0.45 3.15 0.74 3.375 ;
        RECT 0.74 3.15 1.185 3.31 ;
      LAYER Metal2 ;
        RECT 1.215 2.575 1.505 2.62 ;
        RECT 4.275 2.575 4.565 2.865 ;
        RECT 1.215 2.62 4.275 2.82 ;
        RECT 1.215 2.82 1.505 2.865 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.57 1.235 1.62 ;
        RECT 3.015 1.57 3.275 1.62 ;
        RECT 4.12 1.57 4.38 1.83 ;
        RECT 0.975 1.62 4.12 1.78 ;
        RECT 0.975 1.78 1.505 1.83 ;
        RECT 3.015 1.78 3.275 1.83 ;
        RECT 1.145 1.83 1.505 1.895 ;
        RECT 1.215 1.895 1.505 2.27 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5694 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.905 1.655 6.165 1.79 ;
        RECT 5.905 1.79 6.285 1.915 ;
        RECT 5.955 1.915 6.285 1.95 ;
        RECT 6.125 1.95 6.285 2.64 ;
        RECT 1.725 1.98 2.015 2.355 ;
        RECT 1.79 2.355 1.95 3.085 ;
        RECT 6.04 2.64 6.285 2.8 ;
        RECT 2.675 2.675 2.935 3.085 ;
        RECT 6.04 2.8 6.2 3.085 ;
        RECT 1.79 3.085 2.1 3.1 ;
        RECT 2.66 3.085 2.95 3.375 ;
        RECT 5.975 3.085 6.265 3.375 ;
        RECT 1.485 3.1 1.81 3.36 ;
        RECT 1.81 3.1 2.1 3.375 ;
      LAYER Metal2 ;
        RECT 2.705 3.045 4.095 3.085 ;
        RECT 1.81 3.085 2.1 3.13 ;
        RECT 2.66 3.085 4.095 3.13 ;
        RECT 5.975 3.085 6.265 3.375 ;
        RECT 1.81 3.13 3.895 3.245 ;
        RECT 3.895 3.13 5.975 3.33 ;
        RECT 1.81 3.245 2.66 3.33 ;
        RECT 2.66 3.245 2.95 3.375 ;
        RECT 1.81 3.33 2.1 3.375 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5694 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.485 2.745 6.775 3.12 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 2.165 2.46 3.56 ;
        RECT 7.23 2.165 7.39 3.56 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 1.28 0.22 1.44 1.235 ;
        RECT 2.3 0.22 2.46 1.235 ;
        RECT 6.72 0.22 6.88 1.235 ;
        RECT 8.25 0.22 8.41 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 4.275 0.45 4.565 0.74 ;
        RECT 7.165 0.45 7.455 0.74 ;
        RECT 8.61 0.45 8.9 0.765 ;
        RECT 2.81 0.515 4.275 0.675 ;
        RECT 4.765 0.515 5.7 0.675 ;
        RECT 5.7 0.515 5.86 0.94 ;
        RECT 7.76 0.535 8.05 0.6 ;
        RECT 7.74 0.6 8.05 0.825 ;
        RECT 2.81 0.675 2.97 1.235 ;
        RECT 4.765 0.675 4.84 1.47 ;
        RECT 4.84 0.675 4.88 1.11 ;
        RECT 4.88 0.675 4.925 1.1 ;
        RECT 7.23 0.74 7.39 1.235 ;
        RECT 7.74 0.825 7.9 1.235 ;
        RECT 0.79 0.875 0.93 0.94 ;
        RECT 0.93 0.875 1.08 1.165 ;
        RECT 1.64 0.875 1.79 1.165 ;
        RECT 1.79 0.875 1.93 0.94 ;
        RECT 0.77 0.94 0.93 1.235 ;
        RECT 1.79 0.94 1.95 1.235 ;
        RECT 4.595 0.94 4.765 1.27 ;
        RECT 5.7 0.94 5.74 1.1 ;
        RECT 5.74 0.94 5.945 1.11 ;
        RECT 4.105 0.96 4.395 1.25 ;
        RECT 5.125 0.96 5.415 1.275 ;
        RECT 0.26 0.975 0.42 1.27 ;
        RECT 3.405 0.975 3.565 1.045 ;
        RECT 4 0.975 4.105 1.235 ;
        RECT 8.76 0.975 8.92 1.355 ;
        RECT 3.17 1.045 3.46 1.335 ;
        RECT 3.46 1.045 3.565 1.27 ;
        RECT 0.25 1.09 0.26 1.675 ;
        RECT 0.09 1.11 0.25 2.29 ;
        RECT 5.785 1.11 6.455 1.27 ;
        RECT 8.61 1.13 8.76 1.42 ;
        RECT 0.26 1.27 0.41 1.385 ;
        RECT 4.68 1.27 4.765 1.76 ;
        RECT 6.295 1.27 6.38 1.525 ;
        RECT 6.38 1.27 6.495 1.61 ;
        RECT 8.76 1.355 8.9 1.42 ;
        RECT 6.495 1.365 6.54 1.61 ;
        RECT 0.26 1.385 0.4 1.675 ;
        RECT 6.54 1.45 7.435 1.61 ;
        RECT 7.435 1.45 7.645 1.655 ;
        RECT 4.615 1.47 4.68 1.76 ;
        RECT 4.765 1.47 4.905 1.76 ;
        RECT 8.03 1.485 8.29 1.745 ;
        RECT 7.435 1.655 7.695 1.705 ;
        RECT 7.435 1.705 8.03 1.865 ;
        RECT 5.21 1.725 5.5 1.875 ;
        RECT 8.61 1.725 8.76 2.015 ;
        RECT 8.76 1.725 8.9 2.015 ;
        RECT 8.03 1.745 8.24 1.865 ;
        RECT 7.435 1.865 7.695 1.915 ;
        RECT 8.08 1.865 8.24 2.29 ;
        RECT 5.19 1.875 5.435 2.035 ;
        RECT 5.435 1.875 5.5 2.015 ;
        RECT 8.675 2.015 8.76 2.29 ;
        RECT 8.76 2.015 8.91 2.13 ;
        RECT 5.19 2.035 5.39 2.13 ;
        RECT 2.915 2.065 3.205 2.355 ;
        RECT 0.25 2.13 0.42 2.305 ;
        RECT 2.81 2.13 2.915 2.355 ;
        RECT 4 2.13 4.16 2.425 ;
        RECT 4.16 2.13 5.35 2.29 ;
        RECT 8.24 2.13 8.41 2.305 ;
        RECT 8.76 2.13 8.92 2.425 ;
        RECT 3.405 2.165 3.565 2.3 ;
        RECT 5.785 2.165 5.945 2.3 ;
        RECT 6.72 2.165 6.88 2.46 ;
        RECT 6.57 2.235 6.72 2.525 ;
        RECT 3.405 2.3 3.65 2.46 ;
        RECT 5.7 2.3 5.945 2.46 ;
        RECT 0.26 2.305 0.42 2.425 ;
        RECT 8.25 2.305 8.41 2.425 ;
        RECT 2.81 2.355 2.97 2.425 ;
        RECT 3.49 2.46 3.65 3.15 ;
        RECT 5.7 2.46 5.9 2.47 ;
        RECT 6.72 2.46 6.86 2.525 ;
        RECT 5.02 2.47 5.86 2.63 ;
        RECT 5.02 2.63 5.18 3.31 ;
        RECT 3.49 3.15 5.02 3.31 ;
      LAYER Metal2 ;
        RECT 4.275 0.45 4.565 0.495 ;
        RECT 7.165 0.45 7.455 0.74 ;
        RECT 8.61 0.45 8.855 0.78 ;
        RECT 8.855 0.45 8.9 0.74 ;
        RECT 4.275 0.495 7.165 0.695 ;
        RECT 7.76 0.535 8.05 0.58 ;
        RECT 7.76 0.58 8.05 0.825 ;
        RECT 8.05 0.58 8.61 0.78 ;
        RECT 4.275 0.695 4.565 0.74 ;
        RECT 0.79 0.875 1.08 0.92 ;
        RECT 1.64 0.875 1.93 1.165 ;
        RECT 0.79 0.92 1.64 1.12 ;
        RECT 4.105 0.96 4.395 1.005 ;
        RECT 5.125 0.96 5.415 1.005 ;
        RECT 4.105 1.005 7.58 1.175 ;
        RECT 3.17 1.045 3.46 1.43 ;
        RECT 0.79 1.12 1.08 1.165 ;
        RECT 8.61 1.13 8.9 1.205 ;
        RECT 4.105 1.175 8.61 1.205 ;
        RECT 4.105 1.205 4.395 1.25 ;
        RECT 5.125 1.205 5.415 1.25 ;
        RECT 7.38 1.205 8.61 1.375 ;
        RECT 8.61 1.205 8.9 1.42 ;
        RECT 0.11 1.385 0.4 1.43 ;
        RECT 0.11 1.43 3.925 1.515 ;
        RECT 4.615 1.47 4.905 1.76 ;
        RECT 0.11 1.515 3.725 1.63 ;
        RECT 3.725 1.515 4.615 1.715 ;
        RECT 0.11 1.63 0.4 1.675 ;
        RECT 5.21 1.725 5.5 1.77 ;
        RECT 8.61 1.725 8.9 2.015 ;
        RECT 5.21 1.77 8.61 1.97 ;
        RECT 5.21 1.97 5.5 2.015 ;
        RECT 2.915 2.065 3.205 2.195 ;
        RECT 3.205 2.11 4.945 2.195 ;
        RECT 2.915 2.195 5.03 2.28 ;
        RECT 6.57 2.235 6.86 2.31 ;
        RECT 2.915 2.28 6.57 2.31 ;
        RECT 2.915 2.31 3.205 2.355 ;
        RECT 4.745 2.31 6.86 2.395 ;
        RECT 4.83 2.395 6.57 2.48 ;
        RECT 6.57 2.395 6.86 2.525 ;
      LAYER Via1 ;
        RECT 4.325 0.5 4.515 0.69 ;
        RECT 7.215 0.5 7.405 0.69 ;
        RECT 8.66 0.5 8.85 0.69 ;
        RECT 7.81 0.585 8 0.775 ;
        RECT 0.84 0.925 1.03 1.115 ;
        RECT 1.69 0.925 1.88 1.115 ;
        RECT 4.155 1.01 4.345 1.2 ;
        RECT 5.175 1.01 5.365 1.2 ;
        RECT 3.22 1.095 3.41 1.285 ;
        RECT 8.66 1.18 8.85 1.37 ;
        RECT 0.16 1.435 0.35 1.625 ;
        RECT 4.665 1.52 4.855 1.71 ;
        RECT 5.26 1.775 5.45 1.965 ;
        RECT 8.66 1.775 8.85 1.965 ;
        RECT 2.965 2.115 3.155 2.305 ;
        RECT 6.62 2.285 6.81 2.475 ;
        RECT 1.265 2.625 1.455 2.815 ;
        RECT 4.325 2.625 4.515 2.815 ;
        RECT 1.86 3.135 2.05 3.325 ;
        RECT 2.71 3.135 2.9 3.325 ;
        RECT 6.025 3.135 6.215 3.325 ;
  END
END ncl_th24_1

END LIBRARY

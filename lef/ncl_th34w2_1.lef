VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th34w2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th34w2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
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
        RECT 2.66 0.45 2.95 0.515 ;
        RECT 4.97 0.465 5.23 0.725 ;
        RECT 2.66 0.515 4.97 0.675 ;
        RECT 0.26 0.6 0.28 1.895 ;
        RECT 2.66 0.675 2.95 0.74 ;
        RECT 0.175 1.11 0.26 1.895 ;
        RECT 0.11 1.895 0.4 2.13 ;
        RECT 0.11 2.13 0.175 2.27 ;
        RECT 0.175 2.13 0.42 2.29 ;
        RECT 0.26 2.29 0.42 3.105 ;
      LAYER Metal2 ;
        RECT 0.28 0.45 0.57 0.495 ;
        RECT 2.66 0.45 2.95 0.74 ;
        RECT 0.28 0.495 2.66 0.695 ;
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
        RECT 1.13 2.49 1.42 2.555 ;
        RECT 1.11 2.555 2.66 2.715 ;
        RECT 2.66 2.555 2.885 2.865 ;
        RECT 2.885 2.575 2.95 2.865 ;
        RECT 7.18 2.675 7.44 3.085 ;
        RECT 1.11 2.715 1.42 2.865 ;
        RECT 1.11 2.865 1.27 3.1 ;
        RECT 7.165 3.085 7.455 3.375 ;
        RECT 1.11 3.1 1.405 3.31 ;
        RECT 1.145 3.31 1.405 3.36 ;
      LAYER Metal2 ;
        RECT 2.66 2.575 2.95 2.865 ;
        RECT 2.705 2.865 2.95 3.245 ;
        RECT 2.95 3.045 7.165 3.245 ;
        RECT 7.165 3.045 7.41 3.375 ;
        RECT 7.41 3.085 7.455 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 2.675 3.7 2.725 ;
        RECT 3.235 2.725 3.86 3.065 ;
        RECT 6.16 2.93 6.42 3.19 ;
        RECT 1.895 3 2.185 3.1 ;
        RECT 2.64 3.065 3.99 3.15 ;
        RECT 1.74 3.1 2.185 3.15 ;
        RECT 1.74 3.15 6.16 3.225 ;
        RECT 6.16 3.19 6.37 3.31 ;
        RECT 1.74 3.225 1.895 3.36 ;
        RECT 1.895 3.225 2.185 3.375 ;
        RECT 2.185 3.225 2.8 3.31 ;
        RECT 3.395 3.225 6.16 3.265 ;
        RECT 3.54 3.265 6.16 3.31 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 1.64 2.695 1.655 ;
        RECT 2.335 1.655 2.695 1.705 ;
        RECT 3.865 1.655 4.125 1.915 ;
        RECT 2.335 1.705 3.865 1.865 ;
        RECT 2.335 1.865 2.695 1.915 ;
        RECT 2.405 1.915 2.695 2.015 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.715 1.655 4.975 1.705 ;
        RECT 6.565 1.655 6.585 1.995 ;
        RECT 6.585 1.655 6.6 1.98 ;
        RECT 6.6 1.655 6.845 1.915 ;
        RECT 4.715 1.705 6.23 1.865 ;
        RECT 6.23 1.705 6.565 1.995 ;
        RECT 4.715 1.865 4.975 1.915 ;
        RECT 6.23 1.995 6.52 2.355 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 2.165 0.93 3.56 ;
        RECT 6.805 2.165 6.965 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.77 0.22 0.93 1.235 ;
        RECT 5.445 0.22 5.605 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.296 ;
        RECT 1.45 0.6 2.3 0.76 ;
        RECT 2.3 0.6 2.46 1.1 ;
        RECT 5.87 0.6 7.145 0.705 ;
        RECT 7.145 0.6 7.305 1.1 ;
        RECT 5.805 0.705 7.145 0.76 ;
        RECT 1.45 0.76 1.61 1.1 ;
        RECT 5.805 0.76 6.095 0.995 ;
        RECT 3.765 0.875 4.055 1.165 ;
        RECT 1.28 0.94 1.45 1.115 ;
        RECT 2.46 0.94 2.63 1.115 ;
        RECT 3.66 0.94 3.765 1.165 ;
        RECT 7.305 0.94 7.475 1.115 ;
        RECT 4.955 0.96 5.245 1.25 ;
        RECT 1.875 0.975 2.035 1.235 ;
        RECT 3.065 0.975 3.225 1.215 ;
        RECT 4.255 0.975 4.415 1.27 ;
        RECT 4.85 0.975 4.955 1.235 ;
        RECT 6.805 0.975 6.965 1.11 ;
        RECT 4.415 1.11 4.5 2.29 ;
        RECT 6.72 1.11 6.965 1.27 ;
        RECT 1.28 1.115 1.44 1.235 ;
        RECT 2.47 1.115 2.63 1.235 ;
        RECT 7.315 1.115 7.475 1.235 ;
        RECT 3.66 1.165 3.82 1.235 ;
        RECT 3 1.215 3.29 1.505 ;
        RECT 4.5 1.215 4.565 1.505 ;
        RECT 5.805 1.215 6.095 1.28 ;
        RECT 1.875 1.235 2.075 1.365 ;
        RECT 4.275 1.27 4.415 1.505 ;
        RECT 6.72 1.27 6.92 1.28 ;
        RECT 5.805 1.28 6.095 1.505 ;
        RECT 6.095 1.28 6.88 1.44 ;
        RECT 1.875 1.365 2.12 1.78 ;
        RECT 0.55 1.485 0.81 1.62 ;
        RECT 4.34 1.505 4.415 2.13 ;
        RECT 0.55 1.62 1.875 1.745 ;
        RECT 0.6 1.745 1.875 1.78 ;
        RECT 1.96 1.78 2.12 2.215 ;
        RECT 3 2.065 3.065 2.375 ;
        RECT 3.065 2.065 3.225 2.425 ;
        RECT 3.225 2.065 3.29 2.355 ;
        RECT 4.255 2.13 4.415 2.425 ;
        RECT 3.765 2.15 4.055 2.44 ;
        RECT 4.7 2.15 5.01 2.445 ;
        RECT 5.72 2.15 6.01 2.44 ;
        RECT 7.165 2.15 7.475 2.445 ;
        RECT 3.66 2.165 3.765 2.425 ;
        RECT 5.445 2.165 5.72 2.425 ;
        RECT 1.96 2.215 3 2.375 ;
        RECT 4.12 2.675 4.38 2.725 ;
        RECT 5.65 2.675 5.91 2.935 ;
        RECT 4.12 2.725 5.65 2.885 ;
        RECT 4.12 2.885 4.38 2.935 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 5.805 0.705 6.095 0.875 ;
        RECT 3.81 0.75 5.805 0.875 ;
        RECT 3.765 0.875 5.805 0.95 ;
        RECT 5.805 0.875 6.095 0.995 ;
        RECT 3.765 0.95 4.055 1.165 ;
        RECT 4.955 0.95 5.245 1.25 ;
        RECT 3 1.215 3.29 1.43 ;
        RECT 4.275 1.215 4.565 1.515 ;
        RECT 5.805 1.215 6.05 1.715 ;
        RECT 6.05 1.215 6.095 1.505 ;
        RECT 3 1.43 4.275 1.505 ;
        RECT 3.045 1.505 4.275 1.515 ;
        RECT 3.045 1.515 4.32 1.63 ;
        RECT 4.32 1.515 5.805 1.715 ;
        RECT 3.045 1.63 3.245 2.065 ;
        RECT 3 2.065 3.29 2.355 ;
        RECT 3.765 2.15 4.055 2.195 ;
        RECT 4.7 2.15 4.99 2.44 ;
        RECT 5.72 2.15 6.01 2.44 ;
        RECT 7.165 2.15 7.455 2.44 ;
        RECT 3.765 2.195 4.7 2.395 ;
        RECT 3.765 2.395 4.055 2.44 ;
        RECT 5.765 2.44 6.01 2.62 ;
        RECT 7.165 2.44 7.41 2.82 ;
        RECT 5.765 2.62 7.165 2.82 ;
      LAYER Via1 ;
        RECT 0.33 0.5 0.52 0.69 ;
        RECT 2.71 0.5 2.9 0.69 ;
        RECT 5.855 0.755 6.045 0.945 ;
        RECT 3.815 0.925 4.005 1.115 ;
        RECT 5.005 1.01 5.195 1.2 ;
        RECT 3.05 1.265 3.24 1.455 ;
        RECT 4.325 1.265 4.515 1.455 ;
        RECT 5.855 1.265 6.045 1.455 ;
        RECT 3.05 2.115 3.24 2.305 ;
        RECT 3.815 2.2 4.005 2.39 ;
        RECT 4.75 2.2 4.94 2.39 ;
        RECT 5.77 2.2 5.96 2.39 ;
        RECT 7.215 2.2 7.405 2.39 ;
        RECT 2.71 2.625 2.9 2.815 ;
        RECT 7.215 3.135 7.405 3.325 ;
  END
END ncl_th34w2_1

END LIBRARY

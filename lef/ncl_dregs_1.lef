VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_dregs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_dregs_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.89 0.45 6.115 0.76 ;
        RECT 6.115 0.45 6.18 0.74 ;
        RECT 5.395 0.55 5.655 0.6 ;
        RECT 5.395 0.6 5.655 0.81 ;
        RECT 5.655 0.6 5.89 0.76 ;
        RECT 0.515 0.635 0.675 1.235 ;
        RECT 0.675 0.875 1.08 1.165 ;
        RECT 1.98 0.875 2.27 1.165 ;
        RECT 2.045 1.165 2.205 1.235 ;
        RECT 2.745 2.15 3.035 2.44 ;
        RECT 2.555 2.165 2.715 2.745 ;
        RECT 2.715 2.165 2.745 2.45 ;
        RECT 2.32 2.235 2.555 2.525 ;
        RECT 2.49 2.745 2.78 3.12 ;
      LAYER Metal2 ;
        RECT 5.89 0.45 6.18 0.495 ;
        RECT 5.89 0.495 6.22 0.74 ;
        RECT 6.02 0.74 6.22 1.8 ;
        RECT 0.79 0.875 1.08 0.92 ;
        RECT 1.98 0.875 2.27 1.165 ;
        RECT 0.79 0.92 1.98 1.12 ;
        RECT 2.27 0.92 2.32 2.025 ;
        RECT 0.79 1.12 1.08 1.165 ;
        RECT 2.025 1.165 2.27 2.025 ;
        RECT 4.235 1.6 4.435 2.395 ;
        RECT 4.435 1.6 6.02 1.8 ;
        RECT 2.025 2.025 2.81 2.15 ;
        RECT 2.025 2.15 3.035 2.195 ;
        RECT 2.025 2.195 2.61 2.225 ;
        RECT 2.61 2.195 3.035 2.44 ;
        RECT 3.035 2.195 4.235 2.395 ;
        RECT 2.22 2.225 2.61 2.235 ;
        RECT 2.225 2.235 2.61 2.255 ;
        RECT 2.32 2.255 2.61 2.525 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.865 0.45 9.09 0.76 ;
        RECT 9.09 0.45 9.155 0.74 ;
        RECT 8.59 0.6 8.865 0.775 ;
        RECT 8.59 0.775 8.75 1.235 ;
        RECT 10.225 0.875 10.515 0.94 ;
        RECT 10.205 0.94 10.515 1.165 ;
        RECT 10.205 1.165 10.365 2.215 ;
        RECT 10.715 2.165 10.875 2.98 ;
        RECT 10.205 2.215 10.715 2.375 ;
        RECT 12.535 2.675 12.795 2.935 ;
        RECT 12.535 2.935 12.745 3.14 ;
        RECT 10.715 2.98 12.535 3.14 ;
        RECT 10.735 3.14 11.025 3.375 ;
      LAYER Metal2 ;
        RECT 8.865 0.45 9.155 0.695 ;
        RECT 9.155 0.495 10.225 0.695 ;
        RECT 10.225 0.495 10.47 0.875 ;
        RECT 8.865 0.695 9.155 0.74 ;
        RECT 10.225 0.875 10.515 1.165 ;
    END
  END Q1
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.595 1.47 3.885 1.845 ;
        RECT 3.44 1.485 3.595 1.745 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.075 1.47 11.365 1.845 ;
        RECT 11.365 1.485 11.775 1.745 ;
    END
  END D1
  PIN KI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.18 1.64 12.47 1.955 ;
        RECT 10.225 2.575 10.515 2.64 ;
        RECT 10.035 2.64 10.195 3.085 ;
        RECT 10.195 2.64 10.515 2.865 ;
        RECT 9.12 3.085 9.41 3.375 ;
        RECT 9.97 3.085 10.26 3.375 ;
        RECT 7.605 3.1 7.865 3.15 ;
        RECT 7.605 3.15 9.12 3.31 ;
        RECT 7.605 3.31 7.865 3.36 ;
      LAYER Metal2 ;
        RECT 12.18 1.64 12.47 1.93 ;
        RECT 12.225 1.93 12.425 2.735 ;
        RECT 10.27 2.535 10.515 2.865 ;
        RECT 10.515 2.535 12.225 2.735 ;
        RECT 10.225 2.575 10.27 2.865 ;
        RECT 9.12 3.085 9.41 3.13 ;
        RECT 9.97 3.085 10.26 3.375 ;
        RECT 9.12 3.13 9.97 3.33 ;
        RECT 9.12 3.33 9.41 3.375 ;
    END
  END KI
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5408 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.39 1.485 9.65 1.745 ;
        RECT 9.27 1.535 9.39 1.745 ;
        RECT 9.27 1.745 9.43 2.385 ;
        RECT 9.1 2.385 9.43 2.545 ;
        RECT 9.1 2.545 9.34 2.64 ;
        RECT 7.59 2.575 7.88 2.64 ;
        RECT 7.59 2.64 7.88 2.865 ;
        RECT 7.88 2.64 9.26 2.8 ;
        RECT 3 2.66 3.29 3.035 ;
        RECT 3.065 3.035 3.29 3.225 ;
        RECT 3.29 3.065 4.615 3.225 ;
        RECT 4.615 3.065 4.84 3.375 ;
        RECT 4.84 3.085 4.905 3.375 ;
      LAYER Metal2 ;
        RECT 4.66 2.535 6.475 2.705 ;
        RECT 7.59 2.575 7.88 2.735 ;
        RECT 4.66 2.705 7.59 2.735 ;
        RECT 4.66 2.735 4.86 3.085 ;
        RECT 6.275 2.735 7.88 2.865 ;
        RECT 6.275 2.865 7.835 2.905 ;
        RECT 4.615 3.085 4.905 3.375 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.45 2.165 1.61 3.56 ;
        RECT 5.105 2.165 5.265 3.56 ;
        RECT 7.23 2.165 7.39 3.56 ;
        RECT 9.61 2.165 9.77 3.56 ;
        RECT 13.01 2.165 13.17 3.56 ;
        RECT 0 3.56 13.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 1.28 0.22 1.44 1.235 ;
        RECT 6.38 0.22 6.54 1.235 ;
        RECT 9.355 0.22 9.515 1.235 ;
    END
  END VSS
  OBS
      LAYER Metal1 DESIGNRULEWIDTH 0.29 ;
        RECT 12.01 0.45 12.3 0.675 ;
        RECT 1.62 0.515 3.575 0.675 ;
        RECT 3.575 0.515 3.735 0.62 ;
        RECT 9.78 0.515 11.65 0.675 ;
        RECT 11.65 0.515 11.81 1.025 ;
        RECT 12.3 0.515 13.01 0.675 ;
        RECT 13.01 0.515 13.17 1.235 ;
        RECT 4.17 0.6 4.85 0.76 ;
        RECT 4.85 0.6 5.01 1.1 ;
        RECT 3.575 0.62 3.68 0.845 ;
        RECT 3.68 0.62 3.97 0.91 ;
        RECT 1.62 0.675 1.78 1.61 ;
        RECT 9.78 0.675 9.94 0.96 ;
        RECT 12.01 0.675 12.3 0.74 ;
        RECT 4.17 0.76 4.33 1.185 ;
        RECT 8.1 0.875 8.39 1.165 ;
        RECT 5.01 0.94 5.265 1.115 ;
        RECT 7.655 0.94 8.1 1.1 ;
        RECT 9.715 0.96 10.005 1.25 ;
        RECT 11.16 0.96 11.45 1.25 ;
        RECT 3.235 0.975 3.395 1.11 ;
        RECT 4.51 0.975 4.67 1.865 ;
        RECT 5.785 0.975 5.87 1.335 ;
        RECT 5.87 0.975 5.945 1.705 ;
        RECT 11.45 0.975 11.47 1.235 ;
        RECT 12.415 0.975 12.575 1.235 ;
        RECT 2.47 1.025 3.235 1.11 ;
        RECT 10.715 1.025 11.16 1.185 ;
        RECT 11.65 1.025 12.415 1.185 ;
        RECT 5.465 1.045 5.785 1.335 ;
        RECT 7.655 1.1 7.815 1.355 ;
        RECT 2.47 1.11 4.17 1.185 ;
        RECT 5.945 1.11 6.03 1.705 ;
        RECT 5.105 1.115 5.265 1.235 ;
        RECT 6.74 1.13 7.03 1.195 ;
        RECT 2.47 1.185 2.63 1.74 ;
        RECT 3.235 1.185 4.33 1.27 ;
        RECT 10.715 1.185 10.875 1.47 ;
        RECT 6.74 1.195 7.03 1.42 ;
        RECT 7.03 1.195 7.655 1.355 ;
        RECT 4.085 1.27 4.245 2.29 ;
        RECT 8.2 1.4 8.46 1.66 ;
        RECT 1.28 1.45 1.49 1.655 ;
        RECT 1.49 1.45 1.62 1.69 ;
        RECT 10.565 1.47 10.875 1.695 ;
        RECT 0.55 1.485 0.81 1.535 ;
        RECT 0.345 1.535 0.81 1.745 ;
        RECT 1.23 1.655 1.49 1.915 ;
        RECT 6.5 1.655 6.76 1.915 ;
        RECT 8.25 1.66 8.41 2.045 ;
        RECT 10.565 1.695 10.855 1.76 ;
        RECT 4.67 1.705 5.445 1.865 ;
        RECT 5.445 1.705 5.605 2.64 ;
        RECT 5.87 1.705 6.5 1.865 ;
        RECT 2.165 1.74 2.63 1.83 ;
        RECT 0.345 1.745 0.505 2.555 ;
        RECT 8.78 1.81 9.005 2.205 ;
        RECT 9.005 1.81 9.07 2.1 ;
        RECT 2.12 1.83 2.63 1.875 ;
        RECT 5.87 1.865 6.03 2.13 ;
        RECT 1.96 1.875 2.63 1.95 ;
        RECT 1.96 1.95 2.47 1.99 ;
        RECT 11.67 1.98 11.82 2.27 ;
        RECT 11.82 1.98 11.96 2.045 ;
        RECT 1.96 1.99 2.425 2 ;
        RECT 1.96 2 2.375 2.035 ;
        RECT 1.96 2.035 2.12 2.49 ;
        RECT 8.25 2.045 8.78 2.205 ;
        RECT 11.82 2.045 11.98 2.425 ;
        RECT 3.83 2.13 3.99 2.425 ;
        RECT 3.99 2.13 4.085 2.305 ;
        RECT 5.785 2.13 6.03 2.29 ;
        RECT 6.74 2.15 7.03 2.44 ;
        RECT 3.235 2.165 3.395 2.28 ;
        RECT 4.51 2.165 4.67 2.3 ;
        RECT 11.31 2.165 11.47 2.64 ;
        RECT 12.415 2.165 12.575 2.425 ;
        RECT 8.335 2.205 8.495 2.425 ;
        RECT 12.16 2.215 12.415 2.425 ;
        RECT 3.235 2.28 3.49 2.46 ;
        RECT 5.785 2.29 5.945 2.425 ;
        RECT 3.49 2.3 3.65 2.725 ;
        RECT 4.425 2.3 4.67 2.46 ;
        RECT 12.16 2.425 12.32 2.8 ;
        RECT 6.805 2.44 6.965 2.8 ;
        RECT 4.425 2.46 4.585 2.885 ;
        RECT 0.96 2.49 1.25 2.78 ;
        RECT 1.81 2.49 2.12 2.715 ;
        RECT 0.345 2.555 0.96 2.715 ;
        RECT 5.445 2.64 6.805 2.8 ;
        RECT 11.31 2.64 12.16 2.8 ;
        RECT 1.81 2.715 2.1 2.78 ;
        RECT 3.49 2.725 4.425 2.885 ;
        RECT 5.465 3 5.755 3.15 ;
        RECT 6.755 3.1 7.015 3.36 ;
        RECT 5.465 3.15 6.755 3.31 ;
        RECT 5.465 3.31 5.755 3.375 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 12.01 0.45 12.3 0.74 ;
        RECT 11.63 0.495 11.67 2.225 ;
        RECT 11.67 0.495 12.01 0.74 ;
        RECT 3.68 0.62 3.97 0.91 ;
        RECT 11.67 0.74 11.83 1.98 ;
        RECT 8.1 0.875 8.39 1.005 ;
        RECT 3.725 0.91 3.97 1.12 ;
        RECT 3.97 0.92 5.465 1.12 ;
        RECT 5.465 0.92 5.71 1.045 ;
        RECT 9.715 0.96 10.005 1.165 ;
        RECT 11.16 0.96 11.63 1.25 ;
        RECT 8.1 1.005 9.715 1.165 ;
        RECT 5.465 1.045 5.755 1.335 ;
        RECT 6.74 1.13 7.03 1.42 ;
        RECT 8.145 1.165 9.715 1.205 ;
        RECT 9.715 1.165 10.005 1.25 ;
        RECT 6.785 1.42 6.985 2.15 ;
        RECT 10.565 1.47 10.855 1.76 ;
        RECT 10.565 1.76 10.81 2.055 ;
        RECT 8.78 1.81 9.07 1.855 ;
        RECT 8.78 1.855 9.07 2.1 ;
        RECT 9.07 1.855 10.565 2.055 ;
        RECT 11.67 1.98 11.96 2.27 ;
        RECT 6.74 2.15 7.03 2.44 ;
        RECT 0.96 2.49 1.25 2.535 ;
        RECT 1.81 2.49 2.1 2.78 ;
        RECT 0.96 2.535 1.81 2.735 ;
        RECT 0.96 2.735 1.25 2.78 ;
      LAYER Via1 ;
        RECT 5.94 0.5 6.13 0.69 ;
        RECT 8.915 0.5 9.105 0.69 ;
        RECT 12.06 0.5 12.25 0.69 ;
        RECT 3.73 0.67 3.92 0.86 ;
        RECT 0.84 0.925 1.03 1.115 ;
        RECT 2.03 0.925 2.22 1.115 ;
        RECT 8.15 0.925 8.34 1.115 ;
        RECT 10.275 0.925 10.465 1.115 ;
        RECT 9.765 1.01 9.955 1.2 ;
        RECT 11.21 1.01 11.4 1.2 ;
        RECT 5.515 1.095 5.705 1.285 ;
        RECT 6.79 1.18 6.98 1.37 ;
        RECT 10.615 1.52 10.805 1.71 ;
        RECT 12.23 1.69 12.42 1.88 ;
        RECT 8.83 1.86 9.02 2.05 ;
        RECT 11.72 2.03 11.91 2.22 ;
        RECT 2.795 2.2 2.985 2.39 ;
        RECT 6.79 2.2 6.98 2.39 ;
        RECT 2.37 2.285 2.56 2.475 ;
        RECT 1.01 2.54 1.2 2.73 ;
        RECT 1.86 2.54 2.05 2.73 ;
        RECT 7.64 2.625 7.83 2.815 ;
        RECT 10.275 2.625 10.465 2.815 ;
        RECT 4.665 3.135 4.855 3.325 ;
        RECT 9.17 3.135 9.36 3.325 ;
        RECT 10.02 3.135 10.21 3.325 ;
  END
END ncl_dregs_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ncl_th22ri_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ncl_th22ri_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 0.975 2.46 1.455 ;
        RECT 2.29 1.235 2.3 1.455 ;
        RECT 1.62 1.365 2.29 1.455 ;
        RECT 1.61 1.455 2.46 1.525 ;
        RECT 1.54 1.525 1.78 1.695 ;
        RECT 2.13 1.525 2.29 1.95 ;
        RECT 1.45 1.535 1.54 1.695 ;
        RECT 1.45 1.695 1.505 2.44 ;
        RECT 1.505 1.695 1.52 2.3 ;
        RECT 1.52 1.695 1.61 2.29 ;
        RECT 2.29 1.79 3.32 1.95 ;
        RECT 3.32 1.79 3.48 2.13 ;
        RECT 1.215 2.065 1.45 2.44 ;
        RECT 3.32 2.13 3.565 2.29 ;
        RECT 3.405 2.29 3.565 2.425 ;
        RECT 1.28 2.44 1.44 2.885 ;
        RECT 0.28 2.66 0.57 2.975 ;
        RECT 1.13 2.66 1.28 2.95 ;
        RECT 1.28 2.885 1.42 2.95 ;
      LAYER Metal2 ;
        RECT 0.28 2.66 0.57 2.705 ;
        RECT 1.13 2.66 1.42 2.95 ;
        RECT 0.28 2.705 1.13 2.905 ;
        RECT 0.28 2.905 0.57 2.95 ;
    END
  END Y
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
        RECT 1.81 2.49 2.035 2.8 ;
        RECT 2.035 2.49 2.1 2.78 ;
        RECT 1.78 2.63 1.81 2.8 ;
        RECT 1.62 2.64 1.78 3 ;
        RECT 1.62 3 1.93 3.1 ;
        RECT 3.17 3 3.46 3.29 ;
        RECT 3.46 3.015 3.87 3.275 ;
        RECT 1.57 3.1 1.64 3.36 ;
        RECT 1.64 3.1 1.93 3.375 ;
      LAYER Metal2 ;
        RECT 1.81 2.49 2.1 2.735 ;
        RECT 2.1 2.535 3.215 2.735 ;
        RECT 3.215 2.535 3.415 3 ;
        RECT 1.81 2.735 2.1 2.78 ;
        RECT 3.17 3 3.46 3.29 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.47 1.165 1.845 ;
        RECT 1.165 1.485 1.235 1.745 ;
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
      LAYER Metal1 DESIGNRULEWIDTH 0.29 ;
        RECT 0.28 0.45 0.57 0.515 ;
        RECT 1.13 0.45 1.42 0.515 ;
        RECT 2.675 0.465 2.935 0.725 ;
        RECT 0.26 0.515 0.57 0.74 ;
        RECT 1.13 0.515 2.675 0.675 ;
        RECT 1.13 0.675 1.42 0.74 ;
        RECT 0.26 0.74 0.42 1.1 ;
        RECT 3.255 0.79 3.405 1.08 ;
        RECT 3.405 0.79 3.545 0.855 ;
        RECT 3.405 0.855 3.565 1.235 ;
        RECT 1.81 0.875 2.035 1.185 ;
        RECT 2.035 0.875 2.1 1.165 ;
        RECT 1.28 0.975 1.44 1.025 ;
        RECT 2.895 0.975 3.055 1.235 ;
        RECT 3.915 0.975 4.075 1.61 ;
        RECT 1.28 1.025 1.44 1.235 ;
        RECT 1.44 1.025 1.81 1.185 ;
        RECT 0.215 1.1 0.42 1.27 ;
        RECT 0.175 1.11 0.215 1.27 ;
        RECT 2.895 1.235 3.095 1.28 ;
        RECT 0.175 1.27 0.335 2.13 ;
        RECT 2.895 1.28 2.935 1.44 ;
        RECT 2.935 1.28 3.14 1.45 ;
        RECT 2.98 1.45 3.915 1.61 ;
        RECT 0.175 2.13 0.42 2.29 ;
        RECT 2.895 2.165 3.055 2.3 ;
        RECT 3.915 2.165 4.075 2.28 ;
        RECT 3.905 2.28 4.075 2.46 ;
        RECT 0.26 2.29 0.42 2.425 ;
        RECT 2.895 2.3 3.14 2.46 ;
        RECT 3.745 2.3 3.905 2.8 ;
        RECT 2.98 2.46 3.14 2.64 ;
        RECT 2.98 2.64 3.745 2.8 ;
      LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
        RECT 0.28 0.45 0.57 0.495 ;
        RECT 1.13 0.45 1.42 0.74 ;
        RECT 0.28 0.495 1.13 0.695 ;
        RECT 0.28 0.695 0.57 0.74 ;
        RECT 3.255 0.79 3.545 0.875 ;
        RECT 1.855 0.835 3.255 0.875 ;
        RECT 1.81 0.875 3.255 1.035 ;
        RECT 3.255 0.875 3.545 1.08 ;
        RECT 1.81 1.035 2.1 1.165 ;
      LAYER Via1 ;
        RECT 0.33 0.5 0.52 0.69 ;
        RECT 1.18 0.5 1.37 0.69 ;
        RECT 3.305 0.84 3.495 1.03 ;
        RECT 1.86 0.925 2.05 1.115 ;
        RECT 1.86 2.54 2.05 2.73 ;
        RECT 0.33 2.71 0.52 2.9 ;
        RECT 1.18 2.71 1.37 2.9 ;
        RECT 3.22 3.05 3.41 3.24 ;
  END
END ncl_th22ri_1

END LIBRARY

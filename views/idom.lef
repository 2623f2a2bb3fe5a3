# LEF abstract of the Inlet-Domino cells, generated from the layout by signoff/lef.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idom_ao32_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idom_ao32_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 1.51 2.135 1.81 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 1.51 1.655 1.81 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.51 1.175 1.81 ;
    END
  END A3
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.51 3.055 1.81 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 1.51 3.535 1.81 ;
    END
  END B2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1898 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.51 0.665 1.81 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.665 0.5 4.875 1.58 ;
        RECT 3.735 1.58 5.685 1.74 ;
        RECT 5.685 1.58 5.845 3.27 ;
        RECT 4.665 1.74 4.875 3.27 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.33 0.85 3.56 ;
        RECT 4.155 2.33 4.315 3.56 ;
        RECT 5.175 2.33 5.335 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 4.155 0.22 4.315 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.55 3.77 0.71 ;
      RECT 2.315 1.21 2.575 1.99 ;
      RECT 0.18 1.99 4.485 2.15 ;
      RECT 0.18 2.15 0.34 2.59 ;
      RECT 3.245 2.15 3.405 2.59 ;
  END
END idom_ao32_1

MACRO idom_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idom_dff_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.93 0.485 2.14 1.565 ;
      LAYER Metal2 ;
        RECT 1.935 0.485 2.135 3.295 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.64 0.73 2.07 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.748 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.165 0.5 7.375 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.68 2.34 6.84 3.56 ;
        RECT 0.8 3.02 0.96 3.56 ;
        RECT 3.525 3.02 3.685 3.56 ;
        RECT 5.51 3.02 5.67 3.56 ;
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
        RECT 0.8 0.22 0.96 1.1 ;
        RECT 3.525 0.22 3.685 0.76 ;
        RECT 5.51 0.22 5.67 0.76 ;
        RECT 6.68 0.22 6.84 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.55 0.4 2.79 0.775 ;
      RECT 4.01 0.4 4.25 0.775 ;
      RECT 4.535 0.4 4.775 0.775 ;
      RECT 0.18 0.5 0.34 3.28 ;
      RECT 1.445 0.5 1.605 1.745 ;
      RECT 6.17 0.5 6.33 3.28 ;
      RECT 2.32 0.955 4.845 1.115 ;
      RECT 4.845 0.955 5.005 1.9 ;
      RECT 5.19 0.955 6.17 1.115 ;
      RECT 2.32 1.115 2.48 1.745 ;
      RECT 4.255 1.115 4.515 1.27 ;
      RECT 3.57 1.295 4.005 1.585 ;
      RECT 5.755 1.295 5.965 1.725 ;
      RECT 0.34 1.3 1.265 1.46 ;
      RECT 1.445 1.745 1.605 3.28 ;
      RECT 1.605 1.745 2.53 1.905 ;
      RECT 2.81 1.765 4.515 1.925 ;
      RECT 4.795 1.9 5.055 2.06 ;
      RECT 3.205 2.245 4.235 2.405 ;
      RECT 4.025 2.405 4.235 3.295 ;
      RECT 1.955 2.68 2.115 2.865 ;
      RECT 1.93 2.865 2.14 3.295 ;
      RECT 2.565 2.865 2.775 3.295 ;
      RECT 4.55 2.865 4.76 3.295 ;
    LAYER Metal2 ;
      RECT 2.57 0.485 2.77 1.34 ;
      RECT 4.03 0.485 4.23 3.295 ;
      RECT 4.555 0.485 4.755 1.34 ;
      RECT 2.525 1.34 3.82 1.54 ;
      RECT 4.51 1.34 6.005 1.54 ;
      RECT 2.57 1.54 2.77 3.295 ;
      RECT 4.555 1.54 4.755 3.295 ;
  END
END idom_dff_1

MACRO idom_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idom_mux4_1 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.51 1.175 1.81 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.51 3.055 1.81 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 1.51 3.565 1.81 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.145 1.51 5.445 1.81 ;
    END
  END D3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 1.51 1.655 1.81 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.275 1.51 2.575 1.81 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 1.51 4.045 1.81 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.665 1.51 4.965 1.81 ;
    END
  END S3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1898 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.51 0.665 1.81 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8544 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 0.5 6.785 1.58 ;
        RECT 5.645 1.58 7.595 1.74 ;
        RECT 7.595 1.58 7.755 3.27 ;
        RECT 6.575 1.74 6.785 3.27 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.33 0.85 3.56 ;
        RECT 6.065 2.33 6.225 3.56 ;
        RECT 7.085 2.33 7.245 3.56 ;
        RECT 8.105 2.33 8.265 3.56 ;
        RECT 0 3.56 8.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 6.065 0.22 6.225 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.55 5.68 0.71 ;
      RECT 1.835 1.21 2.095 1.99 ;
      RECT 4.225 1.21 4.485 1.99 ;
      RECT 0.18 1.99 6.395 2.15 ;
      RECT 0.18 2.15 0.34 2.59 ;
      RECT 5.155 2.15 5.315 2.59 ;
  END
END idom_mux4_1

MACRO idom_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idom_xor2_1 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.13 1.51 4.43 1.81 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.565 1.51 7.865 1.81 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.325 1.55 6.625 1.85 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.64 1.51 4.94 1.81 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3796 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.51 2.79 1.81 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.15 0.5 1.36 1.58 ;
        RECT 0.18 1.58 2.29 1.74 ;
        RECT 0.18 1.74 0.34 3.27 ;
        RECT 1.15 1.74 1.36 3.27 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.58 0.5 10.79 1.58 ;
        RECT 9.65 1.58 11.6 1.74 ;
        RECT 11.6 1.58 11.76 3.27 ;
        RECT 10.58 1.74 10.79 3.27 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.33 0.85 3.56 ;
        RECT 1.71 2.33 1.87 3.56 ;
        RECT 3.16 2.33 3.32 3.56 ;
        RECT 8.62 2.33 8.78 3.56 ;
        RECT 10.07 2.33 10.23 3.56 ;
        RECT 11.09 2.33 11.25 3.56 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 1.71 0.22 1.87 0.76 ;
        RECT 2.22 0.22 2.38 0.76 ;
        RECT 9.56 0.22 9.72 0.76 ;
        RECT 10.07 0.22 10.23 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.68 0.44 9 0.6 ;
      RECT 9 0.44 9.26 0.71 ;
      RECT 2.68 0.6 3.065 0.71 ;
      RECT 2.905 0.71 3.065 1.37 ;
      RECT 9.05 0.71 9.21 1.37 ;
      RECT 3.245 0.78 6.35 0.94 ;
      RECT 6.53 0.78 6.69 1.21 ;
      RECT 6.69 0.78 8.75 0.94 ;
      RECT 5.12 1.16 5.28 2.15 ;
      RECT 6.87 1.16 7.03 2.15 ;
      RECT 3.065 1.21 4.015 1.37 ;
      RECT 5.58 1.21 6.69 1.37 ;
      RECT 7.98 1.21 9.05 1.37 ;
      RECT 1.54 1.99 5.12 2.15 ;
      RECT 7.03 1.99 10.4 2.15 ;
      RECT 2.65 2.15 2.81 2.59 ;
      RECT 9.13 2.15 9.29 2.59 ;
  END
END idom_xor2_1

END LIBRARY

# LEF abstract of the Inlet-Domino cells, generated from the layout by signoff/lef.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idom_ao32_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idom_ao32_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 1.19 2.135 1.49 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 1.19 1.655 1.49 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 1.19 1.175 1.49 ;
    END
  END A3
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.19 3.055 1.49 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 1.19 3.535 1.49 ;
    END
  END B2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.19 0.665 1.49 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.665 0.5 4.875 3.02 ;
        RECT 3.735 1.26 4.665 1.42 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.08 0.85 3.56 ;
        RECT 4.155 2.08 4.315 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 4.155 0.22 4.315 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 0.55 3.77 0.71 ;
      RECT 2.315 0.89 2.575 1.67 ;
      RECT 0.18 1.67 4.485 1.83 ;
      RECT 0.18 1.83 0.34 3.02 ;
      RECT 3.245 1.83 3.405 2.34 ;
  END
END idom_ao32_1

END LIBRARY

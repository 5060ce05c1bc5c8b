VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tm_tielo_1
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tm_tielo_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.45 1.105 1.27 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.42 0.545 3.56 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.385 0.22 0.545 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.59 1.45 1.055 1.61 ;
      RECT 0.895 1.61 1.055 2.68 ;
  END
END tm_tielo_1

END LIBRARY

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tm_tiehi_1
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tm_tiehi_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.17 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 1.79 1.105 3.15 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.52 0.545 3.56 ;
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
        RECT 0.385 0.22 0.545 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.895 0.52 1.055 1.45 ;
      RECT 0.59 1.45 1.055 1.61 ;
  END
END tm_tiehi_1

END LIBRARY

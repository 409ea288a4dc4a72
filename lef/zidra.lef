VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ZiSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END ZiSite

MACRO zi_inv_1
  CLASS CORE ;
  FOREIGN zi_inv_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.820 0.360 3.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.980 0.820 1.305 3.615 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 1.440 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.440 0.600 ;
    END
  END VSS
END zi_inv_1

MACRO zi_tie
  CLASS CORE ;
  FOREIGN zi_tie 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.820 0.360 3.615 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.980 0.820 1.305 3.615 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 1.440 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.440 0.600 ;
    END
  END VSS
END zi_tie

MACRO zi_tap
  CLASS CORE WELLTAP ;
  FOREIGN zi_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 0.960 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.960 0.600 ;
    END
  END VSS
END zi_tap

MACRO zi_fill_1
  CLASS CORE SPACER ;
  FOREIGN zi_fill_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.480 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 0.480 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.480 0.600 ;
    END
  END VSS
END zi_fill_1

MACRO zi_fill_2
  CLASS CORE SPACER ;
  FOREIGN zi_fill_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 0.960 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.960 0.600 ;
    END
  END VSS
END zi_fill_2

END LIBRARY

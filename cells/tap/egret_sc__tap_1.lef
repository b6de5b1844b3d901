VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN egret_sc__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.375 0.085 0.545 0.715 ;
        RECT 0.375 1.770 0.545 2.295 ;
        RECT 0.000 2.295 0.920 2.465 ;
  END
END egret_sc__tap_1
END LIBRARY

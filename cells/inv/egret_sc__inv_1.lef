VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__inv_1
  CLASS CORE ;
  FOREIGN egret_sc__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.295 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.295 1.380 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.870 0.445 1.235 2.065 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.520 0.085 0.690 0.695 ;
        RECT 0.950 0.365 1.120 0.445 ;
        RECT 0.315 1.015 0.485 1.185 ;
        RECT 0.520 1.475 0.690 2.295 ;
        RECT 0.000 2.295 1.380 2.465 ;
  END
END egret_sc__inv_1
END LIBRARY

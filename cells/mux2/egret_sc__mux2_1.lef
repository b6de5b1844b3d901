VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__mux2_1
  CLASS CORE ;
  FOREIGN egret_sc__mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.275 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.560 1.275 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.105 1.205 1.275 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.295 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.295 4.140 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.795 0.445 3.965 2.045 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 1.035 0.085 1.205 0.695 ;
        RECT 1.985 0.085 2.155 0.695 ;
        RECT 3.365 0.085 3.535 0.695 ;
        RECT 0.175 0.365 0.345 0.695 ;
        RECT 1.465 0.365 1.635 1.015 ;
        RECT 2.845 0.365 3.015 0.695 ;
        RECT 3.795 0.365 3.965 0.445 ;
        RECT 2.415 0.425 2.585 2.125 ;
        RECT 0.390 0.935 0.560 1.105 ;
        RECT 1.035 0.935 1.205 1.105 ;
        RECT 2.075 0.935 2.245 1.015 ;
        RECT 2.905 0.935 3.075 1.105 ;
        RECT 3.385 0.935 3.555 1.265 ;
        RECT 1.465 1.015 2.245 1.185 ;
        RECT 1.465 1.185 1.635 2.125 ;
        RECT 2.075 1.185 2.245 1.265 ;
        RECT 0.175 1.455 0.345 2.295 ;
        RECT 0.605 1.455 0.775 2.125 ;
        RECT 1.035 1.455 1.205 2.295 ;
        RECT 1.985 1.455 2.155 2.125 ;
        RECT 2.845 1.455 3.015 2.125 ;
        RECT 3.365 1.455 3.535 2.295 ;
        RECT 3.795 2.045 3.965 2.125 ;
        RECT 0.000 2.295 4.140 2.465 ;
      LAYER met1 ;
        RECT 0.115 0.395 0.405 0.440 ;
        RECT 2.355 0.395 2.645 0.440 ;
        RECT 2.785 0.395 3.075 0.440 ;
        RECT 0.115 0.440 3.540 0.580 ;
        RECT 0.115 0.580 0.405 0.625 ;
        RECT 2.355 0.580 2.645 0.625 ;
        RECT 2.785 0.580 3.075 0.625 ;
        RECT 3.400 0.580 3.540 0.955 ;
        RECT 3.355 0.955 3.585 1.245 ;
        RECT 0.545 1.695 0.835 1.740 ;
        RECT 1.925 1.695 2.215 1.740 ;
        RECT 2.785 1.695 3.075 1.740 ;
        RECT 0.545 1.740 3.075 1.880 ;
        RECT 0.545 1.880 0.835 1.925 ;
        RECT 1.925 1.880 2.215 1.925 ;
        RECT 2.785 1.880 3.075 1.925 ;
  END
END egret_sc__mux2_1
END LIBRARY

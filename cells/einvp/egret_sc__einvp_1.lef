VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__einvp_1
  CLASS CORE ;
  FOREIGN egret_sc__einvp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.105 0.775 1.275 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 2.005 1.275 ;
    END
  END TE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.295 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.295 2.760 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.425 0.345 2.065 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 1.690 0.085 1.860 0.675 ;
        RECT 0.175 0.345 0.345 0.425 ;
        RECT 2.180 0.345 2.350 1.555 ;
        RECT 0.515 0.935 0.685 1.105 ;
        RECT 0.995 0.935 1.165 1.265 ;
        RECT 1.835 0.935 2.005 1.105 ;
        RECT 1.690 1.475 1.860 2.295 ;
        RECT 0.095 1.555 0.175 2.065 ;
        RECT 0.345 1.555 0.425 2.065 ;
        RECT 2.100 1.555 2.430 2.065 ;
        RECT 0.000 2.295 2.760 2.465 ;
      LAYER met1 ;
        RECT 2.120 0.395 2.410 0.440 ;
        RECT 1.010 0.440 2.410 0.580 ;
        RECT 1.010 0.580 1.150 0.955 ;
        RECT 2.120 0.580 2.410 0.625 ;
        RECT 0.965 0.955 1.195 1.245 ;
  END
END egret_sc__einvp_1
END LIBRARY

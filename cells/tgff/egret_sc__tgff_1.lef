VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__tgff_1
  CLASS CORE ;
  FOREIGN egret_sc__tgff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.560 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.240 1.275 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.570 0.425 10.895 2.045 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.295 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.295 11.040 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 11.040 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.040 0.085 ;
        RECT 0.175 0.085 0.345 0.675 ;
        RECT 1.830 0.085 2.000 0.675 ;
        RECT 5.280 0.085 5.610 0.465 ;
        RECT 8.915 0.085 9.245 0.465 ;
        RECT 10.140 0.085 10.310 0.675 ;
        RECT 0.730 0.345 0.900 2.125 ;
        RECT 1.250 0.345 1.420 2.125 ;
        RECT 2.410 0.345 2.580 2.125 ;
        RECT 3.930 0.345 4.100 0.635 ;
        RECT 5.985 0.345 6.155 2.125 ;
        RECT 7.565 0.345 7.735 0.635 ;
        RECT 9.620 0.345 9.790 0.935 ;
        RECT 10.570 0.345 10.740 0.425 ;
        RECT 3.930 0.635 5.815 0.805 ;
        RECT 7.565 0.635 9.450 0.805 ;
        RECT 3.930 0.805 4.100 2.125 ;
        RECT 5.645 0.805 5.815 1.265 ;
        RECT 7.565 0.805 7.735 2.125 ;
        RECT 9.280 0.805 9.450 1.265 ;
        RECT 0.390 0.935 0.560 1.105 ;
        RECT 1.590 0.935 1.760 1.265 ;
        RECT 2.070 0.935 2.240 1.105 ;
        RECT 2.750 0.935 2.920 1.265 ;
        RECT 3.590 0.935 3.760 1.265 ;
        RECT 6.385 0.935 6.555 1.265 ;
        RECT 7.225 0.935 7.395 1.265 ;
        RECT 9.620 0.935 9.930 1.265 ;
        RECT 4.515 1.015 4.845 1.185 ;
        RECT 5.055 1.015 5.385 1.185 ;
        RECT 8.150 1.015 8.480 1.185 ;
        RECT 8.690 1.015 9.020 1.185 ;
        RECT 9.620 1.265 9.790 2.125 ;
        RECT 0.175 1.455 0.345 2.295 ;
        RECT 1.830 1.455 2.000 2.295 ;
        RECT 5.360 1.455 5.530 2.295 ;
        RECT 8.995 1.455 9.165 2.295 ;
        RECT 10.140 1.455 10.310 2.295 ;
        RECT 10.570 2.045 10.740 2.125 ;
        RECT 0.000 2.295 11.040 2.465 ;
      LAYER met1 ;
        RECT 0.670 0.395 0.960 0.440 ;
        RECT 0.670 0.440 7.380 0.580 ;
        RECT 0.670 0.580 0.960 0.625 ;
        RECT 1.605 0.580 1.745 0.955 ;
        RECT 2.765 0.580 2.905 0.955 ;
        RECT 4.610 0.580 4.750 0.955 ;
        RECT 7.240 0.580 7.380 0.955 ;
        RECT 1.560 0.955 1.790 1.245 ;
        RECT 2.720 0.955 2.950 1.245 ;
        RECT 3.560 0.955 3.790 1.245 ;
        RECT 4.565 0.955 4.795 1.245 ;
        RECT 6.355 0.955 6.585 1.245 ;
        RECT 7.195 0.955 7.425 1.245 ;
        RECT 8.200 0.955 8.430 1.245 ;
        RECT 5.075 0.985 5.365 1.030 ;
        RECT 5.925 0.985 6.215 1.030 ;
        RECT 8.710 0.985 9.000 1.030 ;
        RECT 9.560 0.985 9.850 1.030 ;
        RECT 5.075 1.030 6.215 1.170 ;
        RECT 8.710 1.030 9.850 1.170 ;
        RECT 5.075 1.170 5.365 1.215 ;
        RECT 5.925 1.170 6.215 1.215 ;
        RECT 8.710 1.170 9.000 1.215 ;
        RECT 9.560 1.170 9.850 1.215 ;
        RECT 3.605 1.245 3.745 1.740 ;
        RECT 6.400 1.245 6.540 1.740 ;
        RECT 8.245 1.245 8.385 1.740 ;
        RECT 1.190 1.695 1.480 1.740 ;
        RECT 1.190 1.740 8.385 1.880 ;
        RECT 1.190 1.880 1.480 1.925 ;
  END
END egret_sc__tgff_1
END LIBRARY

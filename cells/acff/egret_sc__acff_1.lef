VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO egret_sc__acff_1
  CLASS CORE ;
  FOREIGN egret_sc__acff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.380 ;
  SYMMETRY X Y ;
  SITE egret_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.105 7.215 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.105 4.455 1.275 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.425 9.055 0.595 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 1.295 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.295 11.960 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 11.960 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.960 0.085 ;
        RECT 0.175 0.085 0.345 1.850 ;
        RECT 1.465 0.085 1.635 0.610 ;
        RECT 3.865 0.085 4.035 0.610 ;
        RECT 6.195 0.085 6.365 0.610 ;
        RECT 9.435 0.085 9.605 0.610 ;
        RECT 11.585 0.085 11.755 1.850 ;
        RECT 0.515 0.280 0.685 2.295 ;
        RECT 0.945 0.280 1.115 0.610 ;
        RECT 1.895 0.280 2.065 1.690 ;
        RECT 2.915 0.280 3.085 1.850 ;
        RECT 3.435 0.280 3.605 1.850 ;
        RECT 5.765 0.280 5.935 1.850 ;
        RECT 6.830 0.280 7.000 0.610 ;
        RECT 7.385 0.280 7.555 1.690 ;
        RECT 7.815 0.280 7.985 1.320 ;
        RECT 8.330 0.280 8.500 0.610 ;
        RECT 9.005 0.280 9.175 0.425 ;
        RECT 9.955 0.280 10.125 0.935 ;
        RECT 10.905 0.280 11.075 1.850 ;
        RECT 2.235 0.410 2.405 1.850 ;
        RECT 4.815 0.410 4.985 1.850 ;
        RECT 9.055 0.425 9.175 0.595 ;
        RECT 9.005 0.595 9.175 1.850 ;
        RECT 2.575 0.780 2.745 1.265 ;
        RECT 6.135 0.780 6.305 1.265 ;
        RECT 8.155 0.780 8.325 1.265 ;
        RECT 11.245 0.780 11.415 1.265 ;
        RECT 1.205 0.935 1.375 1.320 ;
        RECT 4.180 0.935 4.350 1.015 ;
        RECT 5.155 0.935 5.325 1.320 ;
        RECT 6.615 0.935 6.785 1.105 ;
        RECT 8.635 0.935 8.805 1.690 ;
        RECT 9.670 0.935 10.205 1.265 ;
        RECT 10.385 0.935 10.555 1.320 ;
        RECT 4.180 1.015 4.555 1.105 ;
        RECT 4.180 1.105 4.285 1.265 ;
        RECT 4.455 1.105 4.555 1.275 ;
        RECT 6.505 1.105 7.045 1.275 ;
        RECT 9.955 1.265 10.125 1.850 ;
        RECT 4.385 1.275 4.555 1.850 ;
        RECT 6.505 1.275 6.675 1.320 ;
        RECT 0.945 1.520 1.115 1.850 ;
        RECT 1.465 1.520 1.635 2.295 ;
        RECT 3.865 1.520 4.035 2.295 ;
        RECT 5.335 1.520 5.505 1.850 ;
        RECT 6.195 1.520 6.365 2.295 ;
        RECT 9.435 1.520 9.605 2.295 ;
        RECT 10.385 1.520 10.555 2.295 ;
        RECT 0.000 2.295 11.960 2.465 ;
      LAYER met1 ;
        RECT 0.885 0.380 1.175 0.425 ;
        RECT 2.175 0.380 2.465 0.425 ;
        RECT 2.855 0.380 3.145 0.425 ;
        RECT 4.755 0.380 5.045 0.425 ;
        RECT 6.770 0.380 7.060 0.425 ;
        RECT 8.270 0.380 8.560 0.425 ;
        RECT 0.885 0.425 2.465 0.565 ;
        RECT 2.855 0.425 6.290 0.565 ;
        RECT 6.770 0.425 8.560 0.565 ;
        RECT 0.885 0.565 1.175 0.610 ;
        RECT 2.175 0.565 2.465 0.610 ;
        RECT 2.855 0.565 3.145 0.610 ;
        RECT 4.755 0.565 5.045 0.610 ;
        RECT 6.150 0.565 6.290 0.720 ;
        RECT 6.770 0.565 7.060 0.610 ;
        RECT 8.270 0.565 8.560 0.610 ;
        RECT 5.735 0.720 5.965 0.795 ;
        RECT 6.105 0.720 6.335 0.795 ;
        RECT 2.515 0.750 2.805 0.795 ;
        RECT 8.095 0.750 8.385 0.795 ;
        RECT 11.185 0.750 11.475 0.795 ;
        RECT 2.515 0.795 5.965 0.935 ;
        RECT 6.105 0.795 11.475 0.935 ;
        RECT 2.515 0.935 2.805 0.980 ;
        RECT 5.735 0.935 5.965 1.010 ;
        RECT 6.105 0.935 6.335 1.010 ;
        RECT 8.095 0.935 8.385 0.980 ;
        RECT 11.185 0.935 11.475 0.980 ;
        RECT 1.145 1.120 1.435 1.165 ;
        RECT 3.375 1.120 3.665 1.165 ;
        RECT 5.095 1.120 5.385 1.165 ;
        RECT 6.445 1.120 6.735 1.165 ;
        RECT 7.755 1.120 8.045 1.165 ;
        RECT 9.895 1.120 10.185 1.165 ;
        RECT 10.325 1.120 10.615 1.350 ;
        RECT 1.145 1.165 3.665 1.305 ;
        RECT 5.095 1.165 6.735 1.305 ;
        RECT 7.755 1.165 10.185 1.305 ;
        RECT 1.145 1.305 1.435 1.350 ;
        RECT 3.375 1.305 3.665 1.350 ;
        RECT 5.095 1.305 5.385 1.350 ;
        RECT 6.445 1.305 6.735 1.350 ;
        RECT 7.755 1.305 8.045 1.350 ;
        RECT 9.895 1.305 10.185 1.350 ;
        RECT 10.400 1.350 10.540 1.535 ;
        RECT 8.605 1.460 8.835 1.535 ;
        RECT 8.975 1.460 9.205 1.535 ;
        RECT 0.885 1.490 1.175 1.535 ;
        RECT 1.835 1.490 2.125 1.535 ;
        RECT 3.375 1.490 3.665 1.535 ;
        RECT 5.275 1.490 5.565 1.535 ;
        RECT 5.705 1.490 5.995 1.535 ;
        RECT 7.325 1.490 7.615 1.535 ;
        RECT 0.885 1.535 2.125 1.675 ;
        RECT 3.375 1.535 5.565 1.675 ;
        RECT 5.705 1.535 8.835 1.675 ;
        RECT 8.975 1.535 10.540 1.675 ;
        RECT 0.885 1.675 1.175 1.720 ;
        RECT 1.835 1.675 2.125 1.720 ;
        RECT 3.375 1.675 3.665 1.720 ;
        RECT 5.275 1.675 5.565 1.720 ;
        RECT 5.705 1.675 5.995 1.720 ;
        RECT 7.325 1.675 7.615 1.720 ;
        RECT 8.605 1.675 8.835 1.750 ;
        RECT 8.975 1.675 9.205 1.750 ;
  END
END egret_sc__acff_1
END LIBRARY

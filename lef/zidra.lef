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

MACRO zi_dicetspc_1
  CLASS CORE ;
  FOREIGN zi_dicetspc_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 34.560 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.900 0.820 16.185 3.615 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.895 0.820 18.120 3.615 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.135 0.820 24.580 3.615 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 34.560 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 34.560 0.600 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.235 0.820 1.235 1.285 1.210 1.285 1.210 3.600 1.235 3.600 1.235 3.615 1.395 3.615 1.395 3.600 1.420 3.600 1.420 1.285 1.395 1.285 1.395 0.820 ;
      POLYGON 1.640 2.335 1.640 2.625 1.650 2.625 1.650 2.765 1.860 2.765 1.860 2.335 ;
      POLYGON 2.040 1.855 2.040 2.285 2.250 2.285 2.250 2.145 2.260 2.145 2.260 1.855 ;
      POLYGON 2.540 1.855 2.540 2.145 2.550 2.145 2.550 2.285 2.760 2.285 2.760 1.855 ;
      POLYGON 2.940 2.335 2.940 2.765 3.160 2.765 3.160 2.475 3.150 2.475 3.150 2.335 ;
      POLYGON 3.405 0.820 3.405 0.835 3.380 0.835 3.380 3.600 3.405 3.600 3.405 3.615 3.565 3.615 3.565 3.600 3.590 3.600 3.590 0.835 3.565 0.835 3.565 0.820 ;
      POLYGON 4.015 0.820 4.015 1.255 3.990 1.255 3.990 1.545 4.200 1.545 4.200 1.255 4.175 1.255 4.175 0.820 ;
      RECT 3.990 1.855 4.200 2.285 ;
      POLYGON 4.820 0.820 4.820 1.110 4.845 1.110 4.845 1.545 5.005 1.545 5.005 1.110 5.030 1.110 5.030 0.820 ;
      POLYGON 4.820 2.980 4.820 3.270 4.845 3.270 4.845 3.615 5.005 3.615 5.005 3.270 5.030 3.270 5.030 2.980 ;
      POLYGON 6.480 0.820 6.480 1.110 6.505 1.110 6.505 1.545 6.665 1.545 6.665 1.110 6.690 1.110 6.690 0.820 ;
      POLYGON 6.480 2.980 6.480 3.270 6.505 3.270 6.505 3.615 6.665 3.615 6.665 3.270 6.690 3.270 6.690 2.980 ;
      POLYGON 7.335 0.820 7.335 1.255 7.310 1.255 7.310 1.545 7.520 1.545 7.520 1.255 7.495 1.255 7.495 0.820 ;
      RECT 7.450 1.855 7.660 2.285 ;
      POLYGON 8.140 2.980 8.140 3.270 8.165 3.270 8.165 3.615 8.325 3.615 8.325 3.270 8.350 3.270 8.350 2.980 ;
      RECT 9.110 2.335 9.320 2.765 ;
      POLYGON 9.775 0.820 9.775 1.255 9.750 1.255 9.750 1.545 9.960 1.545 9.960 1.255 9.935 1.255 9.935 0.820 ;
      RECT 9.750 2.095 9.960 2.525 ;
      POLYGON 10.605 0.820 10.605 1.255 10.580 1.255 10.580 1.545 10.790 1.545 10.790 1.255 10.765 1.255 10.765 0.820 ;
      POLYGON 11.435 0.820 11.435 1.255 11.410 1.255 11.410 1.545 11.620 1.545 11.620 1.255 11.595 1.255 11.595 0.820 ;
      POLYGON 12.265 0.820 12.265 1.255 12.240 1.255 12.240 1.545 12.450 1.545 12.450 1.255 12.425 1.255 12.425 0.820 ;
      POLYGON 13.095 0.820 13.095 1.255 13.070 1.255 13.070 1.545 13.280 1.545 13.280 1.255 13.255 1.255 13.255 0.820 ;
      POLYGON 13.925 0.820 13.925 1.255 13.900 1.255 13.900 1.545 14.110 1.545 14.110 1.255 14.085 1.255 14.085 0.820 ;
      POLYGON 14.755 0.820 14.755 1.255 14.730 1.255 14.730 1.545 14.940 1.545 14.940 1.255 14.915 1.255 14.915 0.820 ;
      POLYGON 15.535 0.820 15.535 0.835 15.510 0.835 15.510 3.615 15.720 3.615 15.720 0.835 15.695 0.835 15.695 0.820 ;
      RECT 16.480 2.095 16.690 2.525 ;
      POLYGON 17.225 0.820 17.225 1.285 17.200 1.285 17.200 3.240 17.225 3.240 17.225 3.615 17.385 3.615 17.385 3.240 17.410 3.240 17.410 1.285 17.385 1.285 17.385 0.820 ;
      RECT 18.740 0.810 18.950 1.240 ;
      RECT 19.570 3.190 19.780 3.620 ;
      RECT 19.710 2.335 19.920 2.765 ;
      RECT 20.310 2.095 20.520 2.525 ;
      RECT 21.140 3.190 21.350 3.620 ;
      RECT 21.970 0.810 22.180 1.240 ;
      RECT 22.110 2.095 22.320 2.525 ;
      RECT 22.710 2.095 22.920 2.525 ;
      RECT 23.680 2.095 23.890 2.525 ;
      POLYGON 25.135 0.820 25.135 0.905 25.110 0.905 25.110 1.195 25.135 1.195 25.135 1.545 25.295 1.545 25.295 1.195 25.320 1.195 25.320 0.905 25.295 0.905 25.295 0.820 ;
      RECT 25.110 2.095 25.320 2.525 ;
      POLYGON 25.965 0.820 25.965 1.255 25.940 1.255 25.940 1.545 26.150 1.545 26.150 1.255 26.125 1.255 26.125 0.820 ;
      POLYGON 26.795 0.820 26.795 0.905 26.770 0.905 26.770 1.195 26.795 1.195 26.795 1.545 26.955 1.545 26.955 1.195 26.980 1.195 26.980 0.905 26.955 0.905 26.955 0.820 ;
      POLYGON 27.625 0.820 27.625 1.255 27.600 1.255 27.600 1.545 27.810 1.545 27.810 1.255 27.785 1.255 27.785 0.820 ;
      POLYGON 28.455 0.820 28.455 0.905 28.430 0.905 28.430 1.195 28.455 1.195 28.455 1.545 28.615 1.545 28.615 1.195 28.640 1.195 28.640 0.905 28.615 0.905 28.615 0.820 ;
      POLYGON 29.285 0.820 29.285 1.255 29.260 1.255 29.260 1.545 29.470 1.545 29.470 1.255 29.445 1.255 29.445 0.820 ;
      POLYGON 30.115 0.820 30.115 0.905 30.090 0.905 30.090 1.195 30.115 1.195 30.115 1.545 30.275 1.545 30.275 1.195 30.300 1.195 30.300 0.905 30.275 0.905 30.275 0.820 ;
      POLYGON 30.870 1.855 30.870 1.995 30.860 1.995 30.860 2.285 31.080 2.285 31.080 1.855 ;
      POLYGON 31.260 2.335 31.260 2.765 31.470 2.765 31.470 2.625 31.480 2.625 31.480 2.335 ;
      POLYGON 31.725 0.820 31.725 0.835 31.700 0.835 31.700 3.600 31.725 3.600 31.725 3.615 31.885 3.615 31.885 3.600 31.910 3.600 31.910 0.835 31.885 0.835 31.885 0.820 ;
      POLYGON 32.300 1.855 32.300 2.145 32.310 2.145 32.310 2.285 32.520 2.285 32.520 1.855 ;
      POLYGON 32.700 2.335 32.700 2.765 32.910 2.765 32.910 2.625 32.920 2.625 32.920 2.335 ;
      POLYGON 33.165 0.820 33.165 1.285 33.140 1.285 33.140 3.600 33.165 3.600 33.165 3.615 33.325 3.615 33.325 3.600 33.350 3.600 33.350 1.285 33.325 1.285 33.325 0.820 ;
    LAYER Metal2 ;
      RECT 1.215 2.575 1.415 3.295 ;
      RECT 1.645 0.905 1.845 2.625 ;
      RECT 2.055 1.325 2.255 2.145 ;
      RECT 2.545 1.425 2.745 2.145 ;
      RECT 2.955 2.475 3.155 3.295 ;
      RECT 3.385 0.895 3.585 1.615 ;
      RECT 3.995 0.895 4.195 1.615 ;
      RECT 3.995 1.995 4.195 2.715 ;
      RECT 4.825 0.390 5.025 1.110 ;
      RECT 4.825 1.325 5.025 3.270 ;
      RECT 6.485 0.390 6.685 1.110 ;
      RECT 6.485 1.325 6.685 3.270 ;
      RECT 7.315 0.895 7.515 1.615 ;
      RECT 7.455 1.995 7.655 2.715 ;
      RECT 8.145 1.325 8.345 3.270 ;
      RECT 9.115 0.485 9.315 2.625 ;
      RECT 9.755 0.895 9.955 1.615 ;
      RECT 9.755 2.155 9.955 2.875 ;
      RECT 10.585 1.255 10.785 3.715 ;
      RECT 11.415 0.895 11.615 1.615 ;
      RECT 12.245 1.255 12.445 3.715 ;
      RECT 13.075 0.895 13.275 1.615 ;
      RECT 13.905 1.255 14.105 3.715 ;
      RECT 14.735 0.895 14.935 1.615 ;
      RECT 15.515 3.325 15.715 4.135 ;
      RECT 15.905 2.155 16.105 2.875 ;
      RECT 16.485 2.235 16.685 4.135 ;
      RECT 17.205 1.735 17.405 2.455 ;
      RECT 18.745 0.810 18.945 4.135 ;
      RECT 19.575 3.330 19.775 4.135 ;
      RECT 19.715 1.905 19.915 2.625 ;
      RECT 20.315 1.735 20.515 2.455 ;
      RECT 21.145 0.485 21.345 3.620 ;
      RECT 21.975 0.380 22.175 1.100 ;
      RECT 22.115 2.235 22.315 4.135 ;
      RECT 22.715 1.325 22.915 2.385 ;
      RECT 23.685 0.905 23.885 2.385 ;
      RECT 25.115 0.475 25.315 1.195 ;
      RECT 25.115 2.155 25.315 2.875 ;
      RECT 25.945 1.255 26.145 3.715 ;
      RECT 26.775 0.475 26.975 1.195 ;
      RECT 27.605 1.255 27.805 3.715 ;
      RECT 28.435 0.475 28.635 1.195 ;
      RECT 29.265 1.255 29.465 3.715 ;
      RECT 30.095 0.475 30.295 1.195 ;
      RECT 30.865 1.995 31.065 3.295 ;
      RECT 31.275 1.745 31.475 2.625 ;
      RECT 31.705 0.475 31.905 1.195 ;
      RECT 32.305 0.905 32.505 2.145 ;
      RECT 32.715 1.325 32.915 2.625 ;
      RECT 33.145 1.315 33.345 2.035 ;
    LAYER Metal3 ;
      RECT 1.170 3.050 31.110 3.250 ;
      RECT 1.600 0.950 32.550 1.150 ;
      RECT 2.010 1.370 32.960 1.570 ;
      RECT 2.500 1.790 33.390 1.990 ;
      RECT 3.950 2.210 20.560 2.410 ;
      RECT 4.780 0.530 6.730 0.730 ;
      RECT 9.070 0.530 22.220 0.730 ;
      RECT 9.710 2.630 25.360 2.830 ;
      RECT 10.540 3.470 29.510 3.670 ;
      RECT 15.470 3.890 16.730 4.090 ;
      RECT 18.700 3.890 22.360 4.090 ;
  END
END zi_dicetspc_1

MACRO zi_puf_1
  CLASS CORE ;
  FOREIGN zi_puf_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE ZiSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.095 0.820 13.305 3.585 ;
    END
  END EN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.945 0.345 3.580 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.835 13.440 4.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 13.440 0.600 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.515 0.820 1.515 2.370 0.750 2.370 0.750 2.320 0.590 2.320 0.590 2.580 0.750 2.580 0.750 2.530 1.515 2.530 1.515 3.585 1.675 3.585 1.675 0.820 ;
      POLYGON 2.855 0.820 2.855 2.370 2.090 2.370 2.090 2.320 1.930 2.320 1.930 2.580 2.090 2.580 2.090 2.530 2.855 2.530 2.855 3.585 3.015 3.585 3.015 0.820 ;
      POLYGON 5.855 0.820 5.855 2.215 4.915 2.215 4.915 2.370 3.430 2.370 3.430 2.320 3.270 2.320 3.270 2.580 3.430 2.580 3.430 2.530 4.195 2.530 4.195 3.585 4.355 3.585 4.355 2.530 5.855 2.530 5.855 3.585 6.015 3.585 6.015 2.040 6.175 2.040 6.175 1.780 6.015 1.780 6.015 0.820 ;
      RECT 4.545 2.840 4.835 3.160 ;
      RECT 6.205 2.840 6.495 3.160 ;
      POLYGON 6.685 0.820 6.685 1.300 6.525 1.300 6.525 1.560 6.685 1.560 6.685 3.585 6.845 3.585 6.845 2.530 8.345 2.530 8.345 3.585 8.505 3.585 8.505 2.530 9.270 2.530 9.270 2.580 9.430 2.580 9.430 2.320 9.270 2.320 9.270 2.370 6.845 2.370 6.845 0.820 ;
      RECT 7.865 2.805 8.155 3.160 ;
      POLYGON 9.685 0.820 9.685 3.585 9.845 3.585 9.845 2.530 10.610 2.530 10.610 2.580 10.770 2.580 10.770 2.320 10.610 2.320 10.610 2.370 9.845 2.370 9.845 0.820 ;
      POLYGON 11.025 0.820 11.025 3.585 11.185 3.585 11.185 2.530 11.950 2.530 11.950 2.580 12.110 2.580 12.110 2.320 11.950 2.320 11.950 2.370 11.185 2.370 11.185 0.820 ;
      RECT 12.365 0.945 12.525 3.580 ;
    LAYER Metal2 ;
      RECT 2.685 0.120 10.015 4.500 ;
      RECT 13.045 2.255 13.305 3.145 ;
    LAYER Metal3 ;
      POLYGON 2.685 0.120 2.685 2.900 0.200 2.900 0.200 3.100 2.685 3.100 2.685 4.500 10.015 4.500 10.015 3.100 13.295 3.100 13.295 2.900 10.015 2.900 10.015 0.120 ;
  END
END zi_puf_1

END LIBRARY

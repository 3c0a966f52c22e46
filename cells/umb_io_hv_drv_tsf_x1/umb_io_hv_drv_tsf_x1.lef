# umb_io_hv_drv_tsf_x1: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_drv_tsf_x1
  CLASS PAD OUTPUT ;
  FOREIGN umb_io_hv_drv_tsf_x1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.915 0.000 37.315 0.400 ;
    END
  END A
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.245 0.000 31.645 0.400 ;
    END
  END OE
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 2.000 37.200 58.000 95.000 ;
    END
  END PAD
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.500 60.000 8.500 ;
      LAYER met3 ;
        RECT 0.000 15.300 60.000 17.300 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.800 60.000 32.800 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.600 60.000 4.600 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 60.000 2.200 ;
      LAYER met3 ;
        RECT 0.000 9.000 60.000 11.000 ;
      LAYER met3 ;
        RECT 0.000 17.700 60.000 19.700 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 60.000 96.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 60.000 96.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 14.360 1.500 ;
      RECT 0.200 7.500 14.360 8.300 ;
      RECT 0.200 9.500 14.360 10.300 ;
      RECT 0.200 16.300 14.360 17.100 ;
      RECT 0.200 17.900 14.360 18.700 ;
      RECT 0.200 31.400 14.360 32.200 ;
      POLYGON 22.005 23.530 15.500 23.530 15.500 34.000 51.085 34.000 51.085 23.530 46.745 23.530 46.745 23.270 56.425 23.270 56.425 23.530 52.085 23.530 52.085 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 14.500 34.000 14.500 23.530 7.995 23.530 7.995 23.270 22.005 23.270 ;
      RECT 15.640 0.700 29.800 1.500 ;
      RECT 15.640 7.500 29.800 8.300 ;
      RECT 15.640 9.500 29.800 10.300 ;
      RECT 15.640 16.300 29.800 17.100 ;
      RECT 15.640 17.900 29.800 18.700 ;
      RECT 15.640 31.400 29.800 32.200 ;
      RECT 30.200 0.700 31.105 1.500 ;
      RECT 30.200 7.500 31.105 8.300 ;
      RECT 30.200 9.500 31.105 10.300 ;
      RECT 30.200 16.300 31.105 17.100 ;
      RECT 30.200 17.900 31.105 18.700 ;
      RECT 30.200 31.400 31.105 32.200 ;
      RECT 31.315 0.400 31.575 22.975 ;
      RECT 31.785 0.700 33.295 1.500 ;
      RECT 31.785 7.500 33.295 8.300 ;
      RECT 31.785 9.500 33.295 10.300 ;
      RECT 31.785 16.300 33.295 17.100 ;
      RECT 31.785 17.900 33.295 18.700 ;
      RECT 31.785 31.400 33.295 32.200 ;
      RECT 33.435 3.840 33.755 22.975 ;
      RECT 33.895 0.700 34.790 1.500 ;
      RECT 33.895 7.500 34.790 8.300 ;
      RECT 33.895 9.500 34.790 10.300 ;
      RECT 33.895 16.300 34.790 17.100 ;
      RECT 33.895 17.900 34.790 18.700 ;
      RECT 33.895 31.400 34.790 32.200 ;
      POLYGON 35.300 23.540 35.275 23.540 35.275 24.125 31.285 24.125 31.285 23.805 34.955 23.805 34.955 23.540 34.930 23.540 34.930 23.260 35.300 23.260 ;
      RECT 35.440 0.700 36.300 1.500 ;
      RECT 35.440 7.500 36.300 8.300 ;
      RECT 35.440 9.500 36.300 10.300 ;
      RECT 35.440 16.300 36.300 17.100 ;
      RECT 35.440 17.900 36.300 18.700 ;
      RECT 35.440 31.400 36.300 32.200 ;
      RECT 36.440 23.260 36.810 23.540 ;
      RECT 36.985 0.400 37.245 22.975 ;
      RECT 37.455 0.700 38.185 1.500 ;
      RECT 37.455 7.500 38.185 8.300 ;
      RECT 37.455 9.500 38.185 10.300 ;
      RECT 37.455 16.300 38.185 17.100 ;
      RECT 37.455 17.900 38.185 18.700 ;
      RECT 37.455 31.400 38.185 32.200 ;
      RECT 38.325 3.840 38.645 22.975 ;
      POLYGON 39.775 24.125 36.955 24.125 36.955 23.805 39.455 23.805 39.455 23.270 39.775 23.270 ;
      RECT 38.785 0.700 44.595 1.500 ;
      RECT 38.785 7.500 44.595 8.300 ;
      RECT 38.785 9.500 44.595 10.300 ;
      RECT 38.785 16.300 44.595 17.100 ;
      RECT 38.785 17.900 44.595 18.700 ;
      RECT 38.785 31.400 44.595 32.200 ;
      POLYGON 45.080 22.260 45.105 22.260 45.105 22.540 44.735 22.540 44.735 22.260 44.760 22.260 44.760 18.925 45.080 18.925 ;
      POLYGON 45.105 23.540 45.080 23.540 45.080 31.175 44.760 31.175 44.760 23.540 44.735 23.540 44.735 23.260 45.105 23.260 ;
      RECT 45.245 0.700 50.945 1.500 ;
      RECT 45.245 7.500 50.945 8.300 ;
      RECT 45.245 9.500 50.945 10.300 ;
      RECT 45.245 16.300 50.945 17.100 ;
      RECT 45.245 17.900 50.945 18.700 ;
      RECT 45.245 31.400 50.945 32.200 ;
      RECT 52.225 0.700 59.800 1.500 ;
      RECT 52.225 7.500 59.800 8.300 ;
      RECT 52.225 9.500 59.800 10.300 ;
      RECT 52.225 16.300 59.800 17.100 ;
      RECT 52.225 17.900 59.800 18.700 ;
      RECT 52.225 31.400 59.800 32.200 ;
    LAYER met3 ;
      POLYGON 45.085 22.565 35.280 22.565 35.280 23.565 34.950 23.565 34.950 22.235 45.085 22.235 ;
      RECT 36.460 23.235 45.085 23.565 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_drv_tsf_x1

END LIBRARY

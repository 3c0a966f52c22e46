# umb_io_hv_rx_st: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_rx_st
  CLASS PAD INPUT ;
  FOREIGN umb_io_hv_rx_st 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO ;
  PIN PAD
    DIRECTION INPUT ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.595 0.000 38.995 0.400 ;
    END
  END Y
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
      RECT 15.640 0.700 29.800 1.500 ;
      RECT 15.640 7.500 29.800 8.300 ;
      RECT 15.640 9.500 29.800 10.300 ;
      RECT 15.640 16.300 29.800 17.100 ;
      RECT 15.640 17.900 29.800 18.700 ;
      RECT 15.640 31.400 29.800 32.200 ;
      RECT 30.200 0.700 30.805 1.500 ;
      RECT 30.200 7.500 30.805 8.300 ;
      RECT 30.200 9.500 30.805 10.300 ;
      RECT 30.200 16.300 30.805 17.100 ;
      RECT 30.200 17.900 30.805 18.700 ;
      RECT 30.200 31.400 30.805 32.200 ;
      POLYGON 31.945 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 14.500 34.000 14.500 23.530 7.995 23.530 7.995 23.270 22.005 23.270 22.005 23.530 15.500 23.530 15.500 34.000 30.945 34.000 30.945 23.240 31.945 23.240 ;
      RECT 32.110 23.240 32.480 23.560 ;
      RECT 32.620 0.700 35.475 1.500 ;
      RECT 32.620 7.500 35.475 8.300 ;
      RECT 32.620 9.500 35.475 10.300 ;
      RECT 32.620 16.300 35.475 17.100 ;
      RECT 32.620 17.900 35.475 18.700 ;
      RECT 32.620 31.400 35.475 32.200 ;
      RECT 35.615 12.640 35.875 23.560 ;
      RECT 36.015 0.700 36.700 1.500 ;
      RECT 36.015 7.500 36.700 8.300 ;
      RECT 36.015 9.500 36.700 10.300 ;
      RECT 36.015 16.300 36.700 17.100 ;
      RECT 36.015 17.900 36.700 18.700 ;
      RECT 36.015 31.400 36.700 32.200 ;
      RECT 36.840 23.240 37.210 23.560 ;
      RECT 37.605 3.840 37.865 12.960 ;
      POLYGON 38.995 3.870 39.585 3.870 39.585 4.130 38.005 4.130 38.005 3.870 38.595 3.870 38.595 0.400 38.995 0.400 ;
      RECT 39.135 0.700 59.800 1.500 ;
      RECT 39.135 7.500 59.800 8.300 ;
      RECT 39.135 9.500 59.800 10.300 ;
      RECT 39.135 16.300 59.800 17.100 ;
      RECT 39.135 17.900 59.800 18.700 ;
      RECT 39.135 31.400 59.800 32.200 ;
    LAYER met3 ;
      RECT 32.130 23.235 37.190 23.565 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_rx_st

END LIBRARY

# umb_io_hv_rx_pu: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_rx_pu
  CLASS PAD INPUT ;
  FOREIGN umb_io_hv_rx_pu 0.000 0.000 ;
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
        RECT 39.595 0.000 39.995 0.400 ;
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
      RECT 30.200 0.700 33.675 1.500 ;
      RECT 30.200 7.500 33.675 8.300 ;
      RECT 30.200 9.500 33.675 10.300 ;
      RECT 30.200 16.300 33.675 17.100 ;
      RECT 30.200 17.900 33.675 18.700 ;
      RECT 30.200 31.400 33.675 32.200 ;
      POLYGON 34.815 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 14.500 34.000 14.500 23.530 7.995 23.530 7.995 23.270 22.005 23.270 22.005 23.530 15.500 23.530 15.500 34.000 33.815 34.000 33.815 23.240 34.815 23.240 ;
      RECT 35.395 12.640 35.655 23.560 ;
      RECT 35.795 0.700 37.245 1.500 ;
      RECT 35.795 7.500 37.245 8.300 ;
      RECT 35.795 9.500 37.245 10.300 ;
      RECT 35.795 16.300 37.245 17.100 ;
      RECT 35.795 17.900 37.245 18.700 ;
      RECT 35.795 31.400 37.245 32.200 ;
      RECT 37.385 3.840 37.645 12.960 ;
      RECT 37.785 0.700 39.455 1.500 ;
      RECT 37.785 7.500 39.455 8.300 ;
      RECT 37.785 9.500 39.455 10.300 ;
      RECT 37.785 16.300 39.455 17.100 ;
      RECT 37.785 17.900 39.455 18.700 ;
      RECT 37.785 31.400 39.455 32.200 ;
      POLYGON 39.995 3.870 40.385 3.870 40.385 4.130 39.205 4.130 39.205 3.870 39.595 3.870 39.595 0.400 39.995 0.400 ;
      RECT 40.135 0.700 59.800 1.500 ;
      RECT 40.135 7.500 59.800 8.300 ;
      RECT 40.135 9.500 59.800 10.300 ;
      RECT 40.135 16.300 59.800 17.100 ;
      RECT 40.135 17.900 59.800 18.700 ;
      RECT 40.135 31.400 59.800 32.200 ;
    LAYER met3 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_rx_pu

END LIBRARY

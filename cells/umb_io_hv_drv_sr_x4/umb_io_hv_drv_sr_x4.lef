# umb_io_hv_drv_sr_x4: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_drv_sr_x4
  CLASS PAD OUTPUT ;
  FOREIGN umb_io_hv_drv_sr_x4 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.245 0.000 31.645 0.400 ;
    END
  END A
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
      POLYGON 22.005 23.530 15.500 23.530 15.500 34.000 50.495 34.000 50.495 23.530 45.375 23.530 45.375 23.270 56.615 23.270 56.615 23.530 51.495 23.530 51.495 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 14.500 34.000 14.500 23.530 7.995 23.530 7.995 23.270 22.005 23.270 ;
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
      RECT 31.785 0.700 33.015 1.500 ;
      RECT 31.785 7.500 33.015 8.300 ;
      RECT 31.785 9.500 33.015 10.300 ;
      RECT 31.785 16.300 33.015 17.100 ;
      RECT 31.785 17.900 33.015 18.700 ;
      RECT 31.785 31.400 33.015 32.200 ;
      RECT 33.155 3.840 33.475 22.975 ;
      POLYGON 35.105 24.125 31.285 24.125 31.285 23.805 34.785 23.805 34.785 23.270 35.105 23.270 ;
      RECT 33.615 0.700 50.355 1.500 ;
      RECT 33.615 7.500 50.355 8.300 ;
      RECT 33.615 9.500 50.355 10.300 ;
      RECT 33.615 16.300 50.355 17.100 ;
      RECT 33.615 17.900 50.355 18.700 ;
      RECT 33.615 31.400 50.355 32.200 ;
      RECT 51.635 0.700 59.800 1.500 ;
      RECT 51.635 7.500 59.800 8.300 ;
      RECT 51.635 9.500 59.800 10.300 ;
      RECT 51.635 16.300 59.800 17.100 ;
      RECT 51.635 17.900 59.800 18.700 ;
      RECT 51.635 31.400 59.800 32.200 ;
    LAYER met3 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_drv_sr_x4

END LIBRARY

# umb_io_hv_vddio: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_vddio
  CLASS PAD POWER ;
  FOREIGN umb_io_hv_vddio 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO ;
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
      LAYER met5 ;
        RECT 2.000 37.200 58.000 95.000 ;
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
      RECT 0.200 0.700 12.720 1.500 ;
      RECT 0.200 7.500 12.720 8.300 ;
      RECT 0.200 9.500 12.720 10.300 ;
      RECT 0.200 16.300 12.720 17.100 ;
      RECT 0.200 17.900 12.720 18.700 ;
      RECT 0.200 31.400 12.720 32.200 ;
      POLYGON 17.000 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 13.000 34.000 13.000 30.800 17.000 30.800 ;
      RECT 17.280 0.700 29.800 1.500 ;
      RECT 17.280 7.500 29.800 8.300 ;
      RECT 17.280 9.500 29.800 10.300 ;
      RECT 17.280 16.300 29.800 17.100 ;
      RECT 17.280 17.900 29.800 18.700 ;
      RECT 17.280 31.400 29.800 32.200 ;
      RECT 30.200 0.700 53.025 1.500 ;
      RECT 30.200 7.500 53.025 8.300 ;
      RECT 30.200 9.500 53.025 10.300 ;
      RECT 30.200 16.300 53.025 17.100 ;
      RECT 30.200 17.900 53.025 18.700 ;
      RECT 30.200 31.400 53.025 32.200 ;
      POLYGON 57.725 23.530 54.165 23.530 54.165 32.200 53.165 32.200 53.165 23.530 49.605 23.530 49.605 23.270 57.725 23.270 ;
      RECT 54.305 0.700 59.800 1.500 ;
      RECT 54.305 7.500 59.800 8.300 ;
      RECT 54.305 9.500 59.800 10.300 ;
      RECT 54.305 16.300 59.800 17.100 ;
      RECT 54.305 17.900 59.800 18.700 ;
      RECT 54.305 31.400 59.800 32.200 ;
    LAYER met3 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_vddio

END LIBRARY

# umb_io_hv_vssd: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_vssd
  CLASS PAD POWER ;
  FOREIGN umb_io_hv_vssd 0.000 0.000 ;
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
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.600 60.000 4.600 ;
      LAYER met5 ;
        RECT 2.000 37.200 58.000 95.000 ;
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
      RECT 0.200 0.700 9.800 1.500 ;
      RECT 0.200 7.500 9.800 8.300 ;
      RECT 0.200 9.500 9.800 10.300 ;
      RECT 0.200 16.300 9.800 17.100 ;
      RECT 0.200 17.900 9.800 18.700 ;
      RECT 0.200 31.400 9.800 32.200 ;
      RECT 10.200 0.700 14.800 1.500 ;
      RECT 10.200 7.500 14.800 8.300 ;
      RECT 10.200 9.500 14.800 10.300 ;
      RECT 10.200 16.300 14.800 17.100 ;
      RECT 10.200 17.900 14.800 18.700 ;
      RECT 10.200 31.400 14.800 32.200 ;
      RECT 15.200 0.700 27.720 1.500 ;
      RECT 15.200 7.500 27.720 8.300 ;
      RECT 15.200 9.500 27.720 10.300 ;
      RECT 15.200 16.300 27.720 17.100 ;
      RECT 15.200 17.900 27.720 18.700 ;
      RECT 15.200 31.400 27.720 32.200 ;
      POLYGON 32.000 34.000 58.000 34.000 58.000 35.600 2.000 35.600 2.000 34.000 28.000 34.000 28.000 2.600 32.000 2.600 ;
      RECT 32.280 0.700 44.800 1.500 ;
      RECT 32.280 7.500 44.800 8.300 ;
      RECT 32.280 9.500 44.800 10.300 ;
      RECT 32.280 16.300 44.800 17.100 ;
      RECT 32.280 17.900 44.800 18.700 ;
      RECT 32.280 31.400 44.800 32.200 ;
      RECT 45.200 0.700 54.800 1.500 ;
      RECT 45.200 7.500 54.800 8.300 ;
      RECT 45.200 9.500 54.800 10.300 ;
      RECT 45.200 16.300 54.800 17.100 ;
      RECT 45.200 17.900 54.800 18.700 ;
      RECT 45.200 31.400 54.800 32.200 ;
      RECT 55.200 0.700 59.800 1.500 ;
      RECT 55.200 7.500 59.800 8.300 ;
      RECT 55.200 9.500 59.800 10.300 ;
      RECT 55.200 16.300 59.800 17.100 ;
      RECT 55.200 17.900 59.800 18.700 ;
      RECT 55.200 31.400 59.800 32.200 ;
    LAYER met3 ;
      RECT 2.000 34.000 58.000 37.200 ;
    LAYER met4 ;
      RECT 2.000 35.600 58.000 39.000 ;
  END
END umb_io_hv_vssd

END LIBRARY

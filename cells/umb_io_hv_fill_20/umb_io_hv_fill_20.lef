# umb_io_hv_fill_20: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_HV_IO (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_fill_20
  CLASS PAD SPACER ;
  FOREIGN umb_io_hv_fill_20 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO ;
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.500 20.000 8.500 ;
      LAYER met3 ;
        RECT 0.000 15.300 20.000 17.300 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.800 20.000 32.800 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.600 20.000 4.600 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 20.000 2.200 ;
      LAYER met3 ;
        RECT 0.000 9.000 20.000 11.000 ;
      LAYER met3 ;
        RECT 0.000 17.700 20.000 19.700 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 96.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 96.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 19.800 1.500 ;
      RECT 0.200 7.500 19.800 8.300 ;
      RECT 0.200 9.500 19.800 10.300 ;
      RECT 0.200 16.300 19.800 17.100 ;
      RECT 0.200 17.900 19.800 18.700 ;
      RECT 0.200 31.400 19.800 32.200 ;
  END
END umb_io_hv_fill_20

END LIBRARY

# umb_hv_clamp_rc: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_clamp_rc
  CLASS PAD POWER ;
  FOREIGN umb_hv_clamp_rc 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.500 30.000 8.500 ;
      LAYER met3 ;
        RECT 0.000 15.300 30.000 17.300 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.800 30.000 32.800 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.600 30.000 4.600 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 30.000 2.200 ;
      LAYER met3 ;
        RECT 0.000 9.000 30.000 11.000 ;
      LAYER met3 ;
        RECT 0.000 17.700 30.000 19.700 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 23.025 1.500 ;
      RECT 0.200 7.500 23.025 8.300 ;
      RECT 0.200 9.500 23.025 10.300 ;
      RECT 0.200 16.300 23.025 17.100 ;
      RECT 0.200 17.900 23.025 18.700 ;
      RECT 0.200 31.400 23.025 32.200 ;
      POLYGON 27.725 23.530 24.165 23.530 24.165 32.200 23.165 32.200 23.165 23.530 19.605 23.530 19.605 23.270 27.725 23.270 ;
      RECT 24.305 0.700 29.800 1.500 ;
      RECT 24.305 7.500 29.800 8.300 ;
      RECT 24.305 9.500 29.800 10.300 ;
      RECT 24.305 16.300 29.800 17.100 ;
      RECT 24.305 17.900 29.800 18.700 ;
      RECT 24.305 31.400 29.800 32.200 ;
  END
END umb_hv_clamp_rc

END LIBRARY

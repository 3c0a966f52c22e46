# umb_hv_spacer_10: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_spacer_10
  CLASS PAD SPACER ;
  FOREIGN umb_hv_spacer_10 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.500 10.000 8.500 ;
      LAYER met3 ;
        RECT 0.000 15.300 10.000 17.300 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.800 10.000 32.800 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.600 10.000 4.600 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 10.000 2.200 ;
      LAYER met3 ;
        RECT 0.000 9.000 10.000 11.000 ;
      LAYER met3 ;
        RECT 0.000 17.700 10.000 19.700 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 10.000 33.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 10.000 33.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 9.800 1.500 ;
      RECT 0.200 7.500 9.800 8.300 ;
      RECT 0.200 9.500 9.800 10.300 ;
      RECT 0.200 16.300 9.800 17.100 ;
      RECT 0.200 17.900 9.800 18.700 ;
      RECT 0.200 31.400 9.800 32.200 ;
  END
END umb_hv_spacer_10

END LIBRARY

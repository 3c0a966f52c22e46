# umb_hv_clamp_ggn: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_clamp_ggn
  CLASS PAD INOUT ;
  FOREIGN umb_hv_clamp_ggn 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.500 33.100 15.500 33.500 ;
    END
  END PAD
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
      RECT 0.200 0.700 14.360 1.500 ;
      RECT 0.200 7.500 14.360 8.300 ;
      RECT 0.200 9.500 14.360 10.300 ;
      RECT 0.200 16.300 14.360 17.100 ;
      RECT 0.200 17.900 14.360 18.700 ;
      RECT 0.200 31.400 14.360 32.200 ;
      POLYGON 14.500 33.100 14.500 23.530 10.940 23.530 10.940 23.270 19.060 23.270 19.060 23.530 15.500 23.530 15.500 33.100 ;
      RECT 15.640 0.700 29.800 1.500 ;
      RECT 15.640 7.500 29.800 8.300 ;
      RECT 15.640 9.500 29.800 10.300 ;
      RECT 15.640 16.300 29.800 17.100 ;
      RECT 15.640 17.900 29.800 18.700 ;
      RECT 15.640 31.400 29.800 32.200 ;
  END
END umb_hv_clamp_ggn

END LIBRARY

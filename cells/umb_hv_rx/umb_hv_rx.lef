# umb_hv_rx: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_rx
  CLASS PAD INPUT ;
  FOREIGN umb_hv_rx 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.945 33.100 1.945 33.500 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.725 0.000 7.125 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 0.805 1.500 ;
      RECT 0.200 7.500 0.805 8.300 ;
      RECT 0.200 9.500 0.805 10.300 ;
      RECT 0.200 16.300 0.805 17.100 ;
      RECT 0.200 17.900 0.805 18.700 ;
      RECT 0.200 31.400 0.805 32.200 ;
      RECT 0.945 23.240 1.945 33.100 ;
      RECT 2.525 12.640 2.785 23.560 ;
      RECT 2.925 0.700 4.375 1.500 ;
      RECT 2.925 7.500 4.375 8.300 ;
      RECT 2.925 9.500 4.375 10.300 ;
      RECT 2.925 16.300 4.375 17.100 ;
      RECT 2.925 17.900 4.375 18.700 ;
      RECT 2.925 31.400 4.375 32.200 ;
      RECT 4.515 3.840 4.775 12.960 ;
      RECT 4.915 0.700 6.585 1.500 ;
      RECT 4.915 7.500 6.585 8.300 ;
      RECT 4.915 9.500 6.585 10.300 ;
      RECT 4.915 16.300 6.585 17.100 ;
      RECT 4.915 17.900 6.585 18.700 ;
      RECT 4.915 31.400 6.585 32.200 ;
      POLYGON 7.125 3.870 7.515 3.870 7.515 4.130 6.335 4.130 6.335 3.870 6.725 3.870 6.725 0.400 7.125 0.400 ;
      RECT 7.265 0.700 29.800 1.500 ;
      RECT 7.265 7.500 29.800 8.300 ;
      RECT 7.265 9.500 29.800 10.300 ;
      RECT 7.265 16.300 29.800 17.100 ;
      RECT 7.265 17.900 29.800 18.700 ;
      RECT 7.265 31.400 29.800 32.200 ;
  END
END umb_hv_rx

END LIBRARY

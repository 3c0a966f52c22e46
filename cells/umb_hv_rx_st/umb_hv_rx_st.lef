# umb_hv_rx_st: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_rx_st
  CLASS PAD INPUT ;
  FOREIGN umb_hv_rx_st 0.000 0.000 ;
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
        RECT 8.595 0.000 8.995 0.400 ;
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
      RECT 2.110 23.240 2.480 23.560 ;
      RECT 2.620 0.700 5.475 1.500 ;
      RECT 2.620 7.500 5.475 8.300 ;
      RECT 2.620 9.500 5.475 10.300 ;
      RECT 2.620 16.300 5.475 17.100 ;
      RECT 2.620 17.900 5.475 18.700 ;
      RECT 2.620 31.400 5.475 32.200 ;
      RECT 5.615 12.640 5.875 23.560 ;
      RECT 6.015 0.700 6.700 1.500 ;
      RECT 6.015 7.500 6.700 8.300 ;
      RECT 6.015 9.500 6.700 10.300 ;
      RECT 6.015 16.300 6.700 17.100 ;
      RECT 6.015 17.900 6.700 18.700 ;
      RECT 6.015 31.400 6.700 32.200 ;
      RECT 6.840 23.240 7.210 23.560 ;
      RECT 7.605 3.840 7.865 12.960 ;
      POLYGON 8.995 3.870 9.585 3.870 9.585 4.130 8.005 4.130 8.005 3.870 8.595 3.870 8.595 0.400 8.995 0.400 ;
      RECT 9.135 0.700 29.800 1.500 ;
      RECT 9.135 7.500 29.800 8.300 ;
      RECT 9.135 9.500 29.800 10.300 ;
      RECT 9.135 16.300 29.800 17.100 ;
      RECT 9.135 17.900 29.800 18.700 ;
      RECT 9.135 31.400 29.800 32.200 ;
    LAYER met3 ;
      RECT 2.130 23.235 7.190 23.565 ;
  END
END umb_hv_rx_st

END LIBRARY

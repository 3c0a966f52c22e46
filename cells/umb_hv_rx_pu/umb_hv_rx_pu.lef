# umb_hv_rx_pu: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_rx_pu
  CLASS PAD INPUT ;
  FOREIGN umb_hv_rx_pu 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.815 33.100 4.815 33.500 ;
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
        RECT 9.595 0.000 9.995 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 30.000 33.500 ;
    LAYER met2 ;
      RECT 0.200 0.700 3.675 1.500 ;
      RECT 0.200 7.500 3.675 8.300 ;
      RECT 0.200 9.500 3.675 10.300 ;
      RECT 0.200 16.300 3.675 17.100 ;
      RECT 0.200 17.900 3.675 18.700 ;
      RECT 0.200 31.400 3.675 32.200 ;
      RECT 3.815 23.240 4.815 33.100 ;
      RECT 5.395 12.640 5.655 23.560 ;
      RECT 5.795 0.700 7.245 1.500 ;
      RECT 5.795 7.500 7.245 8.300 ;
      RECT 5.795 9.500 7.245 10.300 ;
      RECT 5.795 16.300 7.245 17.100 ;
      RECT 5.795 17.900 7.245 18.700 ;
      RECT 5.795 31.400 7.245 32.200 ;
      RECT 7.385 3.840 7.645 12.960 ;
      RECT 7.785 0.700 9.455 1.500 ;
      RECT 7.785 7.500 9.455 8.300 ;
      RECT 7.785 9.500 9.455 10.300 ;
      RECT 7.785 16.300 9.455 17.100 ;
      RECT 7.785 17.900 9.455 18.700 ;
      RECT 7.785 31.400 9.455 32.200 ;
      POLYGON 9.995 3.870 10.385 3.870 10.385 4.130 9.205 4.130 9.205 3.870 9.595 3.870 9.595 0.400 9.995 0.400 ;
      RECT 10.135 0.700 29.800 1.500 ;
      RECT 10.135 7.500 29.800 8.300 ;
      RECT 10.135 9.500 29.800 10.300 ;
      RECT 10.135 16.300 29.800 17.100 ;
      RECT 10.135 17.900 29.800 18.700 ;
      RECT 10.135 31.400 29.800 32.200 ;
  END
END umb_hv_rx_pu

END LIBRARY

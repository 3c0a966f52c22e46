# umb_hv_drv_sr_x2: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_drv_sr_x2
  CLASS PAD OUTPUT ;
  FOREIGN umb_hv_drv_sr_x2 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.245 0.000 1.645 0.400 ;
    END
  END A
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.035 33.100 16.035 33.500 ;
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
      RECT 0.200 0.700 1.105 1.500 ;
      RECT 0.200 7.500 1.105 8.300 ;
      RECT 0.200 9.500 1.105 10.300 ;
      RECT 0.200 16.300 1.105 17.100 ;
      RECT 0.200 17.900 1.105 18.700 ;
      RECT 0.200 31.400 1.105 32.200 ;
      RECT 1.315 0.400 1.575 22.975 ;
      RECT 1.785 0.700 3.015 1.500 ;
      RECT 1.785 7.500 3.015 8.300 ;
      RECT 1.785 9.500 3.015 10.300 ;
      RECT 1.785 16.300 3.015 17.100 ;
      RECT 1.785 17.900 3.015 18.700 ;
      RECT 1.785 31.400 3.015 32.200 ;
      RECT 3.155 3.840 3.475 22.975 ;
      POLYGON 5.105 24.125 1.285 24.125 1.285 23.805 4.785 23.805 4.785 23.270 5.105 23.270 ;
      RECT 3.615 0.700 14.895 1.500 ;
      RECT 3.615 7.500 14.895 8.300 ;
      RECT 3.615 9.500 14.895 10.300 ;
      RECT 3.615 16.300 14.895 17.100 ;
      RECT 3.615 17.900 14.895 18.700 ;
      RECT 3.615 31.400 14.895 32.200 ;
      POLYGON 18.035 23.530 16.035 23.530 16.035 33.100 15.035 33.100 15.035 23.530 13.035 23.530 13.035 23.270 18.035 23.270 ;
      RECT 16.175 0.700 29.800 1.500 ;
      RECT 16.175 7.500 29.800 8.300 ;
      RECT 16.175 9.500 29.800 10.300 ;
      RECT 16.175 16.300 29.800 17.100 ;
      RECT 16.175 17.900 29.800 18.700 ;
      RECT 16.175 31.400 29.800 32.200 ;
  END
END umb_hv_drv_sr_x2

END LIBRARY

# umb_hv_drv_tsf_x1: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_HV_SLICE (lib/umbrellapad_sites.lef); VDDIO/VSSIO/VCCD/VSSD met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_drv_tsf_x1
  CLASS PAD OUTPUT ;
  FOREIGN umb_hv_drv_tsf_x1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_SLICE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.915 0.000 7.315 0.400 ;
    END
  END A
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.245 0.000 1.645 0.400 ;
    END
  END OE
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.085 33.100 22.085 33.500 ;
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
      RECT 1.785 0.700 3.295 1.500 ;
      RECT 1.785 7.500 3.295 8.300 ;
      RECT 1.785 9.500 3.295 10.300 ;
      RECT 1.785 16.300 3.295 17.100 ;
      RECT 1.785 17.900 3.295 18.700 ;
      RECT 1.785 31.400 3.295 32.200 ;
      RECT 3.435 3.840 3.755 22.975 ;
      RECT 3.895 0.700 4.790 1.500 ;
      RECT 3.895 7.500 4.790 8.300 ;
      RECT 3.895 9.500 4.790 10.300 ;
      RECT 3.895 16.300 4.790 17.100 ;
      RECT 3.895 17.900 4.790 18.700 ;
      RECT 3.895 31.400 4.790 32.200 ;
      POLYGON 5.300 23.540 5.275 23.540 5.275 24.125 1.285 24.125 1.285 23.805 4.955 23.805 4.955 23.540 4.930 23.540 4.930 23.260 5.300 23.260 ;
      RECT 5.440 0.700 6.300 1.500 ;
      RECT 5.440 7.500 6.300 8.300 ;
      RECT 5.440 9.500 6.300 10.300 ;
      RECT 5.440 16.300 6.300 17.100 ;
      RECT 5.440 17.900 6.300 18.700 ;
      RECT 5.440 31.400 6.300 32.200 ;
      RECT 6.440 23.260 6.810 23.540 ;
      RECT 6.985 0.400 7.245 22.975 ;
      RECT 7.455 0.700 8.185 1.500 ;
      RECT 7.455 7.500 8.185 8.300 ;
      RECT 7.455 9.500 8.185 10.300 ;
      RECT 7.455 16.300 8.185 17.100 ;
      RECT 7.455 17.900 8.185 18.700 ;
      RECT 7.455 31.400 8.185 32.200 ;
      RECT 8.325 3.840 8.645 22.975 ;
      POLYGON 9.775 24.125 6.955 24.125 6.955 23.805 9.455 23.805 9.455 23.270 9.775 23.270 ;
      RECT 8.785 0.700 14.595 1.500 ;
      RECT 8.785 7.500 14.595 8.300 ;
      RECT 8.785 9.500 14.595 10.300 ;
      RECT 8.785 16.300 14.595 17.100 ;
      RECT 8.785 17.900 14.595 18.700 ;
      RECT 8.785 31.400 14.595 32.200 ;
      POLYGON 15.080 22.260 15.105 22.260 15.105 22.540 14.735 22.540 14.735 22.260 14.760 22.260 14.760 18.925 15.080 18.925 ;
      POLYGON 15.105 23.540 15.080 23.540 15.080 31.175 14.760 31.175 14.760 23.540 14.735 23.540 14.735 23.260 15.105 23.260 ;
      RECT 15.245 0.700 20.945 1.500 ;
      RECT 15.245 7.500 20.945 8.300 ;
      RECT 15.245 9.500 20.945 10.300 ;
      RECT 15.245 16.300 20.945 17.100 ;
      RECT 15.245 17.900 20.945 18.700 ;
      RECT 15.245 31.400 20.945 32.200 ;
      POLYGON 26.425 23.530 22.085 23.530 22.085 33.100 21.085 33.100 21.085 23.530 16.745 23.530 16.745 23.270 26.425 23.270 ;
      RECT 22.225 0.700 29.800 1.500 ;
      RECT 22.225 7.500 29.800 8.300 ;
      RECT 22.225 9.500 29.800 10.300 ;
      RECT 22.225 16.300 29.800 17.100 ;
      RECT 22.225 17.900 29.800 18.700 ;
      RECT 22.225 31.400 29.800 32.200 ;
    LAYER met3 ;
      POLYGON 15.085 22.565 5.280 22.565 5.280 23.565 4.950 23.565 4.950 22.235 15.085 22.235 ;
      RECT 6.460 23.235 15.085 23.565 ;
  END
END umb_hv_drv_tsf_x1

END LIBRARY

# umb_hv_drv_sf_x1: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# No SITE: place on OpenROAD make_fake_io_site rows (width 1 um or any divisor
# of 30.000, height 25.000). VDDIO/VSSIO/VCCD/VSSD met3 straps span the full width and
# join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_drv_sf_x1
  CLASS PAD OUTPUT ;
  FOREIGN umb_hv_drv_sf_x1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.000 BY 25.000 ;
  SYMMETRY X Y R90 ;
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
        RECT 14.500 24.600 15.500 25.000 ;
    END
  END PAD
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.500 30.000 8.500 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.500 30.000 24.500 ;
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
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 30.000 25.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 30.000 25.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 1.105 1.500 ;
      RECT 0.200 7.500 1.105 8.300 ;
      RECT 0.200 9.500 1.105 10.300 ;
      RECT 0.200 23.000 1.105 23.800 ;
      RECT 1.245 0.400 1.645 14.575 ;
      RECT 1.785 0.700 3.015 1.500 ;
      RECT 1.785 7.500 3.015 8.300 ;
      RECT 1.785 9.500 3.015 10.300 ;
      RECT 1.785 23.000 3.015 23.800 ;
      RECT 3.155 3.870 3.475 14.575 ;
      POLYGON 5.105 15.725 1.285 15.725 1.285 15.405 4.785 15.405 4.785 14.870 5.105 14.870 ;
      RECT 3.615 0.700 14.360 1.500 ;
      RECT 3.615 7.500 14.360 8.300 ;
      RECT 3.615 9.500 14.360 10.300 ;
      RECT 3.615 23.000 14.360 23.800 ;
      POLYGON 16.720 15.130 15.500 15.130 15.500 24.600 14.500 24.600 14.500 15.130 13.280 15.130 13.280 14.870 16.720 14.870 ;
      RECT 15.640 0.700 29.800 1.500 ;
      RECT 15.640 7.500 29.800 8.300 ;
      RECT 15.640 9.500 29.800 10.300 ;
      RECT 15.640 23.000 29.800 23.800 ;
  END
END umb_hv_drv_sf_x1

END LIBRARY

# umb_drv_tsf_x1: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_drv_tsf_x1
  CLASS PAD OUTPUT ;
  FOREIGN umb_drv_tsf_x1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.035 0.000 3.435 0.400 ;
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
        RECT 11.895 14.600 12.895 15.000 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.500 20.000 14.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 20.000 2.200 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 1.105 1.500 ;
      RECT 0.200 13.200 1.105 14.000 ;
      RECT 1.245 0.400 1.645 8.185 ;
      POLYGON 2.435 9.870 6.970 9.870 6.970 10.560 6.650 10.560 6.650 10.130 2.115 10.130 2.115 5.570 2.435 5.570 ;
      RECT 3.105 0.400 3.365 5.860 ;
      RECT 3.575 0.700 6.510 1.500 ;
      RECT 3.575 13.200 6.510 14.000 ;
      RECT 6.650 3.675 6.970 8.185 ;
      RECT 7.110 0.700 11.755 1.500 ;
      RECT 7.110 13.200 11.755 14.000 ;
      POLYGON 11.895 14.600 11.895 5.830 7.935 5.830 7.935 5.570 16.855 5.570 16.855 5.830 12.895 5.830 12.895 14.600 ;
      RECT 13.035 0.700 19.800 1.500 ;
      RECT 13.035 13.200 19.800 14.000 ;
    LAYER met3 ;
      RECT 1.280 7.835 6.975 8.165 ;
  END
END umb_drv_tsf_x1

END LIBRARY

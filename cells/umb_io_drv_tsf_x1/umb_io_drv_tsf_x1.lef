# umb_io_drv_tsf_x1: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_IO (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_drv_tsf_x1
  CLASS PAD OUTPUT ;
  FOREIGN umb_io_drv_tsf_x1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 78.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_IO ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.035 0.000 23.435 0.400 ;
    END
  END A
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.245 0.000 21.645 0.400 ;
    END
  END OE
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 2.000 18.700 58.000 76.500 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.500 60.000 14.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.200 60.000 2.200 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 9.360 1.500 ;
      RECT 0.200 13.200 9.360 14.000 ;
      POLYGON 12.310 5.830 10.500 5.830 10.500 15.500 31.895 15.500 31.895 5.830 27.935 5.830 27.935 5.570 36.855 5.570 36.855 5.830 32.895 5.830 32.895 15.500 49.500 15.500 49.500 5.830 42.995 5.830 42.995 5.570 57.005 5.570 57.005 5.830 50.500 5.830 50.500 15.500 58.000 15.500 58.000 17.100 2.000 17.100 2.000 15.500 9.500 15.500 9.500 5.830 7.690 5.830 7.690 5.570 12.310 5.570 ;
      RECT 10.640 0.700 19.800 1.500 ;
      RECT 10.640 13.200 19.800 14.000 ;
      RECT 20.200 0.700 21.105 1.500 ;
      RECT 20.200 13.200 21.105 14.000 ;
      RECT 21.245 0.400 21.645 8.185 ;
      POLYGON 22.435 9.870 26.970 9.870 26.970 10.560 26.650 10.560 26.650 10.130 22.115 10.130 22.115 5.570 22.435 5.570 ;
      RECT 23.105 0.400 23.365 5.860 ;
      RECT 23.575 0.700 26.510 1.500 ;
      RECT 23.575 13.200 26.510 14.000 ;
      RECT 26.650 3.675 26.970 8.185 ;
      RECT 27.110 0.700 31.755 1.500 ;
      RECT 27.110 13.200 31.755 14.000 ;
      RECT 33.035 0.700 39.800 1.500 ;
      RECT 33.035 13.200 39.800 14.000 ;
      RECT 40.200 0.700 49.360 1.500 ;
      RECT 40.200 13.200 49.360 14.000 ;
      RECT 50.640 0.700 59.800 1.500 ;
      RECT 50.640 13.200 59.800 14.000 ;
    LAYER met3 ;
      RECT 21.280 7.835 26.975 8.165 ;
      RECT 2.000 15.500 58.000 18.700 ;
    LAYER met4 ;
      RECT 2.000 17.100 58.000 20.500 ;
  END
END umb_io_drv_tsf_x1

END LIBRARY

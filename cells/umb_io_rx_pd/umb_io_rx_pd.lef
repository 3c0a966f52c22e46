# umb_io_rx_pd: LEF view of an umbrellapad I/O cell, written by umbrellapad/lef.py.
# Units um; core side at y = 0, die edge at y = SIZE height.
# SITE UMB_IO (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_rx_pd
  CLASS PAD INPUT ;
  FOREIGN umb_io_rx_pd 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 78.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_IO ;
  PIN PAD
    DIRECTION INPUT ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.505 0.000 47.905 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 60.000 78.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 9.360 1.500 ;
      RECT 0.200 13.200 9.360 14.000 ;
      POLYGON 17.005 5.830 10.500 5.830 10.500 15.500 23.295 15.500 23.295 9.290 24.295 9.290 24.295 15.500 58.000 15.500 58.000 17.100 2.000 17.100 2.000 15.500 9.500 15.500 9.500 5.830 2.995 5.830 2.995 5.570 17.005 5.570 ;
      RECT 10.640 0.700 19.800 1.500 ;
      RECT 10.640 13.200 19.800 14.000 ;
      RECT 20.200 0.700 23.155 1.500 ;
      RECT 20.200 13.200 23.155 14.000 ;
      RECT 24.435 0.700 32.760 1.500 ;
      RECT 24.435 13.200 32.760 14.000 ;
      POLYGON 33.300 5.570 36.365 5.570 36.365 5.830 29.840 5.830 29.840 5.570 32.900 5.570 32.900 0.000 33.300 0.000 ;
      RECT 33.440 0.700 39.800 1.500 ;
      RECT 33.440 13.200 39.800 14.000 ;
      RECT 40.200 0.700 45.645 1.500 ;
      RECT 40.200 13.200 45.645 14.000 ;
      RECT 45.785 5.540 46.785 15.000 ;
      RECT 47.505 0.400 47.905 5.830 ;
      RECT 48.045 0.700 59.800 1.500 ;
      RECT 48.045 13.200 59.800 14.000 ;
    LAYER met3 ;
      POLYGON 46.485 8.200 46.085 8.200 46.085 3.700 32.900 3.700 32.900 3.300 46.485 3.300 ;
      RECT 2.000 15.500 58.000 18.700 ;
    LAYER met4 ;
      RECT 2.000 17.100 58.000 20.500 ;
  END
END umb_io_rx_pd

END LIBRARY

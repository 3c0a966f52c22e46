# umb_rx_pd: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_rx_pd
  CLASS PAD INPUT ;
  FOREIGN umb_rx_pd 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.785 14.600 6.785 15.000 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.505 0.000 7.905 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 5.645 1.500 ;
      RECT 0.200 13.200 5.645 14.000 ;
      RECT 5.785 5.540 6.785 14.600 ;
      RECT 7.505 0.400 7.905 5.830 ;
      RECT 8.045 0.700 19.800 1.500 ;
      RECT 8.045 13.200 19.800 14.000 ;
  END
END umb_rx_pd

END LIBRARY

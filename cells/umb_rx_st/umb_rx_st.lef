# umb_rx_st: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_rx_st
  CLASS PAD INPUT ;
  FOREIGN umb_rx_st 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.945 14.600 1.945 15.000 ;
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
        RECT 6.065 0.000 6.465 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 0.805 1.500 ;
      RECT 0.200 13.200 0.805 14.000 ;
      RECT 0.945 5.540 1.945 14.600 ;
      RECT 2.085 5.540 2.455 5.860 ;
      RECT 2.595 0.700 5.925 1.500 ;
      RECT 2.595 13.200 5.925 14.000 ;
      POLYGON 6.465 5.570 9.825 5.570 9.825 5.830 2.705 5.830 2.705 5.570 6.065 5.570 6.065 0.400 6.465 0.400 ;
      RECT 6.605 0.700 9.965 1.500 ;
      RECT 6.605 13.200 9.965 14.000 ;
      RECT 10.105 5.540 10.475 5.860 ;
      RECT 10.615 0.700 19.800 1.500 ;
      RECT 10.615 13.200 19.800 14.000 ;
    LAYER met3 ;
      RECT 2.105 5.535 10.455 5.865 ;
  END
END umb_rx_st

END LIBRARY

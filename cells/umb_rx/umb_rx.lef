# umb_rx: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_rx
  CLASS PAD INPUT ;
  FOREIGN umb_rx 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN PAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.075 14.600 2.075 15.000 ;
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
        RECT 2.795 0.000 3.195 0.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 20.000 15.000 ;
    LAYER met2 ;
      RECT 0.200 0.700 0.935 1.500 ;
      RECT 0.200 13.200 0.935 14.000 ;
      RECT 1.075 5.540 2.075 14.600 ;
      RECT 2.795 0.400 3.195 5.830 ;
      RECT 3.335 0.700 19.800 1.500 ;
      RECT 3.335 13.200 19.800 14.000 ;
  END
END umb_rx

END LIBRARY

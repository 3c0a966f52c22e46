# umb_drv_sym_x4: LEF view of an umbrellapad I/O slice, written by umbrellapad/lef.py.
# Units um; core side at y = 0, pad side at y = SIZE height.
# SITE UMB_SLICE (lib/umbrellapad_sites.lef); VDD/VSS met3 straps span the full
# width and join neighbours with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_drv_sym_x4
  CLASS PAD OUTPUT ;
  FOREIGN umb_drv_sym_x4 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.955 0.000 1.355 0.400 ;
    END
  END A
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.065 14.600 11.065 15.000 ;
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
      RECT 0.200 0.700 0.815 1.500 ;
      RECT 0.200 13.200 0.815 14.000 ;
      RECT 1.025 0.400 1.285 5.860 ;
      RECT 1.495 0.700 9.925 1.500 ;
      RECT 1.495 13.200 9.925 14.000 ;
      POLYGON 10.065 14.600 10.065 5.830 7.395 5.830 7.395 5.570 13.735 5.570 13.735 5.830 11.065 5.830 11.065 14.600 ;
      RECT 11.205 0.700 19.800 1.500 ;
      RECT 11.205 13.200 19.800 14.000 ;
  END
END umb_drv_sym_x4

END LIBRARY

# umb_corner: LEF view of the umbrellapad slice corner, written by umbrellapad/lef.py.
# Units um; drawn as place_corners puts it at the south-west die corner (R0):
# die corner at (0, 0), core at the opposite corner; SITE UMB_SLICE_CORNER
# (15.000 x 15.000); the L-shaped VDD/VSS met3 straps join both
# neighbouring rows with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_corner
  CLASS ENDCAP TOPLEFT ;
  FOREIGN umb_corner 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.000 BY 15.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_SLICE_CORNER ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.500 0.500 2.500 15.000 ;
      LAYER met3 ;
        RECT 0.500 0.500 15.000 2.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 12.800 12.800 14.800 15.000 ;
      LAYER met3 ;
        RECT 12.800 12.800 15.000 14.800 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 15.000 15.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 15.000 15.000 ;
  END
END umb_corner

END LIBRARY

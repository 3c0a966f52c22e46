# umb_io_corner: LEF view of the umbrellapad pad corner, written by umbrellapad/lef.py.
# Units um; drawn as place_corners puts it at the south-west die corner (R0):
# die corner at (0, 0), core at the opposite corner; SITE UMB_IO_CORNER
# (78.000 x 78.000); the L-shaped VDD/VSS met3 straps join both
# neighbouring rows with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_corner
  CLASS ENDCAP TOPLEFT ;
  FOREIGN umb_io_corner 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 78.000 BY 78.000 ;
  SYMMETRY X Y R90 ;
  SITE UMB_IO_CORNER ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 63.500 63.500 65.500 78.000 ;
      LAYER met3 ;
        RECT 63.500 63.500 78.000 65.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 75.800 75.800 77.800 78.000 ;
      LAYER met3 ;
        RECT 75.800 75.800 78.000 77.800 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 78.000 78.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 78.000 78.000 ;
  END
END umb_io_corner

END LIBRARY

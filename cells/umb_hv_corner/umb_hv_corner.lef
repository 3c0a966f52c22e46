# umb_hv_corner: LEF view of the umbrellapad slice corner, written by umbrellapad/lef.py.
# Units um; drawn as place_corners puts it at the south-west die corner (R0):
# die corner at (0, 0), core at the opposite corner; SITE UMB_HV_CORNER
# (33.500 x 33.500); the L-shaped VDD/VSS met3 straps join both
# neighbouring rows with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_corner
  CLASS ENDCAP TOPLEFT ;
  FOREIGN umb_hv_corner 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 33.500 BY 33.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_CORNER ;
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 16.200 16.200 18.200 33.500 ;
      LAYER met3 ;
        RECT 16.200 16.200 33.500 18.200 ;
      LAYER met3 ;
        RECT 25.000 25.000 27.000 33.500 ;
      LAYER met3 ;
        RECT 25.000 25.000 33.500 27.000 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.700 0.700 2.700 33.500 ;
      LAYER met3 ;
        RECT 0.700 0.700 33.500 2.700 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 28.900 28.900 30.900 33.500 ;
      LAYER met3 ;
        RECT 28.900 28.900 33.500 30.900 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 13.800 13.800 15.800 33.500 ;
      LAYER met3 ;
        RECT 13.800 13.800 33.500 15.800 ;
      LAYER met3 ;
        RECT 22.500 22.500 24.500 33.500 ;
      LAYER met3 ;
        RECT 22.500 22.500 33.500 24.500 ;
      LAYER met3 ;
        RECT 31.300 31.300 33.300 33.500 ;
      LAYER met3 ;
        RECT 31.300 31.300 33.500 33.300 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 33.500 33.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 33.500 33.500 ;
  END
END umb_hv_corner

END LIBRARY

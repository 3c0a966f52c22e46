# umb_io_hv_corner: LEF view of the umbrellapad pad corner, written by umbrellapad/lef.py.
# Units um; drawn as place_corners puts it at the south-west die corner (R0):
# die corner at (0, 0), core at the opposite corner; SITE UMB_HV_IO_CORNER
# (96.500 x 96.500); the L-shaped VDD/VSS met3 straps join both
# neighbouring rows with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_io_hv_corner
  CLASS ENDCAP TOPLEFT ;
  FOREIGN umb_io_hv_corner 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 96.500 BY 96.500 ;
  SYMMETRY X Y R90 ;
  SITE UMB_HV_IO_CORNER ;
  PIN VCCD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 79.200 79.200 81.200 96.500 ;
      LAYER met3 ;
        RECT 79.200 79.200 96.500 81.200 ;
      LAYER met3 ;
        RECT 88.000 88.000 90.000 96.500 ;
      LAYER met3 ;
        RECT 88.000 88.000 96.500 90.000 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 63.700 63.700 65.700 96.500 ;
      LAYER met3 ;
        RECT 63.700 63.700 96.500 65.700 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 91.900 91.900 93.900 96.500 ;
      LAYER met3 ;
        RECT 91.900 91.900 96.500 93.900 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 76.800 76.800 78.800 96.500 ;
      LAYER met3 ;
        RECT 76.800 76.800 96.500 78.800 ;
      LAYER met3 ;
        RECT 85.500 85.500 87.500 96.500 ;
      LAYER met3 ;
        RECT 85.500 85.500 96.500 87.500 ;
      LAYER met3 ;
        RECT 94.300 94.300 96.300 96.500 ;
      LAYER met3 ;
        RECT 94.300 94.300 96.500 96.300 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 96.500 96.500 ;
    LAYER met1 ;
      RECT 0.000 0.000 96.500 96.500 ;
  END
END umb_io_hv_corner

END LIBRARY

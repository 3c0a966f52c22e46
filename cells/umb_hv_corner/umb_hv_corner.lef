# umb_hv_corner: LEF view of the umbrellapad corner slice, written by umbrellapad/lef.py.
# Units um; drawn as place_corners puts it at the south-west die corner (R0):
# die corner at (0, 0), core at the opposite corner. Place on a
# make_fake_io_site corner site 25.000 x 25.000; the L-shaped VDD/VSS met3
# straps join both neighbouring rows with connect_by_abutment.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO umb_hv_corner
  CLASS ENDCAP TOPLEFT ;
  FOREIGN umb_hv_corner 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.000 BY 25.000 ;
  SYMMETRY X Y R90 ;
  PIN VCCD
    DIRECTION None ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 16.500 16.500 18.500 25.000 ;
      LAYER met3 ;
        RECT 16.500 16.500 25.000 18.500 ;
    END
  END VCCD
  PIN VDDIO
    DIRECTION None ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 0.500 0.500 2.500 25.000 ;
      LAYER met3 ;
        RECT 0.500 0.500 25.000 2.500 ;
    END
  END VDDIO
  PIN VSSD
    DIRECTION None ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 20.400 20.400 22.400 25.000 ;
      LAYER met3 ;
        RECT 20.400 20.400 25.000 22.400 ;
    END
  END VSSD
  PIN VSSIO
    DIRECTION None ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met3 ;
        RECT 14.000 14.000 16.000 25.000 ;
      LAYER met3 ;
        RECT 14.000 14.000 25.000 16.000 ;
      LAYER met3 ;
        RECT 22.800 22.800 24.800 25.000 ;
      LAYER met3 ;
        RECT 22.800 22.800 25.000 24.800 ;
    END
  END VSSIO
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 25.000 25.000 ;
    LAYER met1 ;
      RECT 0.000 0.000 25.000 25.000 ;
  END
END umb_hv_corner

END LIBRARY
